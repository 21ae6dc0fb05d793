#!/usr/bin/env python3
import argparse
import datetime
import os
import sys

from crossed import CrossedError, bench_rows, merged, read_run, run_commands

CONFIG = "signoff/lane.toml"
DOC = "doc/duty_range.md"
OUT = "build/duty"
DUTIES = [40, 45, 50, 55]
CORNERS = ["tt", "ss", "ff"]
# the dcc sweep's conditions: a corner of dcc_sweep.sh and the temperature and supply it is moved to
CONDITIONS = {
    "tt": ("tt", {}),
    "ss": ("ss", {}),
    "ff": ("ff", {}),
    "cold": ("ss", {"DCC_TEMP": "-40", "DCC_VDD": "1.71"}),
    "hot": ("ff", {"DCC_TEMP": "110", "DCC_VDD": "1.71"}),
}
NAMES = {"tt": "tt", "ss": "ss", "ff": "ff", "cold": "slow and cold", "hot": "fast and hot"}
# the loop starts at code 32 and must settle at least this many codes inside either end
MARGIN = 4
FIGURES = ["clk_high_pct", "dcc_code", "zero_code", "dcc_timeout", "trim_code", "ui_skew_ps", "zout_ohm"]


def folder(out, duty):
    return os.path.join(out, f"high{duty}")


def sweep_base(out, duty, condition):
    return os.path.join(folder(out, duty), "sweep", condition)


def run_all(out, jobs, duties, corners, conditions):
    """trained once for each input duty and corner, with the duty sweep over every code, then the dcc sweep
    at each duty and condition."""
    runs = []
    for duty in duties:
        for corner in corners:
            base = os.path.join(folder(out, duty), "trained", corner)
            arguments = ["signoff", "sim", "-j", "1", "--samples", "0", "--corner", corner, "--out", base, CONFIG,
                         "trained"]
            environment = dict(os.environ, CLK_HIGH_PCT=str(duty), DCC_TABLE_CODES="0-63")
            runs.append((f"trained at {corner} with clk_p high {duty} %", arguments, base, environment))
    for duty in duties:
        for condition in conditions:
            corner, moved = CONDITIONS[condition]
            base = sweep_base(out, duty, condition)
            environment = dict(os.environ, CLK_HIGH_PCT=str(duty), DCC_SWEEP_DIR=os.path.abspath(base), **moved)
            for name in ("DCC_TEMP", "DCC_VDD", "DCC_MODELS"):
                if name not in moved:
                    environment.pop(name, None)
            runs.append((f"dcc sweep {NAMES[condition]} with clk_p high {duty} %",
                         ["bash", "benches/dcc_sweep.sh", corner], base, environment))
    run_commands(runs, jobs)


def printed_figures(base, corner):
    """The figures that the bench printed, from its own log under the run folder."""
    path = os.path.join(base, "spec", "trained", corner, "command.log")
    if not os.path.isfile(path):
        raise CrossedError(f"{path} is missing")
    figures = {}
    with open(path) as file:
        for line in file:
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name.strip()] = value.strip()
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise CrossedError(f"{path} lacks {', '.join(missing)}")
    return figures


def spans(codes):
    """3,4,5,9 as 3 to 5 and 9"""
    values = sorted(int(code) for code in codes.split(","))
    runs, first = [], values[0]
    for previous, code in zip(values, values[1:] + [None]):
        if code != previous + 1:
            runs.append(str(first) if first == previous else f"{first} to {previous}")
            first = code
    return ", ".join(runs[:-1]) + " and " + runs[-1] if len(runs) > 1 else runs[0]


def read_sweep(base):
    """Figures, status and CPU of one dcc_sweep.sh run whose log is base.log and whose folders lie under base."""
    if not os.path.isfile(base + ".cpu"):
        raise CrossedError(f"{base}.cpu is missing, so the sweep was not run")
    with open(base + ".cpu") as file:
        user, system, status = file.read().split()
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(base + ".cpu"), datetime.timezone.utc)
    sweep = {"cpu": float(user) + float(system), "status": int(status), "error": "", "figures": {},
             "date": stamp.strftime("%Y-%m-%d %H:%M UTC"), "lost": "", "node": "", "level": ""}
    with open(base + ".log") as file:
        lines = [line.strip() for line in file]
    name = None
    for line in lines:
        key, equals, value = line.partition(" = ")
        if key == "corner":
            name = value
        elif equals:
            sweep["figures"][key] = value
    if sweep["status"] != 0 or name is None:
        errors = [line for line in lines if line.startswith(("dcc_sweep", "dccsweep", "dcc_sweep.py"))]
        sweep["error"] = (errors[-1] if errors else lines[-1] if lines else "no output").replace("|", "/")
        return sweep
    for figure in ("pulse_min_ps", "pulse_min_code", "step_max_ps", "equal_high_code", "lost_phase_codes"):
        if figure not in sweep["figures"]:
            raise CrossedError(f"{base}.log lacks {figure}")
    path = os.path.join(base, name, "sweep", "pulses.txt")
    with open(path) as file:
        first = file.readline().split()
        rows = [line.split() for line in file if not line.startswith(("#", "largest"))]
    # narrowest LEVEL pulse VALUE ps on NODE at code CODE
    sweep["level"], sweep["node"] = first[1], first[6]
    lost = [f"{row[0]} at {spans(row[5])}" for row in rows if row[0] in ("ckm", "ckmb") and row[5] != "-"]
    sweep["lost"] = "; ".join(lost)
    if int(sweep["figures"]["lost_phase_codes"]) and not lost:
        raise CrossedError(f"{base}.log counts lost codes that {path} does not name")
    return sweep


def equal_inside(sweep):
    code = int(sweep["figures"]["equal_high_code"])
    return MARGIN <= code <= 63 - MARGIN


def write_doc(trained, sweeps, path, out):
    lines = [
        "# Input clock duty",
        "",
        "This file is generated by `make duty` (`python3 benches/duty_range.py`) from the runs in "
        f"{out}. Do not edit it by hand.",
        "",
        "The trained bench ran at each corner below, nominal only, once for each high time of clk_p, with "
        "CLK_HIGH_PCT set for every deck it runs (the duty sweep behind the table, the model, the pulse run "
        "and the UI difference at the pad), and with the duty sweep over all 64 codes (DCC_TABLE_CODES=0-63), "
        "because away from 45 % the loop settles outside the narrower window of the sign-off run. Every other "
        "setting is that of the sign-off run, which holds clk_p high for 45 % of the period. The verdicts are "
        "signoff's. The runs are not part of CI.",
        "",
        "## Trained bench",
        "",
        "| clk_p high (%) | Corner | dcc code | Sensor zero (code) | dcc time-out | Trim code | UI difference (ps) "
        "| ui_skew | zout (ohm) | CPU s | Exit |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for duty, corner, run, figures in trained:
        status = run["rows"]["ui_skew"]["status"]
        lines.append(f"| {duty} | {corner} | {figures['dcc_code']} | {figures['zero_code']} | {figures['dcc_timeout']} "
                     f"| {figures['trim_code']} | {figures['ui_skew_ps']} | {status} | {figures['zout_ohm']} "
                     f"| {run['cpu']:.0f} | {run['status']} |")
    failed = [f"{duty} % at {corner} ({run['error']})" for duty, corner, run, _ in trained if run["error"]]
    if failed:
        lines += ["", f"These trained runs failed: {', '.join(failed)}."]

    lines += [
        "",
        "## dcc sweep",
        "",
        "The dcc sweep of the dccsweep bench (`benches/dcc_sweep.sh`) holds every code from 0 to 63 in place "
        "in the slice and reads every net of dcc and clkbuf that toggles. A phase is kept at a code when ckm and "
        "ckmb both have a whole high and low pulse there after the code has settled. The code of equal high "
        f"times must lie at least {MARGIN} codes inside either end, so that the loop settles on it. Slow and "
        "cold is ss at -40 C and 1.71 V, and fast and hot ff at 110 C and 1.71 V.",
        "",
        "| clk_p high (%) | Condition | Both phases at every code | Codes losing ckm or ckmb | Equal-high code "
        "| Inside | Narrowest pulse (ps) | Node | Code | CPU s | Exit |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for duty, condition, sweep in sweeps:
        if sweep["error"]:
            lines.append(f"| {duty} | {NAMES[condition]} | not measured | | | | | | | {sweep['cpu']:.0f} "
                         f"| {sweep['status']} |")
            continue
        figures = sweep["figures"]
        lines.append(f"| {duty} | {NAMES[condition]} | {'no' if sweep['lost'] else 'yes'} | {sweep['lost'] or 'none'} "
                     f"| {figures['equal_high_code']} | {'yes' if equal_inside(sweep) else 'no'} "
                     f"| {figures['pulse_min_ps']} | {sweep['node']} ({sweep['level']}) | {figures['pulse_min_code']} "
                     f"| {sweep['cpu']:.0f} | {sweep['status']} |")
    failed = [f"{duty} % {NAMES[condition]} ({sweep['error']})" for duty, condition, sweep in sweeps if sweep["error"]]
    if failed:
        lines += ["", f"These sweeps failed: {', '.join(failed)}."]

    # a duty passes when every trained run meets ui_skew and every sweep keeps both phases with the loop inside
    passed = []
    duties = sorted(set([duty for duty, *_ in trained] + [duty for duty, *_ in sweeps]))
    for duty in duties:
        good = all(run["rows"]["ui_skew"]["status"].startswith("met") and not run["error"]
                   for d, _, run, _ in trained if d == duty)
        good = good and all(not sweep["error"] and not sweep["lost"] and equal_inside(sweep)
                            for d, _, sweep in sweeps if d == duty)
        if good:
            passed.append(duty)
    lines += ["", "## Range", ""]
    if passed and passed == duties[duties.index(passed[0]):duties.index(passed[0]) + len(passed)]:
        span = f"at {passed[0]} %" if len(passed) == 1 else f"from {passed[0]} to {passed[-1]} %"
        lines.append(f"Every run passes with clk_p high {span} of the period.")
    else:
        lines.append("The runs do not pass over one unbroken range of the duties run: "
                     f"they pass at {', '.join(map(str, passed)) or 'none'} %.")
    everything = [run for _, _, run, _ in trained] + [sweep for _, _, sweep in sweeps]
    lines += ["", "Each trained run is `CLK_HIGH_PCT=DUTY DCC_TABLE_CODES=0-63 signoff sim -j 1 --samples 0 "
                  f"--corner CORNER --out {out}/highDUTY/trained/CORNER {CONFIG} trained`, and each sweep "
                  f"`CLK_HIGH_PCT=DUTY DCC_SWEEP_DIR={out}/highDUTY/sweep/CONDITION bash benches/dcc_sweep.sh CORNER` "
                  "with DCC_TEMP and DCC_VDD for the moved conditions, "
                  f"on {min(item['date'] for item in everything)} and after. "
                  f"They took {sum(item['cpu'] for item in everything):.0f} CPU seconds in all.", ""]
    with open(path, "w") as file:
        file.write("\n".join(lines))
    return passed, duties


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--duty", type=int, action="append", choices=DUTIES, help="this duty only")
    parser.add_argument("--condition", action="append", choices=list(CONDITIONS),
                        help="this condition only, and the trained bench at it if it is a corner")
    parser.add_argument("--sweeps-only", action="store_true", help="run the dcc sweeps and not the trained bench")
    parser.add_argument("--report-only", action="store_true", help="write the document from the last runs")
    arguments = parser.parse_args()
    duties = arguments.duty or DUTIES
    conditions = arguments.condition or list(CONDITIONS)
    corners = [] if arguments.sweeps_only else [corner for corner in CORNERS if corner in conditions]

    config = merged(CONFIG)
    rows, every = bench_rows(config, "trained"), bench_rows(config, "trained", every=True)
    if not arguments.report_only:
        run_all(arguments.out, arguments.jobs, duties, corners, conditions)
    trained = []
    for duty in duties:
        for corner in corners:
            base = os.path.join(folder(arguments.out, duty), "trained", corner)
            run = read_run(folder(arguments.out, duty), "trained", corner, rows, every)
            # a bench that failed printed no figures, and its error goes in the document
            figures = dict.fromkeys(FIGURES, "none") if run["error"] else printed_figures(base, corner)
            if not run["error"] and abs(float(figures["clk_high_pct"]) - duty) > 1e-6:
                raise CrossedError(f"{base} ran with clk_p high {figures['clk_high_pct']} %, not {duty} %")
            trained.append((duty, corner, run, figures))
    sweeps = [(duty, condition, read_sweep(sweep_base(arguments.out, duty, condition)))
              for duty in duties for condition in conditions]
    passed, duties = write_doc(trained, sweeps, arguments.doc, arguments.out)
    print(f"wrote {arguments.doc}: every run passes at {', '.join(map(str, passed)) or 'no'} % of {len(duties)} duties")
    return 0 if passed == duties else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossedError, OSError, KeyError, ValueError) as error:
        print(f"duty_range: {error}", file=sys.stderr)
        sys.exit(1)
