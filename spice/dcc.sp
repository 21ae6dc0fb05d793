.subckt dcc ck ckb dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 en bdcc cko ckbo vdd vss
* every m=N carries mult=N, so the kit draws the mismatch of N separate units (sigma down by sqrt N); the layout draws the units as separate devices

* enable
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static, minimum
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum

* local bias
* the starving sources copy a diode of their own short geometry, because a long device would hang its gate charge on the stack node
xbm bn bdcc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x the bias diode, 50 uA
xbs bp en bn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable, 10 mV drop
xbpd bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, 0.8 V at 50 uA leaves the nmos mirror saturated at ss
xbpm bl bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as bpd
xbld bl bl bq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit of the starving sources, 12.5 uA each
xblq bq en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copies the stack switch, 0.1 um per unit
xblc vss bl vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ decap, 1.7 pF. The kick of the sources still swings bl 80 mV a period (tt, ss), and 5 pF changed the reach by under 3 %
xbpk bp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks the mirror off
xblk bl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks the sources off

* code lines
* each line carries the channel charge of its caps, so the drivers scale with the bit weight
xc0ap dcc0b dcc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc0an dcc0b dcc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one unit per cap unit, 4 ps rc
xc0bp dcc0t dcc0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc0bn dcc0t dcc0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one unit per cap unit, 4 ps rc
xc1ap dcc1b dcc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc1an dcc1b dcc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one per cap unit
xc1bp dcc1t dcc1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc1bn dcc1t dcc1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one per cap unit
xc2ap dcc2b dcc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc2an dcc2b dcc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one per cap unit
xc2bp dcc2t dcc2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc2bn dcc2t dcc2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one per cap unit
xc3ap dcc3b dcc3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc3an dcc3b dcc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one per cap unit
xc3bp dcc3t dcc3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc3bn dcc3t dcc3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one per cap unit
xc4ap dcc4b dcc4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc4an dcc4b dcc4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one per cap unit
xc4bp dcc4t dcc4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc4bn dcc4t dcc4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one per cap unit
xc5ap dcc5b dcc5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc5an dcc5b dcc5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one per cap unit
xc5bp dcc5t dcc5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc5bn dcc5t dcc5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one per cap unit

* cko gate
xagpa a0 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced against the stack
xagpb a0 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as agpa
xagna a0 ck xag vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on ck
xagnb xag en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as agna
xaf1p af1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as ar1p
xaf1n af1 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as ar1n
xaf2p af2 af1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as ar2p
xaf2n af2 af1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as ar2n

* first starved stage
xas1p a1 af2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ full rise with every cap on inside the short clock phase at ss
xas1i a1 bl ax1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=100 mult=100 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 100 x 12.5 uA, sets the step
xas1n ax1 af2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch well below the source resistance
xas1k a1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the node low in park, when the sources are off

* restore
xar1p am1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trip above mid-rail, same as ao1p
xar1n am1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as ao1n
xar2p am2 am1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos for equal edges
xar2n am2 am1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out 2
xar3p am3 am2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x nmos for equal edges
xar3n am3 am2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out 3
xar4p am4 am3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x nmos for equal edges
xar4n am4 am3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp edge into the next stack, so its delay does not follow the ramp

* second starved stage
xas2p a2 am4 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as as1p
xas2i a2 bl ax2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=100 mult=100 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as as1i
xas2n ax2 am4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as as1n
xas2k a2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy of as1k

* output
xao1p ao1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trip above mid-rail for a short ramp
xao1n ao1 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the starved node
xao2p ao2 ao1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as ar2p
xao2n ao2 ao1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as ar2n, so ao1 sees the load of ar1
xao3p ao3 ao2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as ar2p
xao3n ao3 ao2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as ar2n
xao4p ao4 ao3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as ar2p
xao4n ao4 ao3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as ar2n
xaodp cko ao4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x nmos for equal edges
xaodn cko ao4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the clkbuf gate

* code caps
* a little shorter than the ckbo path's units, which gain 6 and 14 % less delay each at tt and ss, so cko and
* ckbo both keep steps under 2 ps and 45 ps of reach at every corner
xac01 dcc0b a1 dcc0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit cap, 1.1 fF from off to on
xac11 dcc1b a1 dcc1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2 units
xac21 dcc2b a1 dcc2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 4 units
xac31 dcc3b a1 dcc3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 8 units
xac41 dcc4b a1 dcc4b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 16 units
xac51 dcc5b a1 dcc5b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 units
xac02 dcc0t a2 dcc0t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as ac01
xac12 dcc1t a2 dcc1t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2 units
xac22 dcc2t a2 dcc2t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 4 units
xac32 dcc3t a2 dcc3t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 8 units
xac42 dcc4t a2 dcc4t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 16 units
xac52 dcc5t a2 dcc5t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 units

* ckb load
* ck also drives clkdiv and 100 um of wire, so ckb gets a matching load. Without it ckmb leads ckm by about 30 ps
* at tt, and the sensor reads zero some 10 ps away from equal UIs because the late crossing is pinned near a rail.
xbln vss ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with blp about 14 fF, delays ckmb's edges by the 8 ps that the lvt bo1p and the 8 fixed units advance them at ff
xblp vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as bln, covers the low half of the swing

* ckbo gate
xbgpa b0 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced against the stack
xbgpb b0 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as bgpa
xbgna b0 ckb xbg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on ckb
xbgnb xbg en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as bgna
xbf1p bf1 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as af2p, drives the pull-up of b1
xbf1n bf1 b0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as af2n
* one stage less here and one more at the output, so each starved node sees the same phase as in the other path

* first starved stage
xbs1p b1 bf1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as as1p
xbs1i b1 bl bx1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=100 mult=100 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as as1i
xbs1n bx1 bf1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch well below the source resistance
xbs1k b1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy of bs2k
* 8 units always on at b1 move equal UIs down about 3 codes, and the lvt bo1p moves them back up as much. a1
* gets none, because its ramp at ss already ends close to its pull-up, and a later end bends the top codes
xbs1o vss b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 8 units, about 15 fF

* restore
xbr1p bm1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trip above mid-rail, same as ar1p
xbr1n bm1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as bo1n
xbr2p bm2 bm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos for equal edges
xbr2n bm2 bm1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out 2
xbr3p bm3 bm2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x nmos for equal edges
xbr3n bm3 bm2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out 3
xbr4p bm4 bm3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x nmos for equal edges
xbr4n bm4 bm3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp edge into the next stack, so its delay does not follow the ramp

* second starved stage
xbs2p b2 bm4 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as bs1p
xbs2i b2 bl bx2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=100 mult=100 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as bs1i
xbs2n bx2 bm4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as bs1n
xbs2k b2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the node low in park, when the sources are off

* output
* slow and cold, b2's ramp at code 0 crawls through bo1's trip, and ckbo's low pulse came out too short for
* clkbuf. The lvt pull-up trips higher there, which cuts that tail and moves tt far less.
xbo1p bo1 b2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt at the kit's shortest lvt length, for a trip well above mid-rail at every corner. Four units of w=1, because one w=4 device hung the whole slice's operating point at ff
xbo1n bo1 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the starved node
xbo2p bo2 bo1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as br2p
xbo2n bo2 bo1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as br2n, so bo1 sees the load of br1
xbo3p bo3 bo2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as br2p
xbo3n bo3 bo2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as br2n
xbo4p bo4 bo3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as br2p
xbo4n bo4 bo3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as br2n
xbo5p bo5 bo4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as br2p
xbo5n bo5 bo4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as br2n
xbodp ckbo bo5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x nmos for equal edges
xbodn ckbo bo5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the clkbuf gate

* code caps
xbc01 dcc0b b1 dcc0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.49 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit cap, 1.2 fF from off to on
xbc11 dcc1b b1 dcc1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.49 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2 units
xbc21 dcc2b b1 dcc2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.49 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 4 units
xbc31 dcc3b b1 dcc3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.49 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 8 units
xbc41 dcc4b b1 dcc4b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.49 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 16 units
xbc51 dcc5b b1 dcc5b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.49 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 units
xbc02 dcc0t b2 dcc0t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.49 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as bc01
xbc12 dcc1t b2 dcc1t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.49 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2 units
xbc22 dcc2t b2 dcc2t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.49 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 4 units
xbc32 dcc3t b2 dcc3t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.49 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 8 units
xbc42 dcc4t b2 dcc4t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.49 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 16 units
xbc52 dcc5t b2 dcc5t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.49 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 units

.ends dcc
