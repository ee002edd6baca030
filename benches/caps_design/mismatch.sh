#!/bin/sh
# usage: mismatch.sh NETLIST RUNDIR [SAMPLES]
# Runs caps_ac on NETLIST (the extracted fvc_caps) at tt with the kit's MIM mismatch,
# one fixed seed per sample, and prints the ratio's mean and sigma.
set -e
netlist=$(realpath "$1")
rundir=$2
samples=${3:-200}
here=$(dirname "$(realpath "$0")")
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
mkdir -p "$rundir"
cd "$rundir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
: > ratios.txt
seed=1
while [ "$seed" -le "$samples" ]; do
  {
    echo "* caps_ac with MIM mismatch, seed $seed"
    echo ".lib $models/cornerCAP.lib cap_typ_mismatch"
    echo ".option seed=$seed"
    echo ".include $netlist"
    tail -n +2 "$here/../caps_ac.sp"
  } > run.sp
  PDK=ihp-sg13g2 ngspice -b run.sp 2>&1 | sed -n 's/^c1_c2_ratio = //p' >> ratios.txt
  seed=$((seed + 1))
done
lines=$(wc -l < ratios.txt)
if [ "$lines" -ne "$samples" ]; then
  echo "mismatch.sh: $lines of $samples runs gave a ratio" >&2
  exit 1
fi
awk '{ s += $1; q += $1 * $1; n++ } END { m = s / n; v = q / n - m * m; if (v < 0) v = 0
  printf "samples = %d\nratio_mean = %.6f\nratio_sigma_pct = %.4f\n", n, m, 100 * sqrt(v) / m }' ratios.txt
