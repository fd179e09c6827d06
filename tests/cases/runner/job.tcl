# tests/cases/runs/job.tcl -- a run for tests/t_runs.tcl: prints "job <name>" first,
# then a second line; exits 1 when its name starts with "fail"
puts "job [lindex $argv 0]"
puts "second line of [lindex $argv 0]"
exit [string match fail* [lindex $argv 0]]
