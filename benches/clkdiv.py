#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys

from blockruns import clock_high, print_figures

PERIOD = 625e-12
RAMP = 60e-12
# the divider runs from its start state, then the reset is asserted and released, each about midway
# between two rising edges of ck so that the release flop sees it with margin at every corner
ASSERT = 0.25e-9
RELEASE = 1.5e-9
STOP = 5.6e-9
STAGES = ["xdiv800", "xdiv400", "xdiv200", "xdiv100"]
STARTS = 1 << len(STAGES)
# ck's current into clkdiv is read over this many periods at the end of the run
LOAD_PERIODS = 2

ROOT = os.getcwd()
CLOCK_PINS = os.path.join(ROOT, "build", "rtl", "clock_pins.txt")


class BenchError(Exception):
    pass


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment " + ", ".join(missing))
    settings = {name[8:].lower(): os.environ[name] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["clk_high"] = clock_high()
    if not os.path.isfile(CLOCK_PINS):
        raise BenchError(f"{CLOCK_PINS} is missing, make it with make -C rtl synth")
    with open(CLOCK_PINS) as file:
        pins = figures_of(file.read())
    if not {"wclk_pf", "clk200_pf"} <= set(pins) or min(pins["wclk_pf"], pins["clk200_pf"]) <= 0:
        raise BenchError(f"{CLOCK_PINS} gives no clock pin capacitance")
    settings["pins"] = pins
    os.makedirs(settings["dir"], exist_ok=True)
    return settings


def deck(settings):
    vdd = settings["vdd"]
    half = vdd / 2
    high = settings["clk_high"] * PERIOD
    pins = settings["pins"]
    lines = ["ATREM clkdiv, first clk200 and wclk edges after reset from each start state",
             f".include {settings['header']}", f".include {settings['netlist']}",
             f".include {os.path.join(ROOT, 'spice/clkdiv.sp')}", ""]

    # one copy of the divider with the slice's driver and loads
    lines += [".subckt start clkp_source clkn_source reset_source vdd vdd_divider vss",
              "rclkp clkp_source clk_p 50", "rclkn clkn_source clk_n 50",
              "xclkrx clk_p clk_n vss ck ckb vdd vss clkrx",
              "cw_ck ck vss 20f",
              "vck ck ck_divider 0",
              "xbreset reset_source vss vss vdd vdd reset sky130_fd_sc_hd__buf_2",
              "cw_reset reset vss 40f",
              "xclkdiv ck_divider reset ck800 ck400 ck200 ck100 ck800b ck400b ck200b ck100b vdd_divider vss clkdiv",
              "* ser16's clock pins and wires, and the logic's clock pins",
              "xmux800 vss vss ck800 vss y800 vdd vss mux2_tspc m=2",
              "xmux400 vss vss ck400 vss y400 vdd vss mux2_tspc m=4",
              "xmux200 vss vss ck200 vss y200 vdd vss mux2_tspc m=8",
              "cw_ck800 ck800 vss 4f", "cw_ck400 ck400 vss 6f", "cw_ck200 ck200 vss 12f",
              f"cclk200_logic ck200 vss {pins['clk200_pf']:.6g}p",
              f"cwclk_logic ck100 vss {pins['wclk_pf']:.6g}p",
              ".ends start", ""]

    lines += ["* supplies, the dividers on their own",
              f"vdd vdd 0 {vdd}", f"vdivider vdd_divider 0 {vdd}", ""]
    lines += [f"* 1.6 GHz clock, clk_p high {100 * settings['clk_high']:g} %, 50 ps ramps",
              f"vclkp clkp_source 0 pulse(0 {vdd} 100p 50p 50p {high - 50e-12:.6g} {PERIOD})",
              f"vclkn clkn_source 0 pulse({vdd} 0 100p 50p 50p {high - 50e-12:.6g} {PERIOD})", ""]
    lines += ["* reset asserted while the dividers run, then released",
              f"vreset reset_source 0 pwl(0 0 {ASSERT:.6e} 0 {ASSERT + RAMP:.6e} {vdd} "
              f"{RELEASE:.6e} {vdd} {RELEASE + RAMP:.6e} 0)", ""]

    lines.append("* one copy for each start state, bit k of the copy's number in stage k")
    for start in range(STARTS):
        lines.append(f"xstart{start} clkp_source clkn_source reset_source vdd vdd_divider 0 start")
        levels = " ".join(f"v(xstart{start}.xclkdiv.{stage}.state)={vdd * (start >> k & 1):g}"
                          for k, stage in enumerate(STAGES))
        lines.append(f".ic {levels}")
    lines.append("")

    load_from = STOP - LOAD_PERIODS * PERIOD
    lines += [".options klu", f".tran 2p {STOP:.6e} 0 10p", ".control", "set num_threads=1", "run"]
    for start in range(STARTS):
        for name, net in (("clk200", "ck200"), ("wclk", "ck100")):
            lines.append(f"meas tran {name}_{start} when v(xstart{start}.{net})={half:g} rise=1 from={RELEASE:.6e}")
            lines.append(f"echo {name}_{start} = $&{name}_{start}")
    lines += ["let ck_current = abs(i(v.xstart0.vck))",
              f"meas tran ck_charge integ ck_current from={load_from:.6e} to={STOP:.6e}",
              "echo ck_charge = $&ck_charge",
              f"meas tran clear_fall when v(xstart0.xclkdiv.clear)={half:g} fall=1 from={RELEASE:.6e}",
              "echo clear_fall = $&clear_fall",
              f"meas tran x_high when v(xstart0.xclkdiv.xdiv800.x)={0.9 * vdd:g} rise=1 from={RELEASE:.6e}",
              "echo x_high = $&x_high",
              f"meas tran start_edge when v(xstart0.ck)={half:g} rise=1 from=x_high",
              "echo start_edge = $&start_edge",
              ".endc", ".end", ""]
    return "\n".join(lines)


def run(settings):
    path = os.path.join(settings["dir"], "clkdiv.cir")
    log = os.path.join(settings["dir"], "clkdiv.log")
    with open(path, "w") as file:
        file.write(deck(settings))
    with open(log, "w") as file:
        status = subprocess.run(["ngspice", "-b", path], stdout=file, stderr=subprocess.STDOUT,
                                cwd=settings["dir"]).returncode
    with open(log) as file:
        output = file.read()
    if status != 0:
        raise BenchError(f"ngspice failed (exit {status}), see {log}")
    bad = re.search(r"^\s*error\b.*$|^.*(simulation\(s\) aborted|timestep too small|singular matrix|"
                    r"measure.*failed).*$", output, re.M | re.I)
    if bad:
        raise BenchError(f"ngspice reported '{bad.group(0).strip()}' in {log}")
    return figures_of(output), log


def main():
    settings = environment()
    measured, log = run(settings)
    names = [f"{clock}_{start}" for clock in ("clk200", "wclk") for start in range(STARTS)]
    names += ["ck_charge", "clear_fall", "x_high", "start_edge"]
    missing = [name for name in names if name not in measured]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in {log}")

    figures = {}
    for clock in ("clk200", "wclk"):
        edges = [measured[f"{clock}_{start}"] for start in range(STARTS)]
        figures[f"{clock}_first_ns"] = round(edges[0] * 1e9, 4)
        figures[f"{clock}_spread_ps"] = round((max(edges) - min(edges)) * 1e12, 2)
    # a start that leaves the divider a ck edge apart moves these by 625 ps, while the loads' own
    # history moves them by about 0.1 ps, so the row reads whole picoseconds
    figures["start_spread_ps"] = round(max(figures["clk200_spread_ps"], figures["wclk_spread_ps"]))

    # x must be high before the rising edge of ck that starts the chain
    figures["release_to_edge_ps"] = round((measured["start_edge"] - measured["clear_fall"]) * 1e12, 1)
    figures["x_margin_ps"] = round((measured["start_edge"] - measured["x_high"]) * 1e12, 1)

    # each period charges and discharges the pin once
    figures["ck_load_ff"] = round(measured["ck_charge"] / (2 * LOAD_PERIODS * settings["vdd"]) * 1e15, 2)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = round(usage.ru_utime + usage.ru_stime, 1)
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"clkdiv: {error}", file=sys.stderr)
        sys.exit(1)
