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

# trim code nearest 50 ohm, swept on the drawn txp load
deck "$root/benches/outstage_pad.sp" "$dir/outstage_pad.cir"
run_deck "$dir/outstage_pad.cir" "$dir/outstage_pad.log"
grep '^zload_code ' "$dir/outstage_pad.log" > "$dir/outstage_codes.txt" || true
[ "$(awk 'NF == 3 && $3 + 0 > 0' "$dir/outstage_codes.txt" | wc -l)" -eq 32 ] \
  || fail "pad sweep did not give 32 codes, see $dir/outstage_pad.log"
read -r trim_code zload_ohm < <(awk '{d = $3 - 50; if (d < 0) d = -d; if (NR == 1 || d < best) {best = d; code = $2; ohm = $3}}
  END {print code, ohm}' "$dir/outstage_codes.txt")

# the lane's outstage deck at tap code 0 only
# the extracted tx_out comes from the netlist, and its drivers are the schematics the lane simulates
rm -f "$dir"/outstage_tap*.txt
deck "$root/benches/outstage.sp" "$dir/outstage_full.cir"
grep -q "^\.include $netlist\$" "$dir/outstage_full.cir" || fail "outstage.sp no longer includes the netlist"
grep -q '^while code < 16$' "$dir/outstage_full.cir" || fail "outstage.sp no longer sweeps 16 tap codes"
drivers=".include $root/spice/predrv.sp\n.include $root/spice/tapdac.sp\n.include $root/spice/bias.sp"
sed -e "s#^\.include $netlist\$#&\n$drivers#" -e 's/^while code < 16$/while code < 1/' \
  "$dir/outstage_full.cir" > "$dir/outstage.cir"
run_deck "$dir/outstage.cir" "$dir/outstage.log"
[ -s "$dir/outstage_tap0.txt" ] || fail "missing waveform $dir/outstage_tap0.txt"
tail_a=$(awk '$1 == "outstage_tail" && $2 == 0 {print $3}' "$dir/outstage.log")
[[ $tail_a =~ ^[0-9.eE+-]+$ ]] || fail "no tail current at tap 0, see $dir/outstage.log"

swing=$("$measure" swing --wave "$dir/outstage_tap0.txt" --start 1.125e-9 --stop 8.6e-9 | awk '$1 == "swing_mvppd" {print $3}')
[ -n "$swing" ] || fail "no swing at tap 0"

echo "swing_mvppd = $swing"
echo "tail_ma = $(awk -v a="$tail_a" 'BEGIN {printf "%.3f", a * 1000}')"
echo "zload_ohm = $zload_ohm"
echo "trim_code = $trim_code"
