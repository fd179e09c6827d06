# mk/mc.mk -- parallel fixed-seed mismatch Monte Carlo report (issue 5 item 4).
#   make mc-report [RUNS=200] [JOBS=4] [CORNER=tt TEMP=27 VIN=1.8] [MC_SEED0=1216] [MC_CHUNKS=4]
# bench/mc.tcl runs bench/vout_mc_chunk.sp (VOUT untrimmed/trimmed, VREF, EA offset in the
# chain, divider) and bench/ldo_offset_mc.sp (LDO EA offset, input pair alone) under the
# kit's <CORNER>_mm section, RUNS draws each, in MC_CHUNKS fixed chunks with seeds
# MC_SEED0+j and MC_SEED0+1000+j; the draws depend on RUNS, MC_CHUNKS and MC_SEED0 only,
# JOBS only sets how many ngspice run at once (capped at MC_MAXJOBS, shared machines).
# Streams "mc: run k/N ..." and writes build/sim/mc/report.txt (stamped) and runs.txt.
MC_SEED0 ?= 1216
MC_CHUNKS ?= 4
MC_MAXJOBS ?= 4
MC_JOBS = $(shell j=$(JOBS); m=$(MC_MAXJOBS); [ $$j -gt $$m ] && j=$$m; echo $$j)
.PHONY: mc-report
mc-report: netlist
	tclsh bench/mc.tcl -runs $(RUNS) -jobs $(MC_JOBS) -chunks $(MC_CHUNKS) -seed0 $(MC_SEED0) \
	  -corner $(CORNER) -temp $(TEMP) -vin $(VIN) -out build/sim/mc
