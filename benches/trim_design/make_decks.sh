#!/bin/sh
set -e
here=$(cd "$(dirname "$0")" && pwd)
# The schematic's netlist, or the one given second (signoff's extraction, for example).
netlist=$(cd "$here/../.." && pwd)/build/netlist/trim_dac.spice
if [ -n "${2:-}" ]; then netlist=$(cd "$(dirname "$2")" && pwd)/$(basename "$2"); fi
test -f "$netlist" || { echo "missing $netlist" >&2; exit 1; }
grep -qi '^\.subckt trim_dac ' "$netlist" || { echo "$netlist has no trim_dac" >&2; exit 1; }
mkdir -p "$1" && cd "$1"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .

# OPERATING POINT DECKS
# Code 32, RAMP high, the output at 0.5 V; the bit-0 unit's gm and current for the Pelgrom estimate.
op() {
  sed -e "s/MOSCORNER/$2/" -e "s/TEMPVAL/$3/" -e "s/SCALEVAL/$4/" -e "s|NETLIST|$netlist|" \
    "$here/op_template.cir" > "op_$1.cir"
}
op tt mos_tt 27 1.0
op ss_hot mos_ss 125 0.95
op ff_cold mos_ff -40 1.05
op sf_hot mos_sf 125 0.95
op fs_cold mos_fs -40 1.05

# EN RISING
# IRP into a 0.5 V output from EN rising at 1 us, at tt, with RAMP high and code 32.
sed -e "s/MOSCORNER/mos_tt/" -e "s/TEMPVAL/27/" -e "s/SCALEVAL/1.0/" -e "s|NETLIST|$netlist|" \
  "$here/enrise_template.cir" > enrise_tt.cir
echo "decks written to $PWD"
