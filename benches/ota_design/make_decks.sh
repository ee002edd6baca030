#!/bin/sh
set -e
here=$(cd "$(dirname "$0")" && pwd)
. "$here/../design_netlist.sh"
design_netlist cfc_ota "$1" "${2:-}"
cd "$1"
cp "$here/opreport.inc" .

# GAIN AND GM DECKS
gain() {
  sed -e "s#NETLIST#$netlist#" -e "s/MOSCORNER/$2/" -e "s/RESCORNER/$3/" -e "s/TEMPVAL/$4/" -e "s/IBIASVAL/$5/" \
    "$here/gain_template.cir" > "gain_$1.cir"
}
gain tt mos_tt res_typ 27 1u
gain ss_hot mos_ss res_wcs 125 0.95u
gain ff_cold mos_ff res_bcs -40 1.05u
gain tt_m40 mos_tt res_typ -40 1u
gain tt_125 mos_tt res_typ 125 1u
sed -e "s#NETLIST#$netlist#" "$here/op_template.cir" > op_tt.cir

# START-UP DECKS
# tt keeps the plain names, the other corners add their name to the deck's.
tran() {
  sed -e "s#NETLIST#$netlist#" -e "s/MOSCORNER/$mos/" -e "s/RESCORNER/$res/" -e "s/TEMPVAL/$temp/" \
    -e "s/VDDSRC/$2/" -e "s/ENSRC/$3/" -e "s/IBSRC/$4/" -e "s/UICFLAG/$5/" \
    -e "s/TRFILE/tran_$1$suffix.txt/" "$here/tran_template.cir" > "tran_$1$suffix.cir"
  startup_decks="$startup_decks tran_$1$suffix"
}
startup() {
  suffix=$1 mos=$2 res=$3 temp=$4 ibias=$5
  tran en 3.3 "pwl 0 0 2u 0 2.01u 3.3" "$ibias" ""
  tran zero "pwl 0 0 5u 3.3" "pwl 0 0 5u 3.3" "pwl 0 0 5u $ibias" uic
  tran stuck 3.3 3.3 "$ibias" uic
  # the zero-current state of the generator, forced with EN high
  sed -i 's/^cint out 0 10p/cint out 0 10p\n.ic v(xota.bias_p)=3.3 v(xota.bias_n)=0 v(xota.gen_source)=3.3 v(vdd)=3.3 v(en)=3.3 v(ibias)=2.05 v(xota.start)=0 v(inp)=0.842/' "tran_stuck$suffix.cir"
}
startup_decks=
startup "" mos_tt res_typ 27 1u
startup _ss_hot mos_ss res_wcs 125 0.95u
startup _ff_cold mos_ff res_bcs -40 1.05u
startup _sf_hot mos_sf res_typ 125 0.95u
startup _fs_cold mos_fs res_typ -40 1.05u

# IBIAS DIRECTION DECKS
# ibias_out sinks 1 uA out of the pin as the port table says, ibias_in pushes it in.
sed -e "s#NETLIST#$netlist#" -e "s/IBIASSOURCE/ibias ibias 0 1u/" "$here/ibias_template.cir" > ibias_out.cir
sed -e "s#NETLIST#$netlist#" -e "s/IBIASSOURCE/ibias 0 ibias 1u/" "$here/ibias_template.cir" > ibias_in.cir

# RUNS
# At most six simulators at once, each on one thread.
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
status=0
printf '%s\n' op_tt gain_tt gain_ss_hot gain_ff_cold gain_tt_m40 gain_tt_125 $startup_decks ibias_out ibias_in |
  xargs -P 6 -I {} sh -c 'ngspice -b "$1.cir" > "$1.log" 2>&1 || { echo "$1: ngspice exit $?" >&2; exit 1; }' sh {} ||
  status=1
if grep -il 'error' ./*.log; then exit 1; fi
exit $status
