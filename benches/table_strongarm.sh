#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
dir=${1:?usage: table_strongarm.sh DIR [MAX_STEP]}
max_step=${2:-}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
mkdir -p "$dir"

bench=table_strongarm
source "$root/benches/bench_lib.sh"

# trip points straight and swapped and the decision time at 0.9 V, no mux check
deck "$root/benches/comparator.sp" "$dir/strongarm_table.cir"
sed -i -e "s/@CMS@/0.9/" -e "s/@STEPS@/10/" -e "s/@SLOTS@/0/" "$dir/strongarm_table.cir"

# At ff, 1.89 V and 110 C the latch regenerates within one 50 ps step, and decisions within 1 mV of the
# trip came out in no order of the input. The drift tables therefore pass a shorter max step, and 25 ps
# gave one clean trip there.
if [ -n "$max_step" ]; then
  [[ $max_step =~ ^[0-9]+(\.[0-9]+)?p$ ]] || fail "max step '$max_step' is not a time in ps"
  sed -i -E "s/^( *tran 50p [0-9]+n)$/\1 0 $max_step/" "$dir/strongarm_table.cir"
  [ "$(grep -c " 0 $max_step\$" "$dir/strongarm_table.cir")" -eq 2 ] || fail "no max step set in both transients"
fi
run_deck "$dir/strongarm_table.cir" "$dir/strongarm_table.log"

figures=$(awk '
  $1 == "trip" && $3 == 0 { straight = $4; found++ }
  $1 == "trip" && $3 == 1 { swapped = $4; found++ }
  $1 == "decide" && NF == 5 && $5 == 1 { late = $3 > $4 ? $3 : $4; decided = ($3 > 0 && $4 > 0) }
  END {
    if (found != 2 || !decided) exit 1
    for (i = 0; i < 2; i++) {
      trip = i ? swapped : straight
      if (trip > 39.9 || trip < -39.9) exit 1
    }
    printf "offset_mv = %.3f\n", (swapped - straight) / 2
    printf "decide_ns = %.3f\n", late
  }' "$dir/strongarm_table.log") || fail "no offset or decision time, see $dir/strongarm_table.log"

{
  echo "# strongarm through cmpmux at ${SIGNOFF_CORNER:-unknown}, 0.9 V common mode, offset from the straight and swapped trip points"
  echo "$figures"
} > "$dir/strongarm.txt"
echo "$figures"
