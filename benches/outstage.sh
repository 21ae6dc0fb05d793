#!/bin/bash
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
measure=$root/build/bin/atrem_measure
mkdir -p "$dir"

bench=outstage
source "$root/benches/bench_lib.sh"

[ -x "$measure" ] || fail "$measure is missing, build it with make -C model"

# zload sweep
trim_search

# tap sweep
# its 4 ps step moves every code's de-emphasis by under 0.01 dB and the swing by under 0.5 mV from 2 ps
rm -f "$dir"/outstage_tap*.txt "$dir/outstage_deemph.txt"
deck "$root/benches/outstage.sp" "$dir/outstage.cir"
run_deck "$dir/outstage.cir" "$dir/outstage.log"
tail_a=$(awk '$1 == "outstage_tail" && $2 == 0 {print $3}' "$dir/outstage.log")
[[ $tail_a =~ ^[0-9.eE+-]+$ ]] || fail "no tail current at tap 0, see $dir/outstage.log"

# measurements
# long-run windows are the middle of UIs 8 and 16, clear of the clock crossing and of data feedthrough
windows=(--long-high 3.09e-9 3.23e-9 --long-low 5.59e-9 5.73e-9 --nyquist 6.75e-9 8.6e-9)
values=()
for code in $(seq 0 15); do
  wave=$dir/outstage_tap$code.txt
  [ -s "$wave" ] || fail "missing waveform $wave"
  db=$("$measure" deemph --wave "$wave" "${windows[@]}" | awk '$1 == "deemph_db" {print $3}')
  [ -n "$db" ] || fail "no de-emphasis at tap $code"
  values+=("$db")
done
swing=$("$measure" swing --wave "$dir/outstage_tap0.txt" --start 1.125e-9 --stop 8.6e-9 | awk '$1 == "swing_mvppd" {print $3}')
[ -n "$swing" ] || fail "no swing at tap 0"
steps=$("$measure" steps --values "${values[@]}")
step_max=$(awk '$1 == "step_max_db" {print $3}' <<< "$steps")
step_min=$(awk '$1 == "step_min_db" {print $3}' <<< "$steps")
[ -n "$step_max" ] && [ -n "$step_min" ] || fail "no de-emphasis steps"

for code in $(seq 0 15); do
  echo "tap $code deemph_db ${values[$code]}" >> "$dir/outstage_deemph.txt"
done

echo "swing_mvppd = $swing"
echo "deemph_code0_db = ${values[0]}"
echo "deemph_top_db = ${values[15]}"
echo "deemph_step_db = $step_max"
echo "deemph_least_step_db = $step_min"
echo "tail_ma = $(awk -v a="$tail_a" 'BEGIN {printf "%.3f", a * 1000}')"
echo "zload_ohm = $zload_ohm"
echo "trim_code = $trim_code"
