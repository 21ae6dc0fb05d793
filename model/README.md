# Measurements

The eye, bit, swing, duty and de-emphasis measurements are a small C++ library (measure.hpp, measure.cpp) with one command-line tool, atrem_measure. The benches read their figures from ngspice waveforms through this tool, and the link model can call the library directly. Each command prints one `name = number` line per figure on stdout.

| Command (from the project root) | Result |
|---|---|
| `make -C model` | build/bin/atrem_measure and build/bin/measure_tests |
| `make -C model test` | runs measure_tests, which ends with the line `N passed, N failed` and exits non-zero on any failure |
| `make -C model clean` | removes the objects, both programs and the test files under build/ |

The tests generate their signals in code, each with a known answer, and write their scratch files to build/measure_tests. They also run atrem_measure itself on a few of those files.

## Commands

Times are in seconds and levels in volts.

| Command | Options | Prints |
|---|---|---|
| bits | `--wave F --ui S --start S --stop S` and either `--sent F` or `--prbs 7 [--seed N]`, optional `--origin S` (default 0) and `--column C` | errors, bits, delay_ui, sample_phase_ui |
| eye | `--wave F --ui S --start S --stop S`, optional `--sent F` or `--prbs 7 [--seed N]`, `--origin S`, `--column C` | eye_height_mv, eye_width_ui, sample_phase_ui, crossing_phase_ui |
| swing | `--wave F --start S --stop S [--column C]` | swing_mvppd |
| mean | `--wave F --start S --stop S [--column C]` | mean (time average, in the unit of the waveform) |
| duty | `--wave F --start S --stop S [--level V] [--column C]` | even_ps, odd_ps, ui_skew_ps |
| deemph | `--wave F --long-high S S --long-low S S --nyquist S S [--column C]` | deemph_db |
| steps | `--values V V ...` (at least two) | step_max_db, step_min_db |
| worst | `--values V ...` | min, max |

A usage error exits with code 2 and a bad input or a failed measurement with code 1, in both cases with a message on stderr naming the file and, where there is one, the line.

## Input files

A waveform is an ngspice `wrdata` file of one vector, with time in the first column and the value in the second. The vector is normally the differential far-end or pad voltage, written as `wrdata file v(outp)-v(outn)`. The header line that `set wr_vecnames` adds is accepted as the first line, and blank lines are skipped. A file with more than two columns must choose its value column with `--column`, either by number (time is column 1) or by the vector name in the header. Note that plain `wrdata` of several vectors repeats the time before each one, so the second vector is column 4, while with `set wr_singlescale` it is column 3.

The file is refused if it is missing or empty, if any field is not a number, if a line has a different number of columns or only one, if time decreases, or if it holds fewer than two samples. A window that reaches outside the record is refused as well.

A sent-bit file holds the characters 0 and 1 in the order sent, and white space is ignored. The first bit is launched at `--origin` and bit j at origin + j ui. With `--prbs 7` the sequence is generated from x^7 + x^6 + 1, every bit being the XOR of the bits 6 and 7 places earlier, and its first seven bits are the seed (1 to 127, default 127) from the most significant bit down.

## Methods

### Sampling phase and eye

The zero crossings in the window are folded onto one UI and their circular mean gives crossing_phase_ui, counted from `--start`. Each UI is taken from one crossing to the next and scanned at 128 phases. Its bit is the sign at the UI centre, or the aligned sent bit when `--sent` or `--prbs` is given. At every phase the inner opening is the lowest one minus the highest zero. eye_height_mv is the largest opening and sample_phase_ui is the phase where it occurs, so samples fall at start + (sample_phase_ui + k) ui.

eye_width_ui is taken from the phase scan. It is the run of phases, around the phase with the best margin at 0 V, where every one lies above 0 V and every zero below, with both edges interpolated between scan points. It can reach 1 UI at most.

Without the sent bits a closed eye cannot be seen, because each bit is decided by its own sign and the height is then never negative. A bench that reports the eye should therefore pass the sent bits to `eye`.

### Bits

One sample is taken per UI at sample_phase_ui from `--start` to `--stop`, decided by sign, and bits is the number of samples. Sample k is compared with sent bit k + shift, and the shift with the fewest errors is kept. The shift is limited so that the sent sequence covers every sample and the delay is never negative, and a tie goes to the shorter delay. delay_ui is the time from a bit's launch to its sample in UI, including the sampling phase. Polarity is never searched, so inverted data gives about half the bits in error.

PRBS7 repeats every 127 bits, so with `--prbs 7` the delay is only known modulo 127 UI and the shortest is printed. A bench that needs the full channel delay must give a sent file that does not repeat within the delay.

### Swing, duty and de-emphasis

swing_mvppd is the highest minus the lowest sample in the window, with the interpolated values at both ends included.

duty takes the crossings of `--level` (default 0 V) in the window, at least three of them, and averages the intervals alternately. even_ps is the mean of the first interval after `--start` and every second one after it, odd_ps the mean of the others, and ui_skew_ps their difference in magnitude.

deemph is run on a waveform that holds a long run of ones, a long run of zeros and a 1010 section. The long-run swing is the time average of the high window minus that of the low window, so both windows must lie where the level has settled. The Nyquist swing is the highest minus the lowest sample of the Nyquist window, and deemph_db = 20 log10(Nyquist swing / long-run swing). A swing that is not positive is refused, which catches swapped high and low windows. For the tap sweep the bench writes one waveform per tap code with the same pattern, runs deemph on each with the same windows, and passes the 16 results to `steps`.

### Worst pickers

steps prints the largest and smallest signed difference between adjacent values (v[i+1] - v[i]). On the de-emphasis list, deemph_step_db is step_max_db and deemph_least_step_db is step_min_db, which turns negative where the list falls. worst prints the smallest and largest of its values, for instance the smallest eye over several runs.

## Link model

The link model runs the Verilated atrem_logic bit by bit against tables taken from block runs at one corner. The logic closes both calibration loops through a plant built from those tables, and the far-end waveform in DATA is the superposition of the pulse responses of the tap code in use. The sources are under model/link and build into two programs, atrem_link and logic_bench, and one test program, link_tests.

| Command (from the project root) | Result |
|---|---|
| `make -C model` | every program, the logic verilated twice under build/obj/model |
| `make -C model link` | build/bin/atrem_link and build/bin/logic_bench only |
| `make -C model test` | measure_tests and link_tests, each with its own count, then the sum as `N passed, N failed` |
| `bash benches/logic.sh` | the logic bench on tests/cases/tt and tests/cases/tt_hot and the Icarus reset test |

The logic is verilated from rtl/*.sv with the clock gate taken from the kit's functional model (primitives.v and sky130_fd_sc_hd.v under $PDK_ROOT with FUNCTIONAL defined). The second build, Vatrem_trained, has bypass, both overrides and PRBS7 as reset values, with trim 21 and dcc 30 as override codes. Both builds take about 40 s. In both, tracking is enabled from reset, and in Vatrem_trained it has no code of its own to move, because both codes are overridden.

### Tables

One folder holds one corner. Every file is plain text in SI units unless its name says otherwise, and a line starting with `#` is a comment. A missing file, a line that does not parse, a code out of order, an unknown or repeated name and a missing name are refused with the file and line.

| File | Contents |
|---|---|
| corner.txt | `corner = tt` and `vdd = 1.8` |
| pulse_N_even.txt, pulse_N_odd.txt | far-end differential response of tap code N to a single one in an even or odd UI, minus the long-zeros level, as time and voltage on a uniform grid of 0.5 to 10 ps from the start of that UI at the pad. An even UI carries an even bit of data16, which leaves while ckm is low |
| levels.txt | `zero_level_v` (long zeros at the far end) and `ui_s = 3.125e-10` |
| zload.txt | 32 lines of code and zload impedance at the pad |
| bridge.txt | 32 lines of code, rep_v and ref_v with rext at 400 ohm |
| range.txt | rext_ohm, v_rext, vlo and vhi at 240, 400 and 560 ohm |
| dcc.txt | one line for each code of a run from any first code up to at most 63, with code, even UI minus odd UI in ps, avgp_v and avgn_v |
| sense.txt | `tau_ns`, and optionally `settle_ns` |
| strongarm.txt | `offset_mv` and `decide_ns` |
| bias.txt | `settle_ns`, the tail within 1 % after park falls |

Over the last UI of its record a pulse response must stay within 5 % of its peak, because any tail left there is summed over every UI into the long-zeros level.

### Plant

The comparator decides q = v(inp) - v(inn) + offset > 0 at the rising edge of cmp_strobe, on the inputs that cmpmux selects and swaps. Its output reaches cmp_q decide_ns later, so a comparator slower than one wclk returns its previous decision. The offset is offset_mv from strongarm.txt unless `--offset-mv` replaces it.

The bridge gives rep_v and ref_v of the trim code in use. For a rext other than 400 ohm the replica resistance is recovered from rep_v = vdd rext / (rext + replica) and placed over the new rext. The range check takes v_rext, vlo and vhi interpolated linearly in rext between the three rows, and beyond them from the nearest two. While zcal_en is low the bridge and range inputs are at 0 V.

The duty sensor gives avgp_v and avgn_v of the dcc code in use. After each code change both settle first-order with tau_ns from their values at that moment, so a decision taken too early still sees the old duty. The table writer sweeps only the codes that the loop can reach (16 to 42 by default), so a code outside the table, whether the loop steps to it or `--dcc` asks for it, stops the model with an error and is never extrapolated.

The tail drops to zero while park is high and rises as 1 - exp(-t / tau) after park falls, where tau is settle_ns / ln 100.

The plant can move to another set of tables at any instant, which stands for the die stepping to another temperature. The bridge, the range check, the comparator's offset and decision time, and the bias settling for every later rise of the tail are taken from the new tables at once. The duty sensor starts from the voltages it holds at that instant and settles first-order towards the new table's averages with the new tau_ns. The dcc code in use must lie in the new table, and a later step outside it stops the model as above.

Comparator noise is off unless a run turns it on. It is a Gaussian draw added to every decision, from a seeded generator, so a run repeats exactly.

### Timing

wclk (100 MHz) and clk200 (200 MHz) rise together at every wclk edge. The inputs are set between edges, the outputs are read after each edge, and status is read combinationally after every wclk edge. The first word of DATA is taken at the first wclk edge after status reads DATA, and its low half is in data16 from the next clk200 edge. The bits of a data16 value are launched at the pad one clk200 period after the edge that set it, bit 0 first. Each even UI lasts ui_s plus half of ui_diff_ps at the trained dcc code and each odd UI ui_s minus half of it.

Clocks are counted in wclk edges from the change of an input, the edge that first sees it included. train_clocks runs from rst_n rising to the edge after which status reads DATA. wake_clocks runs from idle falling to the edge that takes the first word after which every bit at the far end is right.

### Far end

Every symbol adds its pulse response, of the parity of its UI, scaled by the tail at its launch. The long-zeros level is added in proportion to the sum of the responses of every symbol sent, against that of a stream that was always on, so it is exact in DATA and follows the tail after park falls. The level itself is taken from the pulse responses as minus half the response to every UI being one, which holds for a current-steering driver. The level then leaves out the same slow tail that the records of finite length leave out, so the eye stays centred on 0 V. levels.txt gives the level at one tap code only and is not used for the waveform.

The eye and the bit check come from the measurement library (eye() and check_bits()) with the sent bits, over the bits asked for. The window starts one pulse record after the first DATA word and after the tail has come within 0.1 %. Every sample is then given an error probability Q(margin / sigma), where sigma combines the noise with the jitter taken through the local slope of the waveform, and ber_log10 is the log10 of their mean. A bit after idle is right when that probability is at most 1e-12, and wake is only shown with 16 clean words after it.

The assumptions of the estimate are printed with it:

| Assumption | Value |
|---|---|
| random jitter at the far end | 2 ps rms |
| noise at the far end | 2 mV rms, differential |

The pulse responses carry the load of the trim code they were taken at, and the waveform is not scaled for another trim code.

### atrem_link

`atrem_link --tables DIR [options]` trains the logic from reset, sends the bits asked for in DATA, parks for 40 wclk in IDLE and wakes. A usage error exits with code 2, any other failure with code 1 and a message on stderr.

| Option | Meaning |
|---|---|
| `--rext OHM` | reference resistor (default 400) |
| `--offset-mv MV` | comparator offset in place of strongarm.txt |
| `--tap N` | tap code written in BIAS (default 0) |
| `--mode prbs7` | also prbs15 or prbs31 (default prbs7) |
| `--bits N` | bits in the eye window (default 4096) |
| `--data16 FILE` | data16 values from the first DATA word up to idle, one line per clk200 cycle with index and value in decimal |
| `--trace FILE` | wclk count from reset release, trim and dcc, one line per wclk up to DATA |
| `--trim N --dcc N` | starts the trained build and writes these override codes and the tap once the registers are out of reset |
| `--train-only` | stops in DATA after training and needs no pulse responses |
| `--pulses tap` | reads the pulse pair of the tap code in use alone, for a folder that holds no other (default `all`) |
| `--bathtub FILE` | writes the error-rate estimate against sampling phase, described below |
| `--track off` | writes 0 to the track register in BIAS, so both codes stay as trained (default `on`) |
| `--drift-tables DIR` | moves the plant to the tables in DIR after the run and tracks, described below |
| `--drift-clocks N` | wclk of tracking after the move (default 200000) |

| Figure | Meaning |
|---|---|
| state, tap_code, trim_code, dcc_code | status state and the codes on reaching DATA |
| zcal_timeout, dcc_timeout, rext_fault | status flags on reaching DATA |
| train_clocks, wake_clocks | wclk of training and of waking |
| zload_ohm, ui_diff_ps | table values at the trained codes |
| offset_mv | comparator offset in use |
| handshake_violations | strobes that came less than 4 wclk apart, stayed high other than one wclk, or moved with cmp_sel or cmp_swap |
| eye_height_mv, eye_width_ui | far-end eye over the window |
| ber_log10 | estimated error rate |
| jitter_ps, noise_mv | the assumptions of the estimate |
| zero_level_mv | long-zeros level of the tap code in use |
| errors, bits | bit check over the window |
| held_trim_code, held_dcc_code | codes in use when the plant moves, the trained codes after `--train-only` |
| drift_trim_code, drift_dcc_code | codes in use at the end of the drift run |
| drift_clocks | wclk from the move to the last code change, 0 when none changed |
| drift_moves | code changes in the drift run, trim and dcc counted apart |
| hot_trim_code, hot_dcc_code | codes that a fresh training from reset finds on the second tables |
| bridge_duty_pct | share of the DATA wclk in the drift run with zcal_en high |

### Drift

With `--drift-tables HOT` the model first does what it does without it, with `--train-only` or without. At the next edge the plant moves to the tables in HOT, and the logic runs on for `--drift-clocks` wclk in DATA. The second tables need no pulse responses. A second model run then trains a fresh logic from reset on HOT with the same options, and gives hot_trim_code and hot_dcc_code. That training starts at dcc code 32 and walks to the trip, so the dcc table in HOT must hold every code from 32 to the hot trip and every code that tracking reaches. A comparator offset given with `--offset-mv` is used on both tables, and otherwise each table's own offset_mv is used.

On the tables at tt, moved to 110 C, the loops step from trim 13 and dcc 39 to 16 and 42, where a fresh training finds 15 and 41. The last step comes 24,589 wclk after the move, and the bridge is on for 2.54 % of DATA (`atrem_link --tables tests/cases/tt --drift-tables tests/cases/tt_hot --train-only`, 2026-12-21). With the same move and `--offset-mv 20` or `-20` the loops stop at trim 14 and dcc 40, and with 10 mV either way they reach 15 and 41, because a pair agrees only where the input exceeds the offset.

### Bathtub

With `--bathtub FILE` the estimate is repeated with every sample of the window moved by the same fraction of a UI, in steps of 1/64 UI, while each sample keeps its own sent bit. The phase is counted from the eye crossing before the sampling phase and runs to the next crossing, and the grid is laid from the sampling phase, so the point there is exactly ber_log10. The file starts with `#` lines giving bits, jitter_ps, noise_mv, sample_phase_ui and ber_log10, and holds one line of phase_ui and ber_log10 per step.

`make bathtub` builds atrem_link and runs benches/bathtub_plot.py, which trains the model at tt on tests/cases/tt with tap code 13 over the default 4096 bits, writes the file to build/bathtub/bathtub_tt.txt and draws doc/bathtub_tt.png. The script prints the phases where the bathtub crosses 1e-12, interpolated linearly in log10 between steps, and the eye width between them.

### Logic bench

logic_bench runs the Verilated logic around the plant on the tables in tests/cases/tt (or `--tables DIR`), and its drift cases move the plant to tests/cases/tt_hot (or `--hot-tables DIR`), the same corner at 110 C. Each case prints PASS or MISS with its reason, a miss stays in the count, and the bench ends with `cases`, `fails` and `reference_timeouts`. benches/logic.sh builds it with make, runs it and benches/reset_test.sh, and prints the case lines with cases, fails, reference_timeouts and reset_unknowns. It exits non-zero when anything cannot be built or run. The environment variables LOGIC_TABLES and LOGIC_HOT_TABLES point it at other folders while working.

| Case | Passes when |
|---|---|
| training | DATA with no flag set, trim and dcc within one code of where the tables trip, no handshake violation |
| rext_240, rext_560 | rext_fault and zcal_timeout set and trim at 16 (these two make reference_timeouts) |
| offset_plus_20mv, offset_minus_20mv | trim and dcc within one code of a run with no offset |
| dcc_pinned | with avgp 50 mV above avgn at every code, dcc_timeout set and dcc at 32 |
| bypass | the trained build in DATA two wclk after reset release with trim 21 and dcc 30 |
| idle_wake | parked in IDLE, tap, trim and dcc the same before, during and after, wake within 32 wclk, no bit error before idle |
| prbs7_checker, prbs15_checker, prbs31_checker | reference words with 13, 29 and 300 bits flipped after lock give exactly that error count in err_lo and err_hi; for PRBS7 the logic's own words looped back count no error, then one after an inject |
| prbs_dead_input | no prbs_lock on an all-zero word input |
| registers | the writable registers read back, the override is in use, status ignores a write, track reads 1 after reset and 0 after a write of 0xfe, addresses 11 to 15 read 0 |
| gearbox | data16 is 0 before DATA, then carries the low half of each mission word one clk200 edge after it is taken and the high half on the next |
| drift_track | trained on tt and moved to tt_hot in DATA, every code from 40,000 to 100,000 wclk after the move within one step of a fresh training on tt_hot, every change one step, status bit 7 set, the bridge on for at most 3 % of DATA, no handshake violation |
| drift_noise | the sensor and the bridge balanced at the trained codes, with 1 mV rms of comparator noise (seed 20261221), keep both codes within one step of where they started for 200,000 wclk |
| drift_wake | 10,000 wclk after the move to tt_hot, with codes already moved, idle and wake: no code change, strobe or bridge out of DATA, wake within 32 wclk, no bit error before idle, and the hot codes within one step 40,000 wclk later |
| drift_held | the move of drift_track with the track register at 0 changes no code, strobes nothing and leaves the bridge off for 100,000 wclk |
| drift_override | the trained build moved to tt_hot keeps its override codes, strobes nothing and leaves the bridge off |
| drift_restart | a restart after tracking clears status bit 7 and trains afresh to the codes of a fresh training on tt_hot |

The tables in tests/cases/tt are written at tt by tests/cases/generate.sh, run as a signoff command bench, from the block-run table writers and from atrem_link, which finds the codes at which the pulse responses are taken. tests/cases/tt_hot holds the same tables with the corner moved to 110 C and no pulse responses. link_tests writes its own synthetic tables (an ideal bridge, a linear duty sensor and a two-pole channel) under build/link_tests, and those serve the unit tests only.
