#!/bin/sh
# dcc code sweep at one or more corners: benches/dcc_sweep.sh tt [ss ff]
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -gt 0 ] || set -- tt ss ff

for corner in "$@"; do
  run=$root/build/dcc_sweep/$corner
  mkdir -p "$run"
  "$root/benches/models.sh" "$corner" > "$run/models.inc"
  cp "$root/benches/dcc_sweep.sp" "$run/"
  ln -sfn "$root/spice" "$run/spice"

  # the deck finds models.inc and spice/ beside it
  (cd "$run" && ngspice -b dcc_sweep.sp > dcc_sweep.log 2>&1) || {
    echo "dcc_sweep.sh: ngspice failed at $corner, see $run/dcc_sweep.log" >&2
    exit 1
  }
  if grep -q "failed" "$run/dcc_sweep.log"; then
    echo "dcc_sweep.sh: a measurement failed at $corner, see $run/dcc_sweep.log" >&2
    exit 1
  fi

  grep '^code ' "$run/dcc_sweep.log" > "$run/codes.txt"
  echo "corner = $corner"
  grep -E '^[a-z_]+ = ' "$run/dcc_sweep.log"
done
