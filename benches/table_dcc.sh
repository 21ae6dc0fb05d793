#!/bin/bash
# writes DIR/dcc.txt and DIR/sense.txt from the clock path and the duty sensor: bash benches/table_dcc.sh DIR [FIRST LAST]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
dir=${1:?usage: bash benches/table_dcc.sh DIR [FIRST LAST]}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
supply=${SIGNOFF_VDD:-1.8}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

bench=table_dcc
source "$root/benches/bench_lib.sh"

# codes in the table
# The loop starts at code 32 and stops at the sensor's zero, at 28 to 34 on the nominal corners with the
# corrector that takes each edge from its own starved path (trained at each corner, 2026-12-22). The
# window leaves twelve codes below the lowest zero and eight above the highest, which holds the fourteen
# codes around the zero that the sensor fit below reads and a spread of mismatch samples. 0 63 gives the
# whole table, and DCC_TABLE_CODES (FIRST-LAST) sets the window for runs away from the sign-off clock,
# such as make duty.
window=${DCC_TABLE_CODES:-16-42}
first=${2:-${window%-*}}
last=${3:-${window#*-}}
[[ $first =~ ^[0-9]+$ && $last =~ ^[0-9]+$ ]] || fail "codes '$first' and '$last' are not whole numbers"
[ "$last" -le 63 ] && [ $((last - first)) -ge 15 ] || fail "codes $first to $last are not 16 or more codes within 0 to 63"

# trim code nearest 50 ohm in this run's zload table, which only sets the pad level under the muxes
[ -s "$dir/zload.txt" ] || fail "no $dir/zload.txt, the zload block run must come first"
trim_code=$(awk '!/^#/ && NF >= 2 {n++; d = $2 - 50; if (d < 0) d = -d; if (n == 1 || d < best) {best = d; code = $1}}
  END {if (n == 32) print code}' "$dir/zload.txt")
[ -n "$trim_code" ] || fail "$dir/zload.txt does not hold 32 codes"
echo "table_dcc_trim = $trim_code"

rm -f "$dir"/dccsense_*.txt "$dir"/dccsense_*.inc "$dir/dcc.txt" "$dir/sense.txt"

# code schedule
python3 - "$dir" "$supply" "$first" "$last" <<'EOF' || fail "no code schedule"
import sys

folder, vdd, first, last = sys.argv[1], float(sys.argv[2]), int(sys.argv[3]), int(sys.argv[4])
period, start, edge = 625e-12, 5e-9, 50e-12
# The sweep starts two or three codes below the window, on an even code, so every code is read on a
# period of the same parity as in a sweep from code 0, and it ends one code past the window, which
# the filter below needs. The start-up is a whole even count of periods for the same reason.
# At tt a sweep from code 22 read 0.06 to 0.15 ps of UI difference below the sweep from code 0,
# least at the top of the window, a history that fades with about the sensor's time constant.
begin, end = max(first - 2, 0) // 2 * 2, min(last + 1, 63)
# three periods a code, and four more after a change of four bits or more, whose kick on the
# starved nodes moves the dcc bias for a few ns. Each count is odd, so the codes are read on periods
# of opposite parity in turn: clkdiv's load on ck depends on its state, so ckm's duty alternates by
# about 3 ps from one period to the next, and the readings are then filtered to the two-period mean
changes, time = [0.0], start
for code in range(begin + 1, end + 1):
    changes.append(time)
    time += period * (7 if code % 8 == 0 else 3)
changes.append(time)
# the end code is then held for 8 ns to measure the sweep lag. At tt the lag read after 8 ns lay
# within 0.003 codes of the one read after 32 ns, and the held UI difference within 0.01 ps.
hold = 8e-9
with open(f"{folder}/dccsense_schedule.txt", "w") as out:
    out.write(f"{begin} {end}\n")
    out.write(" ".join("%.6e" % t for t in changes) + "\n")
with open(f"{folder}/dccsense_codes.inc", "w") as out:
    for bit in range(6):
        points = ["0 %g" % ((begin >> bit & 1) * vdd)]
        for index, code in enumerate(range(begin + 1, end + 1), 1):
            old, new = (code - 1) >> bit & 1, code >> bit & 1
            if old != new:
                points.append("%.6e %g %.6e %g" % (changes[index], old * vdd, changes[index] + edge, new * vdd))
        out.write(f"vd{bit} dcc{bit}s 0 pwl({' '.join(points)})\n")
    out.write(f"* stop {changes[-1] + hold:.6e}\n")
EOF
stop=$(awk '$2 == "stop" {print $3}' "$dir/dccsense_codes.inc")

# every code, one transient
deck "$root/benches/dccsense_sweep.sp" "$dir/dccsense_sweep.cir"
sed -i "s/@STOP@/$stop/" "$dir/dccsense_sweep.cir"
run_deck "$dir/dccsense_sweep.cir" "$dir/dccsense_sweep.log"
[ -s "$dir/dccsense_sweep.txt" ] || fail "missing waveform $dir/dccsense_sweep.txt"

# the sensor's dc transfer, from a copy with both clock pins at mid-rail
deck "$root/benches/dccsense_dc.sp" "$dir/dccsense_dc.cir"
run_deck "$dir/dccsense_dc.cir" "$dir/dccsense_dc.log"
awk '$1 == "sense_transfer" && NF == 3 {print $2, $3; found = 1} END {exit !found}' "$dir/dccsense_dc.log" \
  > "$dir/dccsense_transfer.txt" || fail "no dc transfer in $dir/dccsense_dc.log"

# readings per code, and the clock for the settling run
python3 - "$dir" "$supply" "$first" "$last" <<'EOF' || fail "no table from $dir/dccsense_sweep.txt"
import sys
import numpy as np

folder, vdd, first, last = sys.argv[1], float(sys.argv[2]), int(sys.argv[3]), int(sys.argv[4])
period = 625e-12
with open(f"{folder}/dccsense_schedule.txt") as schedule:
    begin, end = (int(code) for code in schedule.readline().split())
    changes = [float(t) for t in schedule.readline().split()]
codes = np.arange(begin, end + 1)
# a code change moves the first ckm rise 855 ps (ff) to 1264 ps (ss) after it, by 85 % of its step,
# and the next rise within 3 % of it. The reading is that second rise, the last before 120 ps after
# the next change, because a change of many bits kicks the starved nodes and bends ckm some 400 ps later.
reach = 120e-12

data = np.loadtxt(f"{folder}/dccsense_sweep.txt")
keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
time, ckm, ckmb = data[keep, 0], data[keep, 1], data[keep, 3]


def slopes(y):
    h = np.diff(time)
    d = np.empty_like(y)
    d[1:-1] = (h[:-1] ** 2 * (y[2:] - y[1:-1]) + h[1:] ** 2 * (y[1:-1] - y[:-2])) / (h[:-1] * h[1:] * (h[:-1] + h[1:]))
    d[0], d[-1] = (y[1] - y[0]) / h[0], (y[-1] - y[-2]) / h[-1]
    return d


# cubic hermite pieces, so 8 ps steps give crossings within 0.3 ps and means within 2 mV of 1 ps steps
def piece(y, d, k):
    h = time[k + 1] - time[k]
    rise = (y[k + 1] - y[k]) / h
    return y[k], d[k], (3 * rise - 2 * d[k] - d[k + 1]) / h, (d[k] + d[k + 1] - 2 * rise) / h**2


def mean(y, a, b):
    d = slopes(y)
    total = 0.0
    for k in range(np.searchsorted(time, a, "right") - 1, np.searchsorted(time, b, "right")):
        lo, hi = max(a, time[k]) - time[k], min(b, time[k + 1]) - time[k]
        if hi > lo:
            c = piece(y, d, k)
            total += sum(c[n] * (hi ** (n + 1) - lo ** (n + 1)) / (n + 1) for n in range(4))
    return total / (b - a)


difference = ckm - ckmb
slope = slopes(difference)
crossings = []
for k in np.nonzero((difference[:-1] > 0) != (difference[1:] > 0))[0]:
    c = piece(difference, slope, k)
    h = time[k + 1] - time[k]
    roots = [r.real for r in np.roots(c[::-1]) if abs(r.imag) < 1e-3 * h and 0 <= r.real <= h]
    x = roots[0] if roots else -difference[k] * h / (difference[k + 1] - difference[k])
    crossings.append((time[k] + x, difference[k + 1] > difference[k]))

def single(limit):
    rise = max(t for t, up in crossings if up and t < limit)
    fall = min(t for t, up in crossings if not up and t > rise)
    before = max(t for t, up in crossings if not up and t < rise)
    # one whole period that holds this rise and fall, and starts and ends with both pins at rest
    a = max(before + 40e-12, fall + 40e-12 - period)
    return rise, np.array([(period - 2 * (fall - rise)) * 1e12, mean(ckm, a, a + period), mean(ckmb, a, a + period)])


def reading(limit):
    return single(limit)[1]


def mean_of_two(limit):
    rise, last = single(limit)
    return (last + single(rise)[1]) / 2


# at an end code a mismatch sample can leave ckm and ckmb without a crossing in the read window, so up
# to four codes at the ends of the sweep are extrapolated from the eight codes next to them and listed in dcc.txt
swept, missing = [], []
for index, code in enumerate(codes):
    try:
        swept.append(reading(changes[index + 1] + reach))
    except ValueError:
        swept.append(np.full(3, np.nan))
        missing.append(index)
swept = np.array(swept)
if missing:
    count = len(codes)
    low = [i for i in missing if i < count // 2]
    high = [i for i in missing if i >= count // 2]
    if low != list(range(len(low))) or high != list(range(count - len(high), count)) or len(missing) > 4:
        sys.exit(f"no reading at codes {[int(codes[i]) for i in missing]}")
    good = np.nonzero(~np.isnan(swept[:, 0]))[0]
    for side in (low, high):
        if side:
            near = good[:8] if side[0] == 0 else good[-8:]
            for n in range(3):
                fit = np.polyfit(codes[near], swept[near, n], 1)
                swept[side, n] = np.polyval(fit, codes[side])
with open(f"{folder}/dccsense_missing.txt", "w") as out:
    out.write(" ".join(str(codes[i]) for i in missing) + "\n")
# code k is read on a period of parity k, so each reading is m(k) + (-1)^k a(k), with m the two-period
# mean and a half the alternation. (r(k-1) + 2 r(k) + r(k+1)) / 4 removes the alternating part and
# leaves m(k) within a quarter of its second difference (0.1 ps); the end codes are extended in line
inner = (swept[:-2] + 2 * swept[1:-1] + swept[2:]) / 4
swept = np.vstack((2 * inner[0] - inner[1], inner, 2 * inner[-1] - inner[-2]))
held = mean_of_two(time[-1] - period)

# the dcc bias and the tapdac gate line settle in about 10 ns, so each reading trails the held code.
# The lag in codes comes from how far avgp - avgn moves while the end code is held, and every column
# is read that many codes further on, up to the held value itself.
sense = swept[:, 1] - swept[:, 2]
lag = (held[1] - held[2] - sense[-1]) / np.mean(np.diff(sense[-8:]))
# a lag a little below zero is the reading's own scatter, which a mismatch sample can show
if not -0.5 < lag < 8:
    sys.exit(f"sweep lag of {lag:.2f} codes")
lag = max(lag, 0.0)
axis = np.append(codes, end + lag)
table = np.vstack((swept, held))
rows = [(code, *[np.interp(code + lag, axis, table[:, n]) for n in range(3)]) for code in range(first, last + 1)]
with open(f"{folder}/dccsense_lag.txt", "w") as out:
    out.write(f"lag_codes = {lag:.3f}\n")

# the table holds what the sensor settles to, the clock means through its dc transfer
transfer_p, transfer_n = (float(x) for x in open(f"{folder}/dccsense_transfer.txt").read().split())
with open(f"{folder}/dccsense_codes.txt", "w") as out:
    for code, ui, mean_p, mean_n in rows:
        out.write("%d %.4f %.6f %.6f\n" % (code, ui, mean_p * transfer_p, mean_n * transfer_n))

# the settling run steps from the last code with avgp below avgn to the next, or from the end code
# nearest to that crossing when the sensor does not cross inside the table
sense = np.array([r[2] * transfer_p - r[3] * transfer_n for r in rows])
below = np.nonzero(sense < 0)[0]
trip = min(int(below[-1]) if len(below) else 0, len(rows) - 2)
period_count = 34
edge = 50e-12
high_p, high_n = rows[trip][2] / vdd * period, rows[trip][3] / vdd * period
# both pins move to the next code mean in the middle of a ckm high phase, where the first rc node
# sits at its own mean, so the sensor sees the one-code step without a kick of its ripple
step = period_count * period + 100e-12 + high_p / 2
stop = step + 400e-9
lines = []
for name, column, high in (("vckms", 2, high_p), ("vckmbs", 3, high_n)):
    points = [(0.0, 0.0 if column == 2 else vdd)]
    for n in range(period_count + 1):
        onset = n * period + 100e-12
        # ckm rises at the start of each period and ckmb falls there, each high for its own mean
        edges = [(onset, column == 2)]
        edges.append((onset + high, False) if column == 2 else (onset + period - high, True))
        for at, up in edges:
            if at + edge / 2 < step:
                points += [(at - edge / 2, 0.0 if up else vdd), (at + edge / 2, vdd if up else 0.0)]
    points += [(step, points[-1][1]), (step + edge, rows[trip + 1][column]), (stop + 1e-9, rows[trip + 1][column])]
    lines.append(f"{name} {name[1:]} 0 pwl(")
    lines += ["+ " + " ".join("%.5e %.5f" % p for p in points[i:i + 8]) for i in range(0, len(points), 8)]
    lines.append("+ )")
start_p, start_n = rows[trip][2] * transfer_p, rows[trip][3] * transfer_n
lines.insert(0, f".ic v(avgp)={start_p:.6f} v(xsense.avgp1)={start_p:.6f} v(avgn)={start_n:.6f} v(xsense.avgn1)={start_n:.6f}")
lines.insert(0, f"* code {first + trip}, step to {first + trip + 1} at {step * 1e9:.3f} ns")
with open(f"{folder}/dccsense_clock.inc", "w") as out:
    out.write("\n".join(lines) + "\n")
with open(f"{folder}/dccsense_trip.txt", "w") as out:
    out.write(f"{first + trip} {step} {stop}\n")
EOF

# one-code step at the trip code, sensor loaded by the comparator
# after the step the pins hold the new clock mean, which the linear sensor settles to through its dc
# transfer exactly as to the clock itself, at a tenth of the run time; the ripple is read before the step
deck "$root/benches/dccsense_settle.sp" "$dir/dccsense_settle.cir"
sed -i "s/@STOP@/$(awk '{print $3 + 1e-9}' "$dir/dccsense_trip.txt")/" "$dir/dccsense_settle.cir"
run_deck "$dir/dccsense_settle.cir" "$dir/dccsense_settle.log"
[ -s "$dir/dccsense_settle.txt" ] || fail "missing waveform $dir/dccsense_settle.txt"

python3 - "$dir" <<'EOF' || fail "no sensor figures from $dir/dccsense_settle.txt and $dir/dccsense_codes.txt"
import sys
import numpy as np

folder = sys.argv[1]
period = 625e-12
rows = np.loadtxt(f"{folder}/dccsense_codes.txt")
trip, step, stop = open(f"{folder}/dccsense_trip.txt").read().split()
trip, step, stop = int(trip) - int(rows[0, 0]), float(step), float(stop)

data = np.loadtxt(f"{folder}/dccsense_settle.txt")
time, sense = data[:, 0], data[:, 1] - data[:, 3]
before = rows[trip, 2] - rows[trip, 3]
after = rows[trip + 1, 2] - rows[trip + 1, 3]

# settled value over the last strobe cycle, against the clock means of the sweep
last = time >= stop - 40e-9
final = np.trapezoid(sense[last], time[last]) / (time[last][-1] - time[last][0])
target = before + 0.632 * (final - before)
crossed = np.nonzero((time > step) & ((sense - target) * np.sign(final - before) >= 0))[0]
tau = time[crossed[0]] - step
outside = np.nonzero((time > step) & (np.abs(sense - final) > 1e-3))[0]
settle = (time[outside[-1]] if len(outside) else step) - step
# clock ripple, the largest swing within one period over the last 8 ns before the step, which
# leaves out the slow recovery from a strobe
ripple = 0.0
for begin in np.arange(step - 8e-9, step - period, period):
    inside = (time >= begin) & (time < begin + period)
    ripple = max(ripple, np.ptp(sense[inside]))

with open(f"{folder}/sense.txt", "w") as out:
    out.write("# avgp - avgn after a one-code dcc step at the trip code, comparator strobed at wclk/4\n")
    out.write(f"tau_ns = {tau * 1e9:.2f}\n")
    out.write(f"settle_ns = {settle * 1e9:.2f}\n")

# gain near the trip code and the UI difference where the sensor reads zero, fitted along the nearest
# codes, or along the eight end codes when avgp - avgn does not cross zero inside the table
codes, ui, reading = rows[:, 0], rows[:, 1], (rows[:, 2] - rows[:, 3]) * 1e3
below = np.nonzero(reading < 0)[0]
if len(below) and below[-1] < len(rows) - 1:
    near = slice(max(below[-1] - 6, 0), min(below[-1] + 8, len(rows)))
else:
    near = slice(len(rows) - 8, len(rows)) if len(below) else slice(0, 8)
fit = np.polyfit(codes[near], reading[near], 1)
zero = -fit[1] / fit[0]
gain = -np.polyfit(ui[near], reading[near], 1)[0]

with open(f"{folder}/dccsense_figures.txt", "w") as out:
    out.write(f"ripple_mv = {ripple * 1e3:.4f}\n")
    out.write(f"mean_error_mv = {(final - after) * 1e3:.3f}\n")
    out.write(f"step_mv = {(after - before) * 1e3:.3f}\n")
    out.write(f"sense_mv_per_ps = {gain:.3f}\n")
    out.write(f"zero_code = {zero:.2f}\n")
    out.write(f"zero_ui_diff_ps = {np.polyval(np.polyfit(codes[near], ui[near], 1), zero):.2f}\n")
EOF

# the means stand for the settled sensor: in a 300 ns run of the whole path at code 48 (tt) with the
# comparator strobing, avgp and avgn settled 0.9 and 0.5 mV below the ckm and ckmb means.
# caveat: a run that starts at code 48 settles where this sweep reads code 49.5 (tt), and one that
# starts at 63 where it would read 65.8 (ss). Both operating points are alike but for the code lines,
# so some state of the clock path keeps its history for far longer than the 32 ns hold. Not yet found.
{
  echo "# code ui_diff_ps avgp_v avgn_v"
  echo "# even UI (ckm low, first at the pad) minus odd UI at the mux clock pins with the 45 % clock"
  echo "# avgp and avgn are what the sensor settles to, the ckm and ckmb means over one settled period through its dc transfer $(cat "$dir/dccsense_transfer.txt")"
  [ "$first" -eq 0 ] && [ "$last" -eq 63 ] || echo "# codes $first to $last only, the window the loop can reach"
  missing=$(cat "$dir/dccsense_missing.txt")
  [ -z "$missing" ] || echo "# codes $missing extrapolated: ckm and ckmb did not cross in their read window"
  cat "$dir/dccsense_codes.txt"
} > "$dir/dcc.txt"
[ "$(grep -vc '^#' "$dir/dcc.txt")" -eq $((last - first + 1)) ] || fail "dcc.txt does not hold codes $first to $last"
