.subckt tapdac bias park u1 u2 u4 u8 u25 vdd vss

* park control
* minimum inverter, static
xpi parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate line pass gate and clamp
* pass gate charges about 3 pF of unit gates in a few ns
xpn bias parkb gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp bias park gate vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* clamp holds the unit gates at vss in park
xclamp gate park vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unit sinks
* one unit is four 6 um fingers at l=0.35, 0.3125 mA with about 0.2 V vdsat at ss, matched to the btail diode finger
xu1 u1 gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xu2 u2 gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xu4 u4 gate vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
xu8 u8 gate vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.35 nf=32 ad=27.84 as=29.58 pd=201.3 ps=213.9
xu25 u25 gate vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.35 nf=100 ad=87 as=88.74 pd=629 ps=641.6

.ends tapdac
