#!/usr/bin/env bash
# setup.sh -- check the machine has what rung-lift needs; idempotent. Everything the
# project uses is already part of this machine kind (magic, netgen, ngspice, klayout,
# xschem, openvaf, tclsh and the sky130A kit); nothing is downloaded.
set -u
miss=0
for t in tclsh ngspice magic netgen klayout openvaf xargs; do
  command -v $t >/dev/null || { echo "setup: $t not found on PATH"; miss=1; }
done
: "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"
lib=$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice
[ -f "$lib" ] || { echo "setup: kit models $lib not found (set PDK_ROOT)"; miss=1; }
[ -f "$PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc" ] || { echo "setup: magicrc not found"; miss=1; }
echo 'package require json' | tclsh >/dev/null 2>&1 || { echo "setup: tcllib (package json) not found by tclsh; scripts/lvs.tcl reads netgen's JSON with it"; miss=1; }
mkdir -p build
[ $miss = 0 ] && echo "setup: ok ($PDK_ROOT/$PDK)"
exit $miss
