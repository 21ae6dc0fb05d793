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

# clk_p high time as a fraction of the period, 45 % unless CLK_HIGH_PCT says otherwise
clk_high_pct=${CLK_HIGH_PCT:-45}
awk -v p="$clk_high_pct" 'BEGIN {exit !(p ~ /^[0-9]+(\.[0-9]+)?$/ && p >= 30 && p <= 70)}' \
  || { echo "${bench:-bench}: CLK_HIGH_PCT=$clk_high_pct is not a duty from 30 to 70 %" >&2; exit 1; }

deck() {
  sed -e "s#@HEADER@#$header#" -e "s#@NETLIST@#$netlist#" -e "s#@ROOT@#$root#" \
      -e "s#@CLK_HIGH@#$(awk -v p="$clk_high_pct" 'BEGIN {print p / 100}')#g" \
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

# blocks that the configuration does not list: a drawn block from its merged extraction, the others from
# their schematics and the kit's cells from the kit's netlist. lane.toml lists every block itself, and
# still simulates the drawn retime and predrv from their schematics (see signoff/pending)
complete_netlist() {
  local full=$dir/cells_full.spice cell
  local kit_cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  cp "$netlist" "$full"
  for cell in "$@"; do
    grep -q "^\.subckt $cell " "$full" && continue
    if [ -f "$root/layout/$cell.tcl" ]; then
      [ -s "$root/build/extracted/${cell}_merged.spice" ] || fail "no extraction of the drawn $cell, run make layout"
      echo ".include $root/build/extracted/${cell}_merged.spice" >> "$full"
    elif [ -f "$root/spice/$cell.sp" ]; then
      echo ".include $root/spice/$cell.sp" >> "$full"
    else
      [ -f "$kit_cells" ] || fail "no $kit_cells for $cell"
      awk -v cell="$cell" '$1 == ".subckt" && $2 == cell {on = 1} on {print} on && $1 == ".ends" {exit}' \
        "$kit_cells" >> "$full"
      grep -q "^\.subckt $cell " "$full" || fail "no subcircuit $cell in the project or the kit"
    fi
  done
  netlist=$full
}
