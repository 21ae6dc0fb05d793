.subckt clkbuf cko ckbo en ckm ckmb ckr ckrb vdd vss

* ckm phase, low when parked
xgmpa ckm1 cko vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balanced against the stack
xgmpb ckm1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as gmpa
xgmna ckm1 cko xgm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 fF on the dcc output
xgmnb xgm en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as gmna
xamp ckm2 ckm1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07 $ 2x nmos, fan-out 3 on the fixed first stage
xamn ckm2 ckm1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ fan-out 4
xbmp ckm3 ckm2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 2x nmos for equal edges
xbmn ckm3 ckm2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=3 ad=1.933 as=1.933 pd=14.49 ps=14.49 $ fan-out 3.2
xcmp ckm ckm3 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.86 as=9.86 pd=72.93 ps=72.93 $ mux clock pairs, dummies and wire, sized when retime shared it
xcmn ckm ckm3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ same load, 75 ps 20-80 fall at ss
xcrp ckr ckm3 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=6 ad=2.1 as=2.1 pd=16.1 ps=16.1 $ retime clock gates and 100 um of wire, sets the launch against the mux pins: 16 um left ff hold at 84 ps, 8 um ss setup at 48 ps
xcrn ckr ckm3 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=3 ad=1.05 as=1.05 pd=8.4 ps=8.4 $ half the pmos, as in the mux drivers

* ckmb phase, low when parked
xgmbpa ckmb1 ckbo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balanced against the stack
xgmbpb ckmb1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as gmbpa
xgmbna ckmb1 ckbo xgmb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 fF on the dcc output
xgmbnb xgmb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as gmbna
xambp ckmb2 ckmb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07 $ 2x nmos, fan-out 3 on the fixed first stage
xambn ckmb2 ckmb1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ fan-out 4
xbmbp ckmb3 ckmb2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 2x nmos for equal edges
xbmbn ckmb3 ckmb2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=3 ad=1.933 as=1.933 pd=14.49 ps=14.49 $ fan-out 3.2
xcmbp ckmb ckmb3 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.86 as=9.86 pd=72.93 ps=72.93 $ mux clock pairs, dummies and wire, sized when retime shared it
xcmbn ckmb ckmb3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ same load, 75 ps 20-80 fall at ss
xcrbp ckrb ckmb3 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=6 ad=2.1 as=2.1 pd=16.1 ps=16.1 $ same as xcrp
xcrbn ckrb ckmb3 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=3 ad=1.05 as=1.05 pd=8.4 ps=8.4 $ same as xcrn

* wire, 150 um to each of main and post at 0.2 fF/um
cw_ckm ckm vss 60f
cw_ckmb ckmb vss 60f

.ends clkbuf
