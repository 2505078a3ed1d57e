#!/bin/sh
# usage: benches/sizing.sh CELL [tt|ss] [output folder], for the sweep in benches/CELL_sizing.sp
set -eu

if [ $# -lt 1 ]; then
  echo "sizing: usage: benches/sizing.sh CELL [tt|ss] [output folder]" >&2
  exit 2
fi
cell=$1
corner=${2:-tt}
out=${3:-build/benches}
source_deck=$(dirname "$0")/${cell}_sizing.sp
if [ ! -f "$source_deck" ]; then
  echo "sizing: no sweep for $cell (no $source_deck)" >&2
  exit 2
fi
case $corner in
  tt) vdd=1.8 temp=25 ;;
  ss) vdd=1.6 temp=100 ;;
  *) echo "sizing: unknown corner $corner (tt or ss)" >&2; exit 2 ;;
esac

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
if [ ! -f "$models" ]; then
  echo "sizing: no model library at $models" >&2
  exit 1
fi

# deck with models and corner filled in
mkdir -p "$out"
deck=$out/${cell}_sizing_$corner.sp
log=$out/${cell}_sizing_$corner.log
sed -e "s|^\.lib \$PDK_ROOT/.* tt\$|.lib $models $corner|" \
    -e "s|^\.temp .*|.temp $temp|" \
    -e "s|^\.param vdd=1\.8 |.param vdd=$vdd |" \
    "$source_deck" > "$deck"

if ! OMP_NUM_THREADS=1 ngspice -b "$deck" > "$log" 2>&1; then
  echo "sizing: ngspice failed, see $log" >&2
  exit 1
fi

# every transient must leave one complete row under the header, which starts with wn
if grep -Eiq '^ *(error|fatal)|failed|aborted|timestep too small|no such' "$log"; then
  grep -Ei '^ *(error|fatal)|failed|aborted|timestep too small|no such' "$log" | head -5 >&2
  echo "sizing: ngspice reported errors, see $log" >&2
  exit 1
fi
runs=$(grep -c '^No. of Data Rows' "$log" || true)
table=$(awk '!width && /^wn[0-9]* / { width = NF; print; next }
             width && NF == width && $0 ~ /^[0-9.]+( [-0-9.eE+]+)+$/' "$log")
rows=$(($(printf '%s\n' "$table" | wc -l) - 1))
if [ "$runs" -eq 0 ] || [ "$rows" -ne "$runs" ]; then
  echo "sizing: $runs transients but $rows complete rows, see $log" >&2
  exit 1
fi

echo "cell $cell, corner $corner, $vdd V, $temp C"
printf '%s\n' "$table"
