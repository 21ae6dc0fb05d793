.subckt bias iref en park btail bdcc vdd vss

* enable and park logic
* minimum gates, static
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xonp1 tailonm park vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xonp2 tailon enb tailonm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xonn1 tailon park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xonn2 tailon enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffp tailoff tailon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn tailoff tailon vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode
* two 4 um fingers at l=1 take the 50 uA of iref
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* with en low this shunts iref to vss so the pin stays near vss
xrefoff iref enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos mirror
* half the reference, widened 6 % because its vds is 0.2 V below the reference, 25 uA
xsink pgate iref vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=1 ad=1.233 as=1.233 pd=9.08 ps=9.08
* four 4 um fingers at l=1 hold vsg near 1.2 V at 25 uA, so xsink stays saturated
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* duty corrector branch
* 1:1 copy, 25 uA
xpdcc bdcc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* the diode the dcc devices mirror, 25 uA
xdcc bdcc bdcc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdccoff bdcc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail branch
* 14 fingers, 87.5 uA, for 13 mA of tail at tt and at least 12 mA at ss with the sinks near the edge of saturation
xptail ptail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
* series switch, off in park or with en low, so ptail rises to vdd and carries nothing
xptsw btail tailoff ptail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one tapdac finger, 1/160 of the tail
xtail btail btail vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailoff btail tailoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
