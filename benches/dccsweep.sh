#!/bin/bash
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
mkdir -p "$dir"

bench=dccsweep
deck_errors="^error|simulation\(s\) aborted|timestep too small|singular matrix|no such vector|unknown (node|vector)"
source "$root/benches/bench_lib.sh"
# 4 ps steps, because at 8 ps the high times moved by up to 0.8 ps and the steps between codes by up to
# 0.25 ps as the code moved the edges past the time points
step=4p

# trim code nearest 50 ohm from this corner's zload sweep, which only sets the pad level
trim_search
echo "trim_code = $trim_code"

# every code in one transient, figures named with the suffix
sweep() {
  local folder=$1 suffix=$2
  local header=$folder/header.spice dir=$folder
  local supply stop
  supply=$(awk -F= '/^\.param vdd=/ {v = $2} END {print v}' "$header")
  [ -n "$supply" ] || fail "no .param vdd in $header"

  rm -f "$folder/dcc_sweep.raw" "$folder/codes.txt" "$folder/pulses.txt"
  deck "$root/benches/dcc_sweep.sp" "$folder/dcc_sweep.cir"
  stop=$(python3 "$root/benches/dcc_sweep.py" prepare "$folder" "$supply" "$folder/dcc_sweep.cir" \
    "$netlist" "$root/benches/clocked_tx.sp") || fail "no code schedule or node list in $folder"
  sed -i -e "s/@STOP@/$stop/" -e "s/@STEP@/$step/" "$folder/dcc_sweep.cir"
  run_deck "$folder/dcc_sweep.cir" "$folder/dcc_sweep.log"
  [ -s "$folder/dcc_sweep.raw" ] || fail "missing waveform $folder/dcc_sweep.raw"
  python3 "$root/benches/dcc_sweep.py" read "$folder" "$supply" --suffix "$suffix" \
    || fail "no figures from $folder/dcc_sweep.raw"
}

mkdir -p "$dir/sweep"
cp "$header" "$dir/sweep/header.spice"
sweep "$dir/sweep" ""

# slow and cold inside the ss run, on the same models at -40 C and 1.71 V
if [ "${SIGNOFF_CORNER:-}" = ss ]; then
  mkdir -p "$dir/cold"
  sed -e "s/^\.temp .*/.temp -40/" -e "s/^\.param vdd=.*/.param vdd=1.71/" "$header" > "$dir/cold/header.spice"
  grep -q "^\.temp -40$" "$dir/cold/header.spice" && grep -q "^\.param vdd=1.71$" "$dir/cold/header.spice" \
    || fail "no .temp or .param vdd line to move in $header"
  sweep "$dir/cold" "_cold"
fi

# user and system time of the children of this shell, so times must not run in a subshell
times > "$dir/dccsweep_times.txt"
awk 'NR == 2 {split($1, u, "m"); split($2, s, "m"); printf "cpu_seconds = %.0f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2]}' "$dir/dccsweep_times.txt"
