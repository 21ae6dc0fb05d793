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
