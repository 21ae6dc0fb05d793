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

# return loss at tap 0, holding a steady one
rm -f "$dir/outstage_ac.txt" "$dir/return_loss.txt"
deck "$root/benches/outstage_ac.sp" "$dir/outstage_ac.cir"
run_deck "$dir/outstage_ac.cir" "$dir/outstage_ac.log"
number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'
read -r ac_tail ac_common ac_supply <<< "$(awk '$1 == "outstage_ac_op" && NF == 4 {print $2, $3, $4}' "$dir/outstage_ac.log")"
[[ ${ac_tail:-} =~ $number && ${ac_common:-} =~ $number && ${ac_supply:-} =~ $number ]] \
  || fail "no operating point in $dir/outstage_ac.log"

# the static tail must match the transient's, and the pads must sit half a load drop below vdd
awk -v a="$ac_tail" -v t="$tail_a" 'BEGIN {exit !(t > 0 && a > 0.95 * t && a < 1.05 * t)}' \
  || fail "ac tail $ac_tail A against $tail_a A in the transient"
awk -v a="$ac_tail" -v c="$ac_common" -v s="$ac_supply" -v r="$zload_ohm" \
  'BEGIN {drop = s - c; want = a * r / 2; exit !(drop > 0.9 * want && drop < 1.1 * want)}' \
  || fail "pad common mode $ac_common V with $ac_tail A into $zload_ohm ohm loads from $ac_supply V"

# 73 finite points from 50 MHz to 3.2 GHz
awk -v pattern="$number" 'NF != 4 || $2 !~ pattern || $3 !~ pattern || $4 !~ pattern {bad = 1}
  NR == 1 {first = $1} {last = $1}
  END {exit !(!bad && NR == 73 && first > 4.99999e7 && first < 5.00001e7 && last > 3.19999e9 && last < 3.20001e9)}' \
  "$dir/outstage_ac.txt" || fail "ac sweep incomplete or not finite, see $dir/outstage_ac.txt"
awk 'BEGIN {print "# frequency_hz sdd11_db zdd_re_ohm zdd_im_ohm"} {print $1, $2, $3, $4}' \
  "$dir/outstage_ac.txt" > "$dir/return_loss.txt"
read -r sdd11 sdd11_hz <<< "$(awk 'NR == 1 || $2 > worst {worst = $2; at = $1} END {print worst, at}' "$dir/outstage_ac.txt")"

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
echo "sdd11_db = $(awk -v x="$sdd11" 'BEGIN {printf "%.2f", x}')"
echo "sdd11_worst_ghz = $(awk -v f="$sdd11_hz" 'BEGIN {printf "%.3f", f / 1e9}')"
echo "ac_tail_ma = $(awk -v a="$ac_tail" 'BEGIN {printf "%.3f", a * 1000}')"
echo "ac_common_v = $(awk -v c="$ac_common" 'BEGIN {printf "%.3f", c}')"
echo "zload_ohm = $zload_ohm"
echo "trim_code = $trim_code"
