#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy

UI = 312.5e-12
SAMPLE = 1e-12
PULSE_LENGTH = 24 * UI
MAX_STEP = 10e-12

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASURE = os.path.join(ROOT, "build", "bin", "atrem_measure")

# de and do move this long after a clk_p rise, half a period from the ckm rise that takes them
LAUNCH_PS = {"tt": 320, "ss": 370, "ff": 180}

DECK_ERRORS = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|singular matrix"
                         r"|no such vector|could not find|unknown subckt", re.I | re.M)


class BlockRunError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockRunError("missing environment " + ", ".join(missing))
    settings = {name[8:].lower(): os.environ[name] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["clk_high"] = clock_high()
    os.makedirs(settings["dir"], exist_ok=True)
    return settings


def clock_high():
    """clk_p's high time as a fraction of the period, 45 % unless CLK_HIGH_PCT says otherwise."""
    text = os.environ.get("CLK_HIGH_PCT", "45")
    try:
        percent = float(text)
    except ValueError:
        percent = math.nan
    if not 30 <= percent <= 70:
        raise ValueError(f"CLK_HIGH_PCT={text} is not a duty from 30 to 70 %")
    return percent / 100


def launch_ps(corner):
    return LAUNCH_PS.get(corner[:2], LAUNCH_PS["tt"])


cpu_total = [0.0]


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def cpu_seconds():
    return cpu_total[0]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def render(settings, deck, **values):
    with open(os.path.join(ROOT, "benches", deck)) as file:
        text = file.read()
    values.update(HEADER=settings["header"], NETLIST=settings["netlist"], ROOT=ROOT, DIR=settings["dir"],
                  VDD=settings["vdd"], CLK_HIGH=f"{settings['clk_high']:.6g}")
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BlockRunError(f"{deck}: no value for {', '.join(sorted(set(left)))}")
    return text


# ngspice here reports wall-clock times in rusage, so the CPU seconds come from the kernel's child accounting
def ngspice(settings, name, text):
    deck = os.path.join(settings["dir"], name + ".cir")
    log = os.path.join(settings["dir"], name + ".log")
    with open(deck, "w") as file:
        file.write(text)
    before = child_cpu()
    with open(log, "w") as file:
        result = subprocess.run(["ngspice", "-b", deck], stdout=file, stderr=subprocess.STDOUT,
                                cwd=settings["dir"])
    cpu_total[0] += child_cpu() - before
    with open(log) as file:
        output = file.read()
    if result.returncode != 0:
        raise BlockRunError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    bad = DECK_ERRORS.search(output)
    if bad:
        raise BlockRunError(f"ngspice reported '{bad.group(0).strip()}' in {log}")
    if "Total analysis time" not in output:
        raise BlockRunError(f"{deck} stopped before its rusage report, see {log}")
    return output


def read_columns(path, count):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise BlockRunError(f"no waveform in {path}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockRunError(f"{path}: {error}")
    if data.shape[1] != count or data.shape[0] < 2:
        raise BlockRunError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {count} columns")
    return [data[:, i] for i in range(count)]


def parse_taps(text):
    taps = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        try:
            low, high = int(first), int(last or first)
        except ValueError:
            raise BlockRunError(f"bad tap list '{text}'")
        taps.extend(range(low, high + 1))
    if not taps or min(taps) < 0 or max(taps) > 15 or len(set(taps)) != len(taps):
        raise BlockRunError(f"bad tap list '{text}'")
    return taps


def check_code(name, value, top):
    if not 0 <= value <= top:
        raise BlockRunError(f"{name} code {value} is outside 0 to {top}")


def write_table(path, comments, lines):
    with open(path, "w") as file:
        for comment in comments:
            file.write(f"# {comment}\n")
        for line in lines:
            file.write(line + "\n")


# far-end pulse responses

def bits(code, width):
    return [code >> bit & 1 for bit in range(width)]


def pins(code, width):
    return " ".join("one" if bit else "zero" for bit in reversed(bits(code, width)))


def pwl(levels, changes, vdd, edge=50e-12):
    points = [f"0 {levels[0] * vdd:.4g}"]
    for time, before, after in zip(changes, levels, levels[1:]):
        if after != before:
            points.append(f"{time:.6e} {before * vdd:.4g} {time + edge:.6e} {after * vdd:.4g}")
    return " ".join(points)


def single_ones(starts, vdd, edge=50e-12):
    points = ["0 0"]
    for time in starts:
        points.append(f"{time:.6e} 0 {time + edge:.6e} {vdd:.4g} {time + 2 * UI:.6e} {vdd:.4g} "
                      f"{time + 2 * UI + edge:.6e} 0")
    return " ".join(points)


def channel_step(settings, prefix, length):
    edge = 100e-12
    text = render(settings, "blockrun_channel.sp", EDGE=f"{edge:.6g}", STOP=f"{edge + length:.6g}", PREFIX=prefix)
    ngspice(settings, prefix + "_channel", text)
    time, far = read_columns(os.path.join(settings["dir"], f"{prefix}_step.txt"), 2)
    grid = numpy.arange(0, round(length / SAMPLE) + 1) * SAMPLE
    step = numpy.interp(edge + SAMPLE + grid, time, far) - far[0]
    if abs(step[-1] - step[-1 - round(1e-9 / SAMPLE)]) > 1e-3 * abs(step[-1]):
        raise BlockRunError("the channel step has not settled at the end of its run")
    return step


def convolve(change, step, length):
    size = 1 << int(numpy.ceil(numpy.log2(len(change) + len(step))))
    product = numpy.fft.rfft(change, size) * numpy.fft.rfft(step, size)
    return numpy.fft.irfft(product, size)[:length]


def crossing(grid, value, level):
    above = numpy.nonzero(value >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise BlockRunError("no rising edge through half the main cursor")
    i = above[0]
    return grid[i - 1] + SAMPLE * (level - value[i - 1]) / (value[i] - value[i - 1])


# All tap codes share one transient, a slot each in rising order so that a code change moves little
# of the tail. The far end of each one is the channel's step response convolved with its near-end
# pulse, so the ones need only be apart by the near-end pulse and not by the channel tail. The near-end
# pulse is the run with ones minus a run at long zeros with the same code changes, which removes the
# clock ripple and the slow drifts. Its own tail (the lossy line seen from the pads, about 6 mV that
# decays over some 15 UI) outlasts a slot, so it is continued along a probe one that is sent first and
# followed by zeros, scaled to meet the pulse at the end of its window.
# The start-up is long because the first clock edges kick the tapdac gate line, which recovers in about 7 ns.
STARTUP_PAIRS = 16
PROBE_PAIRS = 24
SLOT_PAIRS = 13
EVEN_PAIR = 1
ODD_PAIR = 7


def launch_time(grid, pulse_near, change):
    window = (grid >= change) & (grid <= change + 2e-9)
    return crossing(grid[window], pulse_near[window], pulse_near[window].max() / 2)


def pulse(settings, folder, trim, dcc, taps=range(16), max_step=MAX_STEP, prefix="pulse"):
    check_code("trim", trim, 31)
    check_code("dcc", dcc, 63)
    taps = sorted(taps)
    vdd = settings["vdd"]
    period = 2 * UI
    origin = 125e-12 + launch_ps(settings["corner"]) * 1e-12
    probe = origin + (STARTUP_PAIRS + EVEN_PAIR) * period
    starts = [origin + (STARTUP_PAIRS + PROBE_PAIRS + k * SLOT_PAIRS) * period for k in range(len(taps))]
    evens = [start + EVEN_PAIR * period for start in starts]
    odds = [start + ODD_PAIR * period for start in starts]
    stop = starts[-1] + SLOT_PAIRS * period

    tap_pwl = {f"TAP{bit}": pwl([bits(tap, 4)[bit] for tap in taps], starts[1:], vdd) for bit in range(4)}
    text = render(settings, "blockrun_pulse.sp", DCC_PINS=pins(dcc, 6), TRIM_PINS=pins(trim, 5),
                  DE=single_ones([probe] + evens, vdd), DO=single_ones(odds, vdd), STOP=f"{stop:.6g}",
                  MAXSTEP=f"{max_step:.6g}", PREFIX=prefix, **tap_pwl)
    for run in ("ones", "zeros"):
        record = os.path.join(settings["dir"], f"{prefix}_{run}.txt")
        if os.path.exists(record):
            os.remove(record)
    ngspice(settings, prefix, text)
    step = channel_step(settings, prefix, 30e-9)
    return pulse_tables(settings["dir"], prefix, folder, taps, step, probe, starts, evens, odds, stop)


# the tables name a UI by the data16 bit it carries. A one on de leaves in the ckm-high UI, which
# carries the odd bits of data16 because atrem_tx crosses de and do, so the "even" slot of this deck
# (ones on de) is written as the odd table and the other way round.
DATA16_PARITY = {"even": "odd", "odd": "even"}


def pulse_tables(work, prefix, folder, taps, step, probe, starts, evens, odds, stop):
    period = 2 * UI
    gain = step[-1]
    grid = numpy.arange(0, round(stop / SAMPLE)) * SAMPLE
    near, far = {}, {}
    for run in ("ones", "zeros"):
        time, near_run, far_run = read_columns(os.path.join(work, f"{prefix}_{run}.txt"), 3)
        if time[-1] < stop * 0.999:
            raise BlockRunError(f"the {run} run ends at {time[-1]:.4g} s, short of {stop:.4g} s")
        near[run] = numpy.interp(grid, time, near_run)
        far[run] = numpy.interp(grid, time, far_run)

    # the whole near-end record through the channel against the simulated far end
    reach = numpy.concatenate([step, numpy.full(max(0, len(grid) - len(step)), gain)])
    predicted = far["ones"][0] + convolve(numpy.diff(near["ones"], prepend=near["ones"][0]), reach, len(grid))
    check = float(numpy.abs(predicted - far["ones"]).max())

    # each pulse is peeled off in turn, its tail included, so the next window holds its own pulse alone
    remaining = near["ones"] - near["zeros"]
    probe_start = launch_time(grid, remaining, probe)
    tail = remaining[(grid >= probe_start) & (grid < starts[0])].copy()
    span = round(period / SAMPLE)
    samples = round(PULSE_LENGTH / SAMPLE) + 1
    settled = round(4 * period / SAMPLE)

    os.makedirs(folder, exist_ok=True)
    figures = {}
    levels = {}
    total = 0.0
    for k, tap in enumerate(taps):
        end = starts[k + 1] + EVEN_PAIR * period if k + 1 < len(taps) else stop
        last = numpy.nonzero(grid < (starts[k + 1] if k + 1 < len(taps) else stop))[0][-1]
        levels[tap] = gain * float(near["zeros"][last - settled: last].mean())
        launched = {"even": launch_time(grid, remaining, evens[k])}
        launched["odd"] = launch_time(grid, remaining, odds[k])
        bounds = {"even": (evens[k], launched["odd"] - UI), "odd": (launched["odd"] - UI, end)}

        responses = {}
        for slot, (low, high) in bounds.items():
            keep = numpy.nonzero((grid >= low) & (grid < high))[0]
            ahead = round((launched[slot] - grid[keep[0]]) / SAMPLE)
            meet = len(keep) - ahead
            if meet > len(tail) - span:
                raise BlockRunError("a pulse window outlasts the probe")
            reference = tail[meet - span: meet].mean()
            scale = remaining[keep[-span:]].mean() / reference if abs(reference) > 1e-4 else 0.0
            extension = scale * tail[meet:]
            piece = numpy.concatenate([remaining[keep], extension])
            after = remaining[keep[-1] + 1: keep[-1] + 1 + len(extension)]
            after -= extension[: len(after)]
            response = convolve(numpy.diff(piece, prepend=0.0), step, ahead + samples)
            responses[slot] = response[ahead: ahead + samples]
            parity = DATA16_PARITY[slot]
            write_table(os.path.join(folder, f"pulse_{tap}_{parity}.txt"),
                        [f"tap {tap}, single one in the {parity} UI, far-end differential minus "
                         f"{levels[tap]:.6f} V", "time_s far_v"],
                        [f"{t:.6e} {v:.6e}" for t, v in zip(numpy.arange(samples) * SAMPLE, responses[slot])])
        peak = responses["even"].argmax()
        cursors = responses["even"][peak::span].sum() + responses["odd"][peak + span // 2::span].sum()
        figures[f"peak_{tap}_mv"] = 1e3 * float(responses["even"][peak])
        figures[f"cursor_sum_{tap}_pct"] = 100 * float(cursors) / (-2 * levels[tap])

    first_tap = taps[0]
    write_table(os.path.join(folder, "levels.txt"),
                [f"zero_level_v is taken at tap {first_tap}, and the level moves with the tap code:",
                 " ".join(f"{tap}:{levels[tap]:.6f}" for tap in taps)],
                [f"zero_level_v = {levels[first_tap]:.6e}", f"ui_s = {UI:.6e}"])
    figures["zero_level_mv"] = 1e3 * levels[first_tap]
    figures["channel_check_mv"] = 1e3 * check
    figures["probe_end_mv"] = 1e3 * float(tail[-span:].mean())
    figures["sim_ns"] = 2e9 * stop
    return figures


# tail settling after park falls

def bias(settings, folder, trim=16, prefix="bias"):
    check_code("trim", trim, 31)
    # slow and cold (ss, 1.71 V, -40 C) the tail closes on its running value with about 63 ns, and was
    # still 0.5 % short at 300 ns (make crossed, 2026-12-21), so the run lasts 500 ns
    fall, stop = 5e-9, 500e-9
    text = render(settings, "blockrun_bias.sp", TRIM_PINS=pins(trim, 5), FALL=f"{fall:.6g}",
                  FALL_END=f"{fall + 50e-12:.6g}", STOP=f"{stop:.6g}", MAXSTEP="0.5n", PREFIX=prefix)
    output = ngspice(settings, prefix, text)
    found = re.search(r"^tail_running\s+(\S+)", output, re.M)
    if not found:
        raise BlockRunError(f"no running tail current in {prefix}.log")
    final = float(found.group(1))
    time, tail, park = read_columns(os.path.join(settings["dir"], f"{prefix}_tail.txt"), 3)
    if not final > 1e-3:
        raise BlockRunError(f"running tail current is {final:.4g} A")
    if abs(tail[-1] - final) > 2e-3 * final:
        raise BlockRunError(f"the tail ends at {tail[-1]:.5g} A, not at its running {final:.5g} A")
    falls = numpy.nonzero((park[:-1] >= settings["vdd"] / 2) & (park[1:] < settings["vdd"] / 2))[0]
    if len(falls) != 1:
        raise BlockRunError("park does not fall once in the run")
    released = time[falls[0]]
    outside = numpy.nonzero(numpy.abs(tail - final) > 0.01 * final)[0]
    settled = time[outside[-1] + 1] if len(outside) else released
    settle_ns = 1e9 * (settled - released)
    os.makedirs(folder, exist_ok=True)
    write_table(os.path.join(folder, "bias.txt"),
                [f"tail within 1 % of {final * 1e3:.4f} mA after park falls, trim {trim}, tap 0"],
                [f"settle_ns = {settle_ns:.4f}"])
    return {"settle_ns": settle_ns, "tail_ma": final * 1e3}


# small-signal impedance at the pads

def pad_impedance(settings, codes, prefix):
    text = render(settings, "blockrun_zload.sp", CODES=" ".join(map(str, codes)), PREFIX=prefix)
    output = ngspice(settings, prefix, text)
    pads = [{int(code): float(ohm) for code, ohm in re.findall(rf"^zload_{pad} (\d+) (\S+)$", output, re.M)}
            for pad in ("txp", "txn")]
    found = {code: (pads[0][code], pads[1].get(code, 0.0)) for code in pads[0]}
    if sorted(found) != sorted(codes):
        raise BlockRunError(f"{prefix}.log gives codes {sorted(found)}, expected {sorted(codes)}")
    for code, values in found.items():
        if not all(10 < value < 200 for value in values):
            raise BlockRunError(f"trim {code} gives {values[0]:.4g} and {values[1]:.4g} ohm at the pads")
    return found


# The tail is held on txn, so txn sits a whole tail below vdd and txp at vdd. Their mean stands for the
# pad at the running common mode, half a tail below vdd.
def zload(settings, folder, prefix="zload"):
    found = pad_impedance(settings, list(range(32)), prefix)
    os.makedirs(folder, exist_ok=True)
    write_table(os.path.join(folder, "zload.txt"),
                ["code ohm, mean of the two pads at 1 MHz with the tail on txn, tap 0"],
                [f"{code} {(zp + zn) / 2:.4f}" for code, (zp, zn) in sorted(found.items())])
    values = [(zp + zn) / 2 for zp, zn in found.values()]
    nearest = min(found, key=lambda code: abs(sum(found[code]) / 2 - 50))
    return {"zload_low_ohm": min(values), "zload_high_ohm": max(values), "trim_nearest_50": nearest,
            "zload_nearest_ohm": sum(found[nearest]) / 2}


def zout(settings, trim, prefix="zout"):
    check_code("trim", trim, 31)
    zp, zn = pad_impedance(settings, [trim], prefix)[trim]
    return {"zout_ohm": (zp + zn) / 2, "zout_txp_ohm": zp, "zout_txn_ohm": zn}


# even and odd UIs at the pad

# the pad is read over 10 to 15 ns, within 0.1 ps of a read at 30 ns at tt, ss and ff
UISKEW_STOP = 15e-9
UISKEW_UIS = 16


def measure(command, wave, start, stop, *options):
    result = subprocess.run([MEASURE, command, "--wave", wave, "--start", f"{start:.6e}", "--stop", f"{stop:.6e}",
                             *options], capture_output=True, text=True)
    if result.returncode != 0:
        raise BlockRunError(f"atrem_measure {command} failed: {result.stderr.strip()}")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


# the clock means at the mux pins over the last 16 periods, one whole cycle of clkdiv's load on ck, and
# the UI difference there as in the dcc table, the UI with ckm low less the UI with ckm high
def pin_figures(wave, end):
    time, ckm, ckmb, difference = read_columns(wave, 4)
    begin = end - 1e-12 - 2 * UISKEW_UIS * UI
    figures = {}
    for name, column in (("ckm", 2), ("ckmb", 3)):
        mean = measure("mean", wave, begin, end - 1e-12, "--column", str(column))
        if "mean" not in mean:
            raise BlockRunError(f"atrem_measure mean printed no mean for {name}")
        figures[f"{name}_mean_v"] = mean["mean"]
    rises = numpy.nonzero((difference[:-1] < 0) & (difference[1:] >= 0) & (time[1:] >= begin))[0]
    if len(rises) < 2:
        raise BlockRunError("ckm and ckmb do not cross at the end of the run")
    start = time[rises[0]] - 20e-12
    duty = measure("duty", wave, start, start + (len(rises) - 1) * 2 * UI, "--column", "4", "--level", "0")
    if "even_ps" not in duty or "odd_ps" not in duty:
        raise BlockRunError("atrem_measure duty printed no UIs for ckm - ckmb")
    figures["pin_ui_diff_ps"] = duty["odd_ps"] - duty["even_ps"]
    return figures


def uiskew(settings, trim, dcc, tap=0, max_step=MAX_STEP, prefix="uiskew", stop=UISKEW_STOP, read_pins=False):
    check_code("trim", trim, 31)
    check_code("dcc", dcc, 63)
    check_code("tap", tap, 15)
    text = render(settings, "blockrun_uiskew.sp", DCC_PINS=pins(dcc, 6), TRIM_PINS=pins(trim, 5),
                  TAP_PINS=pins(tap, 4), STOP=f"{stop:.6g}", MAXSTEP=f"{max_step:.6g}", PREFIX=prefix)
    wave = os.path.join(settings["dir"], f"{prefix}_pad.txt")
    clock = os.path.join(settings["dir"], f"{prefix}_clock.txt")
    for path in (wave, clock):
        if os.path.exists(path):
            os.remove(path)
    ngspice(settings, prefix, text)
    time, pad = read_columns(wave, 2)

    # start on a rising crossing, so the first UI counted is the one sent while ckm is high
    begin = time[-1] - 1e-12 - UISKEW_UIS * UI
    rises = numpy.nonzero((pad[:-1] < 0) & (pad[1:] >= 0) & (time[1:] >= begin - 2 * UI))[0]
    if len(rises) == 0:
        raise BlockRunError("the pad does not toggle at the end of the run")
    start = time[rises[0]] - 20e-12
    end = start + UISKEW_UIS * UI
    if end > time[-1]:
        start, end = start - 2 * UI, end - 2 * UI
    figures = measure("duty", wave, start, end)
    if not {"even_ps", "odd_ps", "ui_skew_ps"} <= set(figures):
        raise BlockRunError(f"atrem_measure duty gave {sorted(figures)} for the pad")
    result = {"ui_skew_ps": figures["ui_skew_ps"], "even_ps": figures["even_ps"], "odd_ps": figures["odd_ps"]}
    if read_pins:
        result.update(pin_figures(clock, time[-1]))
    return result


# command line

def main():
    parser = argparse.ArgumentParser(prog="blockruns.py")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("pulse")
    command.add_argument("folder")
    command.add_argument("--trim", type=int, required=True)
    command.add_argument("--dcc", type=int, required=True)
    command.add_argument("--taps", default="0-15")
    command.add_argument("--max-step", type=float, default=MAX_STEP)
    command = commands.add_parser("bias")
    command.add_argument("folder")
    command.add_argument("--trim", type=int, default=16)
    command = commands.add_parser("zload")
    command.add_argument("folder")
    command = commands.add_parser("zout")
    command.add_argument("--trim", type=int, required=True)
    command.add_argument("--prefix", default="zout")
    command = commands.add_parser("uiskew")
    command.add_argument("--trim", type=int, required=True)
    command.add_argument("--dcc", type=int, required=True)
    command.add_argument("--tap", type=int, default=0)
    command.add_argument("--max-step", type=float, default=MAX_STEP)
    command.add_argument("--prefix", default="uiskew")
    arguments = parser.parse_args()

    settings = environment()
    if arguments.command == "pulse":
        figures = pulse(settings, arguments.folder, arguments.trim, arguments.dcc, parse_taps(arguments.taps),
                        arguments.max_step)
    elif arguments.command == "bias":
        figures = bias(settings, arguments.folder, arguments.trim)
    elif arguments.command == "zload":
        figures = zload(settings, arguments.folder)
    elif arguments.command == "zout":
        figures = zout(settings, arguments.trim, arguments.prefix)
    else:
        figures = uiskew(settings, arguments.trim, arguments.dcc, arguments.tap, arguments.max_step,
                         arguments.prefix)
    figures["cpu_seconds"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, OSError, ValueError) as error:
        print(f"blockruns: {error}", file=sys.stderr)
        sys.exit(1)
