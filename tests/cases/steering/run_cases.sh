#!/bin/sh
# usage: run_cases.sh RUNDIR TRIM_DAC_NETLIST FVC_PHASES_NETLIST
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
test $# -eq 3 || { echo "usage: $0 RUNDIR TRIM_DAC_NETLIST FVC_PHASES_NETLIST" >&2; exit 2; }
for netlist in "$2" "$3"; do test -f "$netlist" || { echo "missing $netlist" >&2; exit 1; }; done
test "$(grep -ciE '^X[^ ]* (gate_ramp drive_ramp|gate_dump drive_dump) ' "$2")" -eq 4 ||
  { echo "$2 has not the four steering gate drivers to bypass" >&2; exit 1; }
mkdir -p "$1"
trim=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
phases=$(cd "$(dirname "$3")" && pwd)/$(basename "$3")
cd "$1"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
sed -f "$here/mid_swing.sed" "$trim" > trim_dac_mid_swing.spice
test "$(grep -ciE '^X[^ ]* (gate_ramp drive_ramp|gate_dump drive_dump) ' trim_dac_mid_swing.spice)" -eq 0 ||
  { echo "the drivers of $2 were not all bypassed" >&2; exit 1; }
# DECKS
# The sign-off bench at tt, once with the drawn driver and once with the gates crossing at half supply.
# Either netlist of trim_dac serves, the schematic's or signoff's extraction.
for case in low mid; do
  dac=$trim
  test $case = mid && dac=$PWD/trim_dac_mid_swing.spice
  {
    echo "* steering case $case at tt"
    echo ".lib cornerMOShv.lib mos_tt"
    echo ".temp 27"
    echo ".param vdd=3.3 ibias_scale=1"
    echo ".include $dac"
    echo ".include $phases"
    tail -n +2 "$root/benches/trim_steering.sp"
  } > $case.sp
done
# RUNS
# The two cases run side by side, each on one thread.
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b low.sp > low.log 2>&1 &
low_run=$!
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b mid.sp > mid.log 2>&1 &
mid_run=$!
failed=
wait $low_run || failed="$failed low"
wait $mid_run || failed="$failed mid"
for case in $failed; do echo "$case: ngspice failed, see $PWD/$case.log" >&2; done
test -z "$failed" || exit 1
# FIGURES
for case in low mid; do
  for figure in start_kick_mv end_kick_mv; do
    value=$(awk -v name=$figure '$1 == name && $2 == "=" {print $3}' $case.log)
    test -n "$value" || { echo "$case: no $figure in $PWD/$case.log" >&2; exit 1; }
    echo "${case}_$figure = $value"
  done
done
