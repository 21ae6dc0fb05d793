.subckt div2_core ck x state eval_mid q qb vdd vss

* input stage, follows the feedback while ck is low
xp_in in_mid state vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two in series pull x up within the ck low phase at ss
xp_in_ck x ck in_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ matches xp_in
xn_in x state vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ single pull-down, half the stack width

* precharged stage
xp_pre pre ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge in half a period, light load
xn_eval pre x eval_mid vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ fast discharge keeps the output glitch small
xn_eval_ck eval_mid ck vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ matches xn_eval

* output stage
xp_out state pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ drives state and the buffer within a third of the period at ss
xn_out_ck state ck out_mid vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ narrower than the precharged stage to limit the glitch
xn_out out_mid pre vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ matches xn_out_ck

* output buffers
* qb trails q by one small inverter
xp_buf buf state vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ small, keeps the load on the dynamic node low
xn_buf buf state vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ small, keeps the load on the dynamic node low
xp_q q buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 100 fF on ck200, edges near 150 ps at ss
xn_q q buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 100 fF on ck200, edges near 150 ps at ss
xp_bufb bufb buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, qb is a light output
xn_bufb bufb buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, qb is a light output
xp_qb qb bufb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ no slice load on the complements, sized for 20 fF
xn_qb qb bufb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ no slice load on the complements, sized for 20 fF

.ends div2_core

.subckt div2 ck q qb vdd vss
xcore ck x state eval_mid q qb vdd vss div2_core
.ends div2
