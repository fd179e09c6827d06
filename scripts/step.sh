#!/usr/bin/env bash
# step.sh [-k] NAME CMD... -- run one step, print how long it took, keep its exit code.
# -k: on failure append NAME to build/failed_steps and exit 0 (the caller checks at the end).
keep=0; [ "$1" = -k ] && { keep=1; shift; }
name=$1; shift
t0=$(date +%s)
echo "=== step: $name"
"$@"; rc=$?
echo "=== step: $name: $(( $(date +%s) - t0 )) s, exit $rc"
if [ $rc -ne 0 ] && [ $keep = 1 ]; then mkdir -p build; echo "$name (exit $rc)" >> build/failed_steps; exit 0; fi
exit $rc
