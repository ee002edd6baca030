#!/bin/sh
set -e
here=$(cd "$(dirname "$0")" && pwd)
. "$here/../design_netlist.sh"
design_netlist fvc "$1" "${2:-}"
cd "$1"

# SWITCH DECKS
# On-resistance of the reset switch, the transfer gate and the precharge switch at each corner.
switches() {
  sed -e "s/MOSCORNER/$2/" -e "s/TEMPVAL/$3/" "$here/switches_template.cir" > "switches_$1.cir"
}
switches tt mos_tt 27
switches ss_hot mos_ss 125
switches ff_cold mos_ff -40
switches sf_hot mos_sf 125
switches fs_cold mos_fs -40

# C1 NET
# The whole C1 net at tt by AC, with C1 brought out as a port, and the parts of C1 and VPK by hand.
sed -e 's/^\(\.subckt fvc .*\)$/\1 C1/I' "$netlist" > fvc_c1.spice
# the schematic's netlist keeps the hierarchy, and signoff's extraction joins the names with _
separator=_
if grep -qi '^\.subckt fvc_phases ' "$netlist"; then separator=.; fi
sed -e "s|NETLIST|$PWD/fvc_c1.spice|" -e "s/SEP/$separator/g" "$here/c1_template.cir" > c1_tt.cir

# STALL AND EN RISING
# C1's slope after VCMP returns from a stall with VD50 high, and IBIAS_OTA after EN rises, at tt and
# ss_hot (design review V3 and V4).
corner_deck() {
  sed -e "s/MOSCORNER/$3/" -e "s/CAPCORNER/$4/" -e "s/TEMPVAL/$5/" -e "s/SCALEVAL/$6/" \
    -e "s|NETLIST|$netlist|" -e "s/SEP/$separator/g" "$here/$1_template.cir" > "$1_$2.cir"
}
for deck in stall enrise; do
  corner_deck $deck tt mos_tt cap_typ 27 1.0
  corner_deck $deck ss_hot mos_ss cap_wcs 125 0.95
done

# RUNS
# At most six simulators at once, each on one thread.
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
status=0
printf '%s\n' switches_tt switches_ss_hot switches_ff_cold switches_sf_hot switches_fs_cold c1_tt \
  stall_tt stall_ss_hot enrise_tt enrise_ss_hot |
  xargs -P 6 -I {} sh -c 'ngspice -b "$1.cir" > "$1.log" 2>&1 || { echo "$1: ngspice exit $?" >&2; exit 1; }' sh {} ||
  status=1
if grep -l -E '(^|[^_a-z])(error|Error|ERROR)([^_a-z]|$)' ./*.log; then exit 1; fi
# the parts of C1 and VPK need the flat extracted netlist with its wiring
if [ "$separator" = _ ]; then
  python3 "$here/nets.py" "$netlist" "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib" \
    > nets.log 2>&1 || status=1
fi
exit $status
