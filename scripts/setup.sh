#!/usr/bin/env bash
# setup.sh -- check the machine has what rung-lift needs (make setup; make and make test
# start with it); idempotent. Names EACH missing tool and the kit, and exits 1 having
# written nothing; with all present it creates build/ and exits 0. The EDA tools and the
# kit are part of this machine kind; .ci/run installs the Debian packages (make, tcl,
# tcllib, imagemagick) when one is missing. Nothing is downloaded here.
set -u
cd "$(dirname "$0")/.."
miss=0
no() { echo "setup: $*"; miss=1; }
for tu in "make:the flow" "tclsh:every script" "ngspice:the benches" "magic:layout, DRC, extraction" \
          "netgen:LVS" "klayout:DRC deck, layout picture" "xschem:make views-test netlists the symbol" \
          "openvaf:the Verilog-A model" "convert:ImageMagick, the datasheet plots of make views"; do
  command -v "${tu%%:*}" >/dev/null || no "${tu%%:*} not found on PATH (${tu#*:})"
done
echo 'package require json' | tclsh >/dev/null 2>&1 || no "tcllib (package json) not found by tclsh; scripts/lvs.tcl reads netgen's JSON with it"
: "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"
kit=$PDK_ROOT/$PDK
if [ ! -d "$kit" ]; then no "kit '$PDK' not found: no folder $kit (set PDK_ROOT and PDK)"
else
  for f in libs.tech/combined/sky130.lib.spice libs.tech/magic/$PDK.magicrc libs.tech/netgen/${PDK}_setup.tcl \
           libs.tech/klayout/drc/${PDK}_mr.drc; do
    [ -f "$kit/$f" ] || no "kit '$PDK': $kit/$f not found"
  done
fi
[ $miss = 0 ] || { echo "setup: FAILED (kit $kit); nothing written"; exit 1; }
mkdir -p build
echo "setup: ok ($kit)"
