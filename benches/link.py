#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys

from blockruns import clock_high, print_figures

UI = 312.5e-12
PERIOD = 2 * UI
WORD = 16 * UI
WCLK = 32 * UI

RAMP = 60e-12
STEP = 2e-12
MAX_STEP = 10e-12
# idle power reads within 0.2 % of a 10 ps run at tt with the clock still running, at a sixth less CPU
IDLE_MAX_STEP = 25e-12
# the lone ones land in the same UIs as with 10 ps, and the edges move by under a tenth of a UI
BITORDER_MAX_STEP = 25e-12

# the tap register as the host sets it for the bench channel, from the model's eye over all 16 codes at tt
TAP_CODE = 13

# dcc codes near where the loop settles, for the bit-order run only
BITORDER_DCC = {"tt": 39, "ss": 41, "ff": 40}

REXT_LOW = 240
REXT_HIGH = 560
OFFSET_MV = 20
MID_TRIM = 16

# the logic's reset values, which a loop's time-out also returns to
RESET_CODES = {"tap": 0, "trim": 16, "dcc": 32}
PRERUN_CODES = RESET_CODES

# supply domains of atrem_tx in port order, each on its own source
DOMAINS = ["clock", "serial", "launch", "driver", "bias", "cal"]

# the logic's divider reset, asserted from the operating point and released here in every slice deck,
# midway between two rising edges of ck at the release flop
DIVIDER_RELEASE = 1.5e-9
# the prerun must hold clk200's first rise and the fall 2.5 ns after it with its edge. The release puts
# that rise at 3.95 ns at tt and 4.16 ns at ss (lane preruns, 2026-12-22), and slow and cold within 20 ps
# of ss (clkdiv bench), so the fall ends before 7 ns
PRERUN = 7.5e-9
STARTUP_CLOCKS = 3
COMPARED_BITS = 192
LANE_WORDS = 40
IDLE_WORDS = 4
IDLE = 80e-9
IDLE_WINDOW = 30e-9
IDLE_EARLY = 10e-9
PARKED_RUN = 20e-9
BITORDER_WORDS = [0x0000, 0x00FF, 0x0001, 0x0002, 0x0000]
BITORDER_TAIL = 16e-9

ROOT = os.getcwd()
MEASURE = os.path.join(ROOT, "build", "bin", "atrem_measure")
LINK = os.path.join(ROOT, "build", "bin", "atrem_link")
CLOCK_PINS = os.path.join(ROOT, "build", "rtl", "clock_pins.txt")
PARENTS = ["spice/clkdiv.sp", "spice/ser16.sp", "spice/atrem_tx.sp"]
CHANNEL = "benches/channel.sp"

simulated = [0.0]
running = []


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment " + ", ".join(missing))
    settings = {name[8:].lower(): os.environ[name] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["clk_high"] = clock_high()
    os.makedirs(settings["dir"], exist_ok=True)
    for program in (MEASURE, LINK):
        if not os.access(program, os.X_OK):
            raise BenchError(f"{program} is missing, build it with make -C model")
    if not os.path.isfile(CLOCK_PINS):
        raise BenchError(f"{CLOCK_PINS} is missing, make it with make -C rtl synth")
    with open(CLOCK_PINS) as file:
        pins = figures_of(file.read())
    if not {"wclk_pf", "clk200_pf"} <= set(pins) or min(pins["wclk_pf"], pins["clk200_pf"]) <= 0:
        raise BenchError(f"{CLOCK_PINS} gives no clock pin capacitance")
    settings["clock_pins_pf"] = pins
    settings["channel"] = os.path.join(ROOT, CHANNEL)
    return settings


def output_path(settings, name):
    return os.path.join(settings["dir"], name)


# simulation runs

class Process:
    """A child started in the background with its output in a log; wait() returns the log's text."""

    def __init__(self, settings, name, arguments, folder):
        self.name = name
        self.log = output_path(settings, name + ".log")
        self.log_file = open(self.log, "w")
        self.process = subprocess.Popen(arguments, stdout=self.log_file, stderr=subprocess.STDOUT, cwd=folder)
        running.append(self.process)

    def wait(self):
        status = self.process.wait()
        running.remove(self.process)
        self.log_file.close()
        with open(self.log) as file:
            output = file.read()
        if status != 0:
            raise BenchError(f"{self.name} failed (exit {status}), see {self.log}")
        return output


class Simulation(Process):
    def __init__(self, settings, name, text, slice_time=0.0):
        self.deck = output_path(settings, name + ".cir")
        self.slice_time = slice_time
        with open(self.deck, "w") as file:
            file.write(text)
        super().__init__(settings, name, ["ngspice", "-b", self.deck], settings["dir"])

    def wait(self):
        output = super().wait()
        # ngspice can exit 0 after an aborted analysis, so the log decides
        bad = re.search(r"^\s*error\b.*$|^.*(simulation\(s\) aborted|timestep too small|singular matrix).*$",
                        output, re.M | re.I)
        if bad:
            raise BenchError(f"ngspice reported '{bad.group(0).strip()}' in {self.log}")
        simulated[0] += self.slice_time
        return output


def ngspice(settings, name, text, slice_time=0.0):
    return Simulation(settings, name, text, slice_time).wait()


def measure(command, *options):
    arguments = [MEASURE, command] + [str(option) for option in options]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"atrem_measure {command} failed: {result.stderr.strip()}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def read_wave(path, stop=None):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise BenchError(f"no waveform in {path}")
    time, value = [], []
    with open(path) as file:
        for line in file:
            fields = line.split()
            if len(fields) >= 2:
                time.append(float(fields[0]))
                value.append(float(fields[1]))
    if len(time) < 2:
        raise BenchError(f"{path} holds fewer than two points")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path} ends at {time[-1]:.4g} s, before the stop time {stop:.4g} s")
    return time, value


def value_at(wave, t):
    time, value = wave
    low, high = 0, len(time) - 1
    if not time[0] <= t <= time[-1]:
        raise BenchError(f"{t:.4g} s lies outside the record")
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= t:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (t - time[low]) / span if span > 0 else 0.0
    return value[low] + share * (value[high] - value[low])


def rising(wave, level, after=0.0):
    time, value = wave
    edges = []
    for i in range(1, len(time)):
        if value[i - 1] < level <= value[i]:
            t = time[i - 1] + (level - value[i - 1]) * (time[i] - time[i - 1]) / (value[i] - value[i - 1])
            if t > after:
                edges.append(t)
    return edges


def falling(wave, level, after=0.0):
    time, value = wave
    return rising((time, [-v for v in value]), -level, after)


def mean_mw(settings, name, start, stop):
    return measure("mean", "--wave", output_path(settings, name), "--start", start, "--stop", stop)["mean"] * 1e3


def domain_mw(settings, prefix, start, stop, pattern):
    return {pattern.format(domain): mean_mw(settings, f"{prefix}power_{domain}.txt", start, stop)
            for domain in DOMAINS}


# block runs and the link model

def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


class Job(Process):
    """A block run or table writer started in the background; its figures come back from wait()."""

    def __init__(self, settings, name, arguments):
        super().__init__(settings, name, arguments, ROOT)

    def wait(self):
        return figures_of(super().wait())


def block_run(settings, name, *arguments):
    # the run's own ngspice log takes the plain name
    return Job(settings, name + "_run", ["python3", "benches/blockruns.py"] + [str(a) for a in arguments])


def child_job(settings, name, arguments):
    """A job that inherits the environment, but for what settings gives in child_environment."""
    overrides = settings.get("child_environment")
    prefix = ["env"] + [f"{key}={value}" for key, value in overrides.items()] if overrides else []
    return Job(settings, name, prefix + [str(argument) for argument in arguments])


def start_tables(settings, folder):
    """Every table writer but the duty sweep, which takes its trim code from the zload table."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "corner.txt"), "w") as file:
        file.write(f"corner = {settings['corner']}\nvdd = {settings['vdd']}\n")
    strongarm = ["bash", "benches/table_strongarm.sh", folder]
    if settings.get("strongarm_max_step"):
        strongarm.append(settings["strongarm_max_step"])
    return [child_job(settings, "table_zload_run", ["python3", "benches/blockruns.py", "zload", folder]),
            child_job(settings, "table_strongarm", strongarm),
            child_job(settings, "table_zrep", ["bash", "benches/table_zrep.sh", folder]),
            child_job(settings, "table_bias_run", ["python3", "benches/blockruns.py", "bias", folder])]


def duty_sweep(settings, folder, window=()):
    return child_job(settings, "table_dcc", ["bash", "benches/table_dcc.sh", folder, *window])


def table_writers(settings, folder):
    """The calibration tables of this corner and sample, started together but for the duty sweep,
    which starts once the zload table is written."""
    jobs = start_tables(settings, folder)
    jobs[0].wait()
    return jobs[1:] + [duty_sweep(settings, folder)]


def mismatch(settings):
    """True in a mismatch sample, where the kit's mismatch switch is set in the header."""
    with open(settings["header"]) as file:
        return re.search(r"^\.param\s+mc_mm_switch\s*=\s*1\b", file.read(), re.I | re.M) is not None


def sensor_figures(folder):
    """Slope, zero, ripple and settling of the duty sensor, written by the duty sweep."""
    figures = {}
    for name in ("dccsense_figures.txt", "sense.txt", "dccsense_lag.txt"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise BenchError(f"the duty sweep wrote no {path}")
        with open(path) as file:
            figures.update(figures_of(file.read()))
    return figures


def wait_all(jobs):
    return [job.wait() for job in jobs]


def link_model(folder, *options):
    arguments = [LINK, "--tables", folder] + [str(option) for option in options]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"atrem_link {' '.join(arguments[3:])} failed: {result.stderr.strip()}")
    figures = figures_of(result.stdout)
    if figures.get("handshake_violations", 0):
        raise BenchError(f"atrem_link {' '.join(arguments[3:])} broke the comparator handshake")
    return figures


def trained_codes(folder, *options):
    figures = link_model(folder, "--train-only", *options)
    return {"tap": TAP_CODE, "trim": int(figures["trim_code"]), "dcc": int(figures["dcc_code"])}, figures


def read_data16(path):
    words = []
    with open(path) as file:
        for number, line in enumerate(file, 1):
            fields = line.split()
            if len(fields) != 2 or int(fields[0]) != len(words):
                raise BenchError(f"{path}:{number}: expected 'index word', read '{line.strip()}'")
            word = int(fields[1])
            if not 0 <= word < 1 << 16:
                raise BenchError(f"{path}:{number}: {word} is not a 16-bit word")
            words.append(word)
    return words


# channel delay from its step response

def channel_delay(settings):
    stop = 30e-9
    deck = f"""channel step response, 50 ohm source per line
.include {settings['channel']}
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
let far = v(rxp)-v(rxn)
wrdata step.txt far
.endc
.end
"""
    ngspice(settings, "channel", deck)
    wave = read_wave(output_path(settings, "step.txt"), stop)
    edges = rising(wave, wave[1][-1] / 2)
    if not edges:
        raise BenchError("the channel step never reaches half its final value")
    return edges[0] - 125e-12


# slice deck

def bus(name, width):
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


def flop_pwl(levels, edges, clock_to_q, vdd):
    """levels[0] from the operating point and levels[k] from the clock edge edges[k - 1] on."""
    points = [f"0 {levels[0] * vdd}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            # the ramp is centred on the flop's output crossing
            t = edges[k - 1] + clock_to_q[0 if levels[k] else 1] - RAMP / 2
            points.append(f"{t:.6e} {levels[k - 1] * vdd} {t + RAMP:.6e} {levels[k] * vdd}")
    return " ".join(points)


def slice_deck(settings, title, codes, words, launches, park, load, stop, prefix, max_step=MAX_STEP,
               clock_to_q=None, controls=(), code_steps=()):
    """words[0] is on data16 at the operating point and words[w] from the clk200 edge launches[w - 1] on,
    a rising bit clock_to_q[0] and a falling one clock_to_q[1] after it.
    park is "low", "held" (high from the operating point) or the time it rises.
    controls names the comparator controls held high, zcal_en for one.
    code_steps holds (name, code, edge): that code register takes the code on the wclk edge at that time."""
    if (launches or code_steps) and clock_to_q is None:
        raise BenchError(f"{title}: data launches and code steps need the register's clock to q")
    vdd = settings["vdd"]
    lines = [title, f".include {settings['header']}", f".include {settings['netlist']}"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in PARENTS]
    lines.append(f".include {settings['channel']}")
    lines.append("")

    # the boundary buffers run from vlogic, so the power figures count the slice alone
    lines += ["* supplies"] + [f"v{domain} vdd_{domain} 0 {vdd}" for domain in DOMAINS]
    lines += [f"vlogic vlogic 0 {vdd}", ""]

    high = settings["clk_high"] * PERIOD
    lines += [f"* 1.6 GHz clock, clk_p high {100 * settings['clk_high']:g} %, 50 ps ramps",
              f"vclkp clkp_source 0 pulse(0 {vdd} 100p 50p 50p {high - 50e-12:.6g} {PERIOD})",
              f"vclkn clkn_source 0 pulse({vdd} 0 100p 50p 50p {high - 50e-12:.6g} {PERIOD})",
              "rclkp clkp_source clk_p 50", "rclkn clkn_source clk_n 50", ""]

    lines += ["* off-chip references", "iref 0 iref 50u", "rrext rext 0 400", ""]

    pins = settings["clock_pins_pf"]
    lines += ["* the logic's clock pins on the synthesised netlist",
              f"cwclk_logic wclk 0 {pins['wclk_pf']:.6g}p", f"cclk200_logic clk200 0 {pins['clk200_pf']:.6g}p", ""]

    lines.append("* codes and controls at the logic boundary")
    for name, width in (("tap", 4), ("trim", 5), ("dcc", 6)):
        steps = sorted((edge, code) for register, code, edge in code_steps if register == name)
        for bit in range(width):
            levels = [codes[name] >> bit & 1] + [code >> bit & 1 for _, code in steps]
            if len(set(levels)) > 1:
                edges = [edge for edge, _ in steps]
                lines.append(f"v{name}{bit} {name}{bit}_source 0 pwl({flop_pwl(levels, edges, clock_to_q, vdd)})")
                level = f"{name}{bit}_source"
            else:
                level = "vlogic" if levels[0] else "0"
            lines.append(f"xb{name}{bit} {level} 0 0 vlogic vlogic {name}{bit} sky130_fd_sc_hd__buf_2")
    for name in ("zcal_en", "cmp_sel1", "cmp_sel0", "cmp_swap", "cmp_strobe"):
        level = "vlogic" if name in controls else "0"
        lines.append(f"xb{name} {level} 0 0 vlogic vlogic {name} sky130_fd_sc_hd__buf_2")
    lines.append("xbcmp_q cmp_q 0 0 vlogic vlogic cmp_q_logic sky130_fd_sc_hd__buf_2")
    if park == "held":
        lines.append("xbpark vlogic 0 0 vlogic vlogic park sky130_fd_sc_hd__buf_2")
    elif park == "low":
        lines.append("xbpark 0 0 0 vlogic vlogic park sky130_fd_sc_hd__buf_2")
    else:
        lines.append(f"vpark park_source 0 pwl(0 0 {park:.6e} 0 {park + RAMP:.6e} {vdd})")
        lines.append("xbpark park_source 0 0 vlogic vlogic park sky130_fd_sc_hd__buf_2")
    release = f"{DIVIDER_RELEASE:.6e} {vdd} {DIVIDER_RELEASE + RAMP:.6e} 0"
    lines.append(f"vdiv_reset div_reset_source 0 pwl(0 {vdd} {release})")
    lines.append("xbdiv_reset div_reset_source 0 0 vlogic vlogic div_reset sky130_fd_sc_hd__buf_2")
    lines.append("")

    lines.append("* data16 from the gearbox register, launched on clk200")
    for pin in range(16):
        levels = [word >> pin & 1 for word in words]
        lines.append(f"vd{pin} d{pin}_source 0 pwl({flop_pwl(levels, launches, clock_to_q, vdd)})")
        lines.append(f"xbd{pin} d{pin}_source 0 0 vlogic vlogic d{pin} sky130_fd_sc_hd__buf_2")
    lines.append("")

    ports = " ".join(["clk_p clk_n iref rext txp txn wclk clk200"] + bus("d", 16) + bus("tap", 4) + bus("trim", 5)
                     + bus("dcc", 6) + ["park div_reset zcal_en cmp_sel1 cmp_sel0 cmp_swap cmp_strobe cmp_q"]
                     + [f"vdd_{domain}" for domain in DOMAINS] + ["0 atrem_tx"])
    lines += ["* slice", f"xslice {ports}", ""]

    if load == "channel":
        lines += ["* pads, channel and receiver termination",
                  "xtxpad txp txn txpad", "xchannel txp txn rxp rxn channel", "xrxpad rxp rxn rxpad", ""]
        signal = "v(rxp)-v(rxn)"
    else:
        lines += ["* pads and termination", "xtxpad txp txn txpad", "rterm txp txn 100", ""]
        signal = "v(txp)-v(txn)"

    lines += [".options klu", f".tran {STEP} {stop:.6e} 0 {max_step}", ".control", "set num_threads=1", "run",
              f"let out = {signal}",
              f"wrdata {prefix}out.txt out"]
    for domain in DOMAINS:
        lines += [f"let power_{domain} = -v(vdd_{domain})*i(v{domain})",
                  f"wrdata {prefix}power_{domain}.txt power_{domain}"]
    lines += ["let power = " + " + ".join(f"power_{domain}" for domain in DOMAINS),
              f"wrdata {prefix}power.txt power",
              f"wrdata {prefix}clk200.txt v(clk200)",
              f"wrdata {prefix}wclk.txt v(wclk)",
              ".endc", ".end", ""]
    return "\n".join(lines)


# the prerun finds the clk200 and wclk phases that the dividers settle to, and needs no codes

class Prerun:
    def __init__(self, settings, load, stop=PRERUN):
        self.settings = settings
        self.stop = stop
        deck = slice_deck(settings, "ATREM prerun, clock phases", PRERUN_CODES, [0], [], "low", load, stop,
                          "prerun_")
        self.simulation = Simulation(settings, "prerun", deck, stop)
        self.phases = None
        self.delays = None

    def clocks(self):
        if self.phases is None:
            self.simulation.wait()
            half = self.settings["vdd"] / 2
            clk200 = rising(read_wave(output_path(self.settings, "prerun_clk200.txt"), self.stop), half,
                            DIVIDER_RELEASE)
            wclk = rising(read_wave(output_path(self.settings, "prerun_wclk.txt"), self.stop), half, DIVIDER_RELEASE)
            if not clk200:
                raise BenchError("clk200 does not rise after the divider's release in the prerun")
            self.phases = (clk200[0], wclk[0] if wclk else None)
        return self.phases

    def clock_to_q(self):
        """Rising and falling clock to q of the gearbox register's kit flop on clk200 as the prerun shapes it."""
        if self.delays is None:
            first, _ = self.clocks()
            self.delays = flop_delays(self.settings, read_wave(output_path(self.settings, "prerun_clk200.txt"),
                                                               self.stop), first)
        return self.delays[:2]

    def figures(self):
        rise, fall = self.clock_to_q()
        return {"clock_to_q_rise_ps": round(rise * 1e12, 1), "clock_to_q_fall_ps": round(fall * 1e12, 1),
                "clk200_edge_ps": round(self.delays[2] * 1e12, 1)}


def edge_shape(wave, at, span=250e-12):
    """Samples of one clk200 edge around its mid-supply crossing, in time from that crossing."""
    time, value = wave
    points = [(t - at, v) for t, v in zip(time, value) if abs(t - at) <= span]
    if len(points) < 4:
        raise BenchError("too few samples on the clk200 edge of the prerun")
    return points


def flop_delays(settings, wave, first):
    vdd = settings["vdd"]
    half = vdd / 2
    falls = [t for t in falling(wave, half) if t > first]
    if not falls:
        raise BenchError("clk200 does not fall after its first rise in the prerun")

    # 20 to 80 % rise time of clk200 at its load
    low, high = rising(wave, 0.2 * vdd, first - 200e-12), rising(wave, 0.8 * vdd, first - 200e-12)
    if not low or not high or not 0 < high[0] - low[0] < 200e-12:
        raise BenchError("no clean 20 to 80 % rise of clk200 in the prerun")
    edge = high[0] - low[0]

    # replayed edges: d is 0 at the first rise, 1 at the second and 0 at the third
    up, down = edge_shape(wave, first), edge_shape(wave, falls[0])
    rises = [1e-9, 3.5e-9, 6e-9]
    points = [(0.0, 0.0)]
    for at in rises:
        points += [(at + t, v) for t, v in up]
        points += [(at + 1.25e-9 + t, v) for t, v in down]
    stop = rises[-1] + 2e-9
    clock = " ".join(f"{t:.6e} {v:.5f}" for t, v in points)
    deck = f"""ATREM gearbox register, clock to q of the kit flop on clk200
.include {settings['header']}
.include {settings['netlist']}
vdd vdd 0 {vdd}
vclk clk 0 pwl({clock})
vd d 0 pwl(0 0 2.2e-09 0 2.26e-09 {vdd} 4.7e-09 {vdd} 4.76e-09 0)
xflop clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
xload q 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.tran 1p {stop:.6e} 0 2p
.control
set num_threads=1
run
wrdata flop_q.txt v(q)
.endc
.end
"""
    ngspice(settings, "flop", deck)
    q = read_wave(output_path(settings, "flop_q.txt"), stop)
    up_q = [t for t in rising(q, half) if rises[1] < t < rises[2]]
    down_q = [t for t in falling(q, half) if t > rises[2]]
    if len(up_q) != 1 or not down_q:
        raise BenchError("the kit flop did not follow d on the replayed clk200 edges")
    return up_q[0] - rises[1], down_q[0] - rises[2], edge


def check_phase(settings, prefix, first_clk200, stop):
    half = settings["vdd"] / 2
    edges = rising(read_wave(output_path(settings, prefix + "clk200.txt"), stop), half, DIVIDER_RELEASE)
    if not edges or abs(edges[0] - first_clk200) > 20e-12:
        found = f"{edges[0]:.4g} s" if edges else "no edge"
        raise BenchError(f"clk200 first rises at {found} in the {prefix.rstrip('_')} run "
                         f"against {first_clk200:.4g} s in the prerun")


def launch_times(first_clk200, stop):
    count = int((stop - first_clk200) / WORD) + 1
    return [first_clk200 + w * WORD for w in range(count)]


# lane: PRBS through pads and channel, started trained

def lane_schedule(settings, data16_words, run):
    """Start, compared window, stop, launches and words of a lane run started trained."""
    first_clk200, first_wclk = settings["prerun"].clocks()
    if first_wclk is None:
        raise BenchError("wclk does not rise after the divider's release in the prerun")
    delay = settings["channel_delay"]
    start = first_wclk + STARTUP_CLOCKS * WCLK
    window = (start + delay, start + delay + COMPARED_BITS * UI)
    stop = window[1] + 2 * UI

    launches = launch_times(first_clk200, stop)
    if len(data16_words) < len(launches) + 1:
        raise BenchError(f"the {run} needs {len(launches) + 1} data16 words, {len(data16_words)} were given")
    return first_clk200, start, window, stop, launches, data16_words[:len(launches) + 1]


def lane(settings, codes, data16_words, max_step=MAX_STEP):
    first_clk200, start, window, stop, launches, words = lane_schedule(settings, data16_words, "lane")

    deck = slice_deck(settings, "ATREM lane, PRBS7 through pads and channel", codes, words, launches, "low",
                      "channel", stop, "", max_step, settings["prerun"].clock_to_q())
    ngspice(settings, "lane", deck, stop)
    check_phase(settings, "", first_clk200, stop)

    # the exact bits sent, bit 0 of each word first, so no PRBS phase convention enters
    sent = output_path(settings, "sent.txt")
    with open(sent, "w") as file:
        for word in words:
            file.write("".join(str(word >> k & 1) for k in range(16)) + "\n")

    far = output_path(settings, "far.txt")
    os.replace(output_path(settings, "out.txt"), far)
    read_wave(far, stop)
    with open(output_path(settings, "far_window.txt"), "w") as file:
        file.write(f"{window[0]:.6e} {window[1]:.6e}\n")
    options = ["--wave", far, "--ui", UI, "--start", window[0], "--stop", window[1], "--sent", sent]
    bits = measure("bits", *options)
    eye = measure("eye", *options)
    figures = {
        "errors": bits["errors"],
        "bits": bits["bits"],
        "eye_height_mv": eye["eye_height_mv"],
        "eye_width_ui": eye["eye_width_ui"],
        "energy_pj": mean_mw(settings, "power.txt", start, start + COMPARED_BITS * UI) * UI * 1e9,
    }
    figures.update(domain_mw(settings, "", start, start + COMPARED_BITS * UI, "power_{}_mw"))
    return figures


# idle: a few words, then park for 80 ns, and a run solved parked

def prbs7_words(count, seed=0x7F):
    bits = []
    for i in range(16 * count):
        bits.append((seed >> (6 - i)) & 1 if i < 7 else bits[i - 6] ^ bits[i - 7])
    return [sum(bit << k for k, bit in enumerate(bits[16 * w: 16 * w + 16])) for w in range(count)]


def parked_run(settings, name, codes, max_step, controls=()):
    deck = slice_deck(settings, "ATREM idle, operating point solved parked", codes, [0], [], "held", "channel",
                      PARKED_RUN, name + "_", max_step, controls=controls)
    return Simulation(settings, name, deck, PARKED_RUN)


def parked_figures(settings):
    start, end = PARKED_RUN / 2, PARKED_RUN - 10e-12
    figures = {"idle_op_mw": mean_mw(settings, "parked_power.txt", start, end)}
    figures.update(domain_mw(settings, "parked_", start, end, "idle_op_{}_mw"))
    return figures


def idle(settings, codes, data16_words, max_step=MAX_STEP):
    parked = parked_run(settings, "parked", codes, max_step)
    # the bridge as the tracking loop reads it in DATA, for its share of the calibration domain
    bridge = parked_run(settings, "bridge", codes, max_step, ("zcal_en", "cmp_sel0"))

    first_clk200, first_wclk = settings["prerun"].clocks()
    if first_wclk is None:
        raise BenchError("wclk does not rise after the divider's release in the prerun")

    # park and the zero word follow idle on the first wclk edge after the data words
    clocks = math.ceil((first_clk200 + IDLE_WORDS * WORD - first_wclk) / WCLK - 1e-3)
    park_edge = first_wclk + max(clocks, 0) * WCLK
    data = int(round((park_edge - first_clk200) / WORD))
    words = data16_words[:data + 1] + [0]
    launches = [first_clk200 + w * WORD for w in range(data + 1)]
    clock_to_q = settings["prerun"].clock_to_q()
    # park leaves a register on wclk, taken as the same kit flop
    park = park_edge + clock_to_q[0] - RAMP / 2
    stop = park + IDLE

    deck = slice_deck(settings, "ATREM idle, full rate into park", codes, words, launches, park, "channel", stop,
                      "", max_step, clock_to_q)
    ngspice(settings, "idle", deck, stop)
    check_phase(settings, "", first_clk200, stop)
    parked.wait()
    bridge.wait()

    figures = {}
    end = stop - 10e-12
    figures["idle_mw"] = mean_mw(settings, "power.txt", end - IDLE_WINDOW, end)
    figures["idle_early_mw"] = mean_mw(settings, "power.txt", end - IDLE_WINDOW - IDLE_EARLY, end - IDLE_EARLY)
    figures["idle_window_pct"] = 100 * abs(figures["idle_early_mw"] - figures["idle_mw"]) / figures["idle_mw"]
    figures.update(parked_figures(settings))
    figures["full_rate_mw"] = mean_mw(settings, "power.txt", launches[0], park_edge)
    figures.update(domain_mw(settings, "", launches[0], park_edge, "full_rate_{}_mw"))
    figures.update(domain_mw(settings, "", end - IDLE_WINDOW, end, "idle_{}_mw"))
    figures["bridge_cal_mw"] = mean_mw(settings, "bridge_power_cal.txt", PARKED_RUN / 2, PARKED_RUN - 10e-12)
    figures["bridge_mw"] = figures["bridge_cal_mw"] - figures["idle_op_cal_mw"]
    return figures


# bitorder: a lone one on data16 bit 0, then on bit 1, found at the pad

def bitorder(settings):
    codes = {"tap": 0, "trim": 16, "dcc": BITORDER_DCC[settings["corner"][:2]]}
    prerun = Prerun(settings, "termination")
    first_clk200, _ = prerun.clocks()
    launches = [first_clk200 + w * WORD for w in range(len(BITORDER_WORDS) - 1)]
    # the last word is launched on the edge that takes the bit 1 word, which leaves the pad 8 to 13 ns later
    stop = launches[-1] + BITORDER_TAIL
    deck = slice_deck(settings, "ATREM bit order, lone ones at the pad", codes, BITORDER_WORDS, launches, "low",
                      "termination", stop, "", BITORDER_MAX_STEP, prerun.clock_to_q())
    ngspice(settings, "bitorder", deck, stop)
    check_phase(settings, "", first_clk200, stop)

    # the marker word's run of ones starts the frame whatever the bit order inside a pair
    pad = read_wave(output_path(settings, "out.txt"), stop)
    starts = rising(pad, 0.0, launches[0])
    if not starts:
        raise BenchError("the marker word never reaches the pad")
    frame = starts[0]
    expected = [word >> k & 1 for word in BITORDER_WORDS[1:] for k in range(16)]
    count = min(len(expected), int((stop - frame) / UI))
    if count < 48:
        raise BenchError(f"the pad record holds {count} UI after the marker, 48 are needed")
    received = [1 if value_at(pad, frame + (j + 0.5) * UI) > 0 else 0 for j in range(count)]

    ones = [j for j in range(8, count) if received[j]]
    if len(ones) < 2:
        raise BenchError(f"{len(ones)} lone ones found at the pad, 2 were sent")
    figures = {
        "bit0_ui": ones[0] - 16,
        "bit1_ui": ones[1] - 32,
        "errors": sum(a != b for a, b in zip(received, expected[:count])),
        "bits": count,
    }
    figures.update(prerun.figures())
    return figures


# step: the lane with the dcc code and then the trim code stepped by one while data flows

# dcc steps one wclk into the compared window and trim three, which leaves 30 ns of window after the second
STEP_CLOCKS = {"dcc": 1, "trim": 3}
# every dcc bit changes from 31 to 32, and every trim bit from 15 to 16
CARRY_STEPS = {"dcc": (31, 32), "trim": (15, 16)}
PULSE_SPAN = 2e-9
# ckm's duty alternates by a few ps from one period to the next with clkdiv's state, so high times are
# averaged over an even count of periods
HIGH_TIME_PERIODS = 4
CLOCK_NETS = ["ckm", "ckmb"]


def pulses(wave, level):
    """(start, end, high) of every whole pulse between two crossings of level."""
    crossings = sorted([(t, True) for t in rising(wave, level)] + [(t, False) for t in falling(wave, level)])
    if any(a[1] == b[1] for a, b in zip(crossings, crossings[1:])):
        raise BenchError("two crossings of the same sense in a row")
    return [(a, b, high) for (a, high), (b, _) in zip(crossings, crossings[1:])]


def pulse_figures(wave, level, at, label):
    """High times before and after a code step that reaches the flop's output at time at, and the
    narrowest pulses that overlap the PULSE_SPAN after it."""
    found = pulses(wave, level)
    before = [end - start for start, end, high in found if high and end < at][-HIGH_TIME_PERIODS:]
    after = [end - start for start, end, high in found if high and start > at + PULSE_SPAN][:HIGH_TIME_PERIODS]
    near = [(end - start, high) for start, end, high in found if end > at and start < at + PULSE_SPAN]
    if len(before) < HIGH_TIME_PERIODS or len(after) < HIGH_TIME_PERIODS:
        raise BenchError(f"{label}: too few whole periods around the step")
    highs = [width for width, high in near if high]
    lows = [width for width, high in near if not high]
    if not highs or not lows:
        raise BenchError(f"{label}: no whole pulse within {PULSE_SPAN * 1e9:g} ns of the step")
    return {f"{label}_high_before_ps": 1e12 * sum(before) / len(before),
            f"{label}_high_after_ps": 1e12 * sum(after) / len(after),
            f"{label}_high_min_ps": 1e12 * min(highs),
            f"{label}_low_min_ps": 1e12 * min(lows)}


def step_run(settings, name, codes, targets, words, launches, stop):
    start = settings["step_start"]
    clock_to_q = settings["prerun"].clock_to_q()
    steps = [(register, targets[register], start + STEP_CLOCKS[register] * WCLK) for register in STEP_CLOCKS]
    deck = slice_deck(settings, f"ATREM step, dcc {codes['dcc']} to {targets['dcc']} and trim {codes['trim']} "
                      f"to {targets['trim']} under PRBS7", codes, words, launches, "low", "channel", stop,
                      name + "_", MAX_STEP, clock_to_q, code_steps=steps)
    if deck.count("\n.endc\n") != 1:
        raise BenchError("the step deck holds no single .endc to put the clock probes before")
    probes = [f"wrdata {name}_{net}.txt v(xslice.{net})" for net in CLOCK_NETS]
    deck = deck.replace("\n.endc\n", "\n" + "\n".join(probes) + "\n.endc\n")
    return Simulation(settings, name, deck, stop), steps


def step_figures(settings, name, codes, targets, steps, words, window, stop):
    prefix = name + "_"
    check_phase(settings, prefix, settings["prerun"].clocks()[0], stop)
    sent = output_path(settings, prefix + "sent.txt")
    with open(sent, "w") as file:
        for word in words:
            file.write("".join(str(word >> k & 1) for k in range(16)) + "\n")
    far = output_path(settings, prefix + "out.txt")
    read_wave(far, stop)
    options = ["--wave", far, "--ui", UI, "--start", window[0], "--stop", window[1], "--sent", sent]
    bits = measure("bits", *options)
    eye = measure("eye", *options)
    figures = {f"{prefix}errors": bits["errors"], f"{prefix}bits": bits["bits"],
               f"{prefix}eye_height_mv": eye["eye_height_mv"], f"{prefix}eye_width_ui": eye["eye_width_ui"]}

    # the step reaches the flop's output at the slower of its two clock to q
    clock_to_q = max(settings["prerun"].clock_to_q())
    waves = {net: read_wave(output_path(settings, f"{prefix}{net}.txt"), stop) for net in CLOCK_NETS}
    for register, target, edge in steps:
        figures[f"{prefix}{register}_from"] = codes[register]
        figures[f"{prefix}{register}_to"] = target
        for net in CLOCK_NETS:
            figures.update(pulse_figures(waves[net], settings["vdd"] / 2, edge + clock_to_q,
                                         f"{prefix}{register}_{net}"))
    return figures


# drift: trained at the corner's temperature, then running in DATA at the other end of the junction range

JUNCTION_RANGE = (-40, 110)

# The loop moves dcc one step at a time, about 3 ps of UI difference, and the pad moves by about 7 ps
# between 27 and 110 C, so tracking ends a few codes from the trained one. 8 codes each side leave room
# for that and for the 14 codes that the sensor fit reads around the moved zero. The window also holds
# mid-scale, where the model's fresh training on the moved tables starts, because the model stops on
# any code outside the table.
DRIFT_DCC_REACH = 8
MID_DCC = 32
# table_dcc.sh sweeps at least this many codes
DUTY_SWEEP_CODES = 16
# the comparator's latch needs it at ff, 1.89 V and 110 C (table_strongarm.sh)
DRIFT_STRONGARM_MAX_STEP = "25p"


def drift_settings(settings):
    """The settings on a copy of the header at the end of the junction range farther from the corner's
    temperature, with its own folder. Models, resistors, capacitors and vdd stay the corner's."""
    with open(settings["header"]) as file:
        lines = file.read().splitlines()
    found = [i for i, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.I)]
    if len(found) != 1:
        raise BenchError(f"{settings['header']} holds {len(found)} .temp lines, one was expected")
    words = lines[found[0]].split()
    try:
        corner_temp = float(words[1])
    except (IndexError, ValueError):
        raise BenchError(f"{settings['header']}: no temperature in '{lines[found[0]]}'")
    temp = max(JUNCTION_RANGE, key=lambda end: abs(end - corner_temp))
    lines[found[0]] = f".temp {temp}"

    folder = output_path(settings, "drift")
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as file:
        file.write("\n".join(lines) + "\n")
    drift = dict(settings, header=header, dir=folder, temp=temp, tables=os.path.join(folder, "tables"),
                 strongarm_max_step=DRIFT_STRONGARM_MAX_STEP)
    drift["child_environment"] = {"SIGNOFF_HEADER": header, "SIGNOFF_DIR": folder, "SIGNOFF_TEMP": temp}
    return drift


def drift_window(dcc):
    first = max(min(dcc - DRIFT_DCC_REACH, MID_DCC), 0)
    last = min(max(dcc + DRIFT_DCC_REACH, MID_DCC), 63)
    last = max(last, first + DUTY_SWEEP_CODES - 1)
    first = min(first, last - DUTY_SWEEP_CODES + 1)
    return first, last


def pad_run(drift, name, codes, label):
    """zout or uiskew, the block runs of zout_ohm and ui_skew_ps, on the drift header."""
    arguments = ["python3", "benches/blockruns.py", name, "--trim", codes["trim"], "--prefix", f"{name}_{label}"]
    if name == "uiskew":
        arguments += ["--dcc", codes["dcc"]]
    return child_job(drift, f"{name}_{label}_run", arguments)


def check_drift_decks(drift, cold_header):
    """Every deck of the drift runs must read the moved header, or a writer has ignored SIGNOFF_HEADER."""
    decks = [os.path.join(path, name) for path, _, names in os.walk(drift["dir"])
             for name in names if name.endswith(".cir")]
    if not decks:
        raise BenchError(f"no deck in {drift['dir']}")
    for deck in sorted(decks):
        with open(deck) as file:
            included = re.findall(r"^\.include\s+(\S+)", file.read(), re.M | re.I)
        if drift["header"] not in included or cold_header in included:
            raise BenchError(f"{deck} does not read the header at {drift['temp']} C")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def drift_figures(drift, cold_folder, codes, tables, frozen, cold_header):
    """Called once every other child has been waited for, so the CPU seconds of the children reaped here
    are those of the drift runs alone."""
    start = child_seconds()
    wait_all(tables)
    model = link_model(cold_folder, "--drift-tables", drift["tables"], "--train-only")
    held = {"trim": int(model["held_trim_code"]), "dcc": int(model["held_dcc_code"])}
    if held != {name: codes[name] for name in held}:
        raise BenchError(f"the drift run trained to trim {held['trim']} and dcc {held['dcc']}, "
                         f"the plain run to {codes['trim']} and {codes['dcc']}")
    reached = {"trim": int(model["drift_trim_code"]), "dcc": int(model["drift_dcc_code"])}

    # where tracking left the codes as trained, the frozen run is the same deck and stands for both
    moved = {"zout": reached["trim"] != held["trim"], "uiskew": reached != held}
    runs = {name: pad_run(drift, name, reached, "drift") for name in moved if moved[name]}
    frozen_figures = {name: run.wait() for name, run in frozen.items()}
    drift_runs = {name: runs[name].wait() if name in runs else frozen_figures[name] for name in frozen}
    check_drift_decks(drift, cold_header)

    figures = {"drift_temp": drift["temp"], "held_trim_code": held["trim"], "held_dcc_code": held["dcc"],
               "drift_trim_code": reached["trim"], "drift_dcc_code": reached["dcc"]}
    for name in ("drift_clocks", "drift_moves", "hot_trim_code", "hot_dcc_code"):
        figures[name] = int(model[name])
    figures["bridge_duty_pct"] = model["bridge_duty_pct"]
    figures["frozen_zout_ohm"] = frozen_figures["zout"]["zout_ohm"]
    figures["frozen_ui_skew_ps"] = frozen_figures["uiskew"]["ui_skew_ps"]
    figures["drift_zout_ohm"] = drift_runs["zout"]["zout_ohm"]
    figures["drift_ui_skew_ps"] = drift_runs["uiskew"]["ui_skew_ps"]
    figures["drift_cpu_seconds"] = round(child_seconds() - start, 1)
    return figures


# benches

def trained_start(settings, tap=TAP_CODE):
    """Prerun, tables, channel delay and the model's codes and data16 for a lane started trained."""
    settings["prerun"] = Prerun(settings, "channel")
    folder = output_path(settings, "tables")
    tables = table_writers(settings, folder)
    settings["channel_delay"] = channel_delay(settings)
    wait_all(tables)

    codes, _ = trained_codes(folder)
    codes["tap"] = tap
    block_run(settings, "pulse", "pulse", folder, "--trim", codes["trim"], "--dcc", codes["dcc"],
              "--taps", codes["tap"]).wait()
    data16 = output_path(settings, "data16.txt")
    model = link_model(folder, "--tap", codes["tap"], "--pulses", "tap", "--trim", codes["trim"], "--dcc",
                       codes["dcc"], "--bits", COMPARED_BITS, "--data16", data16)
    return codes, model, read_data16(data16)


def lane_bench(settings, arguments):
    if arguments.channel:
        settings["channel"] = os.path.join(ROOT, arguments.channel)
        if not os.path.isfile(settings["channel"]):
            raise BenchError(f"no channel deck {settings['channel']}")
    codes, model, data16_words = trained_start(settings, TAP_CODE if arguments.tap is None else arguments.tap)
    figures = lane(settings, codes, data16_words, arguments.max_step or MAX_STEP)

    # the pulse block run, and so the model's eye, is taken on the bench channel alone
    if not arguments.channel:
        figures["model_eye_height_mv"] = model["eye_height_mv"]
        figures["model_error_pct"] = (100 * abs(model["eye_height_mv"] - figures["eye_height_mv"])
                                      / figures["eye_height_mv"])
    figures["tap_code"], figures["trim_code"], figures["dcc_code"] = codes["tap"], codes["trim"], codes["dcc"]
    figures.update(settings["prerun"].figures())
    return figures


def trained_bench(settings, arguments):
    folder = output_path(settings, "tables")
    # no drift row reads a mismatch sample
    drift = None if mismatch(settings) else drift_settings(settings)
    drift_tables = start_tables(drift, drift["tables"]) if drift else []
    duty_table = wait_all(table_writers(settings, folder))[-1]
    codes, model = trained_codes(folder)
    if drift:
        drift_tables.append(duty_sweep(drift, drift["tables"], drift_window(codes["dcc"])))
        frozen = {name: pad_run(drift, name, codes, "frozen") for name in ("zout", "uiskew")}
    skew = block_run(settings, "uiskew", "uiskew", "--trim", codes["trim"], "--dcc", codes["dcc"])
    zout = block_run(settings, "zout", "zout", "--trim", codes["trim"])
    figures = {"clk_high_pct": round(100 * settings["clk_high"], 3),
               "trim_code": codes["trim"], "dcc_code": codes["dcc"], "train_clocks": int(model["train_clocks"]),
               "zcal_timeout": int(model["zcal_timeout"]), "dcc_timeout": int(model["dcc_timeout"]),
               "table_dcc_trim": int(duty_table["table_dcc_trim"])}

    # a reference 40 % low or high must end in the time-out with trim back at mid-scale
    timeouts = 0
    for rext in (REXT_LOW, REXT_HIGH):
        _, result = trained_codes(folder, "--rext", rext)
        figures[f"rext{rext}_trim_code"] = int(result["trim_code"])
        figures[f"rext{rext}_zcal_timeout"] = int(result["zcal_timeout"])
        timeouts += result["zcal_timeout"] == 1 and result["trim_code"] == MID_TRIM
    figures["reference_timeouts"] = timeouts

    # the loops with the comparator offset forced to either end of its budget (finding R9)
    offset_runs = []
    for sign, name in ((1, "plus"), (-1, "minus")):
        offset_codes, _ = trained_codes(folder, "--offset-mv", sign * OFFSET_MV)
        figures[f"trim_code_{name}{OFFSET_MV}"] = offset_codes["trim"]
        figures[f"dcc_code_{name}{OFFSET_MV}"] = offset_codes["dcc"]
        offset_runs.append(block_run(settings, f"zout_{name}", "zout", "--trim", offset_codes["trim"],
                                     "--prefix", f"zout_{name}"))

    # wake and the error-rate estimate need the pulse pair of the tap code, which no sampled row reads
    if not mismatch(settings):
        block_run(settings, "pulse", "pulse", folder, "--trim", codes["trim"], "--dcc", codes["dcc"],
                  "--taps", TAP_CODE).wait()
        data = link_model(folder, "--tap", TAP_CODE, "--pulses", "tap", "--trace", output_path(settings, "trace.txt"))
        figures.update({name: data[name] for name in ("wake_clocks", "ber_log10", "jitter_ps", "noise_mv")})
        figures["model_eye_height_mv"] = data["eye_height_mv"]
        figures["model_eye_width_ui"] = data["eye_width_ui"]

    figures.update(sensor_figures(folder))
    figures["zout_ohm"] = zout.wait()["zout_ohm"]
    figures["ui_skew_ps"] = skew.wait()["ui_skew_ps"]
    offset_zout = [run.wait()["zout_ohm"] for run in offset_runs]
    figures["zout_offset_min_ohm"] = min(offset_zout)
    figures["zout_offset_max_ohm"] = max(offset_zout)
    if drift:
        figures.update(drift_figures(drift, folder, codes, drift_tables, frozen, settings["header"]))
    return figures


def idle_bench(settings, arguments):
    max_step = arguments.max_step or IDLE_MAX_STEP

    # only the parked row holds away from tt (finding R27). At tt the parked run read 0.667 mW on the reset
    # codes against 0.671 mW on the trained ones (2026-12-21), so the other corners make no tables
    if settings["corner"] != "tt":
        parked_run(settings, "parked", RESET_CODES, max_step).wait()
        figures = parked_figures(settings)
        figures.update({f"{name}_code": code for name, code in RESET_CODES.items()})
        return figures

    settings["prerun"] = Prerun(settings, "channel")
    folder = output_path(settings, "tables")
    wait_all(table_writers(settings, folder))
    codes, _ = trained_codes(folder)
    figures = idle(settings, codes, prbs7_words(IDLE_WORDS + 4), max_step)
    figures["tap_code"], figures["trim_code"], figures["dcc_code"] = codes["tap"], codes["trim"], codes["dcc"]
    figures.update(settings["prerun"].figures())
    return figures


def bitorder_bench(settings, arguments):
    return bitorder(settings)


def step_bench(settings, arguments):
    codes, _, data16_words = trained_start(settings)

    first_clk200, start, window, stop, launches, words = lane_schedule(settings, data16_words, "step run")
    settings["step_start"] = start

    # the trained codes to the next ones up, then both codes across their carry
    runs = {"next": (codes, {"dcc": codes["dcc"] + 1, "trim": codes["trim"] + 1}),
            "carry": (dict(codes, **{register: pair[0] for register, pair in CARRY_STEPS.items()}),
                      {register: pair[1] for register, pair in CARRY_STEPS.items()})}
    if runs["next"][1]["dcc"] > 63 or runs["next"][1]["trim"] > 31:
        raise BenchError(f"no code above trim {codes['trim']} or dcc {codes['dcc']}")
    started = {name: step_run(settings, name, start_codes, targets, words, launches, stop)
               for name, (start_codes, targets) in runs.items()}

    figures = {"tap_code": codes["tap"], "trim_code": codes["trim"], "dcc_code": codes["dcc"],
               "run_bits": round(stop / UI)}
    for name, (simulation, steps) in started.items():
        simulation.wait()
        start_codes, targets = runs[name]
        figures.update(step_figures(settings, name, start_codes, targets, steps, words, window, stop))
    figures.update(settings["prerun"].figures())
    return figures


BENCHES = {"lane": lane_bench, "trained": trained_bench, "idle": idle_bench,
           "bitorder": bitorder_bench, "step": step_bench}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--max-step", type=float)
    parser.add_argument("--tap", type=int, choices=range(16), metavar="CODE", help="lane: tap code in place of 13")
    parser.add_argument("--channel", help="lane: channel deck in place of the bench channel")
    arguments = parser.parse_args()
    if (arguments.tap is not None or arguments.channel) and arguments.bench != "lane":
        parser.error("--tap and --channel apply to the lane alone")

    settings = environment()
    figures = BENCHES[arguments.bench](settings, arguments)
    if arguments.bench in ("lane", "idle", "bitorder", "step"):
        figures["sim_bits"] = round(simulated[0] / UI)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = round(usage.ru_utime + usage.ru_stime, 1)
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except KeyError as error:
        print(f"link: no {error} in a measurement or a table", file=sys.stderr)
        sys.exit(1)
    except (BenchError, OSError, ValueError) as error:
        print(f"link: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        for process in running:
            process.kill()
            process.wait()
