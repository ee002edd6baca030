#!/bin/sh
set -e
here=$(cd "$(dirname "$0")" && pwd)
. "$here/../design_netlist.sh"
design_netlist fvc_phases "$1" "${2:-}"
cd "$1"

# SOURCE DECKS
sources() {
  sed -e "s/MOSCORNER/$2/" -e "s/TEMPVAL/$3/" -e "s/IBIASVAL/$4/" "$here/sources_template.cir" > "sources_$1.cir"
}
sources tt mos_tt 27 0.5u
sources ss_hot mos_ss 125 0.475u
sources ff_cold mos_ff -40 0.525u
sources sf_hot mos_sf 125 0.475u
sources fs_cold mos_fs -40 0.525u

# RIPPLE DECK
# The sign-off bench at tt and 12 MHz, with the IBIAS line's swing over the ramp under test.
{
  echo "* IBIAS line ripple of fvc_phases at tt, 12 MHz, duty 0.2"
  echo ".lib cornerMOShv.lib mos_tt"
  echo ".temp 27"
  echo ".param vdd=3.3 ibias_scale=1 fcmp=12e6 duty=0.2"
  echo ".include $netlist"
  tail -n +2 "$here/../fvc_phases.sp" |
    sed 's/^print idd_ua$/print idd_ua\nmeas tran ripple pp v(ibias) from=$\&third to=$\&fifth\nlet ripple_mv = 1000*ripple\nprint ripple_mv/'
} > ripple_tt.cir

# EN FALLING DECKS
# EN falls at one point of the cycle at tt and 12 MHz, and the decks integrate the time in which the
# transfer gate (XFER or XFER_B active) and RST are both on, which must stay zero.
enfall() {
  {
    echo "* fvc_phases with EN falling $2 ns after the fourth VCMP edge, tt, 12 MHz"
    echo ".lib cornerMOShv.lib mos_tt"
    echo ".temp 27"
    echo ".param vdd=3.3 ibias_scale=1 fcmp=12e6 duty=0.2"
    echo ".include $netlist"
    tail -n +2 "$here/../fvc_phases.sp" |
      sed -e "s/^ven en 0 .*/ven en 0 pwl(0 0 100n 0 101n {vdd} {first_edge + 3*period + $2n} {vdd} {first_edge + 3*period + $2n + 1n} 0)/" \
          -e '/^\.tran /,$d'
    echo "bboth both 0 v = (max(v(xfer), vdd - v(xfer_b)) > vdd/2) && (v(rst) > vdd/2) ? 1 : 0"
    echo ".tran 0.05n {first_edge + 5*period}"
    echo ".control"
    echo "set num_threads=1"
    echo "run"
    echo "meas tran both_on integ v(both) from=2u"
    echo "let overlap_ns = 1e9*both_on"
    echo "print overlap_ns"
    echo ".endc"
    echo ".end"
  } > "enfall_$1.cir"
  enfall_decks="$enfall_decks enfall_$1"
}
enfall_decks=
# mid-ramp, the first gap, early and late in XFER, the second gap and mid-RST
enfall ramp -40
enfall gap 2
enfall transfer_early 5
enfall transfer_late 9
enfall reset_gap 12.5
enfall reset 25

# SUPPLY DECK
# The same bench with each part of fvc_phases on a supply branch of its own, so that the charge
# per VD50 period can be read part by part. Only the schematic has the parts: an extracted netlist is flat.
if [ -z "${2:-}" ]; then
  split='/^\.subckt fvc_phases /,/^\.ends/ {
  s/^\(Xclock_[^ ]*\) VDD /\1 VDD_CLOCK /
  s/^\(Xdivider\) VDD /\1 VDD_DIVIDER /
  s/^\(Xramp_[^ ]*\) VDD /\1 VDD_RAMP /
  s/^\(Xvd50\) VDD /\1 VDD_RAMP /
  s/^\(Xgap_1\) VDD /\1 VDD_TRANSFER /
  s/^\(Xtransfer[^ ]*\) VDD /\1 VDD_TRANSFER /
  s/^\(Xgap_2\) VDD /\1 VDD_RESET /
  s/^\(Xreset[^ ]*\) VDD /\1 VDD_RESET /
  s/^\(Xwatchdog_[^ ]*\) VDD /\1 VDD_WATCHDOG /
  s/^\.ends/vclock VDD VDD_CLOCK 0\nvdivider VDD VDD_DIVIDER 0\nvramp VDD VDD_RAMP 0\nvtransfer VDD VDD_TRANSFER 0\nvreset VDD VDD_RESET 0\nvwatchdog VDD VDD_WATCHDOG 0\n.ends/
  }'
  sed -e "$split" "$netlist" > fvc_phases_split.spice
  parts="clock divider ramp transfer reset watchdog"
  {
    echo "* fvc_phases supply charge by part at tt, 12 MHz, duty 0.2"
    echo ".lib cornerMOShv.lib mos_tt"
    echo ".temp 27"
    echo ".param vdd=3.3 ibias_scale=1 fcmp=12e6 duty=0.2"
    echo ".include fvc_phases_split.spice"
    tail -n +2 "$here/../fvc_phases.sp" | sed '/^\.endc/,$d'
    for part in $parts; do
      echo "meas tran charge_$part integ i(v.xdut.v$part) from=\$&third to=\$&fifth"
      echo "let ${part}_pc = 1e12*charge_$part"
      echo "print ${part}_pc"
    done
    echo ".endc"
    echo ".end"
  } > supply_tt.cir
  extra=supply_tt
fi

# CHARGE DECK
# Given an extracted netlist, the sign-off bench at tt and 12 MHz writes one VD50 period of every
# node, and charge_sum.py adds C V over them, to hold against the charge that the bench integrates.
# The window is the bench's third to fifth VCMP edge at 12 MHz, 2 us + 2 and + 4 periods. The bench
# drives VCMP, EN and IBIAS, so their charge comes from its sources, not from VDD.
if [ -n "${2:-}" ]; then
  {
    echo "* fvc_phases supply charge against C V at tt, 12 MHz, duty 0.2"
    echo ".lib cornerMOShv.lib mos_tt"
    echo ".temp 27"
    echo ".param vdd=3.3 ibias_scale=1 fcmp=12e6 duty=0.2"
    echo ".include $netlist"
    tail -n +2 "$here/../fvc_phases.sp" | sed -e '/^\.tran /,$d'
    echo ".tran 0.5n {first_edge + 4*period} {first_edge + 2*period - 1n}"
    echo ".control"
    echo "set num_threads=1"
    echo "run"
    echo "set filetype=ascii"
    echo "write charge_tt.raw"
    echo "let third = v(first_value)[0] + 2*v(period_value)[0]"
    echo "let fifth = third + 2*v(period_value)[0]"
    echo "meas tran charge integ i(vdd) from=\$&third to=\$&fifth"
    echo "let charge_pc = -1e12*charge"
    echo "print charge_pc"
    echo ".endc"
    echo ".end"
  } > charge_tt.cir
  extra=charge_tt
fi

# RUNS
# At most six simulators at once, each on one thread.
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
status=0
printf '%s\n' sources_tt sources_ss_hot sources_ff_cold sources_sf_hot sources_fs_cold ripple_tt $enfall_decks $extra |
  xargs -P 6 -I {} sh -c 'ngspice -b "$1.cir" > "$1.log" 2>&1 || { echo "$1: ngspice exit $?" >&2; exit 1; }' sh {} ||
  status=1
if grep -l -E '(^|[^_a-z])(error|Error|ERROR)([^_a-z]|$)' ./*.log; then exit 1; fi
if [ "$extra" = charge_tt ]; then
  python3 "$here/charge_sum.py" "$netlist" charge_tt.cir charge_tt.raw \
    --models "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib" \
    --start 2.1666667e-6 --stop 2.3333333e-6 --static 0.5e-6 --driven vcmp en ibias > charge_sum.log 2>&1 || status=1
fi
exit $status
