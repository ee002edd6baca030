#!/bin/sh
set -e
here=$(cd "$(dirname "$0")" && pwd)
. "$here/../design_netlist.sh"
design_netlist trim_dac "$1" "${2:-}"
cd "$1"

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
