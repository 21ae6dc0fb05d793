* park_inv: dcc and clkbuf take an active-high enable, while the logic boundary carries park
.subckt park_inv park en vdd vss
xp en park vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ two enable gates and 40 um of wire, a few tens of fF
xn en park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  $ half the pmos width for even edges
.ends park_inv
