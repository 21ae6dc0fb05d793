#!/bin/bash
# dcc code sweep in the slice outside signoff, through the dccsweep bench: benches/dcc_sweep.sh tt [ss ff]
# DCC_TEMP and DCC_VDD override the corner's temperature and supply, for the crossed conditions,
# CLK_HIGH_PCT sets the input clock's duty in percent of the period (45 unless set), and
# DCC_MODELS=binned takes the kit's older binned model set in place of the combined one
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
[ $# -gt 0 ] || set -- tt ss ff
bench=dcc_sweep
models=${DCC_MODELS:-combined}
extracted=$root/build/extracted/tx_out_merged.spice

fail() {
  echo "$bench: $*" >&2
  exit 1
}

[ -s "$extracted" ] || fail "no $extracted, run make layout first"

binned_header() {
  local lib=$PDK_ROOT/sky130A/libs.tech/ngspice fet rescap vdd temp
  case "$1" in
    tt) fet=tt; rescap=res_typical__cap_typical; vdd=1.8;  temp=27 ;;
    ss) fet=ss; rescap=res_high__cap_high;      vdd=1.71; temp=110 ;;
    ff) fet=ff; rescap=res_low__cap_low;        vdd=1.89; temp=-40 ;;
    *) fail "unknown corner '$1' (tt, ss or ff)" ;;
  esac
  cat <<END
* $1, binned models
.param mc_mm_switch=0
.param mc_pr_switch=0
.include $lib/corners/$fet.spice
.include $lib/r+c/$rescap.spice
.include $lib/r+c/${rescap}__lin.spice
.include $lib/corners/$fet/specialized_cells.spice
.temp $temp
.param vdd=$vdd
END
}

# the simulator settings that signoff gives its own runs
spiceinit=$root/build/dcc_sweep/spiceinit
mkdir -p "$spiceinit"
printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa" \
  > "$spiceinit/.spiceinit"
export SPICE_USERINIT_DIR=$spiceinit

for corner in "$@"; do
  name=$corner${DCC_TEMP:+_t$DCC_TEMP}${DCC_VDD:+_v$DCC_VDD}${CLK_HIGH_PCT:+_d$CLK_HIGH_PCT}
  [ "$models" = combined ] || name=${name}_$models
  dir=${DCC_SWEEP_DIR:-$root/build/dcc_sweep}/$name
  mkdir -p "$dir"
  header=$dir/header.spice
  netlist=$dir/cells.spice

  case "$models" in
    combined) "$root/benches/models.sh" "$corner" > "$header" ;;
    binned) binned_header "$corner" > "$header" ;;
    *) fail "DCC_MODELS=$models is neither combined nor binned" ;;
  esac
  [ -z "${DCC_TEMP:-}" ] || sed -i "s/^\.temp .*/.temp $DCC_TEMP/" "$header"
  [ -z "${DCC_VDD:-}" ] || sed -i "s/^\.param vdd=.*/.param vdd=$DCC_VDD/" "$header"

  # the leaf cells as signoff lists them, with the extracted tx_out and the kit buffer
  {
    for cell in clkrx park_inv dcc clkbuf div2 retime predrv tapdac zload bias dccsense; do
      cat "$root/spice/$cell.sp"
    done
    cat "$extracted"
    awk '/^\.subckt sky130_fd_sc_hd__buf_2 /, /^\.ends/' "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  } > "$netlist"
  grep -q "^.subckt sky130_fd_sc_hd__buf_2 " "$netlist" || fail "no kit buffer in $netlist"

  echo "corner = $name"
  SIGNOFF_CORNER= SIGNOFF_DIR=$dir SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist bash "$root/benches/dccsweep.sh" \
    | tee "$dir/figures.txt"
done
