#!/usr/bin/env bash
# close.sh WHAT -- the end of `make` and `make test`: print the unmet list (spec/unmet.txt),
# the steps that failed (build/failed_steps, written by scripts/step.sh -k) and the closing
# line "N passed, N failed" summed over build/tally.txt. Exit 1 if a step or a check failed.
what=${1:-make}
tclsh spec/unmet.tcl || rc=1
if [ -s build/failed_steps ]; then echo "$what: FAILED steps:"; sed 's/^/  - /' build/failed_steps; rc=1
else echo "$what: all steps passed"; fi
scripts/tally.sh build/tally.txt || rc=1
exit ${rc:-0}
