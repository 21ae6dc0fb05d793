#!/usr/bin/env python3
import argparse
import csv
import datetime
import glob
import hashlib
import os
import subprocess
import sys
import tomllib

CONFIG = "tests/cases/crossed.toml"
DOC = "doc/crossed_corners.md"
OUT = "build/crossed"

# the shortest bench of each block, and what it shows at the crossed corners
BENCHES = {
    "comparator": "strongarm and cmpmux: trip points, decision time and routing at four common modes",
    "zrep": "zrep with zload and bias: bridge balance, sensitivity, range check and off current",
    "trained": "every block's table run, the model trained on them, zout and the UI difference at the pad at the "
               "codes found, and the duty sensor's ripple and settling from the sweep",
    "outstage": "predrv, tx_out, tapdac, zload and bias: swing and de-emphasis over the tap codes",
    "postcursor": "retime and predrv behind the clock path, into tx_out: post cursor timing",
    "window": "clock path, retime, predrv and tx_out: setup and hold at the mux data gates, dcc reach",
    "bitorder": "div2 and mux2_tspc in the whole slice: lone ones through ser16 to the pad",
    "idle": "the whole slice solved parked on the reset codes: idle power where leakage is largest",
    "clkdiv": "clkdiv with clkrx and ser16's clock pins: the first clk200 and wclk edges after reset from every start state",
}

# benches run at some crossed corners only, and read there for some of their figures
LIMITED = {"idle": {"corners": ["ff_hot"], "figures": ["idle.idle_op_mw"],
                   "reason": "the fast and hot corner holds the largest leakage, and the bench's other rows read "
                             "its 80 ns idle run on the trained codes, which it makes at tt alone"}}


class CrossedError(Exception):
    pass


def load(path):
    with open(path, "rb") as file:
        return tomllib.load(file)


def merged(path):
    """The lists of the configuration and its includes, as signoff adds them up."""
    config = load(path)
    combined = {"corner": [], "cell": [], "bench": [], "spec": []}
    include = config.get("include", [])
    for part in [include] if isinstance(include, str) else include:
        for key, entries in merged(part).items():
            combined[key] += entries
    for key in combined:
        combined[key] += config.get(key, [])
    return combined


def bench_rows(config, bench, every=False):
    rows = [row for row in config["spec"] if row["figure"].split(".")[0] == bench and not row.get("samples")]
    if bench in LIMITED and not every:
        rows = [row for row in rows if row["figure"] in LIMITED[bench]["figures"]]
    return rows


def bench_corners(config, bench):
    corners = [corner["name"] for corner in config["own_corners"]]
    return [name for name in corners if bench not in LIMITED or name in LIMITED[bench]["corners"]]


def check_config(config):
    """Every bench must exist and feed a row, every cell must be in one of them, and no two rows of a bench
    may share the text by which table.md names them."""
    benches = {bench["name"]: bench for bench in config["bench"]}
    for name in BENCHES:
        if name not in benches:
            raise CrossedError(f"{CONFIG} has no bench {name}")
        abouts = [row["about"] for row in bench_rows(config, name, every=True)]
        if not bench_rows(config, name):
            raise CrossedError(f"no row of {CONFIG} takes a figure of {name}")
        if len(set(abouts)) != len(abouts):
            raise CrossedError(f"two rows of {name} share their text")
    cells = set(cell["name"] for cell in config["cell"])
    covered = set(cell for name in BENCHES for cell in benches[name].get("cell", []))
    if cells - covered:
        raise CrossedError(f"no crossed bench holds {', '.join(sorted(cells - covered))}")
    if not config["own_corners"]:
        raise CrossedError(f"{CONFIG} names no corner of its own")
    for name, limits in LIMITED.items():
        unknown = set(limits["corners"]) - set(corner["name"] for corner in config["own_corners"])
        if unknown:
            raise CrossedError(f"{name} is limited to corners {CONFIG} does not name: {', '.join(sorted(unknown))}")


# the files that the benches above read besides spice/, signoff/ and the layouts
BENCH_FILES = ["bench_lib.sh", "comparator.*", "zrep*", "dccsense*", "clocked_tx.sp", "outstage*", "postcursor*",
               "link.py", "blockrun*", "channel.sp", "table_*.sh"]


def design_state():
    """A digest of every file that the runs read, so a change while they are going can be found."""
    paths = glob.glob("spice/*.sp") + glob.glob("signoff/*.toml") + glob.glob("build/layout/*.gds") + [CONFIG]
    for pattern in BENCH_FILES:
        paths += glob.glob(os.path.join("benches", pattern))
    paths = sorted(set(paths))
    state = {}
    for path in paths:
        if os.path.isfile(path):
            with open(path, "rb") as file:
                state[path] = hashlib.sha256(file.read()).hexdigest()[:16]
    return state


def command(bench, corner, folder):
    return ["signoff", "sim", "-j", "1", "--samples", "0", "--corner", corner, "--out", folder, CONFIG, bench]


# runs, two at a time by default; CPU seconds come from each signoff process and all it waited for

def run_commands(runs, jobs):
    """Each run is (label, command, base, environment), with its output in base.log and its user and system
    seconds and exit status in base.cpu."""
    pending = list(runs)
    running = {}
    while pending or running:
        while pending and len(running) < jobs:
            label, arguments, base, environment = pending.pop(0)
            os.makedirs(os.path.dirname(base), exist_ok=True)
            log = open(base + ".log", "w")
            process = subprocess.Popen(arguments, stdout=log, stderr=subprocess.STDOUT, env=environment)
            running[process.pid] = (log, base)
            print(f"started {label}", flush=True)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        log, base = running.pop(pid)
        log.close()
        code = os.waitstatus_to_exitcode(status)
        with open(base + ".cpu", "w") as file:
            file.write(f"{usage.ru_utime:.2f} {usage.ru_stime:.2f} {code}\n")
        print(f"finished {base} with exit {code}, {usage.ru_utime + usage.ru_stime:.0f} CPU s", flush=True)


def run_all(config, out, jobs, only):
    runs = []
    for bench in BENCHES:
        for corner in bench_corners(config, bench):
            if not only or bench in only:
                base = os.path.join(out, bench, corner)
                runs.append((f"{bench} at {corner}", command(bench, corner, base), base, None))
    run_commands(runs, jobs)


# results

def read_run(out, bench, corner, rows, every):
    base = os.path.join(out, bench, corner)
    run = {"bench": bench, "corner": corner, "folder": base, "rows": {}, "others": {}}
    if not os.path.isfile(base + ".cpu"):
        raise CrossedError(f"{bench} was not run at {corner}: {base}.cpu is missing")
    with open(base + ".cpu") as file:
        lines = file.read().strip().splitlines()
    fields = lines[-1].split() if lines else []
    if len(fields) != 3:
        raise CrossedError(f"{base}.cpu does not hold user, system and exit status")
    run["cpu"] = float(fields[0]) + float(fields[1])
    run["status"] = int(fields[2])
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(base + ".cpu"), datetime.timezone.utc)
    run["date"] = stamp.strftime("%Y-%m-%d %H:%M UTC")

    # a bench that failed says why on the line that starts with its name and corner, and a row on its own line
    run["error"] = ""
    notes = {}
    with open(base + ".log") as file:
        for line in file:
            text = line.split("; see ")[0].replace(os.getcwd() + "/", "").strip()
            if line.startswith(f"{bench} {corner}: the command"):
                run["error"] = text.split(": ", 1)[1]
            elif line.startswith("row ") and ", " in line and ": " in line:
                notes[text[4:].split(",", 1)[0]] = text.split(": ", 1)[1]

    table = os.path.join(base, "spec", "table.md")
    values = os.path.join(base, "spec", "values.csv")
    for path in (table, values):
        if not os.path.isfile(path):
            raise CrossedError(f"{path} is missing, see {base}.log")
    by_about = {row["about"]: row["name"] for row in every}
    chosen = set(row["name"] for row in rows)
    with open(table) as file:
        lines = [line.strip() for line in file if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        cells = dict(zip(header, (cell.strip() for cell in line.strip("|").split("|"))))
        name = by_about.get(cells["Row"])
        if name is None:
            raise CrossedError(f"{table}: row '{cells['Row']}' is not a row of {bench}")
        if name not in chosen:
            run["others"][name] = cells["Status"]
            continue
        run["rows"][name] = {"limit": cells["Limit"], "status": cells["Status"], "value": "",
                             "note": notes.get(name, "")}
    with open(values) as file:
        for entry in csv.DictReader(file):
            # a row with its own temperature or supply is run there, moved from this corner
            where = entry["where"].split(" ", 1)
            if entry["row"] in run["others"]:
                continue
            if where[0] != corner or entry["row"] not in run["rows"]:
                raise CrossedError(f"{values}: unexpected entry {entry}")
            value = entry["value"] if len(where) == 1 else f"{entry['value']} at {where[1]}"
            row = run["rows"][entry["row"]]
            row["value"] = f"{row['value']}, {value}" if row["value"] else value
    missing = [row["name"] for row in rows if row["name"] not in run["rows"]]
    if missing:
        raise CrossedError(f"{table} lacks rows {', '.join(missing)}")
    return run


def corner_text(corner):
    parts = [f"{corner['process']} transistors", f"{corner['vdd']} V", f"{corner['temp']} C"]
    if "res" in corner:
        parts.append(f"resistors {corner['res']}, capacitors {corner['cap']}")
    return ", ".join(parts)


def write_doc(config, runs, path, out, changed):
    corners = config["own_corners"]
    lines = [
        "# Crossed corners",
        "",
        "This file is generated by `make crossed` (`python3 benches/crossed.py`) from the runs in "
        f"{out}. Do not edit it by hand.",
        "",
        "The three locked corners pair slow transistors with heat, low supply and high resistance and "
        "capacitance, and fast transistors with cold, high supply and low resistance and capacitance. "
        "The specification's ranges allow the crossings as well. Each block's shortest bench is run once at "
        f"the crossed corners below, nominal only, under signoff with {CONFIG}. That configuration includes "
        "signoff/lane.toml, so the cells, benches, rows and limits are those of the lane, and every verdict "
        "below is signoff's. A row that the lane holds at fewer corners is judged at each crossed corner. "
        "The runs are not part of CI.",
        "",
        "## Corners",
        "",
        "| Corner | Transistors | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C "
                     f"| {corner.get('res', 'typical')} |")
    lines += ["", "## Benches", "",
              "Every cell of signoff/lane.toml is in at least one of these benches.", "",
              "| Bench | Blocks and figures |", "|---|---|"]
    for bench, purpose in BENCHES.items():
        lines.append(f"| {bench} | {purpose} |")
    lines += ["",
              "The benches set their fixed dcc and trim codes and their data launch by the first two letters of "
              "the corner name, so every crossed corner is named after its transistors. These codes were chosen "
              "for the locked corners, and the dcc code of postcursor and bitorder can lie several codes from "
              "where the loop settles at a crossed corner (compare zero_code and dcc_code in the trained run)."]
    for bench, limits in LIMITED.items():
        lines += ["", f"{bench} runs at {', '.join(limits['corners'])} only and is read there for "
                      f"{', '.join(limits['figures'])} only, because {limits['reason']}."]

    missed = [(run, name) for run in runs for name, row in run["rows"].items()
              if not row["status"].startswith("met")]
    # signoff sim also exits 1 on a missed row, so a run failed only if its bench did or no row was missed,
    # counting the rows that a limited bench is not read for
    failed = [run for run in runs if run["error"] or (run["status"] != 0 and
                                                      all(status.startswith("met") for status in
                                                          [row["status"] for row in run["rows"].values()]
                                                          + list(run["others"].values())))]
    lines += ["", "## Summary", ""]
    if not failed and not missed and not changed:
        lines.append("Every row is met at every crossed corner.")
    else:
        lines.append(f"{len(missed)} of {sum(len(run['rows']) for run in runs)} row results are not met or "
                     f"not measured, and {len(failed)} of {len(runs)} runs failed.")
        if missed:
            lines += ["", "| Corner | Row | Figure | Status | Signoff's words |", "|---|---|---|---|---|"]
            for run, name in missed:
                row = run["rows"][name]
                note = row["note"] if not run["error"] else "the bench failed, see Runs"
                lines.append(f"| {run['corner']} | {name} | {row['value'] or 'none'} | {row['status']} "
                             f"| {note.replace('|', '/')} |")

    lines += ["", "## Rows", ""]
    for corner in corners:
        lines += [f"### {corner['name']}", "", corner_text(corner) + ".", "",
                  "| Row | Figure | Unit | Limit | Status | Bench |", "|---|---|---|---|---|---|"]
        for run in (run for run in runs if run["corner"] == corner["name"]):
            for row in bench_rows(config, run["bench"]):
                result = run["rows"][row["name"]]
                lines.append(f"| {row['name']} | {result['value'] or 'none'} | {row.get('unit', '')} "
                             f"| {result['limit']} | {result['status']} | {run['bench']} |")
        lines.append("")

    lines += ["## Runs", "",
              f"Each run is `signoff sim -j 1 --samples 0 --corner CORNER --out {out}/BENCH/CORNER "
              f"{CONFIG} BENCH`. CPU seconds include signoff's own share.", "",
              "| Bench | Corner | Date | CPU s | Exit | Failure |", "|---|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {run['bench']} | {run['corner']} | {run['date']} | {run['cpu']:.0f} | {run['status']} "
                     f"| {run['error'].replace('|', '/')} |")
    lines += ["", f"The runs took {sum(run['cpu'] for run in runs):.0f} CPU seconds in all."]
    if changed:
        lines += ["", f"These files changed while the runs were going, so the runs do not share one design: "
                      f"{', '.join(changed)}."]
    lines.append("")
    with open(path, "w") as file:
        file.write("\n".join(lines))
    return failed, missed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="run this bench only; the document needs them all")
    parser.add_argument("--report-only", action="store_true", help="write the document from the last runs")
    arguments = parser.parse_args()

    config = merged(CONFIG)
    config["own_corners"] = load(CONFIG).get("corner", [])
    check_config(config)
    if arguments.bench and not set(arguments.bench) <= set(BENCHES):
        raise CrossedError(f"choose benches from {', '.join(BENCHES)}")
    changed_path = os.path.join(arguments.out, "changed.txt")
    if not arguments.report_only:
        before = design_state()
        run_all(config, arguments.out, arguments.jobs, arguments.bench)
        after = design_state()
        changed = sorted(path for path in set(before) | set(after) if before.get(path) != after.get(path))
        if not arguments.bench:
            with open(changed_path, "w") as file:
                file.write("".join(path + "\n" for path in changed))
    if arguments.bench:
        return 0

    if not os.path.isfile(changed_path):
        raise CrossedError(f"{changed_path} is missing, so the runs cannot be shown to share one design")
    with open(changed_path) as file:
        changed = file.read().split()
    runs = [read_run(arguments.out, bench, corner, bench_rows(config, bench), bench_rows(config, bench, every=True))
            for bench in BENCHES for corner in bench_corners(config, bench)]
    failed, missed = write_doc(config, runs, arguments.doc, arguments.out, changed)
    print(f"wrote {arguments.doc}: {len(missed)} row results not met or not measured, {len(failed)} runs failed")
    if changed:
        print(f"crossed: {', '.join(changed)} changed while the runs were going", file=sys.stderr)
    return 1 if failed or missed or changed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossedError, OSError, KeyError, ValueError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        sys.exit(1)
