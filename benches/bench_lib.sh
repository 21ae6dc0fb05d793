# sourced by the command benches after bench, root, dir, header and netlist are set

fail() {
  echo "$bench: $*" >&2
  exit 1
}

# ngspice can finish with a zero status after an aborted analysis, so its log is checked as well
deck_errors=${deck_errors:-"^error|simulation\(s\) aborted|timestep too small|singular matrix"}

run_deck() {
  local deck=$1 log=$2
  ngspice -b "$deck" > "$log" 2>&1 || fail "ngspice failed on $deck, see $log"
  if grep -Eiq "$deck_errors" "$log"; then
    fail "simulation error in $deck, see $log"
  fi
}

deck() {
  sed -e "s#@HEADER@#$header#" -e "s#@NETLIST@#$netlist#" -e "s#@ROOT@#$root#" \
      -e "s#@DIR@#$dir#" -e "s#@TRIM@#${trim_code:-0}#" -e "s#@DCC@#${dcc_code:-0}#" \
      -e "s#@LAUNCH@#${launch_ps:-0}#g" "$1" > "$2"
}

# trim code nearest 50 ohm from the zload sweep, into trim_code and zload_ohm
trim_search() {
  deck "$root/benches/outstage_zload.sp" "$dir/${bench}_zload.cir"
  run_deck "$dir/${bench}_zload.cir" "$dir/${bench}_zload.log"
  grep '^zload_code ' "$dir/${bench}_zload.log" > "$dir/${bench}_codes.txt" || true
  [ "$(awk 'NF == 3 && $3 + 0 > 0' "$dir/${bench}_codes.txt" | wc -l)" -eq 32 ] \
    || fail "zload sweep did not give 32 codes, see $dir/${bench}_zload.log"
  read -r trim_code zload_ohm < <(awk '{d = $3 - 50; if (d < 0) d = -d; if (NR == 1 || d < best) {best = d; code = $2; ohm = $3}}
    END {print code, ohm}' "$dir/${bench}_codes.txt")
}
