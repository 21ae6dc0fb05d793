Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. Each finding below is a failing case, and the plan was changed for
every one of them. A second reading of the plan raised the cases D1 to D3, a review of the first
lane as built raised R11 to R15, the runs of the trained lane raised T1 to T4, and a review of the
trained slice with tx_out drawn raised R16 to R23. A review of the signed-off slice, which ran short
block decks of its own, raised R24 to R26. A reading of the specification against the datasheet
added R27, and a lane run outside CI added R28. The last column names the run or test that covers
the finding, or says plainly that it is in work or not built yet. A row of the specification that is
not yet met stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The odd post stream was latched on the launching phase, so po followed me into its own
       slot and the post tap subtracted d[n+1] in every odd UI while swing and de-emphasis still
       looked right.
     - serious
     - me and mo launch on opposite phases. pe is mo held by a latch on ckb, po is me held by a
       latch on ck.
     - ``postcursor`` bench (retime and tx_out at tap 15, a single one in an even and then an odd
       UI). The block runs take the pulse response of each tap code with the one in an even and
       then in an odd UI, and the model superposes them by UI parity.
   * - R2
     - 32 dcc codes of at most 2 ps reach about 31 ps, exactly the 31.25 ps that the 45 % clock
       needs, so the loop pins at the top code.
     - serious
     - dcc[5:0] with at least 45 ps each way of mid-scale in steps of at most 2 ps.
     - The window bench holds the reach at the mux clock pins at every corner (rows
       ``dcc_reach_*``), and ``trained`` prints the code the loop finds (28, 33 and 30 at tt, ss and
       ff in the CI run of 4692988). The dccsweep bench holds the steps at the mux pins over every
       code (row ``dcc_step``), met at tt and ff and 2.07 ps at ss (pending ``dcc_step``).
   * - R3
     - A loop pinned at an end code counted as converged, so the reference time-out never fired.
     - serious
     - A decision that asks to move past an end counts as a move.
     - ``logic`` cases rext_240, rext_560 and dcc_pinned, and the fault pinned_loop_converges,
       which the logic bench catches.
   * - R4
     - At ss and 110 C the trim reaches a reference 40 % high and calibrates to about 70 ohm
       without a flag.
     - serious
     - ZCAL checks rext against 40 x iref between vdd/3 and 5 vdd/9 before the trim loop runs.
     - Row reference_timeout_corners (``trained`` with rext at 240 and 560 ohm at every corner) and
       the ``zrep`` rows on the range-check margins.
   * - R5
     - Training from reset costs about 6,000 bits, over 100 CPU minutes a lane.
     - serious
     - The lane starts from the operating point of DATA with trained codes and compares bits
       from the fourth wclk on.
     - ``lane`` prints sim_bits and cpu_seconds, and the row lane_sim_bits holds it. ``logic``
       case bypass.
   * - R6
     - A 20 ns idle window still holds the line's common-mode recharge and reads about 10 mW.
     - serious
     - 80 ns of idle, averaged over the last 30 ns.
     - ``idle`` prints idle_mw and idle_early_mw, 10 ns apart, and the row idle_windows holds
       them within 5 %.
   * - R7
     - At ff the mid-scale trim gives a 38.5 ohm load and 10 mA gives 435 mVppd.
     - serious
     - Tail 12.5 mA (at least 11.5 mA), and outstage works at the trim code nearest 50 ohm at its
       corner.
     - ``outstage`` prints swing_mvppd beside tail_ma, zload_ohm and trim_code at every corner.
   * - R8
     - A replica fed by one bias current balances at vdd/I minus rext, so zout moves 5 % with
       vdd.
     - serious
     - zrep is a ratiometric bridge compared with vdd/2.
     - ``zrep`` rows zrep_balance_1v71 and zrep_balance_1v89 (balance code at 1.71 and 1.89 V).
   * - R9
     - A 20 mV comparator dead zone on a 2.2 mV per 1 % replica lets zout stop anywhere from 41
       to 59 ohm.
     - serious
     - 4.5 mV per 1 % bridge, and each loop settles at the mean of its straight and swapped trip
       codes.
     - ``trained`` runs the loops with the offset forced to +20 and -20 mV and measures zout at the
       codes found (rows zout_offset_low and zout_offset_high), and zout_mismatch.
   * - R10
     - About 200 clocked flip-flops, both clkrx phases and clkdiv make idle about 2.5 mW.
     - serious
     - A kit clock gate stops all but about 50 flip-flops, and the ckb half of clkrx and the dcc
       park.
     - ``idle`` idle_mw at tt, and the flow bench's idle_power_mw from the routed logic's own
       activity in idle (README, Logic and Idle).
   * - D1
     - The duty loop decides every 40 ns while dccsense settles in 400 ns, so the code hunts
       (-1, 0, 1, 2, 1, 0), never holds within two codes for eight decisions and times out,
       leaving about 62 ps of UI difference.
     - serious
     - The DCC state decides only 400 ns or more after each code change, with a time-out of
       4096 wclk, and the model drives its duty decisions from simulated avgp and avgn with
       their settling.
     - The DCC loop decides 40 wclk or more after each change, time-out 4096 wclk. The model
       settles avgp - avgn with the sensor's own time constant from its block run, and the logic
       bench case training passes at tt.
   * - D2
     - At ff and -40 C, 50 ohm needs a trim of 1.205 of nominal, and a 20 mV comparator offset
       pushes one trip code to 1.257, past the 1.25 of code 0, so ZCAL times out and trim falls
       back to 39 ohm.
     - serious
     - zload spans 0.75 to 1.33 of nominal. The model runs ZCAL at every corner with offsets of
       plus and minus 20 mV.
     - The zload sweep in ``outstage`` prints the trim code found at every corner, and ``trained``
       runs ZCAL with offsets of plus and minus 20 mV at every corner.
   * - D3
     - A parked TSPC stage floats its dynamic nodes for milliseconds, leakage takes them to
       mid-rail and the gates they drive conduct, while the lane measures idle only 50 to 80 ns
       after park.
     - serious
     - mux2_tspc has a park input that holds every dynamic node at a rail, retime uses static
       latches, and idle power is also taken from an operating point solved in the parked
       state.
     - ``idle`` prints idle_op_mw, held by the row idle_parked.
   * - R11
     - The lane cost 2.0 to 2.4 CPU s a bit, so one corner filled the whole CI time before the
       model's block runs joined its serial chain.
     - serious
     - idle has its own bench, the prerun runs beside the block runs, and kit flops no longer
       stand in for the gearbox register.
     - ``lane`` prints sim_bits (346 at tt) and cpu_seconds, held by the row lane_sim_bits.
   * - R12
     - Speeding the retime launch trades ss setup for ff hold, so 80 ps of both cannot be had.
     - serious
     - Widen the window before centring it: clkbuf sized for its real load (output 64/32 um),
       predrv sized for the drawn mux gates, lvt launch devices with a cross-coupled pull-up and
       skew pairs on the retime outputs. Removing the inverting stage between the launching latch
       and the mux was tried and dropped, because the latch cannot drive predrv (ff hold fell to
       44 ps). The window is 246 to 275 ps wide over the corners and codes.
     - ``window`` bench (``benches/window.sh``): setup and hold at the mux data gates at the
       trained dcc code, found by the bench from the sensor's zero, and at that code moved by the
       comparator's 20 mV each way; rows ``window_setup`` and ``window_hold`` at every corner.
       Hold is met at every corner. Setup at ss reads 75.7 ps at the code moved down by the
       offset and 80.3 ps at the trained code in the CI run of 8fd2539. Finding R21 reopened it
       as a centring problem, and both rows are now met.
   * - R13
     - The pad sent each bit pair swapped, which only the lane's bit table undid.
     - serious
     - atrem_tx crosses de and do between ser16 and retime, so data16 bit 0 leaves first.
     - ``bitorder`` finds a lone one on bit 0 in UI 0 and on bit 1 in UI 1 (rows bit_order_first
       and bit_order_second), and the lane carries the logic's data16 in natural order.
   * - R14
     - The range-check window was stated wrongly, and its low threshold at 1.71 V lies below the
       comparator's range.
     - minor
     - The window is stated per supply, and the strongarm works down to 0.5 V of common mode.
     - ``comparator`` decides 1 mV at common modes of 0.5, 0.525, 0.85 and 1.2 V at every corner
       (row comparator_decide).
   * - R15
     - The dcc codes and reach came from a sweep with an ideal bias and a light load.
     - minor
     - Block runs use the bias block and each block's real next stage.
     - The dcc table comes from the clock path with the bias block, retime and tx_out as its load
       (``benches/table_dcc.sh``). The window bench prints the reach at the mux clock pins, with
       rows ``dcc_reach_ckm_up``, ``_ckm_down``, ``_ckmb_up`` and ``_ckmb_down`` of at least 45 ps
       at every corner, and the dccsweep bench runs the whole code range in place. The steps at the
       mux pins reach 2.07 ps at ss against 2 ps (pending ``dcc_step``).
   * - T1
     - The duty sensor's balance point was not the point of equal UIs. ck drives clkdiv and its
       wire and ckb does not, so ckmb led ckm by about 30 ps, the overlaps of the two phases were
       14 and 76 ps, and at avgp = avgn the UIs at the mux clock pins still differed by 10.1 ps
       (tt), 13.2 ps (ss) and 7.9 ps (ff). At ss the balance point lay past the top dcc code.
     - serious
     - A matching gate load on ckb in dcc, and 16 starving units always on, so equal UIs sit at
       codes 37, 56 and 36 (tt, ss, ff).
     - ``trained`` prints zero_ui_diff_ps and zero_code from its duty sweep, and ui_skew_ps at the
       dcc code found (rows ui_skew and ui_skew_mismatch).
   * - T2
     - A po latch on the launching phase (the slip of R1) moves the post cursor only from 0.973 to
       0.940 UI at tt, because me now changes late in the ck-low half, so postcursor alone would
       not catch it.
     - minor
     - The timing margin of that latch belongs to the window bench. The planted postcursor fault is
       the post mux with pe and po exchanged.
     - Run of postcursor on a patched copy at tt (not committed). The window bench, built since,
       holds that timing in the rows window_setup and window_hold.
   * - T3
     - Under mismatch the trained UI difference at the pad read 5.7 to 106 ps over five samples at
       tt while each sample's own dcc table read 10.4 to 13.2 ps at the code found. The kit draws
       each device's mismatch in the order ngspice expands a deck, so the table deck and the pad
       deck of one sample were two circuits; and the m=88 starving sources of dcc carried no
       mult=, so 88 units shared one unit-size draw that skews ckm against ckmb where the RC sensor
       does not see it.
     - serious
     - The table deck and the pad deck place one shared subcircuit first (``benches/clocked_tx.sp``:
       the clock path, retime, predrivers, tx_out, tapdac and bias), and the divider load and
       dccsense after it. Every m=N in dcc carries mult=N; the
       layout must draw those units as separate devices.
     - ``trained`` with five mismatch samples at tt (row ui_skew_mismatch): 3.04 to 4.27 ps, no
       time-out, in the clean-clone CI runs of commits 7247e75 and 071cffd (2026-12-20).
   * - R16
     - The sign-off run no longer fit the machines it runs on. A clean-clone run of dd3bc30 took
       379 CPU minutes on one 8-core machine, where lane ran past its 30-minute time-out at all
       three corners, against 199 on another. The duty sweep ran 20 times a sign-off, and the
       model and dccsense benches repeated what trained already ran.
     - serious
     - trained measures the blocks, runs the model from reset with rext at 400, 240 and 560 ohm
       and the comparator offset at plus and minus 20 mV, prints the model's figures and the
       sensor's, and checks its codes on the transistors. The model and dccsense benches are
       gone. The sweep covers codes 28 to 52 with an 8 ns lag hold (71 ns of the clocked path
       against 172 ns), and the model stops on any code outside it. outstage takes 4 ps steps,
       idle and bitorder 25 ps, each shown against the finer step. Every bench has a time-out of
       at least three times its wall time, and signoff runs on half the cores, because eight
       decks side by side cost half again the CPU of four.
     - ``.ci/run`` prints the CPU sum of the whole run. The clean-clone run of dde2f41 cost 116.4
       CPU minutes in 36 minutes 32 seconds with signoff on 4 of 8 cores, with every row met
       before still met, every fault caught and no bench past its time-out, and the run of
       81ae388, with the flow bench, 136.0 CPU minutes in 40 minutes 14 seconds. The landed
       trained bench at tt read 223.7 and 250.1 CPU s alone on the same machine right after
       them, so half of dd3bc30 is about 82 and 93 CPU minutes, which is not reached, and
       ``ci_cpu`` stands in ``signoff/pending``. The lane alone costs about 1900 to 3200 CPU s
       from run to run.
   * - R17
     - The idle bench runs at trim 16 and dcc 32, not at the codes the logic found.
     - minor
     - idle starts from the codes the model finds at its corner.
     - ``idle`` writes the block tables, trains the model and runs on the codes found, which it
       prints (13, 13 and 39 at tt in the CI run of 0bbdb1f, idle 0.719 mW).
   * - R18
     - ck100 and ck200 drive no load in any deck, and the gearbox launch is a fixed 300 ps after
       the clk200 edge at every corner.
     - minor
     - The decks load both clocks with the logic's clock pins, and data16 follows clk200 by the
       kit flop's clock-to-q at the corner.
     - ``benches/clock_pins.py`` counts the clock pins on the synthesised netlist (50 on wclk,
       91.7 fF, and the clock gate's 4.2 fF on clk200), and lane, idle and bitorder load both
       nets with them. The prerun replays its clk200 edge into sky130_fd_sc_hd__dfxtp_1 and
       prints clock_to_q_rise_ps, clock_to_q_fall_ps and clk200_edge_ps (207, 186 and 95 ps at
       tt), which place the data16 and park edges. The flow is built, but the decks do not yet
       take the routed clock tree's roots from it (pending ``clock_tree_roots``).
   * - R19
     - window setup at ss read 75.7 ps in the README and the pending list and 76.1 ps here, and
       the lane script still described the removed table store.
     - minor
     - Each figure names one run.
     - The README, this table and ``signoff/pending`` quote the clean-clone CI run named in the
       README. The comment is gone.
   * - R20
     - The duty table's sweep ran at a fixed trim code per corner, 5 at ff where the loop finds 4.
     - minor
     - The trim code comes from the same run's zload table.
     - ``benches/table_dcc.sh`` reads ``zload.txt`` of its run, which trained and lane write first,
       and prints table_dcc_trim (13, 22 and 4 at tt, ss and ff in the CI run of 8fd2539). The
       codes found did not move.
   * - R21
     - window_setup is a centring problem. Setup and hold are both taken from the ckm and ckmb
       crossings at the mux pins and retime launches on the same ckm, so the window moves with the
       launch path alone, about 1.75 times slower at ss than at ff. A launch path shorter by
       2.5 ps at ff gives about 80 ps of setup at ss and 88 ps of hold at ff.
     - serious
     - Shorten the launch path without more load on ckm, or take retime's clock a few ps ahead of
       the mux clock pins, one change at a time.
     - lvt pull-downs in predrv and in retime's eight output drivers, with no size and no load
       on ckm changed. ``window`` in the CI run of 4b09f6f: setup and hold 142.9 and 123.2, 85.4 and 163.3, 184.0 and 85.3 ps at tt, ss
       and ff. Both rows are met and off the pending list. Each step is recorded in
       ``doc/design_notes.md``. Slow and cold, ckmb lost its pulse at dcc code 0 because b2's
       ramp crawled through bo1's trip. bo1's pull-up is now lvt, b1 carries 8 fixed units in
       place of 16 and the ckb load is doubled, so every code passes both phases at every corner
       and crossing with the 45 % clock (dcc sweep at each, 2026-12-21), and the window bench
       runs slow and cold (``make crossed``). ``make duty`` then ran trained at tt with clk_p high
       from 40 to 60 %. Away from 45 % the sweep lost a phase at some corner, so the input duty
       range stands as ``clock_duty_range`` in ``signoff/pending``. With the corrector of finding
       R25, setup and hold read 133.9 and 124.5, 82.6 and 163.8, 177.5 and 91.6 ps at tt, ss and
       ff in the CI run of 4692988.
   * - R22
     - The strongarm's PMOS input pair runs out of headroom near 1.0 V of common mode at ss,
       1.71 V and -40 C, so it does not decide at 1.2 V.
     - serious
     - A complementary front end covers 0.5 to 1.2 V at every crossing, with the straight and
       swapped reads still cancelling the offset.
     - An NMOS lvt pair beside the PMOS pair drives PMOS injectors into the pair's drains.
       ``comparator`` in the CI run of 0bbdb1f decides 1 mV within 1.21, 1.67 and 0.85 ns at tt, ss and ff
       and 1.99 ns slow and cold, trip means within 0.2 mV, and strongarm_offset reads 13.3 mV
       at 3 sigma. comparator_decide_cold is off the pending list.
   * - R23
     - ``make lane`` in a fresh clone stopped, because tx_out's extraction did not exist yet.
     - minor
     - Every make target that simulates builds the layout first.
     - ``make lane`` from a fresh clone drew and extracted tx_out and then ran the lane at tt
       (2026-12-21, eye height 162.25 mVppd, no error, as in the CI run).
   * - R24
     - The loops run only after reset or a restart, and DATA and IDLE hold trim and dcc while the
       die heats. At a held dcc code the UI difference at the pad moves by about 7 ps between 27 and
       110 C. At tt, code 39 trained at 27 C reads -5.2 ps at 27 C and -12.4 ps at 110 C, and at ff,
       code 40 trained at -40 C reads -8.1 ps at 110 C. At a held trim code zload moves by 6.4 to
       6.8 % from -40 to 110 C (50.9 to 54.3 ohm at ff on trim 4). A port trained cold and running
       hot fails ui_skew, and only a restart, which takes the link down for 12 to 14.5 us, mends it.
     - serious
     - Both loops keep tracking in DATA. Each takes straight and swapped decisions as in training,
       moves one code only after several agreeing pairs, and never moves while waking. One dcc step
       is about 3 ps of UI difference and one trim step about 1.9 % of zload, so a step is hitless.
     - Done. The tracker (atrem_track with two atrem_step counters) reads the duty sensor every 64
       wclk and the bridge every 512 wclk in DATA, and steps a code after 16 agreeing pairs. In the
       CI run of 4692988, trained at tt, ss and ff held ui_skew_drift at 5.61, 0.95 and 5.22 ps and
       zout_drift at 49.03, 50.04 and 49.07 ohm, against 5.54, 13.71 and 15.50 ps and 51.70, 46.88
       and 53.28 ohm at the codes held. The logic bench's cases drift_track, drift_noise,
       drift_wake, drift_held, drift_override and drift_restart pass, and the fault tracking_off is
       caught by the logic bench. ``make step`` showed one-code steps hitless in the lane at tt, ss
       and ff, but the dcc carry from 31 to 32 not clean at tt, with the corrector before its
       redesign (2026-12-21, pending dcc_carry_step). The present corrector settles at codes 28 to
       33, and at ss tracking crosses that carry.
   * - R25
     - On the kit's second model set (the binned ngspice models) at ss, 1.71 V and -40 C with the
       45 % clock, ckbo's low pulse is about 110 ps and clkbuf swallows it. ckmb never falls at
       codes 32 and 44, and at code 63 neither phase toggles. The sign-off models keep both phases
       there, but ``dcc_step`` (7.38 ps slow and cold) and ``clock_duty_range`` (ckmb lost at codes
       0 to 4 with 42.5 %) on the pending list show the same narrow pulses, and no loop recovers a
       lost phase.
     - serious
     - A corrector whose pulses cannot collapse, by a floor on the starving current, fewer starved
       stages in series, or each edge of ckm from its own delay path joined by a set-reset stage.
       The slice is then specified over a wider input duty.
     - Partly done. cko now rises on ck's rise delayed by one starved node and falls on ckb's rise
       delayed by another, ckbo the other way, and pass gates on a fixed copy of ck join the two
       paths while both inputs rest at the same level, so the join holds no state. The design notes
       (corrector with one starved stage per edge) record this and two other attempts. The dccsweep
       bench runs every code in place at each corner and slow and cold inside the ss run. In the CI
       run of 4692988 narrowest_pulse reads 189.67 ps slow and cold at code 0 (at least 150 ps,
       met), and no code lost a phase. dcc_step is met at tt and ff (1.96 and 1.61 ps) and reads
       2.07 ps at ss, where clkbuf stretches the step of ckmb's shortest low pulse by about 1.17, so
       ``dcc_step`` stays pending. The input duty range is met in part and ``clock_duty_range``
       stays pending. The clock path passes a change of input duty with a gain of about 1.18, so 40
       to 55 % asks for about 220 ps of correction, which 55 codes at exactly 2 ps would give with
       no margin. ``make duty`` (2026-12-22, ``doc/duty_range.md``) met 40, 45 and 50 % at tt, ss,
       ff, slow and cold and fast and hot, and the slice is specified for 40 to 50 %; with 55 % no
       code gives equal high times. The sweep
       slow and cold on the kit's binned models runs as ``make dcc-sweep-binned``
       (``doc/binned_models.md``). There every code keeps both phases with clk_p high 40, 45 and
       50 % (narrowest pulse 121.33, 190.99 and 166.24 ps), and ckm is lost from code 48 up with
       55 % (2026-12-22). When predrv was drawn its output wire cost about 10 ps of setup at ss,
       so retime now takes its clock from its own final stage in clkbuf (ckr and ckrb), and that
       stage's width sets the launch against the mux clock pins. With the drawn predrv and a 14 um
       stage, ``window`` gives 138.4 and 116.6, 95.5 and 151.4, 172.2 and 91.0 ps at tt, ss and
       ff (single runs, 2026-12-22).
   * - R26
     - zout is held at DC only. The pads' 200 fF and tx_out's extracted 152 fF per side lower the
       match at Nyquist and above, where reflections between the slice and the retimer add to the
       far-end ISI, and no figure bounds them. An estimate gives -21 dB at 1.6 GHz and -15 dB at
       3.2 GHz.
     - minor
     - An ac bench of the pads and the extracted tx_out at the trim code nearest 50 ohm.
     - Open. ``outstage`` runs an ac deck of the pads and the extracted tx_out holding a steady
       one and prints sdd11_db (row return_loss, at most -12 dB from 50 MHz to 3.2 GHz at every
       corner). The first run read -9.82, -10.52 and -9.41 dB at tt, ss and ff, worst at 3.2 GHz,
       because each pad saw about 700 fF there, not the wire alone of the estimate. tx_out was
       redrawn for less wire on txp and txn (152 to 108 fF), which gave -10.47, -11.25 and
       -10.00 dB (``make return-loss``, 2026-12-22, ``doc/return_loss.png``). The row stays in
       ``signoff/pending`` with both attempts, because the four data devices and the zload feet
       on each pad hold more than the margin left.
   * - R27
     - The specification asks for full rate and idle per corner, but the datasheet gives idle at the
       typical corner only, and its ss and ff columns read "not simulated".
     - minor
     - The idle bench solves its parked operating point at every corner, and the 80 ns idle run
       stays at tt alone.
     - Done. In the CI run of 4692988 the idle bench's parked run read 0.69, 0.64 and 0.75 mW at tt,
       ss and ff (project row idle_parked_corners), and ``make crossed`` read 0.727 mW fast and
       hot (2026-12-22). The datasheet's idle rows
       have a figure at every corner.
   * - R28
     - clkdiv is a ripple chain of TSPC dividers with no reset, so its start state, and with it the
       phase of clk200 and wclk against ck, follows the operating point of the whole deck. The
       lane's prerun runs at fixed codes (tap 0, trim 16, dcc 32) and the lane at the model's codes,
       so the two can start the divider differently. At ff with another tap code on another channel,
       clk200 first rose 2.5 ns later in the lane than in the prerun, and the bench stopped after
       the whole run when its phase check caught it. Any change of codes, channel or circuit can do
       the same to a CI run, and in silicon a port of several lanes needs their word clocks aligned
       as well.
     - serious
     - clkdiv gets a reset that holds every stage in a known state until the slice leaves reset and
       releases it on a known edge of ck, so the start is defined in silicon and in every deck.
     - Done. clkdiv holds every stage while div_reset is high and releases them after the second
       rising ck edge that sees it low, from two minimum TSPC flops on ck. atrem_logic drives
       div_reset from rst_n, and every slice deck releases it at 1.5 ns. The clkdiv bench at tt, ss
       and ff gives the same first clk200 and wclk edges from all 16 start states (row clkdiv_start,
       0 ps of spread in the CI run of 4692988), and every lane, idle and bitorder run checks that
       clk200 first rises within 20 ps of its prerun. ``make phase`` runs the lane at tap 8 on the
       bench channel 30 % shorter. It passed its phase check with no bit error in 192 at tt, ss and
       ff (2026-12-22, on the present corrector after the CI run), with clk200 first rising 0.13,
       0.01 and 0.35 ps apart in the prerun and the lane.
   * - T4
     - Duty decks loaded ck with a bare divider, 8 ps off the slice. A resistor on avgp masked it,
       so the loop settled 10 to 17 ps from equal pad UIs.
     - serious
     - Resistor removed, whole clkdiv in the duty decks.
     - dccsettle, ui_skew_settled rows.
