#!/bin/bash
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
corner=${SIGNOFF_CORNER:-tt}
mkdir -p "$dir"

bench=postcursor
deck_errors="^error|simulation\(s\) aborted|timestep too small|singular matrix|measure.*failed"
source "$root/benches/bench_lib.sh"

# dcc code near where the duty loop settles, and data timing against the ck to ckm delay
case $corner in
  ff*) dcc_code=40 launch_ps=180 ;;
  ss*) dcc_code=41 launch_ps=370 ;;
  *) dcc_code=39 launch_ps=320 ;;
esac

# trim code nearest 50 ohm
trim_search

# single ones in an even and an odd UI
rm -f "$dir/postcursor_pad.txt"
deck "$root/benches/postcursor.sp" "$dir/postcursor.cir"
run_deck "$dir/postcursor.cir" "$dir/postcursor.log"
[ -s "$dir/postcursor_pad.txt" ] || fail "missing waveform $dir/postcursor_pad.txt"

number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'
read -r _ even_ui even_mv even_main < <(grep '^postcursor_even ' "$dir/postcursor.log") || fail "no even pulse, see $dir/postcursor.log"
read -r _ odd_ui odd_mv odd_main < <(grep '^postcursor_odd ' "$dir/postcursor.log") || fail "no odd pulse, see $dir/postcursor.log"
for value in "$even_ui" "$even_mv" "$even_main" "$odd_ui" "$odd_mv" "$odd_main"; do
  [[ $value =~ $number ]] || fail "bad figure '$value', see $dir/postcursor.log"
done

printf 'post_delay_even_ui = %.3f\n' "$even_ui"
printf 'post_delay_odd_ui = %.3f\n' "$odd_ui"
printf 'post_cursor_even_mv = %.1f\n' "$even_mv"
printf 'post_cursor_odd_mv = %.1f\n' "$odd_mv"
printf 'main_cursor_even_mv = %.1f\n' "$even_main"
printf 'main_cursor_odd_mv = %.1f\n' "$odd_main"
echo "trim_code = $trim_code"
echo "dcc_code = $dcc_code"
