# ATREM

ATREM is a 3.2 Gb/s NRZ current-mode transmitter slice in SKY130 at 1.8 V for the SerDes ports of a
switch ASIC. It serializes a 32-bit word at 100 MHz through a TSPC mux tree into two half-rate
streams, retimes them onto a 1.6 GHz half-rate clock and drives a pair of CML pads through a two-tap
FFE, b[n] = (1-a) d[n] - a d[n-1]. The main and post CML muxes share one 12.5 mA tail, split in 40
units by a 4-bit tap code, so the peak swing holds while a runs from 0 to 0.375. The loads are
res_high_po with 32 trim codes, a duty corrector delays each clock edge through its own
current-starved node, and an idle state parks the driver while every trained code is held.

The slice trains itself. A StrongARM comparator behind an input mux reads an impedance replica
bridge against the external 400 ohm resistor and an RC duty sensor at the mux clock pins, each in
both input orders, and the SystemVerilog logic closes both loops on the word clock. A C++ link model
runs the Verilated logic against tables from block runs at each corner, and the transistor lane runs
on the codes and the PRBS7 data that the logic produces on the model. The datasheet, with the pins,
the registers and the calibration sequence, is `doc/datasheet.md`.

```
word[31:0] -> logic (wclk) -> gearbox 32:16 (clk200) -> ser16, TSPC 16:2 -> retime -> predrv x4 -> main and post cmlmux -> zload x2 -> txp/txn
clk_p/clk_n 1.6 GHz -> clkrx -> dcc -> clkbuf -> ckm/ckmb (cmlmux, dccsense), ckr/ckrb (retime)
                         \-> clkdiv /2 /4 /8 /16 (held by div_reset) -> ser16 clocks, clk200, wclk
iref -> bias -> tapdac -> tapsw (main/post split)        rext -> zrep -> cmpmux -> strongarm -> logic
txp/txn -> pads 200 fF -> FR-4 stripline model, 14 dB at 1.6 GHz -> pads 200 fF -> 100 ohm receiver
```

## Blocks

Each block is one subcircuit under `spice/`. The leaf blocks and the drawn tx_out are listed as
cells in `signoff/lane.toml`, and the parents (`clkdiv`, `ser16`, `atrem_tx`) are included by the
bench scripts. tx_out and predrv are simulated from their layouts' capacitance extractions
(`parasitics = "c"`), and their schematics serve LVS. retime is drawn too, but the lane still
simulates its schematic, because its extraction does not yet capture data at ss and tt.

| Block | Function |
|---|---|
| clkrx | two-phase clock input buffers, the ckb half parks in idle |
| dcc | each clock edge from its own starved node, 64 codes. cko rises on ck's rise delayed by a1 (63 - n units) and falls on ckb's rise delayed by b1 (n units and 46 fixed), ckbo the other way, and pass gates on a fixed copy of ck join the two paths while both inputs rest at the same level |
| clkbuf | drives ckm and ckmb to both muxes and dccsense, and ckr and ckrb to retime from a final stage of its own, whose width sets where retime launches against the mux clock pins |
| div2, clkdiv | TSPC divide-by-two, four in a chain (800, 400, 200, 100 MHz). While div_reset is high the first stage is held with x low and the later three with their state low, and two minimum TSPC flops on ck release them after the second rising ck edge that sees div_reset low |
| mux2_tspc, ser16 | TSPC 2:1 stage with its latches and park, three stages form the 16:2 tree |
| retime | me and mo on opposite phases, pe and po latched one UI later |
| predrv | rail-to-rail complementary drive of the cmlmux data gates |
| cmlmux | CML 2:1 mux on a rail-to-rail clock pair |
| tapdac, tapsw | 40 unit sinks of 0.3125 mA, 15 of them steered to main or post by tap[3:0] |
| zload | res_high_po load with trim[4:0], 0.75 to 1.33 of nominal, evenly spaced in conductance |
| bias | mirrors iref to the tail and the duty corrector, parks the tail |
| zrep | bridge of an 8-times zload replica on the same trim against rext, ref at vdd/2, and the rext range check (2 mA into rext against vdd/3 and 5 vdd/9) |
| dccsense | two-section RC low-pass of ckm and ckmb on cap_mim_m3_1 at the mux clock pins, which settles to the two clock means |
| cmpmux | transmission gates choosing duty, bridge, range low or range high, straight or swapped |
| strongarm | StrongARM comparator with a track-and-hold front and an SR latch, a PMOS input pair for 0.5 V of common mode and an NMOS stage beside it for the upper part of the range |
| tx_out | both cmlmux, tapsw and both zload, drawn in `layout/tx_out.tcl` |
| atrem_tx | the transistor slice with its divider reset pin div_reset, which crosses de and do between ser16 and retime so that data16 bit 0 leaves first, with one supply pin per domain (vdd_clock for clkrx, park_inv, dcc, clkbuf and clkdiv, vdd_serial for ser16, vdd_launch for retime and the predrivers, vdd_driver for tx_out and tapdac, vdd_bias, and vdd_cal for zrep, dccsense, cmpmux and strongarm) |

## Logic

The logic is synthesisable SystemVerilog under `rtl/`: atrem_logic (top), atrem_regs, atrem_seq,
atrem_cal (one loop, used for trim and for dcc), atrem_track with its two atrem_step counters
(tracking in DATA), atrem_prbs and atrem_gearbox. It runs on wclk but for the gearbox output
register on clk200. In IDLE the kit clock gate sky130_fd_sc_hd__dlclkp stops every register but
those of the sequencer, the register block and the synchronisers. div_reset, which holds the slice's
divider, is rst_n inverted. It is taken ahead of the reset synchroniser, because wclk stops while
the divider is held and the synchronised reset would never be released.

The sequencer goes from reset through BIAS, ZCAL and DCC to DATA, and between DATA and IDLE. ZCAL
starts the trim loop only when the 2 mA drop across rext lies between vdd/3 and 5 vdd/9. Each loop
settles at the rounded mean of its straight and swapped trip codes, each of which needs eight
decisions within two adjacent codes. A decision past an end code counts as a move, so a pinned loop
runs into its time-out. DCC decides 80 wclk (800 ns) or more after each code change, because 400 ns
left about 0.05 mV of the last step in the sensor, and a trip that close to a code made the loop
follow its own last step over three codes into its time-out.

| State | Exit | Time-out |
|---|---|---|
| BIAS | bias_wait wclk (register, reset value 64) | none |
| ZCAL | rext in range and trim converged | 1024 wclk, sets zcal_timeout, trim returns to 16 |
| DCC | dcc converged | 4096 wclk, sets dcc_timeout, dcc returns to 32 |
| DATA | idle rises (both loops track) | none |
| IDLE | 16 wclk after idle falls, with park low from the start of that wait | none |

Both loops go on deciding in DATA, so the codes follow the die's temperature. zload moves about 6.5
% from -40 to 110 C at a held trim. At a held dcc code the pad's UI difference reads 10.33 ps at tt
moved to 110 C, 17.04 ps at ss moved to -40 C and 9.66 ps at ff moved to 110 C (trained at each
corner, 2026-12-23). The tracker
reads the duty sensor every 64 wclk and the bridge every 512 wclk, each as a pair of decisions 4
wclk apart, straight and then swapped. A pair agrees when both orders ask for the same direction, so
a comparator offset alone splits the pair and cannot move a code. A code steps by one after 16
agreeing pairs in a row, in the direction of its last step, and back only after 4096, because with
no offset a code only tells on which side of it the trip lies and a single count would toggle
between the two codes either side of the trip. No pair starts within 40 wclk of entering DATA or of
any step, which is the settling the duty sensor needs. zcal_en is high for 13 wclk of every bridge
pair (8 before the first decision), 2.5 % of DATA, so the bridge is powered only while it is read.
Nothing tracks in IDLE or its wake wait, where codes, timers and counts hold. A code is tracked only
when its loop converged in training and its override is off.

The count of 16 assumes 1 mV rms of comparator noise, which ngspice does not simulate. One code of
error is 8 to 10 mV at the sensor and about 8 mV at the bridge, so a real error passes all 16 pairs,
while a code at its trip point passes a pair one way with probability 1/4, so a false step comes
about once in 4^16 pairs (about 20 minutes for dcc and 3 hours for trim), hitless and undone. A step
back takes 2.6 ms for dcc and 21 ms for trim, against about 35 C of junction temperature per dcc
step and 44 C per trim step. Tracking rests within about one comparator offset of the trip: with the
offset forced to plus or minus 20 mV the model's tracked codes at tt reach trim 14 and dcc 40, one
step short of a fresh training at 110 C (15 and 41), against 16 and 42 with no offset (`atrem_link`
on the tables of `tests/cases/tt` and `tests/cases/tt_hot` made on 2026-12-21, before the
corrector's redesign, not run again on the present tables).

The reset values of mode, tap, the overrides, the override codes, bypass, bias_wait and track are
parameters of atrem_logic. With bypass and both overrides set, reset release reaches DATA in two
wclk on the override codes. Bypass is read only in RESET, while the register block is still held in
reset, so only its reset value takes effect and a later write changes only what reads back.

| Address | Register | Bits |
|---|---|---|
| 0 | ctrl | [1:0] mode (0 mission, 1 PRBS7, 2 PRBS15, 3 PRBS31), [2] bypass, [3] trim_ovr_en, [4] dcc_ovr_en, [5] restart, [6] inject one error, [7] clear the error count |
| 1 | tap | [3:0] |
| 2 | trim_ovr | [4:0] |
| 3 | dcc_ovr | [5:0] |
| 4 | bias_wait | [7:0] |
| 5 | status (read only) | [2:0] state, [3] zcal_timeout, [4] dcc_timeout, [5] rext_fault, [6] prbs_lock, [7] tracked |
| 6, 7 | trim, dcc in use (read only) | |
| 8, 9 | PRBS error count, low and high byte (read only, saturating) | |
| 10 | track | [0] tracking in DATA (reset value 1) |

tracked is set when tracking moves a code and holds until reset, a write to track, or a write to
ctrl with restart set.

The PRBS polynomials are x^7+x^6+1, x^15+x^14+1 and x^31+x^28+1. The checker seeds itself from the
word input and counts every bit that differs.

## Using it

The project needs the `signoff` command, which runs the benches at every corner and holds each
figure to the specification. ngspice, g++, make, Verilator, Icarus Verilog, Yosys with read_slang,
python3 with NumPy and the SKY130 kit under $PDK_ROOT are also needed. Plots need matplotlib, and
the layout needs Magic, Netgen and KLayout with its Python module.

| Command | What it does |
|---|---|
| `make test` | builds the measurements, the link model and the Verilated logic, runs their tests, the logic's lint, synthesis, Icarus reset and smoke tests, and the channel check |
| `make lane` | runs the lane at the typical corner (`CORNER=ss` or `ff` for others) |
| `make signoff` | the whole sign-off on half the cores, about 40 minutes on an 8-core machine |
| `make tables` | block-run tables at tt for the logic bench, written to `tests/cases/tt` |
| `make tables-hot` | the same tables at tt and 110 C without the pulse responses, written to `tests/cases/tt_hot` for the logic bench's tracking cases |
| `make plots` | the training trace from the last trained run at tt |
| `make bathtub` | the model's error-rate bathtub at tt on the tables in `tests/cases/tt`, `doc/bathtub_tt.png` |
| `make flow` | the logic through the stock OpenROAD flow, with its slack, router violations and power |
| `make layout` | draws tx_out, retime and predrv in Magic (`make gds` alone), extracts each through `signoff extract` and merges the fingers of each transistor for the benches |
| `make layout-png` | the layout pictures `doc/tx_out_layout.png`, `doc/retime_layout.png` and `doc/predrv_layout.png`, drawn from the GDS by KLayout |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI, written to `doc/crossed_corners.md` |
| `make dccsweep` | the dccsweep bench at `CORNER`, every dcc code in place, and at ss the same sweep slow and cold |
| `make dcc-sweep-binned` | the dcc sweep slow and cold on the kit's binned models with clk_p high 40, 45, 50 and 55 % of the period, outside CI, written to `doc/binned_models.md` |
| `make duty` | trained at tt, ss and ff and the dcc sweep at tt, ss, ff, slow and cold and fast and hot, each with clk_p high 40, 45, 50 and 55 % of the period, outside CI, written to `doc/duty_range.md` |
| `make phase` | the lane at `CORNER` at tap 8 on `tests/cases/channel_short.sp`, the bench channel 30 % shorter, outside CI |
| `make step` | the lane at `CORNER` with the dcc and trim codes stepped by one while data flows, and again across the dcc carry from 31 to 32, outside CI |

`make outstage` runs the output-stage bench. `make dcc-sweep CORNER=tt` runs the dccsweep bench's
script outside signoff through `benches/dcc_sweep.sh`, where DCC_TEMP and DCC_VDD move the
temperature and supply and DCC_MODELS=binned takes the kit's binned models. CLK_HIGH_PCT sets
clk_p's high time in percent of the period (45 by default). Every target that simulates first draws
and extracts tx_out when its extraction is missing or out of date. `.ci/run` builds and tests
everything on a clean clone, runs `signoff/lane.toml` and `signoff/tx_out.toml`, and prints the CPU
time of the whole run.

## Benches

| Bench | Contents | Corners |
|---|---|---|
| lane | block-run tables, the link model trained from reset, the pulse pair of the tap code in use, then atrem_tx started trained on the logic's codes with the logic's PRBS7 data16 through pads and channel, with the phase check of clk200 against the prerun | tt, ss, ff |
| trained | block-run tables with the duty sweep over codes 16 to 42, the link model from reset with rext at 400, 240 and 560 ohm and with the comparator offset forced to plus and minus 20 mV, the pulse pair of the tap code for wake and the error-rate estimate, then zout at each trim code found and the UI difference at the pad through the clock path at the dcc code found, read over 10 to 15 ns with the sensor started at mid-rail, with the 45 % clock. The sweep also gives the sensor's slope, zero, ripple and settling. Outside the samples it then makes the tables again at the other end of the junction range (tt and ff at 110 C, ss at -40 C), moves the model's die there in DATA and measures zout and the UI difference at the pad at that temperature, at the codes tracking reached and at the trained codes held | tt, ss, ff, 5 mismatch samples at tt |
| idle | block-run tables and the link model for the codes of its corner, then atrem_tx on those codes from full rate into idle for 80 ns, and a run from an operating point solved parked, with the power of each supply domain. At ss and ff the parked run alone, on the reset codes | tt, ss, ff |
| bitorder | atrem_tx with a lone one on data16 bit 0 and then on bit 1 | tt |
| logic | the Verilated logic around the model on `tests/cases/tt` and, for the tracking cases, `tests/cases/tt_hot`, 20 cases, and the Icarus reset test | no corners |
| outstage | tx_out, tapdac, bias, pads and 100 ohm, all 16 tap codes at the trim code nearest 50 ohm | tt, ss, ff, 5 mismatch samples |
| postcursor | retime and tx_out at tap 15 with a single one in an even and then an odd UI | tt, ss, ff |
| comparator, strongarm_offset | cmpmux and strongarm: trip points both ways, decision time at 1 mV at 0.5, 0.525, 0.85 and 1.2 V of common mode, offset over 20 mismatch samples | tt, ss, ff |
| zrep | bridge voltage per trim code against zload per code, balance at 1.71 and 1.89 V, range check at 240, 400 and 560 ohm | tt, ss, ff, 10 mismatch samples |
| window | the clock path, retime, predrivers and tx_out with their real loads and the bias block: the trained dcc code found from the sensor's zero, setup and hold at the mux data gates at that code and at it moved by the comparator's 20 mV each way, and the dcc reach at the mux clock pins | tt, ss, ff |
| dccsweep | every dcc code from 0 to 63 held in place in the clock path with the bias block, retime, predrivers, the extracted tx_out and dccsense as loads, at the trim code nearest 50 ohm, with 4 ps steps: the largest step of the ckm and ckmb high times at the mux clock pins, and the narrowest mid-rail pulse on every net of dcc and clkbuf that swings over half the supply. The ss run repeats the sweep slow and cold (ss models, 1.71 V, -40 C) and writes the node and code of each narrowest pulse to `pulses.txt` in its folder | tt, ss and slow and cold, ff |
| clkdiv | clkrx and clkdiv with ser16's and the logic's clock pins as loads, started from each of its 16 states, div_reset asserted at 0.25 ns while the divider runs and released at 1.5 ns: the spread of the first clk200 and wclk rising edges over the 16 starts, to the nearest ps | tt, ss, ff |
| dccsettle | the clock path, retime, predrivers, extracted tx_out, clkdiv and dccsense with each dcc code held 20 ns, tap 0 at the trim code nearest 50 ohm: a search from code 32 for the two codes around the sensor's settled zero (the clock means of the last 16 periods through the sensor's dc transfer), and the pad's UI difference at both. The ss run repeats it slow and cold (1.71 V, -40 C) and the ff run fast and hot (1.89 V, 110 C) | tt, ss and slow and cold, ff and fast and hot |
| flow | the logic through the stock OpenROAD flow on sky130hd (`benches/flow.sh`, `flow/`) | no corners |
| outstage (`signoff/tx_out.toml`) | the drawn tx_out alone on its extraction, driven by the predrivers, tapdac and bias, tap 0 at the trim code nearest 50 ohm on the drawn load | tt, ss, ff |

`layout/merge_fingers.py` merges the 568 fingers that Magic lists into the 130 transistors of the
schematic, with `m` and `mult` so that each finger keeps its own mismatch draw.

lane, trained, idle and bitorder are one script, `benches/link.py`, with the block runs in
`benches/blockruns.py` and the table writers `benches/table_*.sh`. Benches share no results, so each
writes the tables of its own corner and sample. The table deck and the pad deck place the shared
blocks first as one subcircuit (`benches/clocked_tx.sp`), because the kit draws mismatch in the
order ngspice expands a deck (finding T3). The slice decks load wclk with 52 clock pins (95.3 fF)
and clk200 with the clock gate's 4.2 fF, counted on the synthesised netlist by
`benches/clock_pins.py`, and data16 and park follow each clock edge by the clock to q of
sky130_fd_sc_hd__dfxtp_1 from a prerun. Every slice deck asserts div_reset from the start and
releases it at 1.5 ns, midway between two rising ck edges at the release flop, and the prerun lasts
7.5 ns. The data16 launches are placed from the prerun's clk200 edge, so the lane, idle, bitorder
and step runs stop unless clk200 first rises within 20 ps of it. lane and trained run the pulse pair
of the tap code in use only (and trained none in its mismatch samples), because the 16 codes cost
about 500 CPU s a corner.

The duty sweep (`benches/table_dcc.sh`) covers codes 16 to 42 at the trim code nearest 50 ohm. It
reads the clock means at the mux pins and scales them by the sensor's dc transfer, taken from an
operating point of a dccsense copy with both clock pins at mid-rail (`benches/dccsense_dc.sp`). The
sweep deck places the whole clkdiv on ck with its reset released at 1.5 ns, as do the window,
dccsweep and pad decks, because the divider's load on ck moves the ckm high time against ckmb by
several ps. The loop starts at code 32 and settles at the sensor's zero, at codes 26, 33 and 28 at
tt, ss and ff and 23 to 30 over the five mismatch samples at tt (trained, 2026-12-23). The model
stops with an error on a code outside the table, so a sample whose sensor zero leaves the window
fails. `make tables` sweeps every code for the logic bench, whose pinned-loop case walks to an end.

The tap register is 13 for the bench channel, the best far-end eye of the model over the 16 codes on
the tables at tt (32 mV at tap 0, 155 mV at tap 13, 122 mV at tap 15). The channel
(`benches/channel.sp`) is two uncoupled 50 ohm lines, each a ten-section RLGC ladder with skin and
dielectric branches behind a 0.78 ns lossless line, fitted to 14.0 dB of differential loss at
1.6 GHz. `benches/channel_check.py` holds it within 0.5 dB of the analytic RLGC line up to 5 GHz,
compares its pulse response with an inverse FFT of its S21 and draws `doc/channel_loss.png`
(`--plot`). The measurements and the link model are C++ under `model/` and `model/link/`, with their
own tests (`model/README.md`).

## Faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| post_streams_swapped | retime's post output drivers take the wrong latches, pe from the po latch and po from the pe latch | postcursor, post cursor 1.99 UI after the main one at tt |
| pinned_loop_converges | a calibration loop pinned at an end counts its held decisions as converged (finding R3) | logic, case dcc_pinned |
| replica_leg_off | the outer switch of the replica leg of trim bit 4 is never switched on | trained, zout 37.06 ohm at ff and 55.16 ohm at ss |
| tracking_off | the tracker never runs in DATA, so the trained codes are held however the die's temperature moves (finding R24) | logic, cases registers, drift_track, drift_wake and drift_restart |
| post_mux_uncrossed (`signoff/tx_out.toml`) | in the layout, the post mux's drain tracks run to the pads uncrossed, so the post tap adds | lvs |

## Results

The lane table is from `.ci/run` on a clean clone of commit cd9e4cc (2026-12-23, 108 minutes of
wall time and 380.4 CPU minutes, signoff on 4 of 8 cores with nothing else running, exit 0), called
the CI run of cd9e4cc, which repaired the duty sensor. Its lane configuration ended SIGNOFF OPEN,
with every failed row on the pending list and the four faults caught, the tx_out configuration
SIGNOFF PASS and predrv and retime SIGNOFF OPEN. The training, tracking, window and dccsweep tables
are from `signoff sim` runs of the same circuits and benches on 2026-12-23, each named where it
stands, and the output stage table is from the CI run of a0f5baf (2026-12-22 and 23), whose output
stage the repair did not touch. Tables that name neither quote the CI run of 4692988 (2026-12-22,
36 minutes 52 seconds of wall time, 138.7 CPU minutes, exit 0), before predrv was drawn into the
lane. Each figure is marked
schematic, extracted (tx_out and predrv from their capacitance extractions in place of their
schematics) or model. Only a last line of SIGNOFF PASS from `signoff run` is signed off. A run this
short proves no low error rate, and ngspice's devices are silent in transient.

### Lane

PRBS7 from the logic's gearbox at 3.2 Gb/s, started trained on the codes that the logic found on the
link model at the same corner, through the pads and the channel. Bits are compared from the fourth
word clock on. The model's eye is the link model on the same block runs and PRBS7 stream.

| Figure | tt | ss | ff | Limit | Kind |
|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | extracted |
| bits compared | 192 | 192 | 192 | at least 127 | extracted |
| eye height at the far-end pads (mVppd) | 161.9 | 154.4 | 167.1 | at least 60 at ss, extracted (stretch 100) | extracted |
| eye width (UI) | 0.84 | 0.84 | 0.84 | at least 0.5 at ss, extracted | extracted |
| eye height of the model (mVppd) | 161.7 | 152.1 | 165.5 | | model |
| model against transistors (%) | 0.1 | 1.5 | 0.9 | at most 20 | both |
| energy (pJ/bit) | 14.3 | 13.2 | 15.3 | at most 30 at tt (stretch 22) | extracted |
| energy with the routed logic (pJ/bit) | 15.9 | | | at most 30 at tt (goal) | extracted tx_out and flow estimate |
| tap, trim and dcc codes | 13, 13, 26 | 13, 23, 33 | 13, 4, 28 | | model |
| clock to q of the gearbox register, data rising and falling (ps) | 208, 186 | 295, 267 | 148, 137 | | schematic (kit cells) |
| clk200 20 to 80 % rise at the logic (ps) | 96 | 114 | 82 | | schematic |
| UIs simulated, CPU seconds of the bench | 334, 1214 | 335, 1187 | 333, 1550 | at most 450 UIs (project row) | |

The lane figures are from the CI run of cd9e4cc, after the duty sensor's repair.

Each lane run checks that clk200 first rises within 20 ps of its prerun, which runs at the reset
codes. `make phase` runs the lane at tap 8 on the bench channel made 30 % shorter, and at tt, ss and
ff it gave no bit error in 192 with clk200 first rising 0.13, 0.01 and 0.35 ps apart in the prerun
and the lane (2026-12-22, after the CI run, `tests/cases/README.md`).

Both stretch rows of the lane are met. The energy counts every block of the slice and its clock
buffers, but not the kit buffers at the logic boundary. Each supply domain of atrem_tx has its own
source in the lane deck, and the domains sum to the energy figure. The bridge is off in the lane's
window. In DATA the tracker powers it for 2.54 % of the time (bridge_duty_pct of trained), and the
idle bench reads 4.52 mW in vdd_cal with it on at tt, so tracking adds about 0.11 mW, 0.04 pJ/bit
(an estimate from the two figures, not a run).

| Power at full rate (mW) | tt | ss | ff |
|---|---|---|---|
| vdd_clock: clkrx, dcc, clkbuf, clkdiv | 15.72 | 14.53 | 16.92 |
| vdd_serial: ser16 | 0.81 | 0.75 | 0.87 |
| vdd_launch: retime, predrv | 4.01 | 3.70 | 4.38 |
| vdd_driver: tx_out, tapdac | 24.86 | 22.93 | 26.62 |
| vdd_bias: bias | 0.26 | 0.24 | 0.27 |
| vdd_cal: zrep, dccsense, cmpmux, strongarm | 0.00 | 0.00 | 0.00 |
| slice | 45.65 | 42.25 | 49.06 |

The routed logic adds 5.16 mW (1.61 pJ/bit) from the flow bench at its typical corner. The clock
domain takes 0.95 mW less at tt than with the corrector before its redesign (16.26 mW in the CI run
of 9aa2601). `doc/eye_tt.png` and `doc/eye_ss.png` are drawn by `benches/eye_plot.py` from the
far-end waveforms of the run of 2884c6c, with the corrector before its redesign, and were not drawn
again.

### Training, wake and calibrated codes

The figures of this table and of the tracking table below are from `signoff sim signoff/lane.toml
trained --samples 0` at each corner on 2026-12-23, after the duty sensor's repair, not from a CI run.

| Figure | tt | ss | ff | Limit | Kind |
|---|---|---|---|---|---|
| word clocks from reset release to DATA | 1954 | 1675 | 1873 | | model |
| word clocks from leaving idle to error-free data | 19 | 19 | 19 | at most 32 | model |
| estimated error rate, log10 (2 ps rms jitter, 2 mV rms noise assumed) | -324 | -293 | -339 | at most -12 (stretch) | model, estimate |
| rext at 240 and 560 ohm ending in zcal_timeout with trim 16 | 2 | 2 | 2 | at least 2 | model |
| output impedance at the trim code found (ohm) | 50.03 | 49.36 | 50.41 | 45 to 55 | extracted |
| trim and dcc codes found, also with the comparator offset at +20 and -20 mV | 13, 26 | 23, 33 | 4, 28 | | model |
| even against odd UI at the pad at the dcc code found (ps) | 3.77 | 1.22 | 1.13 | at most 10 | extracted |
| dcc code of the sensor's zero in the duty table | 26.71 | 33.31 | 28.53 | | extracted tx_out |
| UI difference at the mux clock pins at the sensor's zero (ps) | -0.25 | -0.09 | -0.21 | | extracted tx_out |

The sensor's zero in the duty table lies within 0.3 ps of equal UIs at the mux clock pins. The dccsettle bench holds each code 20 ns and finds the same zero on the
settled clock path, at codes 26.88, 33.42 and 28.55, within 0.2 code of the duty table. At the two
codes around it the pad reads 3.71 and 0.12 ps at tt, 1.35 and 2.21 ps at ss and 1.11 and 1.67 ps
at ff, and slow and cold (zero at 28.79) 2.21 and 2.03 ps and fast and hot (25.07) 0.15 and 3.22 ps,
with the mux clock pins 0.21, 0.11, 0.35, 0.93 and 0.09 ps from equal UIs at the zero (`signoff sim
signoff/lane.toml dccsettle` at tt, ss and ff, 2026-12-23). The error rate is estimated from the
pulse responses over 4096 bits. Its bathtub at tt, `doc/bathtub_tt.png` (`make bathtub`,
2026-12-21), was drawn on the tables of `tests/cases/tt` made before the corrector's redesign (tap
13, trim 13 and dcc 39 found) and stays below 1e-12 from 0.148 to 0.849 UI after the crossing, 0.700
UI in all. It was not drawn again.

Over the five mismatch samples at tt, zout at the trim code found reads 49.92 to 50.07 ohm, and the
UI difference at the pad reads 1.80, 0.47, 4.18, 0.68 and 4.48 ps at dcc codes 28, 30, 23, 26 and 27,
no loop ending in its time-out (`signoff sim trained --samples 5` at tt, 2026-12-23). In sample 4 the
comparator offset of plus and minus 20 mV moves trim from 13 to 14. The convergence rule and the
residue behind the time-out of the CI run of a0f5baf are on the pending list as dcc_loop_cycle.
`doc/training_tt.png` is drawn by
`benches/trace_plot.py` from the model run at tt of trained in the run of 2884c6c, with the
corrector before its redesign.

### Tracking over temperature

trained makes its calibration tables again at the other end of the junction range with the corner's
process, supply, resistors and capacitors, moves the model's die there as a step in DATA and lets the
loops track for 200,000 wclk. It then measures zout and the UI difference at the pad on transistors
at that temperature, at the codes reached and at the trained codes held.

| Figure | tt | ss | ff | Limit | Kind |
|---|---|---|---|---|---|
| temperature moved to (C) | 110 | -40 | 110 | | |
| trim and dcc trained, held | 13, 26 | 23, 33 | 4, 28 | | model |
| trim and dcc reached by tracking | 16, 29 | 19, 28 | 8, 25 | | model |
| trim and dcc of a fresh training there | 15, 28 | 19, 28 | 7, 25 | | model |
| wclk from the step to the last move, moves | 24589, 6 | 32781, 9 | 32781, 7 | | model |
| output impedance at the trim reached (ohm) | 49.03 | 50.04 | 49.07 | 45 to 55 | extracted tx_out |
| output impedance at the trim held (ohm) | 51.70 | 46.88 | 53.28 | | extracted tx_out |
| even against odd UI at the pad at the dcc reached (ps) | 0.04 | 2.29 | 0.21 | at most 10 | extracted tx_out |
| even against odd UI at the pad at the dcc held (ps) | 10.33 | 17.04 | 9.66 | | extracted tx_out |

Held, the codes trained at tt and ss miss ui_skew by 0.3 and 7.0 ps at the other end of the range,
and tracking brings every corner within it. At tt tracking ends one step past a fresh training (dcc
29 against 28) and reads 0.04 ps. At ss tracking steps dcc from 33 to 28 and so crosses the carry
between 32 and 31. The tables there run the comparator with a 25 ps maximum step, because at ff,
1.89 V and 110 C the 50 ps of the trained bench's own table did not give a clean trip. The duty
sweep there covers the trained code plus and minus 8 codes and at least code 32, where a fresh
training starts.

`make step` runs the lane with the codes stepped by one while data flows, and across the dcc carry
from 31 to 32. Its last runs (2026-12-21, outside CI) were made with the corrector before its
redesign. There one-code steps gave no bit error in 192 and moved no ckm or ckmb pulse by more than
2.5 ps from its mean, and the step from 31 to 32 passed code 0 for the 21 ps between the kit flops'
falling and rising clock to q and put one 250 ps UI on the mux at tt, with no bit error (pending
dcc_carry_step). It has not been run on the present corrector, whose loop settles next to that
carry.

### Retime window and duty reach

The window bench finds the dcc code from the sensor's zero and moves it by the comparator's 20 mV
each way. Setup runs from the data pair entering 10 % of its final value to the clock crossing that
selects it, and hold from the crossing that deselects it to the data leaving that band, the worst of
both muxes, both pairs and both directions at the three codes. The figures are from `signoff sim
signoff/lane.toml window` at each corner on 2026-12-23, after the duty sensor's repair. Its search
reads each code over 3.1 to 4.35 ns and finds the zero at 27.46, 33.47 and 28.33, within 0.6 code of
dccsettle's.

| Figure | tt | ss | ff | Limit | Kind |
|---|---|---|---|---|---|
| dcc code found, offset in codes | 27, 1.93 | 33, 2.04 | 28, 2.16 | | extracted tx_out |
| setup at the mux data gates (ps) | 146.0 | 101.5 | 179.7 | at least 80 (project row) | extracted |
| hold at the mux data gates (ps) | 116.2 | 151.4 | 90.8 | at least 80 (project row) | extracted |
| window width at the code found, one offset below and one above (ps) | 268, 266, 262 | 257, 253, 254 | 274, 271, 271 | | extracted |
| ckm high-time reach from code 32, up and down (ps) | 57.3, 57.7 | 57.3, 56.8 | 47.7, 49.0 | at least 45 (project rows) | extracted |
| ckmb high-time reach from code 32, up and down (ps) | 58.3, 56.0 | 63.3, 56.2 | 48.6, 47.3 | at least 45 (project rows) | extracted |

The dccsweep bench holds every code from 0 to 63 in place and reads each high and low pulse at
mid-rail on the 48 nets of dcc and clkbuf that toggle. No code loses a phase at any corner or slow
and cold. The narrowest pulse is the high pulse on ar1, the restore behind the starved node a1, at
code 0, but at ss, where it is the low pulse on ckmb at code 0. The figures are from `signoff sim
signoff/lane.toml dccsweep` at each corner on 2026-12-23, with the whole clkdiv on ck, while other
simulations shared the machine, so their CPU time is not quoted.

| Figure | tt | ss | ff | Slow and cold | Limit | Kind |
|---|---|---|---|---|---|---|
| largest step of the ckm or ckmb high time per code (ps), code | 1.98, 63 | 2.13, 1 | 1.63, 48 | 2.53, 63 | at most 2 at tt, ss and ff (project row) | extracted tx_out |
| narrowest pulse on a net of dcc or clkbuf (ps) | 192.04 | 196.88 | 212.50 | 188.39 | at least 150 slow and cold (project row) | extracted tx_out |
| ckm high-time reach from code 32, up and down (ps) | 57.67, 57.99 | 58.37, 58.29 | 47.91, 49.16 | 69.69, 65.77 | | extracted tx_out |
| ckmb high-time reach from code 32, up and down (ps) | 56.44, 58.41 | 56.17, 62.35 | 47.52, 48.71 | 64.62, 69.09 | | extracted tx_out |
| code of equal ckm and ckmb high times | 27 | 34 | 29 | 30 | | extracted tx_out |

dcc_step is missed at ss, where clkbuf stretches the step of ckmb's shortest low pulse (pending
`dcc_step`). The design notes record the three attempts on the corrector and why the step
at ss and the input duty range pull against each other.

### Input clock duty

The slice is specified for clk_p high 40 to 50 % of the period, and every CI bench runs with 45 %,
the specification's clock. Over 40, 45 and 50 %, at tt, ss, ff, slow and cold and fast and hot,
every dcc code keeps both phases, the code of equal high times lies at least four codes inside
either end (43 to 53 with 40 %, 25 to 31 with 45 %, 7 to 10 with 50 %), and the narrowest pulse on a
net of dcc and clkbuf is 145.68 ps or more. The trained bench at tt, ss and ff settles at dcc 46 to
55 with 40 %, 28 to 33 with 45 % and 9 to 13 with 50 %, with ui_skew of 0.35 to 4.46 ps at the pad
(`make duty`, 2026-12-22, `doc/duty_range.md`; the CPU of eight of its 32 runs is the bench's own
count, because their runner was stopped and restarted to share the machine). The clock path passes
a change of the input duty to the mux clock pins with a gain of about 1.18 (ckm's high time at code
32 reads 299 ps with clk_p high 40 % and 410 ps with 55 % at tt), so an input range of 40 to 55 %
leaves about 220 ps of UI difference to cancel. Codes 4 to 59 at exactly 2 ps a phase give that with
no margin even if the step held at every condition, so the range is out of reach with 64 codes of at
most 2 ps (pending `clock_duty_range`, with the analysis in the design notes). With 55 % no code
gives equal high times at any of the five conditions, ckm is lost from code 59 up at ss and from 55
up slow and cold, and the trained bench fails at tt, ss and ff.

### Binned models

The benches use the kit's combined model set. `make dcc-sweep-binned` runs the dccsweep bench's
sweep slow and cold on the older binned set, once for each clk_p high time of 40, 45, 50 and 55 %,
and writes `doc/binned_models.md`. On the present corrector every code keeps both phases there with
clk_p high 40, 45 and 50 %, and the narrowest pulse on a net of dcc and clkbuf is 121.33, 190.99 and
166.24 ps. With 55 % ckm is lost from code 48 up. With 40 % no code gives equal high times, and with
45 % code 34 does (`make dcc-sweep-binned`, 2026-12-22 05:00 UTC). The corrector before its redesign
lost ckmb at every code with the 45 % clock on the same models (finding R25).

### Logic bench and flow

The 20 cases of the logic bench are listed in `model/README.md`, and synthesis in Yosys leaves no
latch but the kit clock gate. The flow bench times wclk at 100 MHz and clk200 at 200 MHz as related
clocks at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate.
Power is estimated at tt from the routed netlist's activity in Icarus over 200 word clocks of PRBS7
data and then of idle. The routed logic is not checked by DRC or LVS, because the flow's own LVS
fails as installed.

| Figure | Value | Limit |
|---|---|---|
| logic bench cases, failed | 20, 0 | at least 8, at most 0 |
| reference resistor 40 % low and high ending in zcal_timeout | 2 | at least 2 |
| outputs unknown after reset in Icarus | 0 | 0 |
| worst setup slack, slow and fast corners (ns) | 0.462 | at least 0 |
| worst hold slack (ns) | 0.0815 | at least 0 |
| router violations | 0 | 0 |
| power in DATA, tt (mW, estimate) | 5.16 | |
| power in idle, tt (mW, estimate) | 0.45 | |

The worst setup path runs from reg_addr through the register read mux to reg_rdata, within the
port budgets of the SDC. The PRBS checker counts a word's wrong bits by byte and sums them one wclk
later, and takes its polynomial from its own mode register, so its count no longer limits the
clock. The kit's adder cells and set flops are kept out of the mapping (`flow/config.mk`). The
tracker added about 450 cells (20,871 um2 of cells against 16,424 before, in a flow run on the
tracking logic before the checker change) and 0.4 mW in DATA, since its step counters are clocked
every wclk.

### Idle

The idle bench at tt, on the codes the model finds (tap 13, trim 13, dcc 28), reads 0.74 mW over the
last 30 ns of 80 ns of idle and 0.75 mW 10 ns earlier (1.3 % apart). From an operating point solved
parked it reads 0.69 mW at tt, and at ss and ff, where it runs parked alone on the reset codes (tap
0, trim 16, dcc 32), 0.64 and 0.75 mW, all against 2 mW (extracted tx_out). The parked slice depends
little on the codes. At tt with the corrector before its redesign it read 0.6671 mW on the reset
codes against 0.6714 mW on the trained codes, mostly in the bias block (a run outside CI,
2026-12-21), so the cheaper run stands for ss and ff. Full rate in the idle run at tt is 43.1 mW.
With the routed logic's idle power the slice idles at 1.18 mW (goal idle_total_mw, at most 2 mW).

| Power in idle (mW) | tt, last 30 ns | tt, parked | ss, parked | ff, parked |
|---|---|---|---|---|
| vdd_clock | 0.598 | 0.599 | 0.553 | 0.646 |
| vdd_serial | 0.000 | 0.000 | 0.000 | 0.000 |
| vdd_launch | 0.000 | 0.000 | 0.001 | 0.000 |
| vdd_driver | 0.045 | 0.000 | 0.000 | 0.000 |
| vdd_bias | 0.094 | 0.094 | 0.089 | 0.099 |
| vdd_cal | 0.001 | 0.000 | 0.000 | 0.000 |
| slice | 0.739 | 0.693 | 0.643 | 0.745 |

In idle the clock domain (ck, clkdiv and the ck half of clkrx) takes 81 % of the slice, and the
driver's 0.045 mW in the 80 ns run is the line still recharging through the loads. The clock domain
in idle rose by about 0.02 mW at every corner against the CI run of 9aa2601 (0.578, 0.535 and 0.624
mW there).

### Output stage

outstage runs at the trim code nearest 50 ohm from its own zload sweep (extracted tx_out). The drawn
block's own configuration gives swing_drawn, the peak to peak of the tap-0 waveform of the drawn
tx_out alone including transition overshoot, as 778.1, 716.7 and 803.6 mVppd at tt, ss and ff
against at least 500. The swing figures include the overshoot at data transitions, and the settled
long-run levels lie closer together.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| peak to peak of the tap-0 waveform, including transition overshoot (mVppd) | 775.3 | 715.7 | 797.9 | at least 500 |
| de-emphasis at code 0 (dB) | -0.12 | -0.15 | -0.07 | within 0.5 of 0 |
| de-emphasis at code 15 (dB) | 12.27 | 12.50 | 12.18 | at least 10 |
| largest step (dB) | 1.609 | 1.608 | 1.612 | at most 2 |
| smallest step (dB) | 0.415 | 0.412 | 0.427 | at least 0.1 (monotonic) |
| tail (mA) | 13.24 | 12.38 | 13.61 | at least 11.5 |
| load at the trim code (ohm) | 50.34 | 50.14 | 49.60 | |
| negative post cursor after a single one, even and odd UI (UI) | 1.004, 1.004 | 1.015, 1.011 | 1.000, 1.001 | 0.9 to 1.1 (project rows) |
| differential return loss, worst from 50 MHz to 3.2 GHz (dB), at | -10.42, 3.2 GHz | -11.19, 3.2 GHz | -9.96, 3.2 GHz | at most -12 |

The return loss comes from an ac run of the pads and the extracted tx_out at the trim code, with
the predrivers holding a steady one and the port a 100 ohm differential source (`benches/outstage_ac.sp`,
plotted by `make return-loss` in `doc/return_loss.png`). It misses its row at every corner, worst at
3.2 GHz, where each pad still sees about 645 fF at tt against about 520 fF that would meet -12 dB:
200 fF of pad, the drains and strip coupling of the four 64 um data devices, the zload feet and 108
fF of wire (pending `return_loss`, with the two attempts in the design notes).

### Layout

Three blocks are drawn from Magic's SKY130 device generators by short Tcl scripts under `layout/`
(shared procedures in `layout/draw.tcl`), and `make layout` draws, matches and extracts each with
capacitance only. Every one is DRC clean in KLayout's deck and Magic's full rules (antenna rules not
run) and matches its schematic in LVS (`signoff run signoff/NAME.toml --only drc,lvs,pex`,
2026-12-22). Electromigration follows the kit's technology LEF at 90 C: 2.8 mA/um on metal1 and
metal2, 6.8 mA/um on metal3 and metal4, 0.29 mA per via1 cut and 0.48 mA per via2 or via3 cut.

| Block | Size (um) | Area (um2) | Simulated in the lane | Picture |
|---|---|---|---|---|
| tx_out | 177.3 by 114.9 | 20,361 | extraction | `doc/tx_out_layout.png` |
| predrv | 14.96 by 9.80 | 147 | extraction | `doc/predrv_layout.png` |
| retime | 136.5 by 100.8 | 13,757 | schematic | `doc/retime_layout.png` |

tx_out places the two zload at the top, mirrored about the centre line, with the main cmlmux, the
tapsw switches and the post cmlmux below. Each mux collects its drains on two short metal3 buses
above its row that cross none of its source nodes, main feeds the load band directly and post
through a 1.2 um metal4 trunk on each side, and txp and txn stay 2 to 2.8 um apart. This keeps the
pad nets' own wire low for the return loss. Every path of the 12.5 mA tail crosses each via level
through 36 or more cuts.

predrv draws each inverter as a pmos over an lvt nmos, the right one the mirror image of the left.
The drains are joined by 0.3 um metal2 bars where pmos and nmos face each other, and metal1 covers
only the part of each finger strip next to its drain or supply bar, which takes about 4 fF off each
output. Each predriver is placed at its mux's data gates, so the 60 um of wire from retime (12 fF a
net, estimated) sits on retime's outputs and not on the gates.

retime is drawn with both paths mirrored about the clock spines. Its extraction carries about 95 fF
on each keeper clock spine and 30 to 35 fF on every launch and output net, and with it the slice
does not capture data at ss (pending `window_retime_drawn`), so the lane simulates its schematic.

Capacitance of the main nets, from `make layout` on 2026-12-22, against the wire that the
schematics carried before:

| Block | Net | Extracted (fF) | To vss (fF) | Estimated before (fF) |
|---|---|---|---|---|
| tx_out | txp, txn | 108.2, 110.1 | 37.9, 38.8 | 40, 40 |
| tx_out | tmain, tpost | 217.2, 148.1 | 14.6, 10.3 | 20, 20 |
| tx_out | ckm, ckmb | 67.1, 67.5 | 20.0, 19.2 | 12, 12 |
| tx_out | mux data gates (me to pob) | 6.3 to 6.8 | 2.2 to 2.6 | 12, the wire from predrv |
| predrv | out, outb (mux data gates) | 7.1, 7.1 | 1.8, 1.8 | none |
| predrv | in, inb | 9.1, 9.1 | 3.4, 3.4 | none |
| retime | ck, ckb (ckr, ckrb at retime) | 93.2, 104.9 | 15.8, 16.3 | none, 20 for the run from clkbuf |
| retime | me, meb | 33.2, 34.5 | 8.3, 8.2 | none |

txp carries 6.3 fF to txn and about 55 fF to the four mux source nodes, and most of tmain's
capacitance couples inside the switch and clock-pair devices.

### Calibration blocks

Schematic, from the comparator and zrep benches, and the sensor's figures from the duty sweep of
trained, which holds the extracted tx_out as its load (the sensor's rows from trained at each corner,
2026-12-23).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| strongarm decision at 1 mV, worst of 0.5, 0.525, 0.85 and 1.2 V of common mode (ns) | 1.21 | 1.67 | 0.85 | at most 5 |
| mean of the straight and swapped trip points, worst common mode (mV) | 0.04 | -0.04 | -0.16 | within 1 (project row) |
| bridge balance code against zload's 50 ohm code | 0 | 0 | 0 | within 1 code (project row) |
| bridge balance code at 1.71 and 1.89 V against zload's | 0, 0 | 0, -1 | 0, 0 | within 1 code (project rows) |
| bridge sensitivity (mV per 1 %) | 4.50 | 4.28 | 4.73 | at least 4 (project row) |
| range check margin, 400 ohm inside and 240 or 560 ohm outside (mV) | 194, 101 | 153, 85 | 182, 64 | at least 30 (project rows) |
| sensor slope (mV per ps of UI difference) | 2.90 | 2.77 | 3.03 | |
| sensor ripple (mV), settling to 1 mV (ns) | 0.11, 119 | 0.06, 160 | 0.21, 84 | at most 2, at most 400 (project rows) |
| dcc code where avgp = avgn | 26.7 | 33.3 | 28.5 | |

At 3 sigma the comparator's offset over 20 mismatch samples at tt reads 13.3 mV (strongarm_offset)
and the bridge's balance error over 10 reads 0.93 % (zrep_mismatch), both met. The bridge settles in
7.1 ns at tt, which no row bounds.

### Crossed corners

`make crossed` runs each block's shortest bench once slow and cold (ss, 1.71 V, -40 C), fast and hot
(ff, 1.71 V, 110 C), and at tt with resistors and capacitors high and then low, with the idle
bench's parked run fast and hot and the clkdiv bench, and writes `doc/crossed_corners.md`. Its run
of 2026-12-22 on the present corrector and divider (33 runs, 3532 CPU s, after the CI run of 4692988) met every
row at every crossing but return_loss, which no bench prints yet. Slow and cold ui_skew read 0.95
ps and the window 97.7 ps of setup and 160.7 ps of hold, fast and hot 4.58 ps and 136.0 and 115.9
ps, the parked slice 0.727 mW fast and hot, and clkdiv_start 0 ps at all four. In CI the dccsweep bench runs every dcc code slow and cold,
the comparator's trip mean and zrep's off current are held fast and hot, and comparator_decide_cold
slow and cold.

### Cost of the sign-off

The CI run of cd9e4cc cost 380.4 CPU minutes (22826 s) in 108 minutes of wall time, alone on an
8-core machine. On the same machine the yardstick, the trained bench of the landed f006f42 alone at tt
(`signoff sim signoff/lane.toml trained --corner tt --samples 0`), read 620.0 CPU s in 359 s, about
2.4 times the 258.0 s below. The landed main was not run through CI on this machine, so the change in
cost against it is not measured. The run's lane configuration took 4333 s of wall for its spec
stage and 1393 s for its faults. The new dccsettle bench cost 690 CPU s (125, 254 and 311 at tt, ss
and ff), the pad runs of trained read 15 ns in place of 10, and the duty decks carry the whole
clkdiv, which cost 4.5 % more than the first divider alone on a 20 ns run of the sweep deck at tt.
The CI run of a0f5baf cost 375.9 CPU minutes in 111 minutes on a slower 8-core machine, where the
same yardstick of 49908d5 read 662.8 CPU s, while other simulations shared the machine for its first
40 minutes. The table below is from the run of 4692988.

The CI run of 4692988 cost 138.7 CPU minutes (8324 s) in 36 minutes 52 seconds of wall time, the
user and system time of every child that `.ci/run` waited for, with signoff on 4 of the 8 cores
(`-j`, half the cores and at least two). The landed 03bac9d cost 116.9 CPU minutes in 29 minutes 26
seconds from a clean clone on the same machine, so this run costs 19 % more and runs past the 30
minutes that CI aims at (pending ci_cpu and ci_wall). The yardstick, the trained bench of 03bac9d
run alone at tt (`signoff sim signoff/lane.toml trained --corner tt --samples 0`), read 258.0 CPU s
in 148 s on the same machine. Each bench's time-out is at least three times the wall time of its
longest run here.

| Bench | Runs | CPU s, this run | CPU s, 9aa2601 | Wall s of the longest run |
|---|---|---|---|---|
| lane | tt, ss, ff | 1745 (567, 500, 678) | 1720 | 594 |
| trained | tt, ss, ff | 892 (294, 285, 313), of which the drift runs 302 | 961 | 192 |
| trained | 5 samples at tt | 516 | 599 | 92 |
| trained under the replica fault | tt, ss, ff | 745 (244, 229, 272) | 767 | 294 |
| idle | tt, ss, ff | 582 (483, 39, 60) | 652 | 324 |
| bitorder | tt | 139 | 140 | 139 |
| window | tt, ss, ff | 157 | 151 | 71 |
| dccsweep | tt, ss with slow and cold, ff | 1334 (353, 628, 353) | not run | 628 |
| clkdiv | tt, ss, ff | 295 (70, 58, 167) | not run | 167 |
| flow | one run, two threads | not printed | not printed | 386 |

The two new benches, dccsweep and clkdiv, cost 1629 CPU s (27.1 CPU minutes), more than the whole
rise of 21.8 CPU minutes, and dccsweep at ss is the longest run after the lane. The benches held in
both runs cost between 14 % less and 4 % more here than in the run of 9aa2601, which is within the
spread of CPU time between runs with different benches side by side. No attempt at the cost was made
for the new benches beyond the choice of the sweep's 4 ps step (design notes, sign-off cost).

## Open items

`signoff/pending` holds the project's open items: dcc_step (2.13 ps at ss, finding R25),
clock_duty_range (finding R25), clock_tree_roots (the decks load the synthesised clock pins, not the
routed clock tree's roots), ci_cpu, ci_wall, return_loss (finding R26), window_retime_drawn and
window_predrv_drawn (retime and predrv are drawn, DRC clean and matched in LVS, but the slice still simulates their schematics: the drawn retime does not run in the slice and the drawn predrv leaves setup at 71.1 ps at ss) and dcc_carry_step (the dcc step across
its carry). narrowest_pulse and the divider's reset (finding R28) are met in the CI run of 4692988
and are off the list. The pre-cursor tap is not built.
