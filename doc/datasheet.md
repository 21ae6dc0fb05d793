# ATREM transmitter slice

ATREM is a 3.2 Gb/s NRZ current-mode transmitter slice in SKY130, supplied at 1.8 V. It takes a
32-bit word at 100 MHz, splits it into 16-bit halves at 200 MHz in the logic, serialises them in a
TSPC 16:2 mux tree and drives a differential pad pair through a two-tap FFE, b[n] = (1-a) d[n] - a
d[n-1]. The main and post CML muxes share one 12.5 mA tail of 40 units. The 4-bit tap code steers 0
to 15 of them to the post mux, so a runs from 0 to 0.375 in steps of 0.025 while the peak swing
holds. The res_high_po loads also form the back termination and are trimmed in 32 codes. The duty
corrector sets each edge of the mux clock through its own current-starved node, in 64 codes, so no
code can drop a clock phase. An idle state parks the driver and holds every trained code, so the
port wakes without training again.

The slice calibrates itself after reset and keeps its codes calibrated while it sends data. One StrongARM comparator compares an impedance replica
bridge against the external resistor, and an RC duty sensor at the mux clock pins, each in both
input orders so that its offset cancels. The SystemVerilog logic closes both loops on the word
clock, then sends data while both loops go on tracking the die's temperature.

The slice needs the following from outside:

- a two-phase 1.6 GHz half-rate clock on clk_p and clk_n, rail to rail, with clk_p high 45 % of
  the period as in the specification (the range is given in `doc/duty_range.md`)
- a 50 uA reference current into iref
- a precision 400 ohm resistor from rext to vss
- a channel and a far-end receiver with 100 ohm differential termination

Every figure in this manual was taken with the project's own channel model. It is FR-4
differential stripline as an RLGC ladder with skin and dielectric loss, with 14 dB of loss at
1.6 GHz and 200 fF of pad and ESD capacitance at each end. No compliance with a standard is claimed.

## Pins

### Transistor slice (atrem_tx)

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd_clock | supply | | 1.8 V for clkrx, dcc, clkbuf and clkdiv |
| vdd_serial | supply | | 1.8 V for ser16 |
| vdd_launch | supply | | 1.8 V for retime and the four predrivers |
| vdd_driver | supply | | 1.8 V for tx_out and tapdac, and the back termination of txp and txn |
| vdd_bias | supply | | 1.8 V for the bias block and its reference |
| vdd_cal | supply | | 1.8 V for zrep, dccsense, cmpmux and strongarm, and the 2 mA into rext while zcal_en is high |
| vss | supply | | ground |
| clk_p, clk_n | input | 1.6 GHz | half-rate clock, complementary phases |
| iref | input | analog | reference current, mirrored to the tail, the duty corrector and the rext range check |
| rext | analog | analog | external 400 ohm resistor to vss, read by the replica bridge and the range check |
| txp, txn | output | 3.2 Gb/s | CML outputs to the pads, back-terminated to vdd by the trimmed loads |
| wclk | output | 100 MHz | word clock, the input clock divided by 16, running in idle and held low while div_reset is high |
| clk200 | output | 200 MHz | gearbox clock, the input clock divided by 8 |
| d15 to d0 | input | clk200 | data16 from the gearbox, d0 sent first |
| tap3 to tap0 | input | wclk, static | post tap, a = 0.025 x code |
| trim4 to trim0 | input | wclk, static | load trim, 0.75 to 1.33 of nominal, evenly spaced in conductance |
| dcc5 to dcc0 | input | wclk, static | duty corrector code |
| park | input | wclk | high parks the tail, dcc, clkbuf, ser16 and the ckb half of clkrx |
| div_reset | input | asynchronous | high holds every stage of clkdiv, with clk200 and wclk low. The divider is released after the second rising ck edge that sees div_reset low |
| zcal_en | input | wclk | turns the replica bridge on |
| cmp_sel1, cmp_sel0 | input | wclk | comparator input (0 duty sensor, 1 replica bridge, 2 range low, 3 range high) |
| cmp_swap | input | wclk | swaps the comparator inputs |
| cmp_strobe | input | wclk | comparator strobe, high for one wclk |
| cmp_q | output | wclk | comparator decision |

### Logic (atrem_logic)

| Port | Direction | Domain | Function |
|---|---|---|---|
| wclk, clk200 | input | | clocks from the slice |
| rst_n | input | asynchronous | reset, asserted asynchronously and released through two wclk flops |
| idle | input | asynchronous | requests IDLE, synchronised by two wclk flops |
| word[31:0] | input | wclk | data word, taken on the rising edge, bit 0 sent first |
| reg_addr[3:0] | input | wclk | register address |
| reg_wdata[7:0], reg_we | input | wclk | register write on the rising edge while reg_we is high |
| reg_rdata[7:0] | output | combinational | register read, follows reg_addr |
| data16[15:0] | output | clk200 | to d15 to d0, low half of each word first |
| tap[3:0], trim[4:0], dcc[5:0] | output | wclk | codes in use |
| park, zcal_en, cmp_sel[1:0], cmp_swap, cmp_strobe | output | wclk | to the slice pins of the same name |
| cmp_q | input | wclk | read one wclk after cmp_strobe rises |
| div_reset | output | asynchronous | rst_n inverted, ahead of the reset synchroniser, to the slice pin div_reset |

Bit n of each logic bus goes to the slice pin of the same name ending in n. The comparator must
decide within one wclk of its strobe, because the loop reads cmp_q on the next edge.

## Registers

Writes take effect on the rising edge of wclk. The register block runs on the ungated wclk, so it
can be written and read in IDLE. A write to ctrl sets bits 4 to 0 together, so restart, inject and
clear must be written with the current mode and override bits. Reset values given by a parameter
name are parameters of atrem_logic, with their defaults in parentheses.

| Address | Name | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0 | ctrl | [1:0] mode | RW | MODE_RESET (0) | 0 mission (the word input is sent), 1 PRBS7, 2 PRBS15, 3 PRBS31 |
| 0 | ctrl | [2] bypass | RW | BYPASS_RESET (0) | leave reset straight to DATA |
| 0 | ctrl | [3] trim_ovr_en | RW | TRIM_OVR_EN_RESET (0) | trim from trim_ovr, ZCAL skipped |
| 0 | ctrl | [4] dcc_ovr_en | RW | DCC_OVR_EN_RESET (0) | dcc from dcc_ovr, DCC skipped |
| 0 | ctrl | [5] restart | W, clears itself | 0 | run the sequence again from BIAS |
| 0 | ctrl | [6] inject | W, clears when taken | 0 | invert bit 0 of the next PRBS word sent in DATA |
| 0 | ctrl | [7] clear | W, clears itself | 0 | clear the error count on the next edge of the gated clock |
| 1 | tap | [3:0] | RW | TAP_RESET (0) | post tap code |
| 2 | trim_ovr | [4:0] | RW | TRIM_OVR_RESET (16) | trim code used while trim_ovr_en is set |
| 3 | dcc_ovr | [5:0] | RW | DCC_OVR_RESET (32) | dcc code used while dcc_ovr_en is set |
| 4 | bias_wait | [7:0] | RW | BIAS_WAIT_RESET (64) | wclk spent in BIAS |
| 5 | status | [2:0] state | RO | 0 | 0 RESET, 1 BIAS, 2 ZCAL, 3 DCC, 4 DATA, 5 IDLE |
| 5 | status | [3] zcal_timeout | RO | 0 | ZCAL ended in its time-out |
| 5 | status | [4] dcc_timeout | RO | 0 | DCC ended in its time-out |
| 5 | status | [5] rext_fault | RO | 0 | rext failed the range check |
| 5 | status | [6] prbs_lock | RO | 0 | the checker has locked on the word input |
| 5 | status | [7] tracked | RO | 0 | tracking has moved a code since the last reset, restart or write to track |
| 6 | trim | [4:0] | RO | 16 | trim code in use |
| 7 | dcc | [5:0] | RO | 32 | dcc code in use |
| 8 | err_lo | [7:0] | RO | 0 | PRBS error count, low byte |
| 9 | err_hi | [7:0] | RO | 0 | PRBS error count, high byte, saturating at 65535 |
| 10 | track | [0] enable | RW | TRACK_EN_RESET (1) | both loops track in DATA; any write clears status bit tracked |
| 11 to 15 | | | | 0 | read 0, writes ignored |

Unused bits read 0. The sequencer reads bypass only in RESET, before the register block leaves
reset, so only BYPASS_RESET takes effect and a later write changes the read-back alone. With bypass
and both overrides set at reset, the logic reaches DATA two wclk after rst_n rises, on the override
codes. The tap code drives the slice directly and can be changed at any time. The lane and idle
benches run at tap 13 on the project's channel.

The PRBS polynomials are x^7+x^6+1, x^15+x^14+1 and x^31+x^28+1. In a PRBS mode the generator
replaces the word input on the line. The checker seeds itself from one word input, locks on the
next word that matches its prediction, and then counts every bit that differs. An all-zero word
input never locks, and a change of mode seeds both again.

## Calibration sequence

While rst_n is low, div_reset holds the slice's divider, so wclk and clk200 stand low. When rst_n
rises the divider is released after the second rising ck edge that sees div_reset low, and its first
clk200 and wclk edges come at the same time from every state the divider was in. rst_n is then
released through two wclk flops, and the sequencer leaves RESET one wclk after rst_n rises. park is
high in RESET and low from BIAS on. BIAS waits bias_wait wclk for the tail and the references to
settle. ZCAL raises zcal_en and first reads the rext range check, the low and the high threshold
each in both comparator orders. The check passes when 2 mA into rext drops between vdd/3 and 5
vdd/9, which is 300 to 500 ohm at 1.8 V. The trim loop then starts at code 16, finds its trip code
with the comparator straight and then swapped, and settles at the rounded mean of the two. DCC runs
the same loop on the duty sensor from code 32, and the sequencer then enters DATA.

The comparator is strobed at most once every four wclk. The trim loop decides 8 wclk after each
code change and the duty loop 80 wclk (800 ns) after, so the duty sensor has settled to well
under a microvolt of the last step. A trip code
needs eight decisions within two adjacent codes. A decision that asks to move past an end code
counts as a move, so a loop pinned at an end runs into its time-out.

| State | Entered from | Leaves when | Time-out | On time-out |
|---|---|---|---|---|
| RESET (0) | rst_n low | one wclk after rst_n rises, to BIAS, or to DATA with bypass | none | |
| BIAS (1) | RESET, or any state but RESET on restart | bias_wait wclk have passed | none | |
| ZCAL (2) | BIAS, unless trim_ovr_en | rext passes the range check and trim converges | 1024 wclk | zcal_timeout set, trim returns to 16 |
| DCC (3) | ZCAL, or BIAS with trim_ovr_en, unless dcc_ovr_en | dcc converges | 4096 wclk | dcc_timeout set, dcc returns to 32 |
| DATA (4) | DCC, or an earlier state when overridden or bypassed | idle rises | none | |
| IDLE (5) | DATA | 16 wclk after idle falls | none | |

Each time-out counts from the start of its state (10.24 us and 40.96 us at 100 MHz). After a
time-out the sequence goes on with the code at mid-scale, so the slice reaches DATA. The flags
stay set until the loop runs again after restart or reset.

A reference resistor 40 % off fails the range check. rext_fault is set, the trim loop never
starts, and ZCAL ends in its time-out after 1024 wclk with zcal_timeout set and trim at 16. The
link model showed this with rext at 240 and 560 ohm at tt, ss and ff, and the logic bench in its
cases rext_240 and rext_560 (CI run, model).

### Tracking in DATA

In DATA the loops go on deciding, so trim and dcc follow the die's temperature. At a held code zload
moves about 6.5 % from -40 to 110 C, and the UI difference at the pad of the codes trained at ss and
ff misses 10 ps at the other end of the junction range (see Full rate). The tracker takes a pair of
comparator decisions on the duty sensor every 64 wclk and on the bridge every 512 wclk, straight and
then swapped, 4 wclk apart. A pair agrees when both orders ask for the same direction. After 16
agreeing pairs in a row in the direction of its last step a code moves by one, and against it only
after 4096. One dcc step moves the UI difference by about 3 ps and one trim step zload by about 1.9
%, so a step is hitless. No pair starts within 40 wclk of entering DATA or of a step. zcal_en is
high for 13 wclk of each bridge pair, 2.5 % of the time in DATA. A loop that timed out, or whose
code is overridden, is not tracked, and nothing tracks in IDLE or its wake wait. With track[0] clear
the codes hold as trained.

A pure comparator offset splits every pair, so it cannot move a code, and tracking rests within
about one offset of the trip. The count of 16 assumes 1 mV rms of comparator noise, under which a
code sitting on its trip takes a false step about once in 4^16 pairs.

### Idle

When idle rises the sequencer enters IDLE and the gearbox sends zeros. Two wclk later park rises,
and the kit clock gate stops every register of the logic but those of the sequencer, the register
block and the synchronisers. park stops the tail, dcc, clkbuf, ser16 and the ckb half of clkrx, so
retime and the predrivers stop switching. ck, clkdiv, and bias with its reference keep running,
so wclk keeps running. tap, trim and dcc hold. When the synchronised idle falls, park falls on the
next wclk and the sequencer returns to DATA 16 wclk later, while the tail settles.

## Electrical characteristics

Each figure is marked with the view it comes from:

- model is the C++ link model around the Verilated logic, on block-run tables of the same corner
- schematic is the transistor netlists with junction areas and estimated wire loads
- extracted is the same, with tx_out and the predrivers simulated from their layouts' capacitance
  extractions in place of their schematics and estimated wire loads

tx_out (both CML muxes, their loads and the tap switches) and predrv are drawn and simulated from
their extractions, so every bench that holds them gives extracted figures. retime is drawn but still
simulated from its schematic. The limits are the specification's unless marked as a project
row. A stretch row gates nothing.

Unless stated otherwise, every figure is from `.ci/run` on a clean clone of commit 4692988
(2026-12-22, exit 0), called the CI run below. In the CI run the lane configuration ended SIGNOFF
OPEN, with 68 of its 70 spec rows met. return_loss is open because no bench prints it yet, and
dcc_step reads 2.07 ps at ss against 2 ps. The tx_out configuration ended SIGNOFF PASS.

### Logic and whole slice

The logic is taken through the stock OpenROAD flow on the kit's sky130hd cells and timed at the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) standard-cell corners with a 5 % derate.
Its power is estimated at the typical corner from the routed netlist's own activity in DATA and in
idle. The routed logic is not checked by DRC or LVS.

| Figure | Value | Limit | View |
|---|---|---|---|
| worst setup slack, slow and fast corners (ns) | 0.462 | at least 0 | routed logic |
| worst hold slack (ns) | 0.0815 | at least 0 | routed logic |
| router violations | 0 | 0 | routed logic |
| logic power in DATA, tt (mW) | 5.16 | | routed logic, estimate |
| logic power in idle, tt (mW) | 0.45 | | routed logic, estimate |
| energy of the slice with the logic, tt (pJ/bit) | 15.8 | at most 30 | extracted and routed logic |
| idle power of the slice with the logic, tt (mW) | 1.18 | at most 2 | extracted and routed logic |

### Full rate

The lane bench carries PRBS7 from the logic's gearbox at 3.2 Gb/s through the pads and the channel,
started trained on the codes that the logic found on the link model at the same corner. Bits are
compared from the fourth word clock on. A run this short proves no low error rate, and ngspice's
devices add no noise in transient, so the only error rate given is the model's estimate.

| Figure | tt | ss | ff | Limit | View |
|---|---|---|---|---|---|
| bit errors at the far-end pads | 0 | 0 | 0 | 0 | extracted |
| bits compared | 192 | 192 | 192 | at least 127 | extracted |
| eye height at the far-end pads (mVppd) | 161.9 | 154.4 | 167.1 | at least 60 at ss, stretch 100 at ss | extracted |
| eye width at the far-end pads (UI) | 0.84 | 0.84 | 0.84 | at least 0.5 at ss | extracted |
| eye height of the model (mVppd) | 161.7 | 152.1 | 165.5 | | model |
| model against transistors (%) | 0.1 | 1.5 | 0.9 | at most 20 | model and extracted |
| energy (pJ/bit) | 14.3 | 13.2 | 15.3 | at most 30 at tt, stretch 22 at tt | extracted |
| tap, trim and dcc codes | 13, 13, 26 | 13, 23, 33 | 13, 4, 28 | | model |

These lane figures are from `.ci/run` on a clean clone of commit cd9e4cc (2026-12-23, exit 0), after
the duty sensor's repair. Its lane configuration ended SIGNOFF OPEN with every failed row on the
pending list and the tx_out configuration SIGNOFF PASS.

The energy counts every block of the slice and its clock buffers. It leaves out the kit buffers at
the logic boundary and the logic itself.

The outstage bench drives tx_out through the predrivers, with tapdac, bias, the pads and 100 ohm,
at the trim code nearest 50 ohm found by its own load sweep at each corner. Its swing is peak to
peak at tap 0. The figure includes the overshoot at data transitions, and the settled long-run
levels lie closer together. De-emphasis is 20 log10 of the Nyquist-pattern swing over the long-run swing at the
pad, for each of the 16 tap codes.

| Figure | tt | ss | ff | Limit | View |
|---|---|---|---|---|---|
| peak to peak of the tap-0 waveform, including transition overshoot (mVppd) | 778.2 | 716.6 | 803.7 | at least 500 | extracted |
| peak to peak of the tap-0 waveform of the drawn tx_out alone, including transition overshoot (mVppd) | 778.1 | 716.7 | 803.6 | at least 500 | extracted |
| de-emphasis at tap 0 (dB) | -0.12 | -0.16 | -0.07 | within 0.5 of 0 | extracted |
| de-emphasis at tap 15 (dB) | 12.30 | 12.51 | 12.21 | at least 10 | extracted |
| largest de-emphasis step (dB) | 1.611 | 1.611 | 1.613 | at most 2 | extracted |
| smallest de-emphasis step (dB) | 0.421 | 0.416 | 0.432 | at least 0.1 (monotonic) | extracted |
| tail current (mA) | 13.26 | 12.41 | 13.62 | at least 11.5 (project row) | extracted |
| load at the trim code (ohm) | 50.34 | 50.14 | 49.60 | | extracted |

The drawn tx_out alone is the tx_out configuration's own bench in the same CI run. The outstage
bench also runs five mismatch samples at tt against the de-emphasis step limits. The README quotes
no figure from them, so none is given here.

The trained bench trains the link model from reset, then measures the output impedance at the trim
code found and the difference between even and odd UIs at the pad at the dcc code found, read 10 to
15 ns after the clock starts with the duty sensor started at mid-rail, and with the input clock high
for 45 % of its period. The figures of this table and the next are from `signoff sim` of trained at
each corner on 2026-12-23, not from a CI run.

| Figure | tt | ss | ff | Limit | View |
|---|---|---|---|---|---|
| output impedance at the trim code found (ohm) | 50.03 | 49.36 | 50.41 | 45 to 55 | extracted |
| even against odd UI at the pad at the dcc code found (ps) | 3.77 | 1.22 | 1.13 | at most 10 | extracted |
| trim and dcc codes found, also with the comparator offset at +20 and -20 mV | 13, 26 | 23, 33 | 4, 28 | | model |
| UI difference at the mux clock pins at the duty sensor's zero (ps) | -0.25 | -0.09 | -0.21 | | extracted |
| rext at 240 and 560 ohm ending in zcal_timeout with trim 16 | 2 | 2 | 2 | at least 2 | model |
| word clocks from reset release to DATA | 1954 | 1675 | 1873 | | model |
| estimated error rate, log10 | -324 | -293 | -339 | at most -12 (stretch row) | model, estimate |

In five mismatch samples at tt the output impedance at the trim code found read 49.92 to 50.07 ohm,
and the UI difference at the pad read 1.80, 0.47, 4.18, 0.68 and 4.48 ps at dcc codes 28, 30, 23, 26
and 27, against the same limits (extracted). No loop ended in its time-out. The error
rate is estimated from the pulse responses over 4096 bits with 2 ps rms random jitter and 2 mV rms
differential noise at the far end assumed.

The duty sensor's zero lies where the clock means at the mux pins are equal. Held 20 ns at each of
the two dcc codes around that zero on the settled clock path, the pad reads at most 3.71 ps at tt,
2.21 ps at ss, 1.67 ps at ff, 2.21 ps slow and cold (ss, 1.71 V, -40 C) and 3.22 ps fast and hot (ff,
1.89 V, 110 C) (dccsettle, `signoff sim` at each corner, 2026-12-23, extracted).

The trained bench then makes the calibration tables again at the other end of the junction range
(110 C at tt and ff, -40 C at ss), moves the model's die there as a step in DATA, lets the loops
track, and measures the two calibrated figures on transistors at that temperature, at the codes
reached and at the trained codes held.

| Figure | tt | ss | ff | Limit | View |
|---|---|---|---|---|---|
| junction temperature moved to (C) | 110 | -40 | 110 | | |
| trim and dcc held, then reached by tracking | 13, 26 to 16, 29 | 23, 33 to 19, 28 | 4, 28 to 8, 25 | | model |
| word clocks from the step to the last move | 24589 | 32781 | 32781 | | model |
| output impedance at the trim reached (ohm) | 49.03 | 50.04 | 49.07 | 45 to 55 | extracted |
| output impedance at the trim held (ohm) | 51.70 | 46.88 | 53.28 | | extracted |
| even against odd UI at the pad at the dcc reached (ps) | 0.04 | 2.29 | 0.21 | at most 10 | extracted |
| even against odd UI at the pad at the dcc held (ps) | 10.33 | 17.04 | 9.66 | | extracted |

At ss tracking steps dcc from 33 to 28 and so crosses the carry between 32 and 31 (see Known
limitations).

### Duty corrector and divider

The dccsweep bench holds every dcc code from 0 to 63 in place in the slice's clock path, with the
bias block, the whole divider and the real loads, and reads every high and low pulse at mid-rail on the nets of dcc and
clkbuf that toggle. At ss it runs the sweep again slow and cold (ss models, 1.71 V, -40 C). The
clkdiv bench starts the divider from each of its 16 states, asserts div_reset while it runs and
releases it on ck. The dccsweep figures are from `signoff sim` at each corner on 2026-12-23, the
clkdiv figures from the CI run.

| Figure | tt | ss | ff | Slow and cold | Limit | View |
|---|---|---|---|---|---|---|
| largest step of the ckm or ckmb high time per dcc code (ps) | 1.98 | 2.13 | 1.63 | 2.53 | at most 2 at tt, ss and ff (project row) | extracted |
| narrowest pulse on a net of dcc or clkbuf, at code 0 (ps) | 192.04 | 196.88 | 212.50 | 188.39 | at least 150 slow and cold (project row) | extracted |
| codes that lose a clock phase | 0 | 0 | 0 | 0 | | extracted |
| ckm high-time reach from code 32, up and down (ps) | 57.67, 57.99 | 58.37, 58.29 | 47.91, 49.16 | 69.69, 65.77 | | extracted |
| ckmb high-time reach from code 32, up and down (ps) | 56.44, 58.41 | 56.17, 62.35 | 47.52, 48.71 | 64.62, 69.09 | | extracted |
| code of equal ckm and ckmb high times | 27 | 34 | 29 | 30 | | extracted |
| spread of the first clk200 and wclk rises over the 16 start states (ps) | 0 | 0 | 0 | | 0, to the nearest ps (project row) | schematic |
| first clk200 rise, div_reset released at 1.5 ns (ns) | 3.90 | 4.10 | 3.76 | | | schematic |

The narrowest pulse is the high pulse on ar1, the restore behind the starved node a1. The window
bench, which holds the same loads, reads its reach rows (at least 45 ps each way, project rows) at
47.4 ps or more at every corner.

### Idle

The idle bench runs the slice at tt from full rate into 80 ns of idle, on the codes that the model
finds at tt (tap 13, trim 13, dcc 28), and from an operating point solved parked at tt, ss and ff.
At ss and ff the parked run stands alone on the reset codes (tap 0, trim 16, dcc 32), because the
parked slice depends little on the codes. At tt, with the corrector before its redesign, the parked
figure read 0.6671 mW on the reset codes against 0.6714 mW on the trained ones (a run outside CI,
2026-12-21). Wake is counted by the trained bench from idle falling to the first word after which
every bit at the far end is right.

| Figure | tt | ss | ff | Limit | View |
|---|---|---|---|---|---|
| idle power, last 30 ns of 80 ns (mW) | 0.74 | not simulated | not simulated | at most 2 | extracted |
| idle power, 10 ns earlier (mW) | 0.75 | not simulated | not simulated | | extracted |
| idle power from an operating point solved parked (mW) | 0.69 | 0.64 | 0.75 | at most 2 (project row at ss and ff) | extracted |
| full-rate power in the same run (mW) | 43.1 | not simulated | not simulated | | extracted |
| word clocks from leaving idle to error-free data | 19 | 19 | 19 | at most 32 | model |

The idle power holds every code and keeps the bias reference alive. It leaves out the logic. Fast
and hot (ff, 1.71 V, 110 C), where leakage is largest, the parked slice took 0.727 mW (`make
crossed`, 2026-12-22, outside CI).

### Power by supply domain

Each supply domain of atrem_tx is fed by its own source in the lane and idle decks, and the domains
sum to the totals above. Full rate is the lane's window of 192 compared bits, idle the last 30 ns of
the 80 ns idle run at tt, and parked the operating point solved with park high.

| Domain | Blocks | Full rate, tt (mW) | Full rate, ss (mW) | Full rate, ff (mW) | Idle, tt (mW) | Parked, tt (mW) | Parked, ss (mW) | Parked, ff (mW) |
|---|---|---|---|---|---|---|---|---|
| vdd_clock | clkrx, park_inv, dcc, clkbuf, clkdiv | 15.31 | 14.12 | 16.50 | 0.598 | 0.599 | 0.553 | 0.646 |
| vdd_serial | ser16 | 0.81 | 0.75 | 0.87 | 0.000 | 0.000 | 0.000 | 0.000 |
| vdd_launch | retime, four predrv | 4.19 | 3.87 | 4.56 | 0.000 | 0.000 | 0.001 | 0.000 |
| vdd_driver | tx_out, tapdac | 24.79 | 22.80 | 26.57 | 0.045 | 0.000 | 0.000 | 0.000 |
| vdd_bias | bias | 0.26 | 0.24 | 0.27 | 0.094 | 0.094 | 0.089 | 0.099 |
| vdd_cal | zrep, dccsense, cmpmux, strongarm | 0.00 | 0.00 | 0.00 | 0.001 | 0.000 | 0.000 | 0.000 |
| slice | | 45.35 | 41.78 | 48.77 | 0.739 | 0.693 | 0.643 | 0.745 |

The bridge is off in the lane's window. Tracking powers it for 2.54 % of the time in DATA, and with
it on vdd_cal takes 4.52 mW at tt (idle bench), so tracking adds about 0.11 mW, 0.04 pJ/bit, an
estimate from those two figures. The clock domain is the largest share at full rate after the
driver, and 81 % of the slice in idle.

## Operating conditions

| Condition | Value |
|---|---|
| supply vdd | 1.71 to 1.89 V (1.8 V plus or minus 5 %) |
| junction temperature | -40 to 110 C |
| input clock | 1.6 GHz, two complementary phases, clk_p high 40 to 50 % of the period (45 % is the specification's clock and the CI benches' own) |
| word rate | 32 bits at 100 MHz |
| reference current | 50 uA into iref |
| reference resistor | 400 ohm to vss, range check passing 300 to 500 ohm at 1.8 V |

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss | ss | 1.71 | 110 | high |
| ff | ff | 1.89 | -40 | low |

The CI benches run at these three corners. They drive each clock pin rail to rail through 50 ohm
with 50 ps ramps, with clk_p high for 45 % of the period, the specification's clock.

The clock path passes a change of the input duty to the mux clock pins with a gain of about 1.18, so
an input range of 40 to 55 % would leave about 220 ps of UI difference for the corrector to cancel.
Codes 4 to 59 at exactly 2 ps a phase give 220 ps with no margin, even if the step held at every
condition, so that range is out of reach with 64 codes in steps of at most 2 ps. With clk_p high 40
% the code of equal high times lies at 42.9 (tt), 52.6 (ss), 47.6 (ff), 45.4 (slow and cold, ss at
1.71 V and -40 C) and 46.1 (fast and hot, ff at 1.71 V and 110 C), and with 55 % below code 0 at all
five (short decks, 2026-12-22, schematic). `make duty` runs the trained bench at tt, ss and ff and
the dcc sweep at those five conditions with clk_p high 40, 45, 50 and 55 %, outside CI. With 40, 45
and 50 % every code keeps both phases at all five conditions, the code of equal high times lies 4
or more codes inside either end, and the trained bench meets ui_skew at tt, ss and ff (0.35 to 4.46
ps). With 55 % no code gives equal high times and the trained bench fails, so the slice is specified
for 40 to 50 % (`make duty`, 2026-12-22, `doc/duty_range.md`).

On the kit's older binned model set, slow and cold, every dcc code keeps both phases with clk_p high
40, 45 and 50 %, with narrowest pulses of 121.33, 190.99 and 166.24 ps, and ckm is lost from code 48
up with 55 % (`make dcc-sweep-binned`, 2026-12-22, `doc/binned_models.md`). The sign-off runs on the
combined set.

Slow and cold, the dccsweep bench runs every dcc code inside the ss run of CI (see Duty corrector
and divider above). `make crossed` runs each block's shortest bench once at slow and cold, fast and
hot, and tt with resistors and capacitors high and then low, and writes `doc/crossed_corners.md`.
Its run of 2026-12-22 on the present corrector and divider met every row at every crossing but
return_loss, which no bench prints yet.

## Plots

| File | Contents | Generator | Run | View |
|---|---|---|---|---|
| doc/channel_loss.png | differential insertion loss of the channel ladder and of the analytic RLGC line | `benches/channel_check.py --plot` | the channel of commit b5a81cd, unchanged since | channel model |
| doc/eye_tt.png, doc/eye_ss.png | far-end eyes at tt and ss | `benches/eye_plot.py` | far-end waveforms of the lane in the run of 2884c6c, with the corrector before its redesign | extracted |
| doc/training_tt.png | trim and dcc codes per wclk from reset to DATA at tt | `benches/trace_plot.py` (`make plots`) | model run at tt of trained in the run of 2884c6c, with the corrector before its redesign | model |
| doc/tx_out_layout.png | layout of tx_out | `make layout-png` (`layout/plot.py` in KLayout, from the GDS) | layout of commit 1909c8e, unchanged since | layout |
| doc/bathtub_tt.png | estimated error rate against sampling phase at tt, 4096 bits, 2 ps rms jitter and 2 mV rms noise assumed | `benches/bathtub_plot.py` (`make bathtub`), on the link model | model on the tables of tests/cases/tt made on 2026-12-21, before the corrector's redesign, at tap 13 | model, estimate |

## Known limitations

The following stand open on the project's pending list:

- Duty corrector step. At ss the high times at the mux clock pins step by 2.13 ps at code 1,
  against 2 ps, where clkbuf stretches the step of ckmb's shortest low pulse (dccsweep at ss,
  2026-12-23). tt and ff meet it. More fixed units on b1 lower that step but move the code of
  equal high times down, against the input duty range.
- Input clock duty. The slice is specified for clk_p high 40 to 50 % of the period. 40 to 55 % is
  out of reach with 64 codes of at most 2 ps (see Operating conditions).
- dcc carry step. The dcc bits leave the logic's flops about 21 ps apart at tt (clock to q 185.7
  ps falling against 207.0 ps rising), so a step from 31 to 32 shows the corrector code 0 for that
  long. With the corrector before its redesign this put one 250 ps UI on the mux at tt, with no bit
  error (`make step`, 2026-12-21, outside CI). The present corrector settles at codes 26 to 33 with
  the 45 % clock, so tracking can cross that carry in normal operation, and at ss the model's
  tracking crossed it in the CI run. `make step` has not been run on the present corrector.
- DCC loop limit cycle. A code whose sensor reading lies within about 0.05 mV of the comparator's
  trip reads the direction of the last step, because the sensor has not settled that far 410 ns
  after it, and the loop can then cycle over three codes and end in its time-out at code 32. One
  of the five mismatch samples at tt did so in the CI run (ui_skew 6.72 ps, met).
- Clock loads. The lane, idle and bit-order benches load wclk and clk200 with the clock pins of the
  synthesised netlist (52 pins and 95.3 fF on wclk, the clock gate's 4.2 fF on clk200), not with
  the roots of the routed clock tree.
- Sign-off cost. The CI run cost 138.7 CPU minutes in 36 minutes 52 seconds of wall time, against
  116.9 CPU minutes and 29 minutes 26 seconds for the landed 03bac9d on the same machine, and CI
  aims at 30 minutes.

The following are not built or not checked:

- The pre-cursor tap is not built.
- The routed logic is not checked by DRC or LVS in Magic and Netgen, and the flow's own LVS is left
  out because it fails as installed. Antenna rules were not run on tx_out.
- The only error rate given is the model's estimate, with its assumed jitter and noise.
