.subckt dcc ck ckb dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 en bdcc cko ckbo vdd vss
* every m=N carries mult=N, so the kit draws the mismatch of N separate units (sigma down by sqrt N); the layout draws the units as separate devices
* cko rises on ck's rise delayed by the a path and falls on ckb's rise delayed by the b path, and ckbo the other
* way. Each starved node delays one edge of a whole clock phase, and pass gates selected by a fixed copy of ck
* join the two paths. The select switches only while both of its inputs rest at the same level, so the join holds
* no state, no code can drop a phase, and a code past the window would only clip an edge at the select.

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
xblc vss bl vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ decap, 1.7 pF against the kick of the sources
xbpk bp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks the mirror off
xblk bl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks the sources off

* code lines
* dccNb turns on n units at b1 and dccNt the other 63 - n at a1
xc0ap dcc0b dcc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc0an dcc0b dcc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one unit per cap unit
xc0bp dcc0t dcc0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the off line
xc0bn dcc0t dcc0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one unit per cap unit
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

* ck gate and front
xagpa a0 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced against the stack
xagpb a0 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as agpa
xagna a0 ck xag vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on ck
xagnb xag en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as agna
xaf1p af1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x nmos for equal edges
xaf1n af1 a0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out 2
xaf2p af2 af1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x nmos for equal edges
xaf2n af2 af1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out 2
xaf3p af3 af2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x nmos for equal edges
xaf3n af3 af2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fan-out 2 on the starved stage

* a path, ck's rise
xas1p a1 af3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ full rise with every unit on inside a 250 ps phase at ss. At 16 um b1 began its ramp short of the rail, which bent the top codes
xas1i a1 bl ax1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=100 mult=100 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 100 x 12.5 uA, sets the step
xas1n ax1 af3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch well below the source resistance
xas1k ax1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the stack node low in park, when switch and sources are off

* a restore
xar1p ar1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trip above mid-rail, so the ramp ends early
xar1n ar1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the starved node
xar2p ar2 ar1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, delays the edge that a1's fast rise sends, which widens the join window and the shortest phase
xar2n ar2 ar1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out 2
xar3p ar3 ar2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp rise into the join and ar4
xar3n ar3 ar2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, as ar2p
xar4p ar4 ar3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, as ar2p
xar4n ar4 ar3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so ckbo falls about 30 ps after cko rises at tt, as in the corrector that the retime window was set with. At 8 ps setup at ss fell to 77.2 ps

* a code caps
xac0 dcc0t a1 dcc0t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit cap, about 1.05 fF from off to on
xac1 dcc1t a1 dcc1t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2 units
xac2 dcc2t a1 dcc2t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 4 units
xac3 dcc3t a1 dcc3t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 8 units
xac4 dcc4t a1 dcc4t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 16 units
xac5 dcc5t a1 dcc5t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 units

* select
* mo's inputs are low at c5's rise and high at its fall, and mbo's the other way round, so mo's gates switch on c5
* before c6 and mbo's on c4 before c5. Each pair of pass gates then hands over through two nmos while its inputs
* are low and through two pmos while they are high. Handed over the other way, two nmos passed the high level
* alone, and slow and cold mo dropped for 10 ps
xc1p c1 af2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos for equal edges
xc1n c1 af2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on af2. c5 comes about 270 ps after ck's rise at tt, some 50 ps inside the join window each way
xc2p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as c1p
xc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as c1n
xc3p c3 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as c1p
xc3n c3 c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as c1n
xc4p c4 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as c1p
xc4n c4 c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives c5 and two pass gates
xc5p c5 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x nmos for equal edges
xc5n c5 c4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives c6 and four pass gates
xc6p c6 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos for equal edges
xc6n c6 c5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two pass gates

* ckb load
* ck also drives clkdiv and 100 um of wire, so ckb gets a matching load. Without it ckmb leads ckm by about 30 ps
* at tt, and the sensor reads zero some 10 ps away from equal UIs because the late crossing is pinned near a rail.
xbln vss ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with blp about 14 fF
xblp vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as bln, covers the low half of the swing

* ckb gate and front
xbgpa b0 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as agpa
xbgpb b0 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as agpb
xbgna b0 ckb xbg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as agna
xbgnb xbg en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as agnb
xbf1p bf1 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as af1p
xbf1n bf1 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as af1n
xbf2p bf2 bf1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as af2p
xbf2n bf2 bf1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as af2n
xbsp vdd bf2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy of c1p
xbsn vss bf2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy of c1n
xbf3p bf3 bf2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as af3p
xbf3n bf3 bf2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as af3n

* b path, ckb's rise
xbs1p b1 bf3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as as1p
xbs1i b1 bl bx1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=100 mult=100 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as as1i
xbs1n bx1 bf3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as as1n
xbs1k bx1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as as1k
xbs1o vss b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 m=46 mult=46 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 46 units always on put equal high times at codes 25 to 31 with the 45 % clock. With 36, ckmb's low pulse at code 0 was so short at ss that clkbuf stretched its step to 2.08 ps

* b restore
xbr1p br1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as ar1p
xbr1n br1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as ar1n
xbr2p br2 br1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as ar2p
xbr2n br2 br1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as ar2n
xbr3p br3 br2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as ar3p
xbr3n br3 br2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as ar3n
xbr4p br4 br3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as ar4p
xbr4n br4 br3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as ar4n, so cko falls as long after ckbo rises

* b code caps
xbc0 dcc0b b1 dcc0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as ac0
xbc1 dcc1b b1 dcc1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2 units
xbc2 dcc2b b1 dcc2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 4 units
xbc3 dcc3b b1 dcc3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 8 units
xbc4 dcc4b b1 dcc4b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 16 units
xbc5 dcc5b b1 dcc5b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 units

* join
xtap mo c5 ar3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a's rise while c5 is high
xtaq mo c6 ar3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos
xtbp mo c6 br4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ b's fall while c5 is low
xtbq mo c5 br4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos
xtcp mbo c5 ar4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as tap
xtcq mbo c4 ar4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as taq
xtdp mbo c4 br3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as tbp
xtdq mbo c5 br3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as tbq

* outputs
xo1p mo1 mo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos for equal edges
xo1n mo1 mo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the pass gates
xo2p mo2 mo1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as o1p
xo2n mo2 mo1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ o2 to o5 keep ckm's delay from ck near the old corrector's, which the ser16 to retime hand-off was checked with
xo3p mo3 mo2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as o1p
xo3n mo3 mo2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as o1n
xo4p mo4 mo3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as o1p
xo4n mo4 mo3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as o1n
xo5p mo5 mo4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as o1p
xo5n mo5 mo4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as o1n
xodp cko mo5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x nmos for equal edges
xodn cko mo5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the clkbuf gate
xob1p mbo1 mbo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as o1p
xob1n mbo1 mbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as o1n
xob2p mbo2 mbo1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as o1p
xob2n mbo2 mbo1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as o1n
xob3p mbo3 mbo2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as o1p
xob3n mbo3 mbo2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as o1n
xob4p mbo4 mbo3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as o1p
xob4n mbo4 mbo3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as o1n
xob5p mbo5 mbo4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as o1p
xob5n mbo5 mbo4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as o1n
xobdp ckbo mbo5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as odp
xobdn ckbo mbo5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as odn

.ends dcc
