* first stage of clkdiv
* ck keeps running under reset, so clear holds x low: pre is never discharged and every ck high pulls
* state low. clear overcomes the series pull-up of x while ck is low, which costs current only in reset.
.subckt div2_first ck clear q qb vdd vss
xcore ck x state eval_mid q qb vdd vss div2_core
xn_clear x clear vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ x stays below 0.25 V against the pull-up at tt
.ends div2_first

* later stages of clkdiv
* under reset their clock input rests low, where state floats and eval_mid creeps up from wherever the
* last evaluation left it. clearb ties eval_mid to vdd, or the first edge after release moves by a few ps
* with the state the divider had before the reset.
.subckt div2_ripple ck clear clearb q qb vdd vss
xcore ck x state eval_mid q qb vdd vss div2_core
xn_clear state clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xp_preset eval_mid clearb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
.ends div2_ripple

* tspc flop, q follows d on the rising edge of ck and is held low while run is low
.subckt tspc_flop ck d run q vdd vss
xp_in in_mid d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_in_ck x ck in_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on ck
xn_in x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_pre pre ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on ck
xn_eval pre x eval_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xn_eval_ck eval_mid ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on ck
xp_out state pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xn_out_ck state ck out_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on ck
xn_out out_mid pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_q q state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos, drives the next flop and the clear gate
xn_q q state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_hold state run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
.ends tspc_flop

* reset release for clkdiv
* reset asserts clear and empties both flops at once, and clear falls after the second rising edge of ck
* that sees reset low, however short the reset was. Both flops rest with d high once released, where a
* tspc stage neither precharges nor glitches.
.subckt div2_release ck reset clear clearb vdd vss
xp_run run reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, inverts the reset
xn_run run reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, inverts the reset

* two flops on ck, all minimum on the clock
xsync1 ck run run run1 vdd vss tspc_flop
xsync2 ck run1 run run2 vdd vss tspc_flop

* clear = not (run and run2)
xp_clear_run clear run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, 2x nmos for clear's wire and gates
xp_clear_sync clear run2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xp_clear_run
xn_clear_run clear run clear_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, same drive as the pull-ups
xn_clear_sync clear_mid run2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xn_clear_run

xp_clearb clearb clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos for clearb's wire and gates
xn_clearb clearb clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
.ends div2_release

.subckt clkdiv ck reset ck800 ck400 ck200 ck100 ck800b ck400b ck200b ck100b vdd vss

* reset, released on ck
xrelease ck reset clear clearb vdd vss div2_release
cw_clear clear vss 4f  $ wire, 20 um along the four stages
cw_clearb clearb vss 3f  $ wire, 15 um along the last three

* ripple chain, each stage toggles on the rising edge of its input
* clear holds every q low, so the first rising edge of ck after its release raises all four
xdiv800 ck clear ck800 ck800b vdd vss div2_first
xdiv400 ck800 clear clearb ck400 ck400b vdd vss div2_ripple
xdiv200 ck400 clear clearb ck200 ck200b vdd vss div2_ripple
xdiv100 ck200 clear clearb ck100 ck100b vdd vss div2_ripple

.ends clkdiv
