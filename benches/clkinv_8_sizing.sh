#!/bin/sh
# usage: benches/clkinv_8_sizing.sh [tt|ss] [output folder]
set -eu

corner=${1:-tt}
out=${2:-build/benches}
case $corner in
  tt) vdd=1.8 temp=25 ;;
  ss) vdd=1.6 temp=100 ;;
  *) echo "clkinv_8_sizing: unknown corner $corner (tt or ss)" >&2; exit 2 ;;
esac

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
if [ ! -f "$models" ]; then
  echo "clkinv_8_sizing: no model library at $models" >&2
  exit 1
fi

# deck with models and corner filled in
mkdir -p "$out"
deck=$out/clkinv_8_sizing_$corner.sp
log=$out/clkinv_8_sizing_$corner.log
sed -e "s|^\.lib \$PDK_ROOT/.* tt\$|.lib $models $corner|" \
    -e "s|^\.temp .*|.temp $temp|" \
    -e "s|^\.param vdd=1\.8 |.param vdd=$vdd |" \
    "$(dirname "$0")/clkinv_8_sizing.sp" > "$deck"

if ! OMP_NUM_THREADS=1 ngspice -b "$deck" > "$log" 2>&1; then
  echo "clkinv_8_sizing: ngspice failed, see $log" >&2
  exit 1
fi

# every transient must leave one complete row
if grep -Eiq '^ *(error|fatal)|failed|aborted|timestep too small|no such' "$log"; then
  grep -Ei '^ *(error|fatal)|failed|aborted|timestep too small|no such' "$log" | head -5 >&2
  echo "clkinv_8_sizing: ngspice reported errors, see $log" >&2
  exit 1
fi
runs=$(grep -c '^No. of Data Rows' "$log" || true)
table=$(awk '/^wn tr_ps / || (NF == 6 && $0 ~ /^[0-9.]+( [-0-9.eE+]+){5}$/)' "$log")
rows=$(($(printf '%s\n' "$table" | wc -l) - 1))
if [ "$runs" -eq 0 ] || [ "$rows" -ne "$runs" ]; then
  echo "clkinv_8_sizing: $runs transients but $rows complete rows, see $log" >&2
  exit 1
fi

echo "corner $corner, $vdd V, $temp C"
printf '%s\n' "$table"
