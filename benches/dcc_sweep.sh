#!/bin/bash
# dcc code sweep in the slice at one or more corners: benches/dcc_sweep.sh tt [ss ff]
# DCC_TEMP and DCC_VDD override the corner's temperature and supply, for the crossed conditions, and
# CLK_HIGH_PCT the input clock's duty in percent of the period (45 unless set)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -gt 0 ] || set -- tt ss ff
bench=dcc_sweep

for corner in "$@"; do
  name=$corner${DCC_TEMP:+_t$DCC_TEMP}${DCC_VDD:+_v$DCC_VDD}${CLK_HIGH_PCT:+_d$CLK_HIGH_PCT}
  dir=${DCC_SWEEP_DIR:-$root/build/dcc_sweep}/$name
  mkdir -p "$dir"
  header=$dir/header.spice
  netlist=$dir/cells.spice
  source "$root/benches/bench_lib.sh"

  "$root/benches/models.sh" "$corner" > "$header"
  [ -z "${DCC_TEMP:-}" ] || sed -i "s/^\.temp .*/.temp $DCC_TEMP/" "$header"
  [ -z "${DCC_VDD:-}" ] || sed -i "s/^\.param vdd=.*/.param vdd=$DCC_VDD/" "$header"
  supply=$(awk -F= '/^\.param vdd=/ {print $2}' "$header")

  # the cells below tx_out, and the kit buffer
  {
    for cell in clkrx park_inv dcc clkbuf div2 retime predrv cmlmux tapsw tapdac zload bias dccsense; do
      cat "$root/spice/$cell.sp"
    done
    awk '/^\.subckt sky130_fd_sc_hd__buf_2 /, /^\.ends/' "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  } > "$netlist"
  grep -q "^.subckt sky130_fd_sc_hd__buf_2 " "$netlist" || fail "no kit buffer in $netlist"

  # trim code nearest 50 ohm from this corner's zload sweep, which only sets the pad level
  trim_search
  echo "trim_code = $trim_code"

  # code schedule
  python3 - "$dir" "$supply" <<'EOF' || fail "no code schedule"
import sys

folder, vdd = sys.argv[1], float(sys.argv[2])
period, start, edge = 625e-12, 10e-9, 50e-12
# six periods a code, ten after a change of four bits or more, whose kick moves the dcc bias for a
# few ns; the last two whole pulses before the next change are read
changes, time = [0.0], start
for code in range(1, 64):
    changes.append(time)
    time += period * (10 if code % 8 == 0 else 6)
changes.append(time)
hold = 20e-9
with open(f"{folder}/dcc_sweep_schedule.txt", "w") as out:
    out.write(" ".join("%.6e" % t for t in changes) + "\n")
with open(f"{folder}/dcc_sweep_codes.inc", "w") as out:
    for bit in range(6):
        points = ["0 0"]
        for code in range(1, 64):
            old, new = (code - 1) >> bit & 1, code >> bit & 1
            if old != new:
                points.append("%.6e %g %.6e %g" % (changes[code], old * vdd, changes[code] + edge, new * vdd))
        out.write(f"vd{bit} dcc{bit}s 0 pwl({' '.join(points)})\n")
    out.write(f"* stop {changes[-1] + hold:.6e}\n")
EOF
  stop=$(awk '$2 == "stop" {print $3}' "$dir/dcc_sweep_codes.inc")

  rm -f "$dir/dcc_sweep.txt" "$dir/codes.txt"
  deck "$root/benches/dcc_sweep.sp" "$dir/dcc_sweep.cir"
  sed -i "s/@STOP@/$stop/" "$dir/dcc_sweep.cir"
  run_deck "$dir/dcc_sweep.cir" "$dir/dcc_sweep.log"
  [ -s "$dir/dcc_sweep.txt" ] || fail "missing waveform $dir/dcc_sweep.txt"

  echo "corner = $name"
  python3 - "$dir" "$supply" <<'EOF' || fail "no figures from $dir/dcc_sweep.txt"
import sys
import numpy as np

folder, vdd = sys.argv[1], float(sys.argv[2])
period = 625e-12
changes = [float(t) for t in open(f"{folder}/dcc_sweep_schedule.txt").read().split()]
# a change moves the first ckm rise 0.86 to 1.26 ns after it by 85 % of its step, and the next within 3 %
settled = 1.9e-9

data = np.loadtxt(f"{folder}/dcc_sweep.txt")
keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
time = data[keep, 0]


def slopes(y):
    h = np.diff(time)
    d = np.empty_like(y)
    d[1:-1] = (h[:-1] ** 2 * (y[2:] - y[1:-1]) + h[1:] ** 2 * (y[1:-1] - y[:-2])) / (h[:-1] * h[1:] * (h[:-1] + h[1:]))
    d[0], d[-1] = (y[1] - y[0]) / h[0], (y[-1] - y[-2]) / h[-1]
    return d


# mid-rail crossings on cubic hermite pieces between the time points
def crossings(y):
    y = y - vdd / 2
    d = slopes(y)
    rises, falls = [], []
    for k in np.nonzero((y[:-1] > 0) != (y[1:] > 0))[0]:
        h = time[k + 1] - time[k]
        rise = (y[k + 1] - y[k]) / h
        c = (y[k], d[k], (3 * rise - 2 * d[k] - d[k + 1]) / h, (d[k] + d[k + 1] - 2 * rise) / h**2)
        roots = [r.real for r in np.roots(c[::-1]) if abs(r.imag) < 1e-3 * h and 0 <= r.real <= h]
        x = roots[0] if roots else -y[k] * h / (y[k + 1] - y[k])
        (rises if y[k + 1] > y[k] else falls).append(time[k] + x)
    return np.array(rises), np.array(falls)


# mean high time of the last two pulses that end before the next change, or nan without them. Two,
# because the divider's load on ck makes the duty alternate from one period to the next
def high(edges, begin, end):
    rises, falls = edges
    pulses = [(r, falls[falls > r][0]) for r in rises if np.any(falls > r)]
    pulses = [(r, f) for r, f in pulses if f < end][-2:]
    if len(pulses) < 2 or pulses[0][0] < begin:
        return np.nan
    return np.mean([f - r for r, f in pulses])


# the mux clock pins, and the dcc outputs ahead of clkbuf
phases = {name: crossings(data[keep, 2 * n + 1]) for n, name in enumerate(("ckm", "ckmb", "cko", "ckbo"))}
table = {name: np.array([high(edges, changes[code] + settled, changes[code + 1]) for code in range(64)]) * 1e12
         for name, edges in phases.items()}
held = {name: high(edges, time[-1] - 4 * period, time[-1]) * 1e12 for name, edges in phases.items()}

# a code that swallows a phase stops the sweep before any table is written
missing = [f"{name} at codes {' '.join(str(code) for code in np.nonzero(np.isnan(table[name]))[0])}"
           for name in phases if np.any(np.isnan(table[name]))]
missing += [f"{name} after the last code" for name in phases if np.isnan(held[name])]
if missing:
    sys.exit("no two settled pulses: " + ", ".join(missing))

with open(f"{folder}/codes.txt", "w") as out:
    out.write("# code ckm_high_ps ckmb_high_ps cko_high_ps ckbo_high_ps\n")
    for code in range(64):
        out.write("%d %.3f %.3f %.3f %.3f\n" % (code, *[table[name][code] for name in phases]))

# ckm's high time grows with the code and ckmb's shrinks
for name, sign in (("ckm", 1), ("ckmb", -1), ("cko", 1), ("ckbo", -1)):
    h = sign * table[name]
    step = np.diff(h)
    print(f"{name}_high_code32_ps = {table[name][32]:.2f}")
    print(f"{name}_reach_up_ps = {h[63] - h[32]:.2f}")
    print(f"{name}_reach_down_ps = {h[32] - h[0]:.2f}")
    print(f"{name}_step_max_ps = {np.max(np.abs(step)):.2f}")
    print(f"{name}_step_min_ps = {np.min(step):.2f}")
    print(f"{name}_step_max_code = {int(np.argmax(np.abs(step))) + 1}")
    print(f"{name}_hold_drift_ps = {held[name] - table[name][63]:.2f}")
equal = np.nonzero(np.diff(np.sign(table["ckm"] - table["ckmb"])))[0]
print(f"equal_high_code = {int(equal[0]) + 1 if len(equal) else -1}")
EOF
  # children's cpu time of this shell, less that of the corners before; times must not run in a subshell
  times > "$dir/times.txt"
  spent=$(awk 'NR == 2 {split($1, u, "m"); split($2, s, "m"); print u[1] * 60 + u[2] + s[1] * 60 + s[2]}' "$dir/times.txt")
  awk -v now="$spent" -v before="${spent_before:-0}" 'BEGIN {printf "cpu_seconds = %.0f\n", now - before}'
  spent_before=$spent
done
