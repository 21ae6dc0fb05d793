.subckt zload out trim4 trim3 trim2 trim1 trim0 vdd vss

* trim complements
* minimum inverters, static
xi0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fixed legs, 40 units
* one unit is 2.67 kohm: 2.39 kohm of poly (w=1 l=6.2) and a 12 um pmos of about 0.28 kohm, tt
* the poly head does not scale with w, so wider legs are a little shorter to keep each leg an exact multiple of the unit
xsf1 f1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4
xrf1 f1 out vss sky130_fd_pr__res_high_po w=10 l=6.07
xsf2 f2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4
xrf2 f2 out vss sky130_fd_pr__res_high_po w=10 l=6.07
xsf3 f3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4
xrf3 f3 out vss sky130_fd_pr__res_high_po w=10 l=6.07
xsf4 f4 vss vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4
xrf4 f4 out vss sky130_fd_pr__res_high_po w=10 l=6.07

* trim legs, 1 to 16 units
xs0 t0 trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xr0 t0 out vss sky130_fd_pr__res_high_po w=1 l=6.2
xs1 t1 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xr1 t1 out vss sky130_fd_pr__res_high_po w=2 l=6.13
xs2 t2 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xr2 t2 out vss sky130_fd_pr__res_high_po w=4 l=6.09
xs3 t3 trimb3 vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
xr3 t3 out vss sky130_fd_pr__res_high_po w=8 l=6.07
xs4 t4 trimb4 vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=32 ad=27.84 as=29.58 pd=201.3 ps=213.9
xr4 t4 out vss sky130_fd_pr__res_high_po w=16 l=6.06

.ends zload
