#!/bin/bash
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
mkdir -p "$dir"

bench=window
deck_errors="^error|simulation\(s\) aborted|timestep too small|singular matrix|measure.*failed|no such vector"
source "$root/benches/bench_lib.sh"
complete_netlist clkrx park_inv dcc clkbuf div2 retime predrv tx_out tapdac zload bias dccsense sky130_fd_sc_hd__buf_2

# trim code nearest 50 ohm from this corner's zload sweep, which only sets the pad level
trim_search
echo "trim_code = $trim_code"

# reach codes, the search for the trained code and the offset codes, one ngspice run
# up to six false-position steps, which stop once the bracket is two adjacent codes
rm -f "$dir"/window_code_*
deck "$root/benches/window.sp" "$dir/window.cir"
sed -i "s/@SEARCH@/-1 -1 -1 -1 -1 -1/" "$dir/window.cir"
run_deck "$dir/window.cir" "$dir/window.log"

python3 - "$dir" <<'EOF' || fail "no figures from $dir/window.log"
import re
import sys
import numpy as np

folder = sys.argv[1]
log = open(f"{folder}/window.log").read()
period, band = 625e-12, 0.1

readings = {int(float(c)): float(r) for c, r in re.findall(r"^window_reading (\S+) (\S+)$", log, re.M)}
zero, gain, shift = map(float, re.search(r"^window_zero (\S+) (\S+) (\S+)$", log, re.M).groups())
lo, _, hi, _ = map(float, re.search(r"^window_bracket (\S+) (\S+) (\S+) (\S+)$", log, re.M).groups())
assert {0, 32, 63} <= set(readings), "reach codes missing"
assert hi - lo == 1 or zero in (0, 63), f"search ended on codes {lo:.0f} to {hi:.0f}"

def load(code):
    data = np.loadtxt(f"{folder}/window_code_{code}")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    names = ["ckm", "ckmb", "me", "meb", "mo", "mob", "pe", "peb", "po", "pob"]
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}

def crossings(time, value, level, rising):
    above = value >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return time[index] + (level - value[index]) / slope

start, stop = 3.1e-9, 4.35e-9

# high time of each phase at the mux clock pins, mean of the two periods
def high_times(code):
    time, wave = load(code)
    level = wave["ckm"][time > start].max() / 2
    result = []
    for phase in ("ckm", "ckmb"):
        rises = crossings(time, wave[phase], level, True)
        falls = crossings(time, wave[phase], level, False)
        widths = [falls[falls > rise][0] - rise for rise in rises[(rises >= start - period / 2) & (rises < stop - period / 2)]]
        assert len(widths) == 2, f"{phase} at code {code} gave {len(widths)} pulses"
        result.append(np.mean(widths) * 1e12)
    return result

# setup is the time from the data pair's differential settling within 10 % of its final value to the clock
# pair's crossing that selects it, and hold the time from the crossing that deselects it to the data
# leaving that band. The final value is the pair's difference halfway between the two crossings.
def window(code):
    time, wave = load(code)
    clock = wave["ckm"] - wave["ckmb"]
    ups, downs = crossings(time, clock, 0, True), crossings(time, clock, 0, False)
    setups, holds = [], []
    # ckm high selects me and pe, ckmb high selects mo and po
    for pair, opens, closes in (("me", ups, downs), ("pe", ups, downs), ("mo", downs, ups), ("po", downs, ups)):
        data = wave[pair] - wave[pair + "b"]
        for select in opens[(opens >= start - period / 2) & (opens < stop - period / 2)]:
            deselect = closes[closes > select][0]
            middle = (select + deselect) / 2
            final = np.interp(middle, time, data)
            assert abs(final) > 0.5 * wave["ckm"].max(), f"{pair} at code {code} has no settled level at {middle:.4e}"
            edge = (1 - band) * final
            enters = crossings(time, data, edge, final > 0)
            leaves = crossings(time, data, edge, final < 0)
            enter = enters[enters < middle][-1]
            leave = leaves[leaves > middle][0]
            setups.append((select - enter) * 1e12)
            holds.append((leave - deselect) * 1e12)
    assert len(setups) == 8, f"code {code} gave {len(setups)} windows"
    return min(setups), min(holds)

roles = {"-2": "trained", "-3": "low", "-4": "high"}
codes = {roles[step]: int(float(code)) for step, code in re.findall(r"^window_code (\S+) (\S+)$", log, re.M)}
assert len(codes) == 3, "offset codes missing"
for code in codes.values():
    assert code in readings, f"no run at code {code}"

print(f"trained_zero_code = {zero:.2f}")
print(f"sense_mv_per_code = {gain * 1e3:.2f}")
print(f"offset_codes = {shift:.2f}")
worst_setup, worst_hold = np.inf, np.inf
for name, code in codes.items():
    setup, hold = window(code)
    print(f"code_{name} = {code}")
    print(f"setup_{name}_ps = {setup:.1f}")
    print(f"hold_{name}_ps = {hold:.1f}")
    print(f"width_{name}_ps = {setup + hold:.1f}")
    worst_setup, worst_hold = min(worst_setup, setup), min(worst_hold, hold)
print(f"setup_ps = {worst_setup:.1f}")
print(f"hold_ps = {worst_hold:.1f}")
print(f"margin_ps = {min(worst_setup, worst_hold):.1f}")

# reach from code 32 to each end code
middle = high_times(32)
ends = {code: high_times(code) for code in (0, 63)}
for phase, index in (("ckm", 0), ("ckmb", 1)):
    changes = sorted(ends[code][index] - middle[index] for code in (0, 63))
    print(f"reach_{phase}_up_ps = {changes[1]:.1f}")
    print(f"reach_{phase}_down_ps = {-changes[0]:.1f}")
print(f"high_ckm_code32_ps = {middle[0]:.1f}")
print(f"high_ckmb_code32_ps = {middle[1]:.1f}")
EOF

# user and system time of the children of this shell, so times must not run in a subshell
times > "$dir/window_times.txt"
awk 'NR == 2 {split($1, u, "m"); split($2, s, "m"); printf "cpu_seconds = %.0f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2]}' "$dir/window_times.txt"
