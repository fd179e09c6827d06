#!/usr/bin/env bash
# tally.sh FILE -- the closing line of make / make test: "N passed, N failed", the sum of the
# checks every step tallied ("<passed> <failed> <step>" lines written by scripts/step.sh).
# Exit 1 if any check failed or the tally is missing or empty.
f=${1:-build/tally.txt}
[ -s "$f" ] || { echo "0 passed, 1 failed (no tally in $f)"; exit 1; }
awk '{p+=$1; q+=$2} END {printf "%d passed, %d failed\n", p, q; exit (q>0)}' "$f"
