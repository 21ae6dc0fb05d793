#!/bin/sh
# model includes for a plain deck run outside signoff: benches/models.sh tt|ss|ff
set -e
lib=$PDK_ROOT/sky130A/libs.tech/combined
case "$1" in
  tt) fet=tt; rc=nom; rescap=res_typical__cap_typical; vdd=1.8;  temp=27 ;;
  ss) fet=ss; rc=high; rescap=res_high__cap_high;      vdd=1.71; temp=110 ;;
  ff) fet=ff; rc=low; rescap=res_low__cap_low;         vdd=1.89; temp=-40 ;;
  *) echo "models.sh: unknown corner '$1' (tt, ss or ff)" >&2; exit 2 ;;
esac
cat <<END
* $1
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $lib/continuous/parameters_fet_$fet.spice
.include $lib/continuous/parameters_res_$rc.spice
.include $lib/continuous/parameters_cap_$rc.spice
.include $lib/continuous/models_global.spice
.include $lib/continuous/models_fet.spice
.include $lib/continuous/models_bjt.spice
.include $lib/continuous/models_diodes.spice
.include $lib/continuous/models_resistors.spice
.include $lib/continuous/models_capacitors.spice
.include $lib/corners/$fet.spice
.include $lib/corners/$fet/specialized_cells.spice
.include $lib/rescap/$rescap.spice
.include $lib/rescap/${rescap}__lin.spice
.temp $temp
.param vdd=$vdd
END
