# Design notes

Each entry is a failure met while designing a block, with its cause and the fix that was made.
Figures are from the block's own bench at the corner named. The last section records the sign-off
runs that earlier figures came from and what they cost.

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
| The dcc sweep misread the reach, and in place the steps ran 1.09 to 3.59 ps at ss | The old clkbuf was too weak for its load at ss (ckm peaked at 1.55 V, ckmb bottomed at 0.48 V), so it magnified high-time changes 1.5 to 2 times and bent the end codes | The sweep runs in place on benches/clocked_tx.sp with the bias block and the real loads, and the resized clkbuf cuts that gain to about 1.1 |
| The ckbo phase lost reach at ss (b1 moved 16 ps against 50 ps on a1) | The 4/1.5 um bf1 drove a 16 um pull-up, which left b1 short of the rail within the 249 ps it has to rise | bf1 8/4 um and 32 um pull-ups on every starved stage |
| The cko steps grew toward the top code at ss | a1's ramp window is only 292 ps, and with the 16 fixed units a1 stopped 0.24 V above ground | The fixed units stay on b1 only |
| The ckbo path gains 6 % (tt) and 14 % (ss) less delay per cap unit than cko | Not found. Separate code lines and three times the bias decoupling changed it by under 3 % | The cap units are l=0.46 on the cko path and 0.49 on the ckbo path |
| The starving bias bl swings 70 to 80 mV each period, not 10 mV as its comment said | Gate and drain kick of the starving sources | Comment corrected. More decoupling would slow the wake from idle |
| 8 ps steps in the sweep moved the code-to-code differences by 0.4 ps | Numerical | The design sweep takes 4 ps steps |
| Steps up to 2.10 ps (tt, ckmb), 2.14 ps (ss, ckm) and 2.20 ps (ss, ckmb) at the mux clock pins against 2 ps, while cko and ckbo meet it | The reach at ff and the end-code steps at tt and ss pull against each other by about 10 % | Attempts: faster bf1 and 32 um pull-ups (ss cko 67.2/63.4 ps, ckbo 49.8/53.2 ps), no fixed units on a1, 100 starving units, the cap lengths per path. The row stands as dcc_step on the pending list |
| The sensor's zero at the mux clock pins moved from -3.2 to +4.2 ps at tt, and the trained UI difference at the pad rose to 4.4 (tt), 4.5 (ss) and 7.1 ps (ff), with 3.7 to 8.0 ps over the five samples | The dcc change, not the new clkbuf (with the old clkbuf the zero sits at +3.9 ps). A larger ckb load moved it further (w=1.6 to +9.2 ps) | The ckb load (xbln, xblp) shrinks from w=1 to 0.5, which puts the zero at -0.42 ps at tt (dccsense at tt), with the window setup at ss within 0.4 ps of before |
| Slow and cold (ss, 1.71 V, -40 C), ckmb lost its low pulse at code 0 and the window bench stopped with no figures (finding R21). The dcc sweep there read a 40.3 ps low pulse on ckmb and 157.3 ps on ckbo, against 200.5 ps on ckbo at tt (dcc sweep with DCC_TEMP=-40 DCC_VDD=1.71 at ss, 2026-12-21) | clkbuf cuts a low pulse under about 175 ps steeply there. b2 carries all 63 units at code 0, and slow and cold its ramp crawls through bo1's trip, which sits lower, so ckbo's fall from b2 came 26 ps later against its rise than at tt. The gates' 2 um pull-ups add another 18 ps | Attempt 1: lvt pull-ups at l=0.35 in ar1, br1, ao1 and bo1. The low pulse of ckmb at code 0 grew to 94 ps, and the ckm reach at ff fell to 41.7 ps (short runs of codes 0, 32 and 63 in place). Not kept |
| The same | The same | Attempt 2: 8 um pull-ups in the same four. ckbo stayed 470.9 ps high at code 0 when slow and cold, and ckmb still had no pulse there (the same short runs). Not kept |
| The same | The same | Attempt 3: 3 um pull-ups in both gates (agpa, agpb, bgpa, bgpb). Codes 0, 32 and 63 kept both phases slow and cold with a 40 and a 45 % clock, but the high times at code 32 fell by 20 to 50 ps on every phase, which cut the window at ss to 65.7 ps of setup (window at ss, 2026-12-21). Not kept |
| The same | The same | Attempt 4: an lvt bo1p at l=0.35, and 8 fixed units on b1 in place of 16, which holds the equal-UI code at tt. Every code kept both phases slow and cold (ckmb's smallest low pulse 140.8 ps, dcc sweep), but both ckmb edges came 8 ps earlier at ff (short run at code 41), and the window's hold at ff fell from 85.1 to 81.8 ps (window at ff, 2026-12-21). Not kept |
| The same | The same | Attempt 5, kept: attempt 4 with the ckb load doubled (xbln and xblp at w=1), which delays ckmb's edges by those 8 ps again. Every code keeps both phases slow and cold, with smallest low pulses of 175.4 ps on ckbo and 151.4 ps on ckmb. The reach at the mux clock pins is 60.6/62.7 and 56.3/59.0 ps at tt, 60.3/60.1 and 48.5/59.6 ps at ss, 49.0/53.2 and 49.2/51.6 ps at ff (ckm and ckmb, up/down), and the largest step is 2.00, 2.17 and 1.73 ps against 2.10, 2.22 and 1.82 ps before (dcc sweep, 2026-12-21). Setup and hold are 141.4/123.8 (tt), 85.0/163.4 (ss) and 183.4/86.4 ps (ff) against 141.2/123.6, 83.7/163.3 and 183.3/85.1 ps before, and the loop's code moves from 42 to 44 at ss and from 41 to 40 at ff (window, 2026-12-21). Slow and cold the window bench gives 102.7/149.6 ps with reach of 83.8/70.9 and 98.3/61.5 ps, and fast and hot 144.6/115.5 ps (window on the crossed corners, 2026-12-21). The trained bench at tt finds tap, trim and dcc 13, 13 and 39 as before, with 2.48 ps of UI difference at the pad (trained at tt, 2026-12-21) |
| With attempt 5 the lane's prerun at ff never left its operating point, and the clean-clone CI run of cc37d1f stopped it after 31 minutes. ngspice's gmin and source stepping failed, as they do on the old dcc, and the transient operating point that follows then hung (0.5 ns runs of that deck: the old dcc and the new one with a plain bo1p finished in under 90 s, the new one had not after 5 CPU minutes) | The single lvt bo1p of w=4 at l=0.35. Four units of w=1 at the same length, or one of w=5, finished | bo1p is four units of w=1 (m=4 mult=4). The whole 11.5 ns prerun at ff then finishes. Every code keeps both phases at tt, ss, ff, slow and cold and fast and hot, with ckm and ckmb reaching 60.6/62.7 and 56.5/59.4 ps at tt, 60.3/60.1 and 48.9/60.7 ps at ss, 49.0/53.1 and 49.3/51.7 ps at ff, and largest steps of 2.01, 2.21 and 1.73 ps (7.38 ps at code 1 slow and cold) (dcc sweep at each corner, 2026-12-21). Setup and hold read 142.9/123.2, 85.4/163.3 and 184.0/85.3 ps (window at tt, ss and ff, 2026-12-21) |
| With clk_p high 60 % of the period, cko and ckm have no pulse at any code slow and cold, and none from code 48 (cko) and 42 (ckm) up fast and hot. Short runs at codes 0, 32 and 63 before the change lost cko at codes 32 and 63 at tt and ss as well. With 40 %, slow and cold, ckmb has no pulse at codes 0 to 14, against 0 to 22 before attempt 5, and fast and hot every code passes (dcc sweep with CLK_HIGH_PCT, 2026-12-21) | a1 takes ck's short low phase and loses its pulse once the starved fall takes more than the phase leaves. The front (a0, af1, af2) delays ck's fall 60 ps more than its rise slow and cold, because the gate's 2 um pull-up and af1's 1.5 um pull-down sit on the same edge, and the starved node alone takes about 90 ps at code 0 there. On the ckb path the front widens the same pulse by 26 ps. With 40 %, ckbo's low pulse at code 0 is 125.5 ps slow and cold, too short for clkbuf | Not mended. Faster fronts move both phases' high times and the window, as attempt 3 above showed. A 40 to 60 % clock needs a shorter delay at code 0 in each starved stage, or the delay spread over more stages, and a clkbuf that passes shorter pulses when slow and cold |
| With clk_p high 50 % of the period every code passes at tt, ss, ff and fast and hot, but slow and cold ckm has no pulse from code 43 up and cko none from 49. With 55 % at ss, ckm has none from code 41 and cko none from 50 (dcc sweep with CLK_HIGH_PCT at each corner, 2026-12-21, on attempt 5; the other 55 % runs were stopped unfinished) | The same as the row above. The sign-off clock is high 45 % of the period, and the dcc's reach of about 60 ps each way at tt (up to 90 ps slow and cold) leaves ckm's low phase at the top codes little above the shortest pulse clkbuf passes once the input's low phase shrinks | Not mended. Every code passes both phases at every corner and crossing only with the 45 % clock among the duties run, and the input duty range stands on the pending list as clock_duty_range |
| Slow and cold, trained stopped in its bias block run and bitorder in its prerun (make crossed, 2026-12-21) | The tail ends at 12.639 mA after 300 ns against its running 12.70 mA, outside the run's 0.2 % check. clk200 first rises late there and does not fall within bitorder's 6.5 ns prerun, while the gearbox register's replay needs both edges (finding R18) | The bias run lasts 500 ns, because slow and cold the tail closes on its running value with about 63 ns (0.061 mA short at 300 ns), and bitorder's prerun lasts 8.5 ns, because clk200 first rises at 4.1 ns there. Run again at ss_cold alone, trained met every row (codes 19 and 42, ui_skew 4.31 ps) and bitorder found bits 0 and 1 in UIs 0 and 1. At tt the bias settling (and so train_clocks, 1196) and the bit order stayed the same (signoff sim, 2026-12-21) |
| The input duty range: with clk_p high 42.5 % of the period slow and cold (ss, 1.71 V, -40 C) ckmb has no pulse at codes 0 to 4, with 43.5 % its high time near code 0 reads 672 ps off the next code's and with 44 % the largest step is 14 ps, while tt, ss, ff and fast and hot pass at 42.5 % and all five at 47.5 % (make dcc-sweep with CLK_HIGH_PCT, DCC_TEMP and DCC_VDD and signoff's .spiceinit, 2026-12-21) | At the lowest codes the starved stage stretches ckb's edge until the next stage barely switches, and a shorter input high time slow and cold leaves ckbo's pulse too short for clkbuf | The slice is specified for clk_p high 45 to 47.5 %. A floor on the starving current at the lowest codes is the next step; not built |

With bo1p in four units the dcc reaches 60.6/62.7 ps (ckm) and 56.5/59.4 ps (ckmb) at tt, 60.3/60.1 and 48.9/60.7 ps at ss, and 49.0/53.1 and 49.3/51.7 ps at ff, up and down from code 32 at the mux clock pins. Fast and hot at 1.71 V it reaches 54.0/56.0 and 51.8/54.8 ps, and slow and cold 89.3/77.5 and 62.9/98.6 ps, with a largest step of 7.38 ps there (dcc sweep at each corner, 2026-12-21). The window bench finds the loop settling between codes 40 and 45 at all five (window at each corner and crossing, 2026-12-21).

The loop never reaches the codes that slow and cold loses below 45 %, because it starts at code 32 and slow and cold ckm and ckmb are high equally long at code 51 with clk_p high 43.5 % and at 48 with 44 %, but the duty sweep does, so the wider input range stands on the pending list as clock_duty_range. That equal code lies at 30 to 32 with 47.5 % over tt, ss, ff, slow and cold and fast and hot, and at 50 to 58 with 42.5 % over the four that pass (make dcc-sweep with CLK_HIGH_PCT, DCC_TEMP and DCC_VDD, 2026-12-21).

### Corrector with one starved stage per edge (finding R25)

The corrector of 2026-12-21 ate its code's delay out of a phase twice in series, and slow and cold (ss models, -40 C, 1.71 V) the narrowest pulse on a node of dcc and clkbuf was 120.36 ps (am3, code 63) and the largest step 8.38 ps (dccsweep at ss, 2026-12-22, on that corrector). Three attempts were made, each recorded with its figures. All sweeps are in place with the bias block and real loads at the 45 % clock unless a duty is named.

| Attempt | Change | Figures | Kept |
|---|---|---|---|
| 1, the starved stages repaired | lvt af1n at w=2.5 so ck's fall reaches af2 about 20 ps sooner at ss, with ao3n at w=0.62 and ao4p at w=1.32 giving that time back after the starved stages, where the pulses are wide | Reach 56.3/59.4 and 54.2/57.4 ps at tt, 52.5/55.4 and 47.4/59.0 at ss, 46.7/50.8 and 46.8/49.5 at ff (ckm and ckmb, up and down); largest step 1.90, 2.11 and 1.65 ps, and 7.66 ps slow and cold. Every dcc node stayed above 150 ps slow and cold (am3 156.2 ps), but ckmb, ckmb3 and ckmb1 in clkbuf read 131.9, 134.1 and 146.4 ps at code 0. Window setup at ss 85.6 ps, hold at ff 84.1 ps (dcc sweep and window at each corner, 2026-12-22). Variants not kept: nmos-heavier restores (ckm lost at codes 32 to 63 slow and cold), sources of 0.84/0.3 um (ckmb lost at code 0 slow and cold), lvt pull-ups in ar1, br1, ao1 and bo1 (ckmb's low pulse 47 ps at code 0), a faster front (UIs moved 45 ps at ss) | No |
| 2, each edge from its own path | cko rises on ck's rise delayed by one starved node (a1, 63 - n units) and falls on ckb's rise delayed by another (b1, n units and 46 fixed), and pass gates switched by a fixed copy of ck (taken at af2) join the two paths while both of their inputs rest at the same level, so the join holds no state and no code can drop a phase; the restores are weak on the edge the fast pull-up sends, which widens the select window | Reach 57.22/57.98 and 56.80/57.94 ps at tt, 59.03/58.05 and 56.51/60.75 at ss, 47.86/49.16 and 47.60/48.70 at ff; largest step 1.96, 2.07 and 1.61 ps, and 2.56 ps slow and cold; narrowest pulse on any node 192.23, 206.80 and 212.64 ps, and 189.67 ps slow and cold (code 0); no phase lost at any code (dccsweep at each corner, 2026-12-22). Window setup at ss 87.6 ps, hold at ff 91.6 ps (window, 2026-12-22). Slice power at tt 39.2 mW against 40.3 mW in a short deck at code 32 | Yes |
| 3, the range widened | The step at ff is 0.85 of tt at the mux clock pins: the l=0.15 starving sources give 1.38 times their diode's current at ff against 1.11 at tt, because they run at about 1.8 V of drain-source voltage while the diode sits near 0.87 V. A cascode on each starved node, sources of 0.84/0.3 um, both, and an lvt cascode were tried | The cascode raised ff to 1.71 ps per code but tt and ss to 2.30 and 2.27; the longer sources left ff/tt at 0.85 and raised ss to 2.02 at code 63; both together gave ff/tt 0.834 at ckm once the restore and clkbuf were counted; the lvt cascode raised the ff current ratio to 1.37 (short decks at five conditions, 2026-12-22) | No |

Attempt 2 keeps its steps under 2 ps at tt and ff but reads 2.07 ps at ss at code 1, where clkbuf stretches the step of ckmb's shortest low pulse by about 1.17. Fewer fixed units on b1 raise that step (2.21 ps with 30 units, 2.08 with 36, 2.00 with 42, 1.97 with 46 on the schematic tx_out) and move the code of equal high times up, so the step at ss and the input duty range pull against each other. The row dcc_step stands on the pending list at ss with 2.07 ps.

The input duty range 40 to 55 % is out of reach with 64 codes and steps of at most 2 ps. The clock path passes a change of the input duty with a gain of about 1.18 (ckm's high time at code 32 is 299 ps with clk_p high 40 % and 410 ps with 55 % at tt, attempt 1), so the UI difference to be cancelled spans about 220 ps, and codes 4 to 59 at exactly 2 ps per phase give 220 ps with no margin even if the step held at every condition. With attempt 2 the code of equal high times lies at 42.9 (tt), 52.6 (ss), 47.6 (ff), 45.4 (slow and cold) and 46.1 (fast and hot) with 40 %, and below code 0 with 55 % at all five (short decks, 2026-12-22). With the sensor's resistor in place, `make duty` met 40, 45 and 50 % at all five conditions and the trained bench at tt, ss and ff, and failed at 55 % (2026-12-22, doc/duty_range.md), so the slice is specified for 40 to 50 % and clock_duty_range stays on the pending list. The CPU of eight of its 32 runs is the bench's own count, because their runner was stopped and restarted to share the machine.

On the kit's binned models slow and cold, attempt 2 keeps both phases at every code with clk_p high 40, 45 and 50 %, with its narrowest pulse at 121.33 ps (ckmb low, code 0), 190.99 ps (bf2 high, code 0) and 166.24 ps (ckm3 in clkbuf, code 63), and loses ckm from code 48 up with 55 %. With 40 % ckm and ckmb are not high equally long at any code there, and with 45 % they are at code 34 (`make dcc-sweep-binned`, 2026-12-22, doc/binned_models.md). The corrector before it lost ckmb at every code with 40 and 45 % on the same models (the same target, 2026-12-22, on that corrector).

| Failure | Cause | Fix |
|---|---|---|
| With attempt 2 the loop settled where the pad's UIs differed by 12.63 (tt), 14.57 (ss) and 9.13 ps (ff), against 10 ps, while the mux clock pins read -0.3, -0.1 and -0.2 ps at the sensor's zero (trained at each corner, 2026-12-22) | The pad's UIs are equal about 13 ps away from equal high times at the pins, and the old corrector's sensor zero sat 3 to 6 ps off the pins' zero, which had hidden part of it | A 0.99 Mohm resistor from avgp to vss in dccsense moves the sensor's zero by about 35 mV, a ratio against rp1 and rp2 that holds over corners. The duty sweep and the window search read the sensor through its dc transfer, taken from an operating point of a copy held at mid-rail. ui_skew then read 2.45, 3.67 and 2.60 ps and ui_skew_drift 5.61, 0.95 and 5.22 ps (trained at each corner, 2026-12-22) |
| With the 0.99 Mohm resistor on avgp the loop settled where the pad's UIs differed by 10.9 to 14.4 ps at tt, 13.1 to 16.7 ps at ss, 11.3 to 14.2 ps at ff, 13.3 to 17.1 ps slow and cold and 10.0 to 13.4 ps fast and hot, at the two codes around the sensor's settled zero (dccsettle, each code held 20 ns, 2026-12-23) | The duty sweep, the window search and the dccsweep bench loaded ck with clkdiv's first divider alone, while the slice's clkdiv also has its clear device and the two release flops of its reset. With the divider alone the ckm high time came out about 8 ps longer against ckmb at tt (ckm less ckmb mean 35.8 mV against 11.5 mV, code 28 held 20 ns), so the resistor's 13 ps came from the sweep deck and not from the pad. A held code settles within about 10 ns once the sensor starts near its running level, and the dcc bias bl moved by under 1.5 mV over 60 ns at tt. The pad deck started the sensor at the rails, which read about 1.5 ps low within 10 ns | The resistor is removed, every deck that reads the clock path's duty places the whole clkdiv with div_reset released at 1.5 ns, and the pad deck starts the sensor at mid-rail and reads 10 to 15 ns. dccsettle then reads 3.71, 2.21 and 1.67 ps at tt, ss and ff and 2.21 and 3.22 ps slow and cold and fast and hot, with the mux clock pins within 1 ps of equal UIs at the zero, and the duty table's zero at tt (26.71) lies within 0.2 code of the settled one (26.88) |
| The lane and trained stopped: the model asked for dcc code 45, outside the new table window | The trained build of the logic has dcc 45 as its override reset value, which reaches the plant for the two wclk before the overrides are written | The override reset value is 30, inside the window of codes 16 to 42 |
| The duty sweep's window of codes 28 to 52 no longer held the codes found (24 to 30 before the sensor change) | The new corrector moves equal high times to codes 25 to 31 at the 45 % clock | The window is codes 16 to 42 |

## Divider and serializer (div2, mux2_tspc)

| Failure | Cause | Fix |
|---|---|---|
| de settled to analog levels at tt | The first select stage was a transmission-gate mux fed from flop and latch nodes that float while selected, so they shared charge with the select node | Clocked inverters drive the select node, followed by two inverters |
| ck200 rose in 0.5 ns at tt | The first output inverter of div2 was too small for about 100 fF | A 1.2/0.6 um stage in front of a 4/2 um inverter |
| de and do edges of 115 ps | Weak output stage of mux2_tspc | 6/3 um output with a 2/1 um driver, which widened the tt window from 434 to 486 ps |
| clkdiv idle power 362 uW | qb of div2 was as strong as q but drives almost nothing | A light qb chain, 309 uW in park at tt |
| The first clk200 edge after the deck's start followed its operating point, and a lane at ff with another tap code and another channel started the divider 2.5 ns apart in clk200 (finding R28) | clkdiv had no reset | clkdiv holds its first stage by pulling x low and the later three by pulling state low while clear is high, and clear falls after the second rising ck edge that sees div_reset low, from two minimum tspc flops on ck. The logic drives div_reset from its rst_n, because wclk stops while the divider is held. Every start state then gives the same first clk200 and wclk edges within 0.2 ps at tt, ss, ff, slow and cold and fast and hot (clkdiv bench, 2026-12-22) |
| A reset shorter than about two ck periods left the second release flop high, and the hold fell with the reset, 240 ps after it and not on ck | The flops were not emptied by the reset | The reset holds each flop's q low, so the release comes two ck edges after the reset falls however short it was |
| The first edge still moved with the start state by up to 5.77 ps at tt | The middle node of the later stages' evaluation stack crept up during the hold from wherever the last evaluation left it | A minimum pfet ties that node to vdd while clear is high; the spread fell to 0.16 ps |
| ck's load grew by 3.6 fF, from the eight minimum clock gates of the release flops | The flops sit on ck | Left. The decks that hold a lone div2 on ck do not see it, and the trained bench's ui_skew is read with the whole clkdiv |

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
| Setup at the cmlmux 29 ps at ss with the second retime (80 ps needed), while tt and ff meet it | ckm rises in about 140 ps at tt, because clkbuf was sized for 230 fF and drives about 400 fF of mux and retime clock gates | See the window rows below |
| Setup -84 ps at ss in the window bench on the drawn tx_out (-2 ps on the schematic) | predrv was sized for 40 fF and drives the 64 um data gates of the drawn mux, and ckm rose in 180 ps at ss | Attempt 1: clkbuf 2.5 times, predrv 3 times, retime drivers 2 times, launch stacks 2 times. ss setup 69.4 ps, ff hold 83.9 ps on the drawn tx_out |
| Removing the retime output inverter, so the latch nodes drive predrv, narrowed the ss window to 52 to 168 ps and cut ff hold to 44 to 72 ps | A two-device stack cannot drive about 100 fF of predrv gate | Not kept. The path still has two inverting stages between the launching latch and the mux, so the stage that finding R12 asks to remove is still there |
| Larger launch stacks gave mo a setup of -94 ps at ss | Their gates kicked the closed master and slave, which hold only on minimum keepers | The launch stacks take es and om through inverters |
| ss hold about 2.05 times the ff hold | The launch latch's n side took 65 ps at ss against 15.5 ps at ff, and led by 20 ps at ff | Attempt 2: lvt launch nfets, a 2 um cross-coupled pull-up on each launch latch, skew pairs on the outputs, clkbuf output 64/32 um (twice), predrv wn 15.75 and wp 52 um (3.5 times), retime drivers 3.5 times. Setup and hold 132.9 and 124.4 ps at tt, 82.7 and 163.3 ps at ss, 180.5 and 84.6 ps at ff (window bench, worst of the trained code and the two offset codes) |
| clkbuf 2.5 to 3.5 times cut ff hold more than it raised ss setup (3.5 times: ff hold 84 to 68 ps) | The clock's arrival moved ahead of the data at ff | clkbuf twice kept |
| The window bench first launched de only 165 ps before the ckm rise, and the master half-switched | A 40 ps delay of the kit buffer was assumed | The bench measures the buffer delay in a short first run |
| After the dcc redesign, setup at ss fell to 76.1 ps at the trained code moved down by the comparator offset (80.9 ps at the trained code itself, window bench at ss, 2026-12-20; 75.7 and 80.3 ps in the CI run of 8fd2539) | The trained codes and the duty at the mux pins moved with the new dcc | Attempt 3: predrv 15 % wider gave 74.4 ps, and 15 % narrower 76.4 ps with ff hold 85.4 ps (window bench at ss and ff, 2026-12-20), so predrv is not the lever, and it stays at wn 15.75 and wp 52 um. The row window_setup stands on the pending list |
| The window sat 47.5 ps early at ss and 44.4 ps late at ff (centre = (setup - hold) / 2, worst of the three codes), so setup at ss was 75.7 ps with 170.7 ps of hold, and hold at ff 90.6 ps with 179.4 ps of setup (finding R21) | The fall at the mux data gates trailed the rise by 11 to 17 ps at ss and led it by 8 to 10 ps at ff, so ss setup was set by the late fall and ff hold by the early one | Attempt 1: lvt pull-downs in predrv (xoutn, xoutbn, widths unchanged) gave setup and hold of 135.1/126.3 (tt), 80.7/168.7 (ss) and 179.4/85.4 ps (ff), because the lvt nfet moves the fall by 6.5 ps at ss and 4.4 ps at ff, nearly one for one, and left the ss rise 4.7 ps later. Attempt 2: lvt pull-downs in retime's eight output drivers as well, which start the predrv rise sooner: 141.2/123.6, 83.7/163.3 and 183.3/85.1 ps, widths 264.8, 247.0 and 268.4 ps, dcc reach unchanged (window at tt, ss and ff, 2026-12-21). Kept. No device size and no load on ckm changed. Matching the rise and fall paths over the corners is the next lever for more margin |

The window (setup plus hold at the mux data gates, worst of the three codes) was 257 ps at tt, 246 ps at ss and 265 ps at ff, out of 312.5 ps of UI, before the dcc redesign.

## Output stage and bias

| Failure | Cause | Fix |
|---|---|---|
| Bias gave no current | iref was not connected to the reference diode | The diode sits on the iref port |
| bdcc branch 9 % low | A 4 um PMOS diode needed 1.4 V and starved the NMOS that sets its current | 16 um PMOS diode and a 6 % wider NMOS, giving 24.8 uA |
| Tail 10.8 mA at tt | Drain-voltage error of the tail mirror | btail branch ratio raised to 14/4, giving 12.8 to 13.1 mA at tt and at least 11.9 mA at ss |
| 180 mV dip at every clock crossing and 0.96 dB at code 0 | Rail-to-rail clocks cross at vdd/2 while the tail sat at 0.6 to 0.75 V, so both clock devices turned off together | Data devices cut to 64 um (tail near 0.35 V at ss), sinks at l=0.35, wider tapsw switches. About a 150 mV dip of 30 ps remains |
| Step from code 0 to 1 only 0.06 dB | Clock charge through the 160 um clock pair swamped the post mux's 0.31 mA | Dummy devices on the opposite clock phase cancel the injected charge, and the step is now 0.31 dB |
| Nyquist peak misread by up to 0.08 dB | A 5 ps transient step | A 2 ps step and a Nyquist run of 8 UIs |

## Layout of tx_out

| Failure | Cause | Fix |
|---|---|---|
| LVS: tail shorted to sb | The metal3 bridge meant for the xnb dummy was drawn over xckb | The dummy is named in the script |
| DRC: met2.3b and met3.3d | Source and drain plates 0.2 um apart | Plates 0.3 um apart, and the metal3 bands start 0.3 um from the centre line |
| DRC: metal3 enclosure of via2 | No band covered some via2 | Metal3 is grown around every via2 |
| DRC: gate drops too close to the plates | | The gate bar sits 0.14 um further out |
| DRC: track spacing at the supply links | | The metal3 pad of via3 is trimmed to the track height |
| Benches holding tx_out ran 2 to 8 times longer on its extraction (postcursor at tt 120 against 54 CPU s) | Magic lists each finger as a transistor, 568 of them for 130 in the schematic | layout/merge_fingers.py merges the fingers of each transistor with m and mult, so the kit still draws one mismatch value per finger. The postcursor pulse moved by less than 1 mV |
| The extracted wiring is 3 to 10 times the estimated loads (txp 152 fF against 40, tmain 212 against 20, ckm 69 against 12) | Coupling inside the switch and clock-pair devices, and the drain tracks | None needed: the lane, outstage, postcursor and window benches run on the extraction |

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
| wclk and clk200 drove no load, and data16 followed clk200 by a fixed 300 ps at every corner (finding R18) | The decks were written before the logic was synthesised | benches/clock_pins.py counts the logic's clock pins on the synthesised netlist (49 flops and a clock gate on wclk, 91.7 fF, and the other clock gate on clk200, 4.2 fF) and the decks load both nets with them. The prerun replays its clk200 edge into the kit flop, whose clock to q is 207 and 186 ps (tt), 294 and 266 ps (ss) and 148 and 136 ps (ff) for data rising and falling. The lane's eye at tt moved from 162.25 to 162.12 mVppd (CI runs of 8fd2539 and of the R18 change) |
| idle ran at trim 16 and dcc 32 (finding R17) | The reset codes were taken because no parked block was thought to depend on them | idle trains the model on its own tables and runs on the codes found (13, 13 and 39 at tt). Idle reads 0.719 mW against 0.686 mW at the reset codes, and 0.671 against 0.639 mW solved parked |
| Idle window past the end of the record | wrdata keeps 9 digits, so the last point lies just before the stop time | The idle windows end 10 ps early |

The lane's energy at tt rose from 12.5 pJ/bit when clkbuf, the predrivers and the retime drivers were sized for the retime window. A lane run at tt with half the maximum step (5 ps against 10 ps) moved the eye height by 0.08 % (158.17 against 158.05 mVppd, on the stand-in codes and data of an earlier lane on the day of the CI run of 81ae388), so the lane keeps the 10 ps step.

## Comparator (strongarm, cmpmux)

| Failure | Cause | Fix |
|---|---|---|
| NMOS input pair dead at 0.5 V of common mode at ff | The lvt threshold is about 0.5 V at -40 C | PMOS lvt input pair |
| Trip points moved -10 mV at 0.5 V, with the same sign in both orders | The strobe's common-mode kick on unequal mux node capacitance (three gates on one side, four on the other) | rext gets one gate per range check, so both sides carry four gates |
| Trip points moved 20 to 40 mV with 200 ohm and 4 kohm sources, and swapping did not cancel it | Kickback of the dynamic pair into unequal source impedances | Track-and-hold in front of the pair, which leaves at most 0.5 mV |
| No decision at 1.2 V of common mode | A floating tail sank through the pair and dragged the hold nodes | Tail grounded in reset, wider switches |
| Hold nodes kicked 160 to 220 mV at ss and dumped it into the sources when the strobe fell | The hold released before the tail cleared | The tail runs only while the strobe and its delayed copy are both high, the hold while either is |
| Offset sigma 6.7 mV | pfet_01v8_lvt mismatch on a w=8 l=0.5 pair | Pair w=32 l=0.5, sigma 3.0 to 3.6 mV from runs of 10 to 20 samples |
| Trip points off by 1 to 21 mV in simulation | A maximum step of 100 ps or more misintegrates the start of a 1 mV decision | 50 ps maximum step, within 0.08 mV of 20 ps |
| trip mean 1.52 mV fast, hot and at 1.71 V (1 mV allowed), the same sign straight and swapped | The channel charge of the track switches at the hold edge splits by source impedance, most at high common mode and low threshold | xtpp and xtnp at w=3 (was 6). l=0.15 was tried first, but the lvt PMOS has no bin below l=0.35. 0.20 mV |
| No decision at 1.2 V of common mode slow and cold (3.29 ns at 1.0 V, none at 1.15 V) | The PMOS lvt pair has no headroom at 1.71 V and -40 C (vsg 0.456 V against a threshold of 0.668 V) | Not fixed after three attempts: MIM level shift of the hold nodes (decided in 1.4 to 1.8 ns, but the 50 ps trip search gave random answers at ff and 0.5 V), NMOS-gate shift capacitors with a narrower tail (1.84 ns, every comparator row met at five corners, but the offset rose to 23.9 mV 3 sigma), larger capacitors and a later tail (worst seeds still near 10 mV). An NMOS pair in parallel is the next step. The row comparator_decide_cold stands on the pending list |
| The same, after the three attempts above (finding R22) | The front end had one pair type | An NMOS lvt pair (w=32 l=0.5, the PMOS pair's gate area) reads the same hold nodes, precharges its drains xp and xn while the strobe is low, and pulls down PMOS injectors (w=8 l=0.5) that charge the opposite drains of the PMOS pair, so it feeds the latch with the same sign. At low common mode it stays off and the PMOS pair decides alone. Slow and cold it decides 1 mV at 1.2 V in 1.985 ns, and 1.669 ns at ss, 1.214 ns at tt and 0.851 ns at ff, with the trip means within 0.2 mV (comparator at each corner and crossing, 2026-12-21) |
| With a 16 um NMOS tail the offset reached 33 mV and two of 20 samples did not decide at 1 mV | xp and xn bottomed out before the latch decided | Tail w=1.5 l=0.5, 15.1 mV at 3 sigma (strongarm_offset at tt) |
| With the new stage in the middle of the netlist the offset read 16.3 mV at 3 sigma and the samples no longer matched the PMOS-only design's | The kit draws mismatch in deck order, so the new devices moved every later device's draw | The stage sits last in strongarm.sp, so the samples compare one to one: 13.3 mV at 3 sigma, against 10.6 mV before (strongarm_offset at tt) |
| The injector size did not move the offset at 0.9 V (w=4 l=1 to w=16 l=1, within 0.5 mV a sample) | At tt the PMOS path decides before the injectors conduct | Injectors stay w=8 l=0.5 |
| An NMOS pair of w=16 raised the offset sigma to 4.87 mV and one of w=64 lowered it to 3.77 mV, but w=64 slowed the bridge's settling to 8.60 ns at tt | The pair's own threshold mismatch reaches the hold nodes through its channel charge, and its gates load them | w=32 kept. The bridge settles in 7.10 ns at tt against 5.75 ns before (zrep at tt), which no row bounds |

## Impedance replica (zrep)

| Failure | Cause | Fix |
|---|---|---|
| Replica 0.35 to 0.5 % above 8 x zload at every corner | The bridge puts vdd/2 across the replica, so its switch drops 90 mV against 33 mV in zload | Switch fingers 4 % wider, tracking within 0.25 % |
| ref 0.16 % low at tt and 0.28 % at ff | Enable switches of the ref divider did not match over corners | 4.2 kohm arms, 160 and 40 um switches, ref within 0.1 % |
| Range-check current 3.5 to 6 % low, 560 ohm only 7.7 mV above vhi at ff | Regular-threshold PMOS mirror with a large vsg and unequal vds in the copy | Low-threshold PMOS mirror at l=1, copy 8x and mirror 5x, 1.99 to 2.03 mA |
| Bridge took 13 ns (tt) and 23 ns (ss) to settle after the strongarm gained its hold capacitors | The 8 kohm ref source recharged the hold capacitor through the mux | ref arms cut to 4.2 kohm, 6.8 and 11.4 ns |
| The range check overshoots about 2.5 % and settles to 1 % in 13 to 18 ns | The 8x copy kicks the shared iref node as it turns on | Not fixed. The error lies in the safe direction at 240 and 560 ohm, and the logic waits before its first strobe |
| Off current 7.97 uA fast, hot and at 1.71 V (1 uA allowed) | Subthreshold leakage into rext while en is low, from the leg switches (xsf 3.90, xs4 1.56, xs3 0.78 uA) and the lvt check mirror (1.24 uA) | Every leg switch is two pfets in series at 1 % under twice the width (exactly twice shifted zcal by 0.11 %), and hvt cut devices sit in the mirror sources. 0.75 uA |

## Duty sensor (dccsense)

| Failure | Cause | Fix |
|---|---|---|
| One RC section could not meet the ripple and the settling together | A single pole | Two equal sections on cap_mim_m3_1 |
| The sensor's zero is not the UI zero: at avgp = avgn the UIs at the mux clock pins differ by -10.1 ps (tt), -13.2 ps (ss) and -7.9 ps (ff), and the trained UI difference at the pad was 11.09 ps at tt | ck drives clkdiv and 100 um of wire and ckb drives neither, so ckmb led ckm by about 30 ps. The two overlaps of ckm and ckmb were then 14 and 76 ps, and at the long one the crossing sits near a rail, where the mean no longer follows it | A gate load of about 13 fF on ckb in dcc (nfet and pfet, w=1 l=1) matches ck. Sensor zero now 0.47 ps (tt), -1.95 ps (ss) and 1.87 ps (ff) from equal UIs |
| Cross-coupled inverters between ckm and ckmb (8/4 um) left 16.9 ps, between ckm3 and ckmb3 (4/2 um) 8.8 ps, both together 8.2 ps, and slowed the ckmb rise to 66 to 97 ps | They fight the skew instead of removing it | Not used |
| A fixed 30 fF on ckb over-corrected to -7.1 ps, and 20 fF with the real clkdiv on ck left -4.7 ps | The load wanted lies near 14 fF | MOS gate pair at l=1, +1.9 ps at tt before the next fix |
| With the skew removed, equal UIs at ss sat near dcc code 59.5, too close to the top code for a 20 mV comparator offset | The slow corner needs more ckm high time than the others | 16 starving units always on at a1 and b1 move equal UIs down 8 to 10 codes at every corner. The loop settles at 37, 56 and 36 (tt, ss, ff) |
| A code read one period after its change carried 85 % of its step | A change reaches ckm 0.86 to 1.26 ns later | The second period after the change is read |
| Codes 16, 32 and 48 read wrong at ss | A carry of four bits or more moves the dcc bias for a few ns | Six periods for each multiple of 8 |
| A mismatch sample gave no crossing of ckm and ckmb at code 0 and the table run stopped | At the end codes one phase is nearly lost | Up to four end codes are extrapolated from the eight next to them and listed in dcc.txt |
| The table differs with the order in which codes are swept (1.5 codes at tt, 2.8 at ss) | Not found | Stated in benches/table_dcc.sh |
| A mismatch sample stopped the table with a sweep lag of -0.05 codes | The lag reading scatters about zero | Lags down to -0.5 codes are read as zero |
| The sweep deck loads ck with 20 fF of wire but not with clkdiv, while the slice and the pad run have clkdiv there | The deck was written before the ckb load was matched | First left, as the ckb load lies between the two, about 2 ps of UI either way. Then clkdiv placed on ck in benches/dccsense_sweep.sp with the deck-order fix below; the codes found stayed 37, 56 and 36, and the sensor's zero at the mux clock pins moved from 0.47, -1.95 and 1.87 ps to -3.20, -6.00 and -1.77 ps (tt, ss, ff), while the UI difference at the pad reads 1.33, 1.93 and 2.73 ps (dccsense and trained in the clean-clone CI runs of commits 7247e75 and 071cffd) |
| Mismatch samples of trained read 5.7 to 106 ps at the pad while their own dcc tables read 10.4 to 13.2 ps at the code found | The kit draws each device's mismatch in the order ngspice expands the deck, so the table deck and the pad deck of one sample are two circuits (op runs of sample 1 gave the starving source xas1i -73.0 mV of threshold shift in the table deck and +49.9 mV in the pad deck). Mismatch also skews ckm against ckmb, which the RC sensor does not see | Attempt 1: the matched ckb load, which fixed the nominal row only. Attempt 2 with the next row: benches/dccsense_sweep.sp and benches/blockrun_uiskew.sp place the shared blocks first, with the same names and in the same order (clkrx, park_inv, dcc, clkbuf, retime, four predrv, tx_out, tapdac, bias), then the divider load (all of clkdiv in the pad deck, its first divider in the table deck) and dccsense, then the kit buffers. The shared blocks were then moved into one subcircuit, benches/clocked_tx.sp, that both decks place first, so the order holds by construction and not by a comment |
| The skew left after the loop comes mostly from the starving sources of dcc: with mismatch on them alone, seeds 1 to 3 left -1.2, 9.4 and -14.9 ps that the sensor cannot see, and clkrx, clkbuf and the code capacitors 2 ps or less | The m=88 lines carry no mult=, and the kit scales each mismatch draw by 1/sqrt(l w mult), so the 88 units share one unit-size draw of about 55 mV | mult=N beside every m=N in spice/dcc.sp (only dcc uses m=; the other blocks give nf= with the whole width). With the deck order above and the filtered reading of the next row, trained at tt read 1.33 ps nominal and 4.21, 3.12, 4.27, 3.04 and 3.15 ps over the five samples (dcc codes 38, 43, 36, 34, 40), no time-out, and 1.93 ps (ss) and 2.73 ps (ff) nominal (signoff sim trained --corner tt, then --corner ss,ff --samples 0, 2026-12-20, session 3; 220 to 360 CPU s a run). With the one-period reading the samples read 0.26 to 6.15 ps, with the four-period reading 0.26 to 4.27 ps, and a first try in a clone 0.47 to 5.82 ps. Neither change was run alone end to end. mult= holds only if the layout draws the units as separate devices, which the layout of dcc must keep |
| With clkdiv on ck in the sweep deck, the dcc table's steps alternated 2.4 and 8.0 ps (tt) | ckm's duty alternates by 3.0 ps from one period to the next (-100.4 and -97.4 ps of UI difference at code 63), because clkdiv's load on ck depends on its state, and the sweep read one period of three, so odd and even codes read opposite periods | First the sweep held each code four periods and read the mean of two (steps 3.5 to 5.7 ps), which cost a third more sweep time in every table, and the clean-clone CI run of f55607b then took 186 CPU minutes. Now every code is held an odd count of periods (3, or 7 after a change of four bits or more), so the codes are read on alternate periods, and the readings are filtered by (r(k-1) + 2 r(k) + r(k+1)) / 4, which removes the alternation and leaves the two-period mean within 0.1 ps; the two ways agree within 0.2 ps at code 32 and 0.04 codes at the sensor's zero (dccsense at tt). The sweep also carries only the first divider of clkdiv, the only load on ck. The alternation itself stays: 1.5 ps each way of the mean is a small part of the UI budget, and a buffer between ck and clkdiv would remove it |

## Logic

| Failure | Cause | Fix |
|---|---|---|
| Verilator lint TIMESCALEMOD | The kit cells declare a timescale and the RTL does not | --timescale 1ns/1ps for Verilator, +timescale for Icarus |
| Icarus refused constant selects in always blocks | Part-selects of the error count in the read mux | The two bytes are split by continuous assignments |
| Found by reading: the checker could lock on an all-zero input | The all-zero state repeats itself under every polynomial | Lock is refused on a zero word, case prbs_dead_input |
| Found by reading: the last word was cut when idle started, and the tail stayed parked through the wake wait | park and the clock gates followed the IDLE state directly | Two wclk of flush before parking, and park falls when the wake wait starts |
| Register writes lost in the two wclk after rst_n rises | The reset synchroniser still holds the register block | The model waits four wclk after release and reads back every write |
| The routed logic missed setup at the slow corner by 3.58 ns in the first flow run | The stock flow maps adders to the kit's full and half adder cells, and the PRBS checker's count of wrong bits in each 32-bit word became a ripple chain of them | The adder map is off, so abc maps the adders from plain gates: setup -0.374 ns (a flow run outside CI, 2026-12-21) |
| Setup still missed by 0.36 ns with the repair margins raised and the placement density at 0.5 | The checker's history flops that reset to 1 were the kit's set flops, about 0.4 ns slower from clock to Q at the slow corner | The set flops are not used, so those registers become reset flops with inverters: setup +0.105 ns, hold +0.067 ns, no router violation (flow bench in the CI run of 2884c6c). Registering the word comparison ahead of the count would give real margin; not done |
| A tracking loop that stepped after one count of agreeing pairs either way kept moving: 219 steps in 200,000 wclk at tt with the tables at 110 C, still moving at the end | With no offset a code only tells on which side of it the trip lies, so the loop toggled between the two codes either side of the trip | A step against the direction of the last one needs 4096 agreeing pairs instead of 16 (2.6 ms for dcc, 21 ms for trim, against about 35 C of junction temperature per dcc step and 44 C per trim step). A settled code still tries the other code around its trip about once every 4096 pairs and comes back |
| Right after training, tracking moves both codes one step with no change of temperature (trim 13 to 14, dcc 39 to 40 at tt on the committed tables) | Training settles at the rounded mean of its two trip codes, which is the lower of the two codes either side of the sensor's zero (39.87 at tt), where both orders of a pair read up | Left. The step is one code, hitless, and lands on the code nearer the zero. For the same reason tracking ends one step past a fresh training at 110 C at tt and ff (trim 16 and dcc 42 against 15 and 41 at tt, 8 and 41 against 7 and 40 at ff), and on it at ss (signoff sim trained at each corner, 2026-12-21) |
| Tracking rests about one comparator offset from the trip | A pair agrees only where the input exceeds the offset | Left, as the loop must never move on offset alone. With the offset forced to plus or minus 20 mV tracking reached trim 14 and dcc 40 at tt against 15 and 41 for a fresh hot training, one step short (atrem_link on tests/cases/tt and tt_hot, 2026-12-21). The strongarm's offset is 13.3 mV at three sigma |
| The logic bench's restart case first missed | The bench's run_until returned before the restart had taken effect | The case waits for the state to leave DATA first |
| A clean-clone CI run of a707eee missed setup by 0.051 ns at the slow corner, from the mode register through the PRBS checker's prediction and its count of wrong bits, after a flow run on the tracking logic of an earlier commit had given +0.192 ns | The tracker's logic moved the placement, and the path began at the register block, whose clock tree arrived 0.29 ns later than the checker's at the slow corner (2.11 against 1.82 ns). The count of 32 bits sat in one wclk with the prediction | The checker takes its polynomial from its own seen_mode register (every use of the prediction already waits for mode to equal seen_mode), and the wrong bits are counted by byte, then summed on the next wclk, so the error count follows one wclk later. Setup slack +0.468 ns, hold +0.108 ns, no router violation, 5.11 mW in DATA (signoff sim flow, 2026-12-21) |
| The routed logic takes 5.43 mW in DATA against 4.72 mW before tracking, and its area rose from 16,424 to 20,871 um2 (flow bench, 2026-12-21) | About 78 more flops on the gated word clock toggle every wclk, although the two step counters change only on a decision | Left. A clock gate on the step counters would take most of it back. The whole slice stays within its energy goal |
| The dcc step across its carry, 31 to 32, put one 250 ps UI on the mux at tt (ckmb low 206 ps against about 264, ckm high 290 ps against about 330), with no bit error but a 133 mV, 0.67 UI eye over the 16 UIs it reaches, against 155 to 170 mV over the rest of the run; 8 to 10 ps of edge movement at ss and ff. One-code steps elsewhere (dcc 39 to 40, 44 to 45, 40 to 41, and trim 13 to 14, 23 to 24, 4 to 5) gave no error and moved no ckm or ckmb pulse by more than 2.5 ps from its mean (make step at tt, ss and ff, 2026-12-21) | The code bits leave the kit flops 21 ps apart at tt (clock to q 185.7 ps falling against 207.0 ps rising), so bits 0 to 4 fall before bit 5 rises and the binary-weighted corrector sees code 0 for that long | None made. The loop settles at codes 30 to 32 with clk_p high 47.5 %, so tracking can cross the carry (pending dcc_carry_step). A corrector that cannot lose a pulse, or a code retimed at the slice with matched edges, is left to the corrector's redesign |
| The CI run of a0f5baf failed ui_skew_mismatch: trained samples 4 and 5 at tt ended DCC in its time-out, left dcc at 32 and read 20.41 and 11.96 ps at the pad, where the run of 4692988 had met it with one time-out at 6.72 ps | every device added or resized in the clock path and launch path (the ckr stage, the resized predrv, the redrawn tx_out) changes the kit's mismatch draws, so each sample is another circuit, and two of the new five put the sensor's trip within the 0.05 mV residue of a step 410 ns after it (pending dcc_loop_cycle) | the duty loop decides 80 wclk after a code change in place of 40, where the residue is well under a microvolt. On that run's tables the model converges in all five samples (dcc 29, 32, 25, 28, 29) and keeps the codes found at tt, ss and ff and with the comparator offset at plus and minus 20 mV, training takes 1792, 1675 and 1711 wclk against 1032, 995 and 1031, and the logic bench and smoke test pass (2026-12-23). The convergence rule itself is not changed yet (pending dcc_loop_cycle) |

## Link model and block runs

| Failure | Cause | Fix |
|---|---|---|
| The long-zeros level moves with the tap code (-318 mV at tap 0, -112 mV at tap 13) while levels.txt holds one value | A current-steering driver moves its common level with the split | The model takes each tap's level as minus half the sum of its pulses over every UI |
| The trained-start eye was 13 % low | The first words left while the tail still settled after park fell | The eye window starts once the tail is within 0.1 % |
| The channel began charged to the wrong level and crept for more than 20 ns in the pulse run | The operating point left the retime slave latches holding a one | .ic holds the retime latch nodes at zeros for the operating point |
| The tail was 2 to 3 % low for about 7 ns after the first clock edges | The clock edges kick the tapdac gate line | 10 ns of start-up before the first pulse, and a zeros run subtracted |
| The cursor sum was 125 % of twice the long-zeros level | The near-end pulse tail from the lossy line was cut off | The tail is continued along the probe's tail and each pulse is removed before the next is read |
| The model's eye at ss was 27 % below the transistor eye (65.7 against 90.4 mVppd) | The pulse tables named a UI by the ck phase that sends it, the model and dcc.txt by the data16 bit it carries, so each pulse took the other UI's width | The tables name each UI by its data16 bit. The same runs then gave 97.6 against 90.4 mVppd (8.0 %) |
| A jump from tap 0 to tap 15 changed that code's main cursor by 7 % | The tail steering settles slowly after a large code change | Codes are stepped in rising order |
| The 16 pulse responses cost 460 to 515 CPU s at tt against about 240 s planned | The clock edges set the time step, so a larger maximum step saves nothing | The model and lane benches take the pulse pair of the tap code in use, about 80 CPU s, and the 16-code set is made by `make tables` at tt |
| The comparator table at 110 C failed at ff (1.89 V) with the 50 ps maximum step: the comparator did not decide 1 mV past its bisected trip (trips at -0.898 and -0.977 mV) | With 50 ps the decisions from either start state were not ordered by input between -0.9 and +0.9 mV, while 25, 10 and 5 ps gave one clean trip within 0.3 mV | The tables at the other end of the junction range run the comparator with a 25 ps maximum step: trips at -0.117 mV both ways, offset 0.000 mV, decision in 0.849 ns. The comparator bench and the trained bench's own tables keep 50 ps, and no CI bench runs the comparator at ff, 1.89 V and 110 C otherwise |
| The duty sweep at the other temperature of a trained code plus and minus 8 codes failed at ss | The model's fresh training on those tables starts at code 32, outside the window of 36 to 52 around the trained code 44 | The window reaches code 32 and holds at least 16 codes |

## Lane and faults

| Failure | Cause | Fix |
|---|---|---|
| lane, model and trained copied one set of tables through a store under build/, against the rule that benches share no results | The store saved about 27 CPU minutes a CI run | The store is gone, and each bench writes its own tables again |
| The replica fault, aimed at the zrep bench to spare three trained runs, was not counted as caught, although the bench stopped at ss because the bridge never crossed zero | signoff counts a row that goes from pass to fail with a figure, and a bench that stops gives none | The fault is aimed at the trained bench again (zout 55.16 ohm at ss) |
| The post-stream fault in spice/tx_out.sp no longer reached the lane once tx_out was drawn, and the same slip in the layout script could not be extracted, because extraction refuses a layout that does not match | The lane simulates tx_out's extraction | The fault swaps the post output drivers in retime, and the postcursor bench puts the post cursor 1.99 UI late. The layout carries a fault of its own, caught by LVS |
| The pad sent each bit pair swapped (finding R13) | ser16 puts d0 on de and retime sends its do input first | atrem_tx crosses de and do. The bitorder bench finds bit 0 in UI 0 and bit 1 in UI 1, and the uncrossed netlist gave 1 and 0 |
| The first planned circuit fault, po latched on the launching phase (finding R1), moved the post cursor only from 0.973 to 0.940 UI at tt, so postcursor did not catch it | Since the second retime, me changes late in the ck-low half, so a po latch open in that half follows it only in its last 60 ps | The fault planted is the post mux with pe and po exchanged, which the postcursor bench puts at 1.99 UI. A po latch on the wrong phase is left to the window bench's timing rows |

## Drawn retime and predrv

| Failure | Cause | Fix |
|---|---|---|
| predrv's six pmos fingers of 2.625 um were drawn 2.63 um wide | the kit's generator snaps a finger width to 10 nm | seven nmos fingers of 2.25 um and sixteen pmos fingers of 3.25 um, each a whole 10 nm |
| With an odd finger count the mirrored predrv halves failed LVS | the right nmos started on the other diffusion net, so source and drain traded places | the right nmos's source and drain parity is flipped in layout/predrv.tcl |
| predrv's input wire held 13.2 fF | the gate bars of the two devices were offset | the gate bars are aligned, 12.0 fF |
| predrv extracted in the slice gave setup 71.1 ps at ss against 80 (window on lane.toml at ss, 2026-12-22) | 20.2 fF of output wire per side, which the schematic does not hold | mended by the redraw and the sizes below |
| retime extracted in the slice never moved its outputs at ss (window at ss and ff, 2026-12-22) | the keeper clock spines kn and kp carry about 95 fF each, and the 1.4 and 0.7 um keeper inverters leave kn between 0.49 and 1.33 V, so the keepers fight the masters | attempt 1, keepers four times as wide: full swing with ideal clocks, 0 to 1.17 V in the slice, and the drawn launch path still about 80 ps slower than the schematic at ss; not kept, pending window_retime_drawn |
| predrv redrawn compact with its old sizes (52/15.75 um) gave setup 74.0 ps at ss with 14.5 fF of wire on each output (window on lane.toml with predrv extracted, 2026-12-22) | about 13 fF of each output's wire is the finger strips' own metal1 and local interconnect, which grows with the width, so no routing removes it | predrv resized to 36/16 um for its layout (out and outb crossing within 3 ps of each other at ss), 79.3 ps, then metal1 on each strip cut back to the part next to its drain or supply bar, 7.1 fF of wire, 81.5 ps at ss, 92.5 ps of hold at ff and 125.7 ps at tt. The cut-back adds about 2.7 ohm of local interconnect at each drain, which the capacitance-only extraction leaves out and which costs about 0.7 ps at ss in a run with the resistors added by hand |
| Moving the 60 um wire estimate (12 fF) from the mux data gates to the retime outputs, because each predriver is placed at its mux, cost 1.3 ps of setup at ss on the schematic (83.7 to 82.4 ps) | the retime drivers see the wire in place of the predrivers | kept, since the edge at the mux gate is the one the window reads and the drawn predrv gains more than that |
| The compact retime redraw (113 by 75 um, a keeper clock inverter pair beside each latch, no keeper spines) still gave no data edges at ss and tt, and margin 115.7 ps at ff (window on lane.toml with retime extracted, 2026-12-22) | with 6 to 10 fF on de and deb and about 15 fF on em and om, the 1 um stacked nmos of the masters leave em between 0.6 and 1.2 V when ck rises, the minimum keepers cannot resolve it and the slave takes a mid-level. The launch and output wire (el, os, peq, poq about 24 fF, me to pob about 25 fF) also makes the launch path 228 ps at ss against 187 ps on the schematic | keeper clock inverters of 1.5/0.75 um (0.42 um left a local kn at 1.26 V at ss) and lvt master data nmos kept on the branch, not on main. Doubling the master, slave and input inverter stacks slowed de and still failed. Launch stacks, drivers and loads 1.3 and 1.6 times larger gave 210 and 200 ps at ss, with diminishing returns, because the devices load themselves |
| The compact retime's masters left em at 0.85 V and emb at 0.45 V when ck rose at ss | 1 um nmos stacks and 0.42 um keepers cannot move about 30 fF in the half period, and keepers regenerate slowly near mid-rail | master nmos stacks 3 um, a 2 um pull-up pair on em/emb and om/omb, and on the slave 2 um nmos with a 1.5 um pair (on the branch of attempt 3) |
| Keepers of 1 and 1.5 um made capture worse | their clocks turn them off about 100 ps late, so they fight the opening master | not kept |
| os launched late | the 3/1.5 um launch buffers omd and ombd drive about 52 fF of drawn wire and stack gate | 6/3 um buffers with lvt nmos |
| With its real extraction the odd master still missed at ss | om grew from 15 to 22 fF when the rows grew, and the bench launches do 13 ps later | the masters take their clock from their own keeper clock pair, so they stay open one inverter delay after ck rises, which gained about 100 ps on os. The window then read 7.1 ps of setup at ss, 92.6 ps of margin at tt and 116.7 ps at ff with the ckr stage at 24 um (signoff sim window on retime.toml, 2026-12-23). mo is limited by its data at ss, from do through om, ombd and os on the slow pmos side, and a wider ckr stage helps me, pe and po but not mo. Not on main; the lane keeps the schematic retime |
| Magic wrote ps=1.01676k on a load device whose drain and source are both vdd, and merge_fingers.py stopped on it | the script read bare numbers only | values with a unit suffix are read (on the branch of attempt 3) |
| A launch path that grows slower with its layout cannot be re-centred with device sizes alone: ss setup falls as the path slows and ff hold falls as it speeds up, with an ss to ff ratio of about 1.9 | retime and the mux data gates were clocked from the same ckm, so only the launch delay set the window's place | retime now takes its clock from its own final stage in clkbuf (ckr, ckrb off ckm3 and ckmb3), and the mux clock pins lose retime's clock gates and wire. With predrv drawn, a 24 um stage gave setup 130.2 ps at ss and hold 65.1 ps at ff, 16 um 104.4 and 84.2 ps, 14 um 95.7 and 90.9 ps, and 8 um (schematic predrv) 47.9 ps of setup at ss (window at ss and ff on lane.toml, 2026-12-22). 14 um is kept. The shift grows faster with the width at ss than at ff, so the split gained about 20 ps at ss for the same hold at ff |

## Output stage return loss

| Failure | Cause | Fix |
|---|---|---|
| The first outstage ac bench was written on a branch and never run, because its runs stopped on a missing model build | the branch had not run `make all` first | the bench runs after `make all`, as every target that simulates does |
| The pads' differential return loss read -9.82, -10.52 and -9.41 dB at tt, ss and ff, each worst at 3.2 GHz, against -12 dB (outstage, 2026-12-22) | each pad saw about 700 fF at 3.2 GHz at tt: 200 fF of pad, about 280 fF of mux and load devices and 152 fF of tx_out's own wire on txp (54 fF to vss from the 4 um pad trunks and drain tracks, 19 fF to txn, about 68 fF to the four mux source nodes under the drain tracks) | attempt 1: tx_out redrawn with the post mux under main's channel, each mux's drains on short metal3 buses above its row that cross no source node, main into the load band directly and post through a 1.2 um metal4 trunk each side, txp and txn 2 to 2.8 um apart. txp wire 108 fF, -10.47, -11.25 and -10.00 dB. Attempt 2: zload legs at half width for the same resistance, -10.85, -11.74 and -10.30 dB, backed out because zrep's replica copies the leg geometry so that the poly heads track over corners. The row stays pending |
| About 645 fF per pad remains at tt after attempt 1, against about 520 fF that meets the row | the four 64 um data devices on each pad add about 0.56 fF per um of width and about 39 fF of strip coupling, and the zload feet about 23 fF. All the wire left on txp (108 fF) is less than ff needs | narrower data devices (48 um) would take about 36 fF off each pad, but at ss the sink nodes fall from 0.27 to 0.20 V and the swing by about 8 %, so they were not drawn |

## Sign-off cost

| Failure | Cause | Fix |
|---|---|---|
| A clean-clone run of dd3bc30 cost 379 CPU minutes on one 8-core machine, where lane ran past its 30-minute time-out at all three corners, and 199 on another (finding R16) | The duty sweep ran 20 times a sign-off (lane, model and trained at each corner, trained's five samples, dccsense at each corner and the replica fault's three reruns), and model and dccsense repeated what trained ran | trained carries the model's rows (wake, reference time-outs, error-rate estimate) and the sensor's (slope, zero, ripple, settling from its own sweep), and the model and dccsense benches are gone. The sweep runs 14 times, and 15 since idle trains the model as well |
| The sweep covered all 64 codes in 172 ns of the clocked path and held code 63 for 32 ns, while the loop reaches only the codes between 32 and about two past the sensor's zero | The table was written before the loop's reach was known | The sweep reads codes 24 to 56 in 91 ns and the model stops on a code outside them. At tt the window table lies within 0.148 ps of the whole table (at code 24, 0.06 ps at the top of the window) and avgp - avgn within 0.58 mV, and the codes found stayed 13 and 39 (tt), 23 and 41 (ss), 4 and 40 (ff), with the offset codes and the five samples (39, 40, 40, 40, 44) unchanged (signoff sim trained at each corner and with five samples, 2026-12-21). table_dcc.sh alone fell from about 200 to about 120 CPU s at tt in runs made side by side |
| The window table reads 0.06 to 0.15 ps below the whole sweep, most at its first code | The sensor's history differs by the first code read, and the difference fades with about the sensor's 48.6 ns time constant | Left. Starting four codes below the window instead of two gave 0.122 ps for 3.75 ns more sweep |
| A start-up of 3 ns gave errors of up to 0.38 ps near code 53, and a sweep starting at code 23 a code-to-code ripple of 0.03 ps | 3 ns is not a whole count of periods, and an odd first code reads every code on the other period parity, so the filter's residual changed sign | The start-up stays 5 ns (8 periods) and the sweep starts on an even code |
| The 32 ns hold at the last code measured a lag of -0.011 codes at tt | The dcc bias settles before the second period after a change | The hold is 8 ns, within 0.003 codes of the 32 ns reading |
| A table_dcc.sh run outside signoff read up to 8 ps off the signoff table at code 63 | ngspice started without signoff's .spiceinit (ngbehavior=hsa), which signoff passes through SPICE_USERINIT_DIR | Runs outside signoff point SPICE_USERINIT_DIR at a copy of that file |
| outstage cost about 165 CPU s a run, eight runs a sign-off | Each of the 16 tap codes ran with a 2 ps step | 4 ps moved each code's de-emphasis by at most 0.010 dB and the swing by at most 0.47 mV at tt, ss and ff, for 43 % less CPU, and is kept. 5 ps moved them by 0.017 dB and 2.4 mV, for 61 % less (signoff sim outstage at each corner, 2026-12-21) |
| idle cost about 700 CPU s and bitorder about 215 | Both simulate the whole slice with a 10 ps maximum step | 25 ps: idle_mw 0.6814 against 0.6807 mW and the other idle figures within 0.2 %, 17 % less CPU (runs outside signoff at tt, without its .spiceinit, so the comparison is between the two steps only). bitorder found the same UIs and the pad edges 5 to 9.5 ps later, 41 % less CPU (signoff sim bitorder at tt) |
| postcursor cost about 60 CPU s a run, six runs a sign-off with its fault | A 2 ps step | 4 ps gave 1.009 and 0.996 UI at tt, 1.006 and 0.999 at ss (both as with 2 ps) and 1.011 and 0.998 at ff (1.010 and 0.998 with 2 ps), in about 30 CPU s a run (signoff sim postcursor at each corner, 2026-12-21) |
| A maximum step of 20 ps in the lane saved only 5 % of its CPU | The clock and data edges set the time step, as in the pulse runs | The lane keeps 10 ps (eye height 157.74 against 157.63 mVppd at tt, runs outside signoff) |
| The CPU time of one deck moved by up to 1.85 times from run to run (the same pulse run took 67 and 124 CPU s) | Load from other work on the host | Costs are compared on runs made side by side, and simulated time is quoted beside CPU time |
| The window of codes 24 to 56 swept eight codes that no loop reached: the codes found lie between 37 and 44 at every corner and sample, and the comparator offset moved none of them | The window was set from the older reach of 34 to 44 with two codes of offset each way | The sweep reads codes 28 to 52, four codes below the start and eight above the highest zero, in 71 ns of the clocked path instead of 91 ns. At tt the new table lies within 0.044 ps and 0.21 mV of the old at every code it holds (0.166 ps in the worst sample), and the codes found, the offset codes, zout, ui_skew, wake and the error-rate estimate stayed the same at tt, ss and ff and in the five samples (signoff sim trained at each corner and with five samples, against the clean-clone CI run of 8f1131b, 2026-12-21) |
| The CI run on all 8 cores cost about half again the CPU of the same benches run with fewer beside each other: one duty sweep deck cost 71 CPU s alone, 79 s with four copies side by side and 114 s with eight | The 8 cores share the host's caches and memory bandwidth, and ngspice with the kit's models leans on both | .ci/run and make signoff give signoff half the cores, at least two (see the README, cost of the sign-off, for the run) |
| The device bypass of ngspice (.options bypass=1) was tried for the CPU target: it cut the lane deck at tt from 450 to 356 CPU s and the pulse deck from 127 to 87 s, run side by side outside signoff | With bypass a device keeps its last evaluation while its terminal voltages move less than the tolerances, and in the serializer and divider that moved the far-end record by 4 UI and cut the eye from 157.5 to 154.9 mVppd and its width from 0.843 to 0.804 UI against the same deck without it | Not kept. The decks keep ngspice's default of full evaluation |
| The dccsweep bench read every code at a 4 ps step for 366 CPU s at tt | 64 codes of six periods in place with the extracted tx_out | Steps of 8, 6 and 5 ps moved a high time by up to 0.8, 0.42 and 0.24 ps and a step between codes by 0.25, 0.14 and 0.087 ps (224, 295 and 366 CPU s), so the bench keeps 4 ps (dccsweep at tt, 2026-12-22) |
| The clkdiv bench cost 167 CPU s at ff against 70 at tt | Its operating point of 16 copies needs gmin stepping at ff | Started without an operating point (uic) the ff run passed 341 CPU s and 4.2 GB before it was stopped, so the operating point stays (2026-12-22) |
| The clean-clone CI run of 4692988 cost 138.7 CPU minutes against 116.9 for the landed 03bac9d on the same machine | The dccsweep bench (1334 CPU s at tt, ss and ff with the slow and cold sweep) and the clkdiv bench (295 CPU s) are new; the other benches cost 5.4 CPU minutes less | Not mended, 18.6 % against the 10 % allowed (pending ci_cpu). Five periods a code in the sweep instead of six is the next step |
| The first dccsweep read the dcc bias node bl as a clock at ff, a 178.82 ps pulse at code 0 | bl rides near mid-rail with 80 mV of ripple | A net counts as toggling only if it swings over half the supply (5th to 95th percentile) |

## Sign-off runs

Each figure in the README names the clean-clone CI run of 81ae388 (2026-12-21). The run of 2884c6c before it gave the same figures in every row, and every figure of the slice is the same as in the run of dde2f41 before the flow bench was added. The runs below were made from clean clones on 8-core machines, with signoff on 4 of the 8 cores unless stated.

| Run | CPU minutes | Wall time | Yardstick (CPU s) | Notes |
|---|---|---|---|---|
| dd3bc30 | 379 and 199 | | about 270 on the machine of the 199 | on two machines, with lane past its time-out at all three corners on the first (finding R16) |
| ffebd87 | 170.4 | 34 minutes | | signoff on all 8 cores, without the flow bench |
| dde2f41 | 116.4 | 36 minutes 32 seconds | 223.7 | without the flow bench |
| 2884c6c | 169.0 | 47 minutes 41 seconds | 259.2 | lane 3172 CPU s |
| 81ae388 | 136.0 | 40 minutes 14 seconds | 250.1 | lane 2171 CPU s for the same decks as in 2884c6c |
| 50aec7a | 148.1 | 41 minutes 46 seconds | 311.2 | differs from 81ae388 in the model tests and documents only, with the same figures |
| a707eee | 121.0 | 34 minutes 51 seconds | | tracking in DATA; SIGNOFF FAIL on setup_slack (-0.051 ns), mended in 947c702 |
| 9e80268 | 124.5 | 32 minutes 33 seconds | 157.5 (trained of 82ab2d7) | SIGNOFF OPEN (return_loss not built), 4 of 4 faults caught |
| 82ab2d7 | 84.5 | 24 minutes 10 seconds | 157.5 (trained of 82ab2d7) | the landed main before tracking, run again on the machine of 9e80268 as the reference for the cost of tracking |
| 9aa2601 | 115.4 | 28 minutes 55 seconds | 157.5 (trained of 82ab2d7) | the figures of 9e80268; the README and datasheet quote this run |
| 03bac9d | 116.9 | 29 minutes 26 seconds | 258.0 (trained of 03bac9d) | the landed main before the corrector's redesign, run from a clean clone on 2026-12-22 as the reference for its cost; the yardstick now holds the drift runs |
| 4692988 | 138.7 | 36 minutes 52 seconds | 258.0 (trained of 03bac9d) | the corrector with one starved stage per edge, the divider's reset and the dccsweep and clkdiv benches; SIGNOFF OPEN (dcc_step at ss and return_loss), 4 of 4 faults caught; the README and datasheet quote this run |

The yardstick is the landed trained bench of dd3bc30, run alone at tt from a clean clone right after a CI run (`signoff sim signoff/lane.toml trained --corner tt --samples 0`). dd3bc30 itself was not run through CI on the machine of the later runs. Scaled by the yardstick of 250.1 s from its 199 CPU minutes on a machine where the same bench read about 270 s, half of dd3bc30 is about 93 CPU minutes there, which no run has reached (pending ci_cpu). The budget of 150 CPU minutes, the flow included, is met by the run of 81ae388 but not by the run of 2884c6c an hour earlier on the same machine.

In the run of 81ae388 the lane's 2171 CPU s are the largest share. The duty sweep runs 15 times a sign-off (idle trains the model too) over 71 ns of the clocked path, against 20 times over 172 ns before the changes of finding R16.
