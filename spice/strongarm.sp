.subckt strongarm inp inn strobe q vdd vss

* strobe phases
* the pair runs only while strobe and its delayed copy are both high, and the inputs are held while either
* is high. The hold then starts before the tail and ends after the tail is cleared, so the kick on the hold
* nodes is undone before they meet the sources again.
xd1p early strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
xd1n early strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
xd2p late early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
xd2n late early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
xt1p trackm strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pmos of the nor, twice the single width
xt2p track late trackm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pmos of the nor, twice the single width
xt1n track strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ opens the track switches at once on the strobe edge
xt2n track late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ opens the track switches at once on the strobe edge
xhp hold track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the two pmos track gates
xhn hold track vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pmos width for even edges
xe1p run strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the tail at once on the falling strobe
xe2p run late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the tail at once on the falling strobe
xe1n run strobe runm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked nmos of the nand, twice the single width
xe2n runm late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked nmos of the nand, twice the single width
xckdp clk run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clkb inverter
xckdn clk run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pmos width for even edges
xckp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail and five reset gates switch in about 100 ps
xckn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pmos width for even edges

* track and hold
* kickback lands on two matched hold nodes and not on sources of unequal impedance, where it showed
* as tens of mV of offset that swapping the inputs does not cancel.
xtpn gp track inp vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, because its charge at the hold edge splits by source impedance, and it carries only low common modes with a volt of overdrive
xtpp gp hold inp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries the tracking near 1.2 V where the nmos is weak, and no wider, because its charge at the hold edge splits by source impedance (lvt is not made shorter than 0.35)
xtnn gn track inn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to xtpn
xtnp gn hold inn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xtpp
xcgp gp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 55 fF beside 90 fF of gate, so the kick moves the common mode by tens of mV
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xcgp

* input pair
* pmos pair, because an nmos pair starves below 0.6 V of common mode at ff and -40 C.
* the tail is grounded while strobe is low. A floating tail sinks slowly through the pair and drags
* the hold nodes for the whole track phase.
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide so it drops under 20 mV and the pair keeps its headroom
xtrst tail clkb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clears the tail within the strobe low time
xinp dinp gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ low threshold for 1.2 V of common mode, 16 um2 of gate for the offset
xinn dinn gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ matched to xinp

* latch
* outb rises first when inp is above inn
xlpa outa outb dinp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide and short, which both speeds regeneration and passes less of its offset to the input
xlpb outb outa dinn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xlpa
xlna outa outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, weaker than the pmos so the outputs rise
xlnb outb outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xlna

* reset while strobe is low
xrsa outa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clears the output within the strobe low time, little load
xrsb outb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to xrsa
xrspa dinp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clears the pair drain so no decision is remembered
xrspb dinn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to xrspa

* output inverters
xiap na outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal loads on both outputs whatever the latch holds
xian na outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal loads on both outputs whatever the latch holds
xibp nb outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal loads on both outputs whatever the latch holds
xibn nb outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal loads on both outputs whatever the latch holds

* sr latch
* na and nb are both high while strobe is low, so q holds
xq1p q nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a flop input and its wire
xq2p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a flop input and its wire
xq1n q nb qm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair as wide as the pmos
xq2n qm qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair as wide as the pmos
xqb1p qb na vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the q gate for a symmetric latch
xqb2p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the q gate for a symmetric latch
xqb1n qb na qbm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the q gate for a symmetric latch
xqb2n qbm q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the q gate for a symmetric latch

* nmos stage
* the pmos pair starves near 1 V of common mode slow and cold, so an nmos pair takes over the upper range.
* Its drains are precharged high and fall first on the side of the higher input, and the pmos injectors
* they drive charge the opposite pair drain. At low common mode the stage stays off and the pmos pair decides alone.
* the stage is placed last, so the devices above keep their mismatch draws and the samples compare one to one
* with the pmos-only design.
xcnp clkn run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own driver, so the nmos stage leaves the clkb timing alone
xcnn clkn run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos width for even edges
xntail ntail clkn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrow and long on purpose, so xp and xn fall slowly. A 16 um tail let them bottom out before the latch decided, and the offset reached 33 mV
xntrst ntail clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds the tail high in reset, so it does not drag the hold nodes
xnp xp gp ntail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ low threshold to overlap the pmos range, 16 um2 of gate like the pmos pair
xnn xn gn ntail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ matched to xnp
xprp xp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the strobe low time
xprn xn clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xprp
xjp dinn xp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ long, because its mismatch reaches the input divided only by the stage gain
xjn dinp xn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matched to xjp

.ends strongarm
