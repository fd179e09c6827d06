#!/usr/bin/env bash
# step.sh [-k] NAME CMD... -- run one step, print how long it took, keep its exit code, and
# tally its checks into build/tally.txt ("<passed> <failed> <name>"): the sum of the
# "CHECKS <what>: P passed, F failed" lines the step printed, or one check from the exit
# code when it printed none; a non-zero exit with no failed check adds one failed check.
# -k: on failure append NAME to build/failed_steps and exit 0 (the caller checks at the end).
keep=0; [ "$1" = -k ] && { keep=1; shift; }
name=$1; shift
mkdir -p build/steps
log=build/steps/$(printf '%s' "$name" | tr -c 'A-Za-z0-9_.-' '_' | cut -c1-60).out
t0=$(date +%s)
echo "=== step: $name"
set -o pipefail
"$@" 2>&1 | tee "$log"; rc=$?
p=0; f=0; n=0
while read -r a b; do p=$((p+a)); f=$((f+b)); n=$((n+1)); done < <(sed -n 's/^CHECKS [^:]*: \([0-9]*\) passed, \([0-9]*\) failed$/\1 \2/p' "$log")
if [ $n -eq 0 ]; then if [ $rc -eq 0 ]; then p=1; else f=1; fi
elif [ $rc -ne 0 ] && [ $f -eq 0 ]; then f=1; fi
echo "$p $f $name" >> build/tally.txt
echo "=== step: $name: $(( $(date +%s) - t0 )) s, exit $rc, checks $p passed, $f failed"
if [ $rc -ne 0 ] && [ $keep = 1 ]; then echo "$name (exit $rc)" >> build/failed_steps; exit 0; fi
exit $rc
