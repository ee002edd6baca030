#!/bin/sh
set -e
here=$(cd "$(dirname "$0")" && pwd)
usage="usage: make_decks.sh RUNDIR NETLIST CORNER=CODE..."
if [ $# -lt 3 ]; then echo "$usage" >&2; exit 2; fi
run=$1
given=$2
shift 2

# CORNERS
corner_values() {
  case $1 in
    tt) echo "mos_tt cap_typ 27 1.0" ;;
    ss_hot) echo "mos_ss cap_wcs 125 0.95" ;;
    ff_cold) echo "mos_ff cap_bcs -40 1.05" ;;
    sf_hot) echo "mos_sf cap_wcs 125 0.95" ;;
    fs_cold) echo "mos_fs cap_bcs -40 1.05" ;;
    *) return 1 ;;
  esac
}
for pair in "$@"; do
  code=${pair#*=}
  corner_values "${pair%%=*}" > /dev/null || { echo "unknown corner in $pair" >&2; exit 2; }
  case $code in
    '' | *[!0-9]*) echo "no code in $pair" >&2; exit 2 ;;
  esac
  if [ "$code" -gt 63 ]; then echo "code out of range in $pair" >&2; exit 2; fi
done

. "$here/../design_netlist.sh"
design_netlist fvc "$run" "$given"
cd "$run"
# the schematic's netlist keeps the hierarchy, and signoff's extraction joins the names with _
separator=_
if grep -qi '^\.subckt fvc_phases ' "$netlist"; then separator=.; fi

fill() {
  template=$1 deck=$2 corner=$3 deck_netlist=$4 frequency=$5 code=$6
  set -- $(corner_values "$corner")
  sed -e "s/MOSCORNER/$1/" -e "s/CAPCORNER/$2/" -e "s/TEMPVAL/$3/" -e "s/SCALEVAL/$4/" \
    -e "s/FREQVAL/$frequency/" -e "s/CODEVAL/$code/" -e "s|NETLIST|$deck_netlist|" -e "s/SEP/$separator/g" \
    "$here/${template}_template.cir" > "$deck.cir"
}

# PERIOD DECKS
# One long run per corner and frequency at that corner's code, read over its last VD50 period.
decks=""
for pair in "$@"; do
  for mhz in ${FREQUENCIES:-6 9.5 12}; do
    deck=period_${pair%%=*}_$(echo "$mhz" | tr . p)mhz
    fill period "$deck" "${pair%%=*}" "$netlist" "${mhz}e6" "${pair#*=}"
    decks="$decks $deck"
  done
done

# JUNCTION DECKS
# C1 by AC at six levels, with C1 brought out as a port. At fs_cold the operating point fails at the IBIAS
# node after gmin and source stepping, so fs_cold has none.
sed -e 's/^\(\.subckt fvc .*\)$/\1 C1/I' "$netlist" > fvc_c1.spice
for corner in tt ss_hot ff_cold sf_hot; do
  fill junction "junction_$corner" "$corner" "$PWD/fvc_c1.spice" 0 0
  decks="$decks junction_$corner"
done

# RUNS
# One worker for each core in CORES, pinned to it, or six unpinned. A worker claims the next deck by making
# a folder, which only one of them can.
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1 TIME='%U %S'
run_deck() {
  deck=$1
  shift
  if [ -x /usr/bin/time ]; then set -- "$@" /usr/bin/time -o "$deck.time"; fi
  "$@" ngspice -b "$deck.cir" > "$deck.log" 2>&1 || { echo "$deck: ngspice exit $?" >&2; return 1; }
}
worker() {
  failed=0
  for deck in $decks; do
    mkdir "$deck.claimed" 2> /dev/null || continue
    if [ "$1" = any ]; then run_deck "$deck" || failed=1; else run_deck "$deck" taskset -c "$1" || failed=1; fi
  done
  return $failed
}
rm -rf ./*.claimed
workers=""
for core in ${CORES:-any any any any any any}; do
  worker "$core" &
  workers="$workers $!"
done
status=0
for pid in $workers; do wait "$pid" || status=1; done
rm -rf ./*.claimed
if grep -l -E '(^|[^_a-z])(error|Error|ERROR)([^_a-z]|$)' ./period_*.log ./junction_*.log; then exit 1; fi
python3 "$here/budget.py" . > budget.log 2>&1 || { cat budget.log >&2; status=1; }
exit $status
