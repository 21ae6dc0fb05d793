# Design notes

Each entry is a failure met while designing a block, with its cause and the fix that was made.
Figures are from the block's own bench at the corner named.

## Clock path (clkrx, dcc, clkbuf)

| Failure | Cause | Fix |
|---|---|---|
| Multi-finger devices gave negative mobility and currents that did not scale with width | `nf` instances were binned badly by the continuous models | Units are repeated with `m=` instead of `nf=` |
| Starved node discharged far too slowly | The gate charge of long-channel starving sources loaded the node between source and switch | Short-channel sources, biased from a local diode of the same geometry mirrored from bdcc |
| NMOS bias mirror forced into triode | A standard-threshold PMOS diode needs about 1.4 V at 50 uA | The PMOS mirror uses low-threshold devices |
| Runt pulses through the duty corrector | One starved stage drove the next one directly | Restoring inverters between the starved stages |
| dcc step size trended with code | The next stage's delay followed the slope of the starved node | A four-stage restore and a matching output chain, so the step is flat within 0.1 ps on cko |
| The starving bias moved by about 70 mV at each edge | Drain kick of the starving sources into a bare bias node | 1.7 pF of decoupling on the local bias |
| ckbo steps up to 2.4 ps | The heavy ckb node fell during the short 45 % phase | One inverter moved from the front to the output of the ckb path. This fix is partial, since the ckbo steps still run from 1.96 down to 1.5 ps |

The dcc still misses its reach at ss (43.3 ps on cko and 28.0 ps on the ckbo phase, against 45 ps each way), from `benches/dcc_sweep.sh ss`. It stands on the pending list.

## Divider and serializer (div2, mux2_tspc)

| Failure | Cause | Fix |
|---|---|---|
| de settled to analog levels at tt | The first select stage was a transmission-gate mux fed from flop and latch nodes that float while selected, so they shared charge with the select node | Clocked inverters drive the select node, followed by two inverters |
| ck200 rose in 0.5 ns at tt | The first output inverter of div2 was too small for about 100 fF | A 1.2/0.6 um stage in front of a 4/2 um inverter |
| de and do edges of 115 ps | Weak output stage of mux2_tspc | 6/3 um output with a 2/1 um driver, which widened the tt window from 434 to 486 ps |
| clkdiv idle power 362 uW | qb of div2 was as strong as q but drives almost nothing | A light qb chain, 309 uW in park at tt |

## Retime and predriver

| Failure | Cause | Fix |
|---|---|---|
| Latch crossing at 0.26 to 0.41 V at tt | Clocked PMOS stacks only twice the NMOS, so rising edges were 42 ps late | Every clocked PMOS stack is three times the NMOS |
| me and mo launched about 10 ps after pe and po | The post latches loaded the slave latch nodes | The post latches are fed from me and mo, and pe and po carry a matching gate load |
| Predriver crossing at 0.66 V at ff | Three inverting stages with a low PMOS ratio | PMOS to NMOS of 3.3 in predrv and stronger output drivers |
| Master latch closed half-switched at ss | The complement inverter of de was too weak once the latches were enlarged | Masters stay small, and only the launching latches are enlarged |
| Setup at the mux 55 ps at ss | Unequal loads on the four launching latches, with an ss to ff delay ratio of about 1.75 | Equal loads and the sizing above |
| de and do cannot both be sampled at every corner, and at tt the even latch caught the old bit only 36 to 114 ps after de moved | The serializer changes de and do together, while the first retime sampled them on edges 312 ps apart, which needs a window of about 500 to 555 ps against 465 to 503 ps available | Retime takes both streams on the rising edge of ckm, mo leaves from its flop and me through one more latch open while ck is low. Each pair now reaches the pad odd bit first, which the lane's bit order follows |
| Latch nodes floated in idle | clkbuf parks ckm and ckmb both low, which turned the keepers of every latch off | The keepers run on local inverted copies of ck and ckb |
| Setup at the cmlmux 29 ps at ss with the second retime (80 ps needed), while tt and ff meet it | ckm rises in about 140 ps at tt, because clkbuf was sized for 230 fF and drives about 400 fF of mux and retime clock gates | Not fixed yet. clkbuf must be resized for its real load, and the retime margins rerun |

## Output stage and bias

| Failure | Cause | Fix |
|---|---|---|
| Bias gave no current | iref was not connected to the reference diode | The diode sits on the iref port |
| bdcc branch 9 % low | A 4 um PMOS diode needed 1.4 V and starved the NMOS that sets its current | 16 um PMOS diode and a 6 % wider NMOS, giving 24.8 uA |
| Tail 10.8 mA at tt | Drain-voltage error of the tail mirror | btail branch ratio raised to 14/4, giving 12.8 to 13.1 mA at tt and at least 11.9 mA at ss |
| 180 mV dip at every clock crossing and 0.96 dB at code 0 | Rail-to-rail clocks cross at vdd/2 while the tail sat at 0.6 to 0.75 V, so both clock devices turned off together | Data devices cut to 64 um (tail near 0.35 V at ss), sinks at l=0.35, wider tapsw switches. About a 150 mV dip of 30 ps remains |
| Step from code 0 to 1 only 0.06 dB | Clock charge through the 160 um clock pair swamped the post mux's 0.31 mA | Dummy devices on the opposite clock phase cancel the injected charge, and the step is now 0.31 dB |
| Nyquist peak misread by up to 0.08 dB | A 5 ps transient step | A 2 ps step and a Nyquist run of 8 UIs |

## Channel and measurements

| Failure | Cause | Fix |
|---|---|---|
| Dielectric loss uneven by 30 % over the band | Three dielectric branches were too few | Four branches, within 15 % from 50 MHz to 5 GHz |
| The ladder missed the analytic line by more than 0.5 dB | A ladder carrying 0.1 ns or more of delay needs 16 or more sections | The ladder carries 20 ps in ten sections, and a lossless line carries the rest of the delay |
| A line such as "time 0.1" was read as a header | The header rule accepted a numeric field | A header line has no numeric field |

## Lane

| Failure | Cause | Fix |
|---|---|---|
| 7 to 9 bit errors once the transistor cmlmux went in | The interim drivers of the mux gates could not drive about 300 fF of clock and data gate | The lane runs only with the transistor predrv and clock path |
| About 15 ps of UI difference at the pad | dcc held at 52, a code taken from the plan | dcc at 47 at tt, the best code of the dcc sweep |
| Parked run overwrote the waveforms of the data run | Both runs wrote the same file names | Each run writes its files under its own prefix |
| Idle window past the end of the record | wrdata keeps 9 digits, so the last point lies just before the stop time | The idle windows end 10 ps early |
