.subckt mux2_tspc a b ck park y vdd vss

* local clock, held low by park
xp_parkb parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xn_parkb parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xp_gate_ck ckib ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one gate load on the divider net
xp_gate_park ckib parkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xn_gate_park ckib parkb gate_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series match xp_gate_ck
xn_gate_ck gate_mid ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series match xp_gate_ck
xp_cki cki ckib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 15 fF of clock gates in the cell
xn_cki cki ckib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 15 fF of clock gates in the cell

* a flop, rising edge, na is the inverse of a
xp_flopa_in flopa_in_mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series pull the input node up within the low phase at ss
xp_flopa_in_ck flopa_x cki flopa_in_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the data device
xn_flopa_in flopa_x a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ single pull-down
xp_flopa_pre flopa_pre cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ precharge, light load
xn_flopa_eval flopa_pre flopa_x flopa_eval_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast discharge keeps the output glitch small
xn_flopa_eval_ck flopa_eval_mid cki vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the eval device
xp_flopa_out na flopa_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the next gate within the low phase
xn_flopa_out_ck na cki flopa_out_mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ narrower than the eval stack to limit the glitch
xn_flopa_out flopa_out_mid flopa_pre vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ matches the clocked device
xn_flopa_park na park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the dynamic output low in park, minimum

* b flop, rising edge, nb is the inverse of b
xp_flopb_in flopb_in_mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series pull the input node up within the low phase at ss
xp_flopb_in_ck flopb_x cki flopb_in_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the data device
xn_flopb_in flopb_x b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ single pull-down
xp_flopb_pre flopb_pre cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ precharge, light load
xn_flopb_eval flopb_pre flopb_x flopb_eval_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast discharge keeps the output glitch small
xn_flopb_eval_ck flopb_eval_mid cki vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the eval device
xp_flopb_out nb flopb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the next gate within the low phase
xn_flopb_out_ck nb cki flopb_out_mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ narrower than the eval stack to limit the glitch
xn_flopb_out flopb_out_mid flopb_pre vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ matches the clocked device
xn_flopb_park nb park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the dynamic output low in park, minimum

* b latch, transparent while cki is low, holds nb over the b half
xp_latch_in latch_in_mid nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series settle within the low phase
xp_latch_in_ck latch_x cki latch_in_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches the data device
xn_latch_in latch_x nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ single pull-down, minimum
xp_latch_out latch_out_mid latch_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series drive the select gate
xp_latch_out_ck nb_held cki latch_out_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the data device
xn_latch_out nb_held latch_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ single pull-down

* select, a from na while cki is low and b from nb_held while cki is high
* na and nb_held float while they are selected, so each goes through a clocked inverter and never sees sel
xp_sel_a sel_a_mid na vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series set sel within 30 ps
xp_sel_a_ck sel cki sel_a_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the data device
xn_sel_a_ck sel ckib sel_a_low vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half the pull-up width
xn_sel_a sel_a_low na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half the pull-up width
xp_sel_b sel_b_mid nb_held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the a side
xp_sel_b_ck sel ckib sel_b_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the a side
xn_sel_b_ck sel cki sel_b_low vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same as the a side
xn_sel_b sel_b_low nb_held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same as the a side

* output
xp_drive drive sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out of four into the output stage
xn_drive drive sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fan-out of four into the output stage
xp_y y drive vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 40 fF at de and do, 20-80 edges near 60 ps at tt
xn_y y drive vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 40 fF at de and do, 20-80 edges near 60 ps at tt

.ends mux2_tspc
