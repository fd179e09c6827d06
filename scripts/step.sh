#!/usr/bin/env bash
# step.sh NAME CMD... -- run one step, print how long it took, keep its exit code.
name=$1; shift
t0=$(date +%s)
echo "=== step: $name"
"$@"; rc=$?
echo "=== step: $name: $(( $(date +%s) - t0 )) s, exit $rc"
exit $rc
