# ATREM

ATREM is a 3.2 Gb/s NRZ current-mode transmitter slice in SKY130 at 1.8 V for the SerDes ports of a
switch ASIC. It serializes a 32-bit word at 100 MHz through a TSPC mux tree into two half-rate
streams, retimes them onto a 1.6 GHz half-rate clock and drives a pair of CML pads through a
two-tap FFE, b[n] = (1-a) d[n] - a d[n-1]. The main and post CML muxes share one 12.5 mA tail,
split in 40 units by a 4-bit tap code, so the peak swing holds while a runs from 0 to 0.375. The
loads are res_high_po with 32 trim codes, a current-starved buffer corrects the duty cycle of the
input clock, and an idle state parks the driver while every trained code is held.

```
data16 (clk200) -> ser16, TSPC 16:2 -> retime -> predrv x4 -> main and post cmlmux -> zload x2 -> txp/txn
clk_p/clk_n 1.6 GHz -> clkrx -> dcc -> clkbuf -> ckm/ckmb (cmlmux, retime)
                         \-> clkdiv /2 /4 /8 /16 -> ser16 clocks, clk200, wclk
iref -> bias -> tapdac -> tapsw (main/post split)
txp/txn -> pads 200 fF -> FR-4 stripline model, 14 dB at 1.6 GHz -> pads 200 fF -> 100 ohm receiver
```

## Results

Every figure is from the schematic (transistor netlists with junction areas and estimated wire
loads). No figure comes from the model or from an extracted layout yet, because neither exists.
Only a last line of SIGNOFF PASS from `signoff run signoff/lane.toml` is signed off. The current
state is SIGNOFF OPEN: what is not met or not built stands in `signoff/pending`.

### Lane

PRBS7 at 3.2 Gb/s from the operating point of full-rate operation through the pads and the
channel, bits compared from the fourth word clock on. The figures are from `signoff run
signoff/lane.toml` in `.ci/run` on a clean clone (2026-12-20, 28 minutes of wall time on 8 cores).
A run this short proves no low error rate, and ngspice's devices are silent in transient.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 |
| bits compared | 204 | 204 | 204 | at least 127 |
| eye height at the far-end pads (mVppd) | 157.4 | 152.3 | 168.4 | at least 60 at ss, extracted |
| eye width (UI) | 0.83 | 0.81 | 0.84 | at least 0.5 at ss, extracted |
| energy (pJ/bit) | 12.5 | 11.3 | 13.4 | at most 30 at tt |
| idle, last 30 ns of 80 ns (mW) | 0.69 | 0.65 | 0.72 | at most 2 at tt |
| idle, 10 ns earlier (mW) | 0.70 | 0.65 | 0.73 | within 5 % (project row) |
| idle from an operating point solved parked (mW) | 0.65 | 0.61 | 0.70 | at most 2 at tt (project row) |
| tap, trim and dcc codes | 13, 13, 47 | 13, 23, 53 | 13, 5, 41 | |
| bits simulated, CPU seconds | 710, 1435 | 711, 1386 | 709, 1702 | |

The far-end eye at tt is in `doc/eye_tt.png`, drawn by `model/eye_plot.py` from the far-end
waveform of that CI run at tt.

The eye rows call for an extracted output stage. tx_out is not drawn yet, so these are schematic
figures, and the item stands in `signoff/pending`. The energy counts every block of the slice
and its clock buffers, and leaves out the kit flops and buffers that stand in for the logic.

### Output stage

tx_out with tapdac, bias, predrv, pads and 100 ohm, at the trim code nearest 50 ohm found by its
own zload sweep at each corner. Figures from the same CI run, schematic, and equal to `signoff sim signoff/lane.toml outstage
--corner C`. The five mismatch samples at tt give de-emphasis steps from 1.571 to
1.608 dB (largest) and 0.303 to 0.331 dB (smallest).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| peak swing, tap 0 (mVppd) | 752.9 | 689.6 | 782.2 | at least 500 |
| de-emphasis at code 0 (dB) | 0.16 | 0.04 | 0.24 | within 0.5 of 0 |
| de-emphasis at code 15 (dB) | 12.60 | 12.80 | 12.54 | at least 10 |
| largest step (dB) | 1.608 | 1.609 | 1.610 | at most 2 |
| smallest step (dB) | 0.321 | 0.371 | 0.308 | at least 0.1 (monotonic) |
| tail (mA) | 13.15 | 12.19 | 13.55 | at least 11.5 |
| load at the trim code (ohm) | 50.34 | 50.14 | 49.60 | |
| trim code | 13 | 23 | 5 | |

### Blocks

| Figure | tt | ss | ff | Budget | Run |
|---|---|---|---|---|---|
| dcc high-time reach from code 32, cko up and down (ps) | 55.4, 59.8 | 43.3, 45.6 | 48.9, 53.9 | at least 45 each way | `make dcc-sweep` |
| dcc high-time reach, ckbo phase (ps) | 48.3, 55.2 | 28.0, 43.7 | 48.1, 51.4 | at least 45 each way | `make dcc-sweep` |
| dcc largest step, cko and ckbo (ps) | 1.94, 1.96 | 1.50, 1.69 | 1.79, 1.70 | at most 2 | `make dcc-sweep` |
| negative post cursor after a single one, even and odd UI (UI) | 0.973, 1.022 | 0.975, 1.027 | 0.994, 1.012 | one UI (project rows, 0.9 to 1.1) | `postcursor` bench in CI |
| setup and hold at the cmlmux (ps) | 96, 129 | 29, 177 | 161, 81.5 | at least 80 | a retime timing bench that is not committed |
| ser16 and clkdiv power at full rate (mW) | 1.18 | 1.09 | 1.28 | 3 | `benches/ser16_check.sp` |

The dcc misses its reach at ss, and the cmlmux setup misses at ss because clkbuf was sized for
230 fF and drives about 400 fF. Both stand in `signoff/pending`.


## Using it

The project needs the `signoff` command, which runs the benches at every corner and holds each
figure to the specification. ngspice, g++, make and python3 with NumPy are also needed.

| Command | What it does |
|---|---|
| `make lane` | builds the measurements and runs the lane at the typical corner (`CORNER=ss` or `ff` for others) |
| `make test` | builds the measurements and runs their tests and the channel check |

`make outstage` runs the output-stage bench, `make dcc-sweep CORNER=tt` the dcc code sweep, and
`make signoff` the whole sign-off (about 30 minutes on 8 cores). `.ci/run` does all of this on a
clean clone.

## Blocks

Each block is one subcircuit under `spice/`. The leaf blocks are listed as cells in
`signoff/lane.toml`, and the parents (`tx_out`, `clkdiv`, `ser16`, `atrem_tx`) are included by the
bench scripts.

| Block | Function |
|---|---|
| clkrx | two-phase clock input buffers, the ckb half parks in idle |
| dcc | current-starved buffer on both phases, 64 codes |
| clkbuf | drives ckm and ckmb to both muxes and the retime latches |
| div2, clkdiv | TSPC divide-by-two, four in a chain (800, 400, 200, 100 MHz) |
| mux2_tspc, ser16 | TSPC 2:1 stage with its latches and park, three stages form the 16:2 tree |
| retime | me and mo on opposite phases, pe and po latched one UI later |
| predrv | rail-to-rail complementary drive of the cmlmux data gates |
| cmlmux | CML 2:1 mux on a rail-to-rail clock pair |
| tapdac, tapsw | 40 unit sinks of 0.3125 mA, 15 of them steered to main or post by tap[3:0] |
| zload | res_high_po load with trim[4:0], 0.75 to 1.33 of nominal, evenly spaced in conductance |
| bias | mirrors iref to the tail and the duty corrector, parks the tail |
| tx_out | both cmlmux, tapsw and both zload |
| atrem_tx | the transistor slice |

The comparator, its input mux, the impedance replica, the duty sensor, the SystemVerilog logic,
the link model and the layout of tx_out are not built yet.

## Calibration rules for the parts still to come

The duty loop must decide only 400 ns or more after each dcc code change, because the duty
sensor settles in 400 ns, and its time-out is 4096 wclk. The model must take its duty decisions
from simulated sensor outputs, with their settling, and run ZCAL at every corner with comparator
offsets of plus and minus 20 mV.

## Benches

| Bench | Contents |
|---|---|
| lane | the whole slice from the operating point of full-rate operation, PRBS7 at 3.2 Gb/s through pads and channel, then 80 ns of idle, and a separate run from an operating point solved with park high |
| outstage | tx_out, tapdac, bias, pads and 100 ohm, all 16 tap codes at the trim code nearest 50 ohm at its corner |
| postcursor | retime and tx_out at tap 15 with a single one in an even and then an odd UI |

The channel (`benches/channel.sp`) is two uncoupled 50 ohm lines, each a ten-section RLGC ladder
with skin-effect and dielectric branches behind a 0.78 ns lossless line. It is fitted to 14.0 dB
of differential loss at 1.6 GHz for the line alone. `benches/channel_check.py` holds it within
0.5 dB of the analytic RLGC line up to 5 GHz and compares its pulse response with an inverse FFT
of its S21. The loss plot is `doc/channel_loss.png`.

The measurements (bit comparison, eye, swing, UI widths and de-emphasis) are C++ under `model/`,
with their tests in `model/measure_tests.cpp`.
