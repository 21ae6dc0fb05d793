#!/usr/bin/env python3
import argparse
import re
import sys

import numpy as np

PERIOD = 625e-12
START = 10e-9
EDGE = 50e-12
# a change moves the first ckm rise 0.86 to 1.26 ns after it by 85 % of its step, and the next within 3 %
SETTLED = 1.9e-9
PHASES = ("ckm", "ckmb", "cko", "ckbo")
SUPPLIES = {"vdd", "vss", "0", "gnd"}


class SweepError(Exception):
    pass


# schedule

# six periods a code, ten after a change of four bits or more, whose kick moves the dcc bias for a few ns
def schedule(folder, vdd):
    changes, time = [0.0], START
    for code in range(1, 64):
        changes.append(time)
        time += PERIOD * (10 if code % 8 == 0 else 6)
    changes.append(time)
    with open(f"{folder}/dcc_sweep_schedule.txt", "w") as out:
        out.write(" ".join("%.6e" % t for t in changes) + "\n")
    with open(f"{folder}/dcc_sweep_codes.inc", "w") as out:
        for bit in range(6):
            points = ["0 0"]
            for code in range(1, 64):
                old, new = (code - 1) >> bit & 1, code >> bit & 1
                if old != new:
                    points.append("%.6e %g %.6e %g" % (changes[code], old * vdd, changes[code] + EDGE, new * vdd))
            out.write(f"vd{bit} dcc{bit}s 0 pwl({' '.join(points)})\n")
    return changes[-1] + 20e-12


# nets of dcc and clkbuf

def cards(path):
    lines = []
    with open(path) as file:
        for raw in file:
            line = re.split(r"\s[$;]", raw.rstrip("\n"), maxsplit=1)[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def subcircuits(lines):
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = {"ports": [w for w in words[2:] if "=" not in w], "cards": []}
        elif words[0] == ".ends":
            name = None
        elif name:
            found[name]["cards"].append(words)
    return found


# nodes of each kind of device; an instance lists its nodes up to its subcircuit name
TERMINALS = {"m": 4, "c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2}


def nets(words):
    if words[0][0] == "x":
        plain = [w for w in words[1:] if "=" not in w]
        return plain[:-1]
    count = TERMINALS.get(words[0][0], 0)
    return words[1:1 + count]


def instance(cards_of, model):
    hits = [words for words in cards_of if words[0][0] == "x" and nets(words) + [model] ==
            [w for w in words[1:] if "=" not in w]]
    if len(hits) != 1:
        raise SweepError(f"{len(hits)} instances of {model} where one was expected")
    return hits[0][0], nets(hits[0])


def node_names(netlists, deck):
    """every net of dcc and clkbuf as ngspice names it in the sweep deck, from their device lines"""
    cells = {}
    for netlist in netlists:
        cells.update(subcircuits(cards(netlist)))
    top = [words for words in (line.split() for line in cards(deck)) if not words[0].startswith(".")]
    path_name, path_nets = instance(top, "clocked_tx")
    path = cells.get("clocked_tx")
    if path is None:
        raise SweepError("no clocked_tx subcircuit in the deck's includes")
    names = {}
    for block in ("dcc", "clkbuf"):
        if block not in cells:
            raise SweepError(f"no {block} subcircuit in {' or '.join(netlists)}")
        inner_name, inner_nets = instance(path["cards"], block)
        ports = cells[block]["ports"]
        for words in cells[block]["cards"]:
            for net in nets(words):
                if net in SUPPLIES or net in names:
                    continue
                if net in ports:
                    outer = inner_nets[ports.index(net)]
                    if outer in path["ports"]:
                        names[net] = path_nets[path["ports"].index(outer)]
                    else:
                        names[net] = f"{path_name}.{outer}"
                else:
                    names[net] = f"{path_name}.{inner_name}.{net}"
    # a port that reaches a supply is no clock node
    return sorted(set(name for name in names.values() if name not in SUPPLIES))


def prepare(folder, vdd, deck, netlists):
    stop = schedule(folder, vdd)
    names = node_names(netlists, deck)
    for phase in ("ckm", "ckmb"):
        if phase not in names:
            raise SweepError(f"{phase} is not a net of clkbuf in the deck")
    with open(f"{folder}/dcc_sweep_save.inc", "w") as out:
        for name in names:
            out.write(f".save v({name})\n")
    print("%.6e" % stop)


# waveforms

def read_raw(path):
    with open(path, "rb") as file:
        content = file.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise SweepError(f"{path} is not a binary raw file")
    header = content[:marker].decode(errors="replace")
    if "complex" in re.search(r"^Flags:(.*)$", header, re.M).group(1):
        raise SweepError(f"{path} holds complex data")
    count = int(re.search(r"^No. Variables:\s*(\d+)", header, re.M).group(1))
    points = int(re.search(r"^No. Points:\s*(\d+)", header, re.M).group(1))
    lines = header.splitlines()
    first = lines.index("Variables:") + 1
    names = [line.split()[1].lower() for line in lines[first:first + count]]
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in names]
    data = np.frombuffer(content, dtype="<f8", count=count * points, offset=marker + 8).reshape(points, count)
    return names, data


def slopes(time, y):
    h = np.diff(time)
    d = np.empty_like(y)
    d[1:-1] = (h[:-1] ** 2 * (y[2:] - y[1:-1]) + h[1:] ** 2 * (y[1:-1] - y[:-2])) / (h[:-1] * h[1:] * (h[:-1] + h[1:]))
    d[0], d[-1] = (y[1] - y[0]) / h[0], (y[-1] - y[-2]) / h[-1]
    return d


def hermite_crossings(time, y):
    """mid-rail crossings on cubic hermite pieces between the time points, as rises and falls"""
    d = slopes(time, y)
    rises, falls = [], []
    for k in np.nonzero((y[:-1] > 0) != (y[1:] > 0))[0]:
        h = time[k + 1] - time[k]
        rise = (y[k + 1] - y[k]) / h
        c = (y[k], d[k], (3 * rise - 2 * d[k] - d[k + 1]) / h, (d[k] + d[k + 1] - 2 * rise) / h**2)
        roots = [r.real for r in np.roots(c[::-1]) if abs(r.imag) < 1e-3 * h and 0 <= r.real <= h]
        x = roots[0] if roots else -y[k] * h / (y[k + 1] - y[k])
        (rises if y[k + 1] > y[k] else falls).append(time[k] + x)
    return np.array(rises), np.array(falls)


def high_time(edges, begin, end):
    """mean high time of the last two pulses that end before the next change, or nan without them. Two,
    because the divider's load on ck makes the duty alternate from one period to the next."""
    rises, falls = edges
    pulses = [(r, falls[falls > r][0]) for r in rises if np.any(falls > r)]
    pulses = [(r, f) for r, f in pulses if f < end][-2:]
    if len(pulses) < 2 or pulses[0][0] < begin:
        return np.nan
    return np.mean([f - r for r, f in pulses])


def levels(time, y):
    """start, end and level (True high) of each stretch between mid-rail crossings, the first and last
    running to the ends of the record"""
    above = y > 0
    k = np.nonzero(above[:-1] != above[1:])[0]
    cross = time[k] - y[k] * (time[k + 1] - time[k]) / (y[k + 1] - y[k])
    starts = np.concatenate(([time[0]], cross))
    ends = np.concatenate((cross, [time[-1]]))
    return starts, ends, np.concatenate(([above[0]], above[k + 1]))


def narrowest(intervals, begin, end):
    """narrowest high and low pulse inside one code's window. A level held longer than a period there
    swallowed a pulse of the other level, which then reads 0, as does a level with no whole pulse."""
    starts, ends, high = intervals
    overlap = np.minimum(ends, end) - np.maximum(starts, begin)
    seen = overlap > 0
    whole = (starts >= begin) & (ends <= end)
    result = []
    for level in (True, False):
        widths = (ends - starts)[whole & (high == level)]
        swallowed = np.any(seen & (high != level) & (overlap > PERIOD))
        result.append(0.0 if swallowed or len(widths) == 0 else float(widths.min()))
    return result


def analyse(folder, vdd, suffix):
    changes = [float(t) for t in open(f"{folder}/dcc_sweep_schedule.txt").read().split()]
    names, data = read_raw(f"{folder}/dcc_sweep.raw")
    if names[0] != "time":
        raise SweepError("the raw file does not start with time")
    time = data[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    waves = {name: data[keep, n] - vdd / 2 for n, name in enumerate(names) if n}
    if time[-1] < changes[-1]:
        raise SweepError(f"the run stopped at {time[-1]:.4e} s, before the end of code 63")

    # high times at the mux clock pins and the dcc outputs
    windows = [(changes[code] + SETTLED, changes[code + 1]) for code in range(64)]
    phase_names = {}
    for phase in PHASES:
        found = [name for name in waves if name == phase or name.endswith("." + phase)]
        if len(found) != 1:
            raise SweepError(f"no single vector for {phase} in the raw file")
        phase_names[phase] = found[0]
    table, lost = {}, {}
    for phase in PHASES:
        y = waves[phase_names[phase]]
        edges = hermite_crossings(time, y)
        highs = np.array([high_time(edges, a, b) for a, b in windows])
        lost[phase] = np.isnan(highs)
        # a phase with no two pulses reads as held low or high for the whole period, so its steps are large
        for code in np.nonzero(lost[phase])[0]:
            a, b = windows[code]
            inside = (time >= a) & (time <= b)
            highs[code] = PERIOD if np.mean(y[inside] > 0) > 0.5 else 0.0
        table[phase] = highs * 1e12

    with open(f"{folder}/codes.txt", "w") as out:
        out.write("# code " + " ".join(f"{phase}_high_ps" for phase in PHASES) + "\n")
        for code in range(64):
            out.write("%d %s\n" % (code, " ".join("%.3f" % table[phase][code] for phase in PHASES)))

    # narrowest pulses on every net that toggles: it swings over half the supply for most of the sweep and
    # crosses mid-rail twice within a period somewhere. The bias node bl rides near mid-rail at ff with 80 mV
    # of ripple, and the code lines swing fully but hold each level for a whole code.
    pulses = {}
    for name, y in waves.items():
        intervals = levels(time, y)
        starts, ends, _ = intervals
        inner = (ends - starts)[1:-1]
        low, high = np.percentile(y, [5, 95])
        if name not in phase_names.values() and not (high - low > vdd / 2 and np.any(inner < 2 * PERIOD)):
            continue
        pulses[name] = np.array([narrowest(intervals, a, b) for a, b in windows]) * 1e12

    figures = []

    def figure(base, value, unit=None, digits=2):
        label = f"{base}{suffix}_{unit}" if unit else f"{base}{suffix}"
        figures.append(f"{label} = {value:.{digits}f}" if digits else f"{label} = {int(value)}")

    # ckm's high time grows with the code and ckmb's shrinks
    worst = (-1.0, 0, "")
    for phase, sign in (("ckm", 1), ("ckmb", -1), ("cko", 1), ("ckbo", -1)):
        h = sign * table[phase]
        step = np.abs(np.diff(h))
        if phase in ("ckm", "ckmb") and step.max() > worst[0]:
            worst = (step.max(), int(np.argmax(step)) + 1, phase)
        figure(f"{phase}_step_max", step.max(), "ps")
        figure(f"{phase}_step_min", np.min(np.diff(h)), "ps")
        figure(f"reach_{phase}_up", h[63] - h[32], "ps")
        figure(f"reach_{phase}_down", h[32] - h[0], "ps")
        figure(f"high_{phase}_code32", table[phase][32], "ps")
    figure("step_max", worst[0], "ps")
    figure("step_max", worst[1], "code", 0)
    equal = np.nonzero(np.diff(np.sign(table["ckm"] - table["ckmb"])))[0]
    figure("equal_high", int(equal[0]) + 1 if len(equal) else -1, "code", 0)
    figure("lost_phase", int(np.sum(lost["ckm"] | lost["ckmb"])), "codes", 0)

    least = min((pulses[name][code, side], name, code, side) for name in pulses for code in range(64) for side in (0, 1))
    zeros = sum(int(np.sum(values == 0)) for values in pulses.values())
    figure("pulse_min", least[0], "ps")
    figure("pulse_min", least[2], "code", 0)
    figure("pulse_min_high", min(values[:, 0].min() for values in pulses.values()), "ps")
    figure("pulse_min_low", min(values[:, 1].min() for values in pulses.values()), "ps")
    figure("lost_pulses", zeros, "count", 0)
    figure("clock_nodes", len(pulses), "count", 0)

    # node names are no figures, so they go beside them in a log of their own
    side_name = ("high", "low")
    with open(f"{folder}/pulses.txt", "w") as out:
        out.write(f"narrowest {side_name[least[3]]} pulse {least[0]:.2f} ps on {least[1]} at code {least[2]}\n")
        out.write(f"largest step {worst[0]:.2f} ps on {worst[2]} at code {worst[1]}\n")
        out.write("# node high_min_ps code low_min_ps code missing_codes\n")
        for name in sorted(pulses):
            values = pulses[name]
            gone = np.nonzero((values == 0).any(axis=1))[0]
            out.write(f"{name} {values[:, 0].min():.2f} {int(values[:, 0].argmin())} "
                      f"{values[:, 1].min():.2f} {int(values[:, 1].argmin())} "
                      f"{','.join(map(str, gone)) or '-'}\n")
    print("\n".join(figures))
    print(f"dccsweep: narrowest {side_name[least[3]]} pulse {least[0]:.2f} ps on {least[1]} at code {least[2]}",
          file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("prepare")
    step.add_argument("folder")
    step.add_argument("vdd", type=float)
    step.add_argument("deck")
    step.add_argument("netlists", nargs="+")
    step = commands.add_parser("read")
    step.add_argument("folder")
    step.add_argument("vdd", type=float)
    step.add_argument("--suffix", default="")
    arguments = parser.parse_args()
    if arguments.command == "prepare":
        prepare(arguments.folder, arguments.vdd, arguments.deck, arguments.netlists)
    else:
        analyse(arguments.folder, arguments.vdd, arguments.suffix)


if __name__ == "__main__":
    try:
        main()
    except (SweepError, OSError, ValueError, AttributeError, IndexError, KeyError) as error:
        print(f"dcc_sweep: {error}", file=sys.stderr)
        sys.exit(1)
