#!/usr/bin/env python3
import os
import re
import subprocess
import sys

UI = 312.5e-12
PERIOD = 2 * UI
WORD = 16 * UI
UNIT = 0.025

# pad bit k of a word comes from d<ORDER[k]>
# retime takes each pair on one ckm rise and sends mo ahead of me, so each pair leaves odd bit first
ORDER = [1, 0, 3, 2, 5, 4, 7, 6, 9, 8, 11, 10, 13, 12, 15, 14]

# dcc codes from the clock path sweep at the 45 % input clock
DCC_CODE = {"tt": 47, "ss": 53, "ff": 41}

DATA_BITS = 204
STARTUP_CLOCKS = 3
IDLE = 80e-9
IDLE_WINDOW = 30e-9
IDLE_EARLY = 10e-9
PRERUN = 14e-9
PARKED_RUN = 20e-9
STEP = 2e-12
MAX_STEP = 10e-12

ROOT = os.getcwd()
MEASURE = os.path.join(ROOT, "build", "bin", "atrem_measure")
PARENTS = ["spice/tx_out.sp", "spice/clkdiv.sp", "spice/ser16.sp", "spice/atrem_tx.sp", "benches/channel.sp"]


class LaneError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneError("missing environment " + ", ".join(missing))
    settings = {name[8:].lower(): os.environ[name] for name in names}
    settings["vdd"] = float(settings["vdd"])
    os.makedirs(settings["dir"], exist_ok=True)
    return settings


cpu_total = [0.0]
bits_total = [0.0]


def ngspice(settings, name, text, tstop=0.0):
    deck = os.path.join(settings["dir"], name + ".cir")
    log = os.path.join(settings["dir"], name + ".log")
    with open(deck, "w") as file:
        file.write(text)
    with open(log, "w") as file:
        result = subprocess.run(["ngspice", "-b", deck], stdout=file, stderr=subprocess.STDOUT,
                                cwd=settings["dir"])
    with open(log) as file:
        output = file.read()
    if result.returncode != 0:
        raise LaneError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    bad = re.search(r"^.*(Error|error:|aborted|Timestep too small|singular matrix).*$", output, re.M)
    if bad:
        raise LaneError(f"ngspice reported '{bad.group(0).strip()}' in {log}")
    # ngspice's own rusage times, where the netlist parsing time is already inside the analysis time
    times = re.findall(r"^(?:Total analysis|Netlist loading|Subckt and Param expansion) "
                       r"time(?: \(seconds\))? = ([0-9.eE+-]+)", output, re.M)
    if tstop and not times:
        raise LaneError(f"no rusage times in {log}")
    cpu_total[0] += sum(float(value) for value in times)
    bits_total[0] += tstop / UI
    return output


def measure(command, *options):
    arguments = [MEASURE, command] + [str(option) for option in options]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise LaneError(f"atrem_measure {command} failed: {result.stderr.strip()}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def read_wave(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise LaneError(f"no waveform in {path}")
    time, value = [], []
    with open(path) as file:
        for line in file:
            fields = line.split()
            if len(fields) >= 2:
                time.append(float(fields[0]))
                value.append(float(fields[1]))
    return time, value


def rising(path, level):
    time, value = read_wave(path)
    edges = []
    for i in range(1, len(time)):
        if value[i - 1] < level <= value[i]:
            edges.append(time[i - 1] + (level - value[i - 1]) * (time[i] - time[i - 1]) / (value[i] - value[i - 1]))
    return edges


def models(settings):
    return f".include {settings['header']}\n.include {settings['netlist']}"


def includes(settings):
    return "\n".join([models(settings)] + [f".include {os.path.join(ROOT, path)}" for path in PARENTS])


def prbs7(count, seed=0x7F):
    bits = []
    for i in range(count):
        bits.append((seed >> (6 - i)) & 1 if i < 7 else bits[i - 6] ^ bits[i - 7])
    return bits


def bus(name, width):
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


# zload sweep, the outstage deck at this corner

def trim_code(settings):
    with open(os.path.join(ROOT, "benches", "outstage_zload.sp")) as file:
        text = file.read()
    text = text.replace("@HEADER@", settings["header"]).replace("@NETLIST@", settings["netlist"])
    text = text.replace("op\nlet level", "op\nrusage all\nlet level", 1)
    output = ngspice(settings, "zload", text)
    resistance = {int(code): float(ohm) for code, ohm in re.findall(r"^zload_code (\d+) (\S+)", output, re.M)}
    if len(resistance) != 32:
        raise LaneError("the zload sweep did not give 32 codes")
    return min(resistance, key=lambda code: abs(resistance[code] - 50.0)), resistance


# channel pulse response and the ffe

def tap_code(settings):
    stop = 30e-9
    deck = f"""channel step response, 50 ohm source per line
.include {os.path.join(ROOT, 'benches/channel.sp')}
vp sp 0 pwl(0 0 100p 0 150p 1)
vn sn 0 pwl(0 1 100p 1 150p 0)
rp sp txp 50
rn sn txn 50
xtxpad txp txn txpad
xchannel txp txn rxp rxn channel
xrxpad rxp rxn rxpad
.tran 1p {stop} 0 2p
.control
set num_threads=1
run
rusage all
let far = v(rxp)-v(rxn)
linearize far
wrdata step.txt far
.endc
.end
"""
    ngspice(settings, "channel", deck)
    time, value = read_wave(os.path.join(settings["dir"], "step.txt"))
    dt = time[1] - time[0]

    def step(t):
        index = int(t / dt)
        if index < 0:
            return 0.0
        if index >= len(value) - 1:
            return value[-1]
        return value[index] + (value[index + 1] - value[index]) * (t / dt - index)

    def pulse(t):
        return step(t) - step(t - UI)

    final = value[-1]
    middle = next(t for t, v in zip(time, value) if v >= final / 2)
    delay = middle - 125e-12
    peak = max(range(len(time)), key=lambda i: pulse(time[i]))
    best = None
    for code in range(16):
        a = code * UNIT
        height = max(
            (1 - a) * pulse(t0) - a * pulse(t0 - UI)
            - sum(abs((1 - a) * pulse(t0 + k * UI) - a * pulse(t0 + (k - 1) * UI)) for k in range(-4, 48) if k)
            for t0 in (time[peak] + j * 5e-12 for j in range(-30, 31)))
        if best is None or height > best[1]:
            best = (code, height)
    return best[0], delay


# transistor lane deck

def lane_deck(settings, codes, words, park_time, stop, word_origin, park_held=False, prefix=""):
    vdd = settings["vdd"]
    tap, trim, dcc = codes
    lines = ["ATREM lane, PRBS7 through pads and channel", includes(settings), ""]

    # the kit flops and buffers stand in for the logic and run from vlogic, so energy and idle count the slice alone
    lines += ["* supplies",
              f"vslice vdd 0 {vdd}", f"vlogic vlogic 0 {vdd}", ""]

    high = 0.45 * PERIOD
    lines += ["* 1.6 GHz clock, clk_p high 45 %, 50 ps ramps are 30 ps from 20 to 80 %",
              f"vclkp clkp_source 0 pulse(0 {vdd} 100p 50p 50p {high - 50e-12} {PERIOD})",
              f"vclkn clkn_source 0 pulse({vdd} 0 100p 50p 50p {high - 50e-12} {PERIOD})",
              "rclkp clkp_source clk_p 50", "rclkn clkn_source clk_n 50", "",
              "iref 0 iref 50u", ""]

    lines.append("* codes held at the logic boundary")
    for name, value, width in (("tap", tap, 4), ("trim", trim, 5), ("dcc", dcc, 6)):
        for bit in range(width):
            level = "vlogic" if value >> bit & 1 else "0"
            lines.append(f"xb{name}{bit} {level} 0 0 vlogic vlogic {name}{bit} sky130_fd_sc_hd__buf_2")
    if park_held:
        lines.append("xbpark vlogic 0 0 vlogic vlogic park sky130_fd_sc_hd__buf_2")
    else:
        lines.append(f"vpark park_source 0 pwl(0 0 {park_time} 0 {park_time + 50e-12} {vdd})")
        lines.append("xbpark park_source 0 0 vlogic vlogic park sky130_fd_sc_hd__buf_2")
    lines.append("")

    # word w is on d before the clk200 edge at word_origin + w WORD and changes half a word away from it
    lines.append("* data words, launched by the gearbox stand-in on clk200")
    for pin in range(16):
        position = ORDER.index(pin)
        level = [words[w] >> position & 1 for w in range(len(words))]
        points = [f"0 {level[0] * vdd}"]
        for w in range(1, len(words)):
            if level[w] != level[w - 1]:
                change = word_origin + (w - 0.5) * WORD
                points.append(f"{change - 25e-12:.5e} {level[w - 1] * vdd} {change + 25e-12:.5e} {level[w] * vdd}")
        lines.append(f"vd{pin} d{pin}_source 0 pwl({' '.join(points)})")
        lines.append(f"xf{pin} clk200 d{pin}_source 0 0 vlogic vlogic d{pin}_flop sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"xb{pin} d{pin}_flop 0 0 vlogic vlogic d{pin} sky130_fd_sc_hd__buf_2")
    lines.append("")

    data = " ".join(f"d{pin}" for pin in range(15, -1, -1))
    codes_ports = " ".join(bus("tap", 4) + bus("trim", 5) + bus("dcc", 6))
    lines += ["* slice", f"xslice clk_p clk_n iref txp txn wclk clk200 {data} {codes_ports} park vdd 0 atrem_tx", ""]

    lines += ["* pads, channel and receiver termination",
              "xtxpad txp txn txpad", "xchannel txp txn rxp rxn channel", "xrxpad rxp rxn rxpad", ""]

    lines += [".options klu", f".tran {STEP} {stop} 0 {MAX_STEP}", ".control", "set num_threads=1", "run", "rusage all",
              "let far = v(rxp)-v(rxn)",
              f"wrdata {prefix}far.txt far",
              "let power = -v(vdd)*i(vslice)",
              f"wrdata {prefix}power.txt power",
              f"wrdata {prefix}clk200.txt v(clk200)",
              f"wrdata {prefix}wclk.txt v(wclk)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def average_mw(settings, start, stop, prefix=""):
    wave = os.path.join(settings["dir"], prefix + "power.txt")
    return measure("mean", "--wave", wave, "--start", start, "--stop", stop)["mean"] * 1e3


def main():
    settings = environment()
    corner = settings["corner"]
    figures = {}

    trim, _ = trim_code(settings)
    tap, delay = tap_code(settings)
    dcc = DCC_CODE.get(corner, DCC_CODE["tt"])
    codes = (tap, trim, dcc)

    # prerun with the first word held finds the clk200 and wclk phases that the dividers settle to
    sequence = prbs7(16 * int((PRERUN + DATA_BITS * UI + 60e-9) / WORD))
    words = [sum(bit << position for position, bit in enumerate(sequence[16 * w: 16 * w + 16]))
             for w in range(len(sequence) // 16)]
    ngspice(settings, "prerun", lane_deck(settings, codes, words[:1], 1.0, PRERUN, 0.0, prefix="prerun_"), PRERUN)
    half = settings["vdd"] / 2
    clk200 = [t for t in rising(os.path.join(settings["dir"], "prerun_clk200.txt"), half) if t > 1e-9]
    wclk = [t for t in rising(os.path.join(settings["dir"], "prerun_wclk.txt"), half) if t > 1e-9]
    if len(clk200) < 2 or not wclk:
        raise LaneError("clk200 or wclk does not toggle in the prerun")
    if abs(clk200[1] - clk200[0] - WORD) > 50e-12:
        raise LaneError(f"clk200 period is {clk200[1] - clk200[0]:.4g} s in the prerun")
    word_origin = clk200[0] % WORD

    # compare from the fourth wclk edge, then park a little after the last compared bit
    start = wclk[0] + STARTUP_CLOCKS * 2 * WORD
    park_time = start + DATA_BITS * UI + 2 * WORD
    stop = park_time + IDLE
    words = words[: int((park_time - word_origin) / WORD) + 1]

    ngspice(settings, "lane", lane_deck(settings, codes, words, park_time, stop, word_origin), stop)
    far = os.path.join(settings["dir"], "far.txt")
    window = ["--wave", far, "--ui", UI, "--start", start + delay, "--stop", start + delay + DATA_BITS * UI]
    with open(os.path.join(settings["dir"], "far_window.txt"), "w") as file:
        file.write(f"{window[5]:.6e} {window[7]:.6e}\n")
    bits = measure("bits", *window, "--prbs", 7)
    eye = measure("eye", *window, "--prbs", 7)
    figures["errors"] = bits["errors"]
    figures["bits"] = bits["bits"]
    figures["eye_height_mv"] = eye["eye_height_mv"]
    figures["eye_width_ui"] = eye["eye_width_ui"]
    figures["energy_pj"] = average_mw(settings, start, start + DATA_BITS * UI) / 3.2
    end = stop - 10e-12
    figures["idle_mw"] = average_mw(settings, end - IDLE_WINDOW, end)
    figures["idle_early_mw"] = average_mw(settings, end - IDLE_WINDOW - IDLE_EARLY, end - IDLE_EARLY)
    figures["idle_window_pct"] = 100 * abs(figures["idle_early_mw"] - figures["idle_mw"]) / figures["idle_mw"]

    parked = lane_deck(settings, codes, words[:1], 0.0, PARKED_RUN, 0.0, park_held=True, prefix="parked_")
    ngspice(settings, "parked", parked, PARKED_RUN)
    figures["idle_op_mw"] = average_mw(settings, PARKED_RUN / 2, PARKED_RUN - 10e-12, "parked_")

    figures["sim_bits"] = round(bits_total[0])
    figures["cpu_seconds"] = round(cpu_total[0], 1)
    figures["tap_code"], figures["trim_code"], figures["dcc_code"] = codes
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except KeyError as error:
        print(f"lane: atrem_measure gave no {error}", file=sys.stderr)
        sys.exit(1)
    except (LaneError, OSError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
