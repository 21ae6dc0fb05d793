.subckt clkbuf cko ckbo en ckm ckmb vdd vss

* ckm phase, low when parked
xgmpa ckm1 cko vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balanced against the stack
xgmpb ckm1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as gmpa
xgmna ckm1 cko xgm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 fF on the dcc output
xgmnb xgm en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as gmna
xamp ckm2 ckm1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 2x nmos for equal edges
xamn ckm2 ckm1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ fan-out 3
xbmp ckm3 ckm2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2x nmos for equal edges
xbmn ckm3 ckm2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fan-out 3
xcmp ckm ckm3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ 230 fF in under 40 ps 20-80, tt
xcmn ckm ckm3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ 230 fF in under 40 ps 20-80, tt

* ckmb phase, low when parked
xgmbpa ckmb1 ckbo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balanced against the stack
xgmbpb ckmb1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as gmbpa
xgmbna ckmb1 ckbo xgmb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 fF on the dcc output
xgmbnb xgmb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as gmbna
xambp ckmb2 ckmb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 2x nmos for equal edges
xambn ckmb2 ckmb1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ fan-out 3
xbmbp ckmb3 ckmb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2x nmos for equal edges
xbmbn ckmb3 ckmb2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fan-out 3
xcmbp ckmb ckmb3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ 230 fF in under 40 ps 20-80, tt
xcmbn ckmb ckmb3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ 230 fF in under 40 ps 20-80, tt

* wire, 150 um to each of main and post at 0.2 fF/um
cw_ckm ckm vss 60f
cw_ckmb ckmb vss 60f

.ends clkbuf
