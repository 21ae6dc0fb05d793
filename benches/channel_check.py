#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parent.parent
library = root / "benches" / "channel.sp"
work = root / "build" / "channel"
figure = root / "doc" / "channel_loss.png"

z0 = 50.0
nyquist = 1.6e9
target_loss_db = 14.0
ui = 312.5e-12
edge = 20e-12
pulse_start = 1e-9
window = 25.6e-9
fmax = 40e9

limits = {
    "loss_error_db": 0.1,
    "ac_max_error_db": 0.5,
    "pulse_peak_error_pct": 3.0,
    "pulse_rms_error_pct": 2.0,
}

suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CheckError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise CheckError(f"cannot read the value '{text}' in {library}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def value(text, params):
    text = text.strip().strip("{}").lower()
    text = re.sub(r"(?<![a-z_])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpf])?)(?![a-z_\d])",
                  lambda found: repr(number(found.group(1))), text)
    try:
        return float(eval(text, {"__builtins__": {}}, dict(params)))
    except Exception as error:
        raise CheckError(f"cannot evaluate '{text}' in {library}: {error}")


def read_library():
    if not library.is_file():
        raise CheckError(f"missing {library}")
    subckts = {}
    current = None
    lines = []
    for raw in library.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            params = dict(word.lower().split("=") for word in words[2:] if "=" in word)
            current = {"ports": ports, "params": params, "lines": []}
            subckts[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    for name in ("channel_series", "channel_shunt", "channel_ladder", "channel"):
        if name not in subckts:
            raise CheckError(f"{library} has no subckt {name}")
    return subckts


def port_impedance(subckt, frequency, reference):
    # nodal solve of an r, l, c subckt: impedance from its first port to the reference node
    params = {key: number(text) for key, text in subckt["params"].items()}
    elements = []
    nodes = {}
    for words in subckt["lines"]:
        kind = words[0][0].lower()
        if kind not in "rlc":
            raise CheckError(f"unexpected element {words[0]} in a ladder arm")
        elements.append((kind, words[1], words[2], value(" ".join(words[3:]), params)))
        for node in words[1:3]:
            if node not in ("0", reference):
                nodes.setdefault(node, len(nodes))
    omega = 2 * np.pi * frequency
    matrix = np.zeros((len(frequency), len(nodes), len(nodes)), complex)
    for kind, first, second, amount in elements:
        if kind == "r":
            admittance = np.full(len(frequency), 1 / amount, complex)
        elif kind == "l":
            admittance = 1 / (1j * omega * amount)
        else:
            admittance = 1j * omega * amount
        for node in (first, second):
            if node in nodes:
                matrix[:, nodes[node], nodes[node]] += admittance
        if first in nodes and second in nodes:
            matrix[:, nodes[first], nodes[second]] -= admittance
            matrix[:, nodes[second], nodes[first]] -= admittance
    drive = np.zeros((len(frequency), len(nodes), 1), complex)
    drive[:, nodes[subckt["ports"][0]], 0] = 1.0
    return np.linalg.solve(matrix, drive)[:, nodes[subckt["ports"][0]], 0]


def count_sections(subckts):
    shunts = [words for words in subckts["channel_ladder"]["lines"] if words[-1].lower() == "channel_shunt"]
    if not shunts:
        raise CheckError("channel_ladder contains no channel_shunt")
    return len(shunts)


def line_delay(subckts):
    delays = []
    for words in subckts["channel"]["lines"]:
        if words[0][0].lower() == "t":
            for word in words[5:]:
                if word.lower().startswith("td="):
                    delays.append(number(word.split("=")[1]))
    if len(delays) != 2 or delays[0] != delays[1]:
        raise CheckError("channel must contain two equal lossless lines with td=")
    return delays[0]


def analytic_s21(subckts, frequency):
    sections = count_sections(subckts)
    series = sections * port_impedance(subckts["channel_series"], frequency, subckts["channel_series"]["ports"][1])
    shunt = sections / port_impedance(subckts["channel_shunt"], frequency, "0")
    gamma = np.sqrt(series * shunt)
    impedance = np.sqrt(series / shunt)
    a = np.cosh(gamma)
    b = impedance * np.sinh(gamma)
    c = np.sinh(gamma) / impedance
    return 2 / (2 * a + b / z0 + c * z0)


def ngspice(name, body):
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(body)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), deck.name], cwd=work,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    if result.returncode != 0:
        raise CheckError(f"ngspice failed on {deck}, see {log}")


def read_columns(path, count):
    if not path.is_file():
        raise CheckError(f"ngspice wrote no {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise CheckError(f"garbled {path}: {error}")
    if data.shape[1] != count or not np.all(np.isfinite(data)):
        raise CheckError(f"garbled {path}")
    return data


def ladder_ac(sweep, output):
    ngspice(output, f"""channel ladder ac
.include {library}
v1 source 0 dc 1 ac 1
rsource source a {z0:g}
xladder a b channel_ladder
rload b 0 {z0:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let s21 = 2*v(b)
wrdata {output}_dc.txt s21
ac {sweep}
let s21 = 2*v(b)
wrdata {output}.txt real(s21) imag(s21)
.endc
.end
""")
    data = read_columns(work / f"{output}.txt", 3)
    dc = read_columns(work / f"{output}_dc.txt", 2)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], dc[0, 1]


def channel_pulse():
    width = ui - edge
    ngspice("pulse_tran", f"""channel pulse response
.include {library}
vp sourcep 0 pulse(0 0.5 {pulse_start:g} {edge:g} {edge:g} {width:g} 1)
vn sourcen 0 pulse(0 -0.5 {pulse_start:g} {edge:g} {edge:g} {width:g} 1)
rsourcep sourcep inp {z0:g}
rsourcen sourcen inn {z0:g}
xchannel inp inn outp outn channel
rloadp outp 0 {z0:g}
rloadn outn 0 {z0:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {window:g} 0 1p
let out = v(outp)-v(outn)
wrdata pulse_tran.txt out
.endc
.end
""")
    data = read_columns(work / "pulse_tran.txt", 2)
    if data[-1, 0] < 0.99 * window:
        raise CheckError("the pulse transient stopped early")
    return data[:, 0], data[:, 1]


def expected_pulse(delay):
    frequency, s21, dc = ladder_ac(f"lin {round(fmax * window)} {1 / window:g} {fmax:g}", "pulse_ac")
    frequency = np.concatenate(([0.0], frequency))
    s21 = np.concatenate(([dc], s21))
    if not np.allclose(np.diff(frequency), 1 / window, rtol=1e-6):
        raise CheckError("ladder ac grid is not uniform")
    centre = pulse_start + (ui + edge) / 2
    spectrum = ui * np.sinc(frequency * ui) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)
    response = 0.5 * s21 * spectrum * np.exp(-2j * np.pi * frequency * delay)
    points = round(window / 1e-12)
    padded = np.zeros(points // 2 + 1, complex)
    padded[: len(response)] = response
    wave = np.fft.irfft(padded, points) * points / window
    return np.arange(points) * window / points, wave


def plot(frequency, ladder, analytic):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure.parent.mkdir(parents=True, exist_ok=True)
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.semilogx(frequency / 1e9, -20 * np.log10(np.abs(analytic)), color="0.6", linewidth=3, label="analytic RLGC line")
    axes.semilogx(frequency / 1e9, -20 * np.log10(np.abs(ladder)), color="C0", linewidth=1.2, label="ladder (ngspice ac)")
    axes.plot([nyquist / 1e9], [target_loss_db], "o", color="C3", markersize=4, label="14 dB at 1.6 GHz")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    fig.savefig(figure, dpi=100)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="checks the bench channel ladder against the analytic line and its own S21")
    parser.add_argument("--plot", action="store_true", help="also write doc/channel_loss.png, differential insertion loss of ladder and analytic line")
    options = parser.parse_args()

    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    subckts = read_library()
    delay = line_delay(subckts)

    # loss at nyquist
    _, s21, _ = ladder_ac(f"lin 1 {nyquist:g} {nyquist:g}", "nyquist_ac")
    loss = -20 * np.log10(abs(s21[0]))

    # ladder against analytic line
    frequency, ladder, _ = ladder_ac("dec 50 10meg 5g", "sweep_ac")
    analytic = analytic_s21(subckts, frequency)
    error_db = np.abs(20 * np.log10(np.abs(ladder) / np.abs(analytic)))

    # pulse against ifft of s21
    time, expected = expected_pulse(delay)
    sim_time, sim_wave = channel_pulse()
    simulated = np.interp(time, sim_time, sim_wave)
    peak = expected.max()
    peak_time = time[np.argmax(expected)]
    span = (time >= peak_time - 4 * ui) & (time <= peak_time + 32 * ui)
    peak_error = 100 * abs(simulated.max() - peak) / peak
    rms_error = 100 * np.sqrt(np.mean((simulated[span] - expected[span]) ** 2)) / peak
    peak_delay = time[np.argmax(simulated)] - (pulse_start + (ui + edge) / 2)

    figures = {
        "loss_db_1p6ghz": loss,
        "loss_db_1p6ghz_analytic": -20 * np.log10(abs(analytic_s21(subckts, np.array([nyquist]))[0])),
        "ac_max_error_db": error_db.max(),
        "pulse_peak_error_pct": peak_error,
        "pulse_rms_error_pct": rms_error,
        "pulse_peak_mv": 1e3 * simulated.max(),
        "pulse_peak_delay_ns": 1e9 * peak_delay,
        "sections": count_sections(subckts),
        "line_delay_ns": 1e9 * delay,
    }
    for name, amount in figures.items():
        print(f"{name} = {amount:.4g}")

    if options.plot:
        plot(frequency, ladder, analytic)

    failures = []
    if abs(loss - target_loss_db) > limits["loss_error_db"]:
        failures.append(f"loss at 1.6 GHz is {loss:.3f} dB, not {target_loss_db} dB")
    for name in ("ac_max_error_db", "pulse_peak_error_pct", "pulse_rms_error_pct"):
        if not figures[name] <= limits[name]:
            failures.append(f"{name} = {figures[name]:.4g} is over {limits[name]}")
    for failure in failures:
        print(f"channel_check: FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        print(f"channel_check: {error}", file=sys.stderr)
        sys.exit(2)
