.subckt zrep trim4 trim3 trim2 trim1 trim0 en chk biasn rext rep ref vlo vhi vdd vss

* mode decode
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static
xchkp chkb chk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xchkn chkb chk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static
xbrp1 bridgem enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice the inverter pmos
xbrp2 bridge chk bridgem vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice the inverter pmos
xbrn1 bridge enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static
xbrn2 bridge chk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static
xbrbp bridgeb bridge vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ drives the 250 um of fixed-leg switch gate in a few ns
xbrbn bridgeb bridge vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ half the pmos for even edges
xckp1 checkm enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice the inverter pmos
xckp2 check chkb checkm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice the inverter pmos
xckn1 check enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static
xckn2 check chkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static

* trim complements
* a nand with bridge takes the place of the zload inverter, so every leg opens outside the bridge while an on gate still sits at vss
xn0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xn0q trimb0 bridge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xn0n trimb0 trim0 n0m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, twice the inverter nmos
xn0o n0m bridge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, twice the inverter nmos
xn1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xn1q trimb1 bridge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xn1n trimb1 trim1 n1m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, twice the inverter nmos
xn1o n1m bridge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, twice the inverter nmos
xn2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xn2q trimb2 bridge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xn2n trimb2 trim2 n2m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, twice the inverter nmos
xn2o n2m bridge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, twice the inverter nmos
xn3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the stacked leg switch
xn3q trimb3 bridge vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the stacked leg switch
xn3n trimb3 trim3 n3m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, as wide as the pmos
xn3o n3m bridge vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, as wide as the pmos
xn4p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the stacked leg switch
xn4q trimb4 bridge vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the stacked leg switch
xn4n trimb4 trim4 n4m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, as wide as the pmos
xn4o n4m bridge vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, as wide as the pmos

* replica, zload at 1/8 of its conductance
* every leg is a zload resistor repeated in series behind 1/8 of the zload switch width,
* so poly body, poly heads and switch keep their zload shares and track zload over corners and codes.
* every switch is two devices in series, each at twice that width less 1 %, which keeps the switch resistance
* within 0.5 % over the corners and cuts the leakage into rext with en low about sixteen times, from 7 uA
* at ff and 110 C.
xsfa fs bridgeb vdd vdd sky130_fd_pr__pfet_01v8 w=123.6 l=0.15 nf=20 ad=17.92 as=19.71 pd=129.4 ps=142.34 $ two in series, each at twice 1/8 of the four 120 um fixed-leg switches, 6.18 um fingers
xsfb f bridgeb fs vdd sky130_fd_pr__pfet_01v8 w=123.6 l=0.15 nf=20 ad=17.92 as=19.71 pd=129.4 ps=142.34 $ matched to xsfa
xrfa f fm vss sky130_fd_pr__res_high_po w=10 l=6.07 $ zload fixed-leg resistor, two in series for 40/8 units
xrfb fm rext vss sky130_fd_pr__res_high_po w=10 l=6.07 $ zload fixed-leg resistor, two in series for 40/8 units
xs4a t4s trimb4 vdd vdd sky130_fd_pr__pfet_01v8 w=49.44 l=0.15 nf=8 ad=7.17 as=8.96 pd=51.76 ps=64.7 $ two in series, each at twice 1/8 of the 192 um zload switch, 6.18 um fingers
xs4b t4 trimb4 t4s vdd sky130_fd_pr__pfet_01v8 w=49.44 l=0.15 nf=8 ad=7.17 as=8.96 pd=51.76 ps=64.7 $ matched to xs4a
xr4a t4 t4m vss sky130_fd_pr__res_high_po w=4 l=6.09 $ zload 4-unit resistor, two in series for 16/8 units
xr4b t4m rext vss sky130_fd_pr__res_high_po w=4 l=6.09 $ zload 4-unit resistor, two in series for 16/8 units
xs3a t3s trimb3 vdd vdd sky130_fd_pr__pfet_01v8 w=24.72 l=0.15 nf=4 ad=3.58 as=5.38 pd=25.88 ps=38.82 $ two in series, each at twice 1/8 of the 96 um zload switch, 6.18 um fingers
xs3b t3 trimb3 t3s vdd sky130_fd_pr__pfet_01v8 w=24.72 l=0.15 nf=4 ad=3.58 as=5.38 pd=25.88 ps=38.82 $ matched to xs3a
xr3a t3 t3m vss sky130_fd_pr__res_high_po w=2 l=6.13 $ zload 2-unit resistor, two in series for 8/8 units
xr3b t3m rext vss sky130_fd_pr__res_high_po w=2 l=6.13 $ zload 2-unit resistor, two in series for 8/8 units
xs2a t2s trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=12.36 l=0.15 nf=2 ad=1.79 as=3.58 pd=12.94 ps=25.88 $ two in series, each at twice 1/8 of the 48 um zload switch, 6.18 um fingers
xs2b t2 trimb2 t2s vdd sky130_fd_pr__pfet_01v8 w=12.36 l=0.15 nf=2 ad=1.79 as=3.58 pd=12.94 ps=25.88 $ matched to xs2a
xr2a t2 t2m vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, two in series for 4/8 units
xr2b t2m rext vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, two in series for 4/8 units
xs1a t1s trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.19 l=0.15 ad=1.8 as=1.8 pd=12.96 ps=12.96 $ two in series, each at twice 1/8 of the 24 um zload switch, widened as the others
xs1b t1 trimb1 t1s vdd sky130_fd_pr__pfet_01v8 w=6.19 l=0.15 ad=1.8 as=1.8 pd=12.96 ps=12.96 $ matched to xs1a
xr1a t1 t1m1 vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, four in series for 2/8 units
xr1b t1m1 t1m2 vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, four in series for 2/8 units
xr1c t1m2 t1m3 vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, four in series for 2/8 units
xr1d t1m3 rext vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, four in series for 2/8 units
xs0a t0s trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.09 l=0.15 ad=0.9 as=0.9 pd=6.76 ps=6.76 $ two in series, each at twice 1/8 of the 12 um zload switch, widened as the others
xs0b t0 trimb0 t0s vdd sky130_fd_pr__pfet_01v8 w=3.09 l=0.15 ad=0.9 as=0.9 pd=6.76 ps=6.76 $ matched to xs0a
xr0a t0 t0m1 vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, eight in series for 1/8 unit
xr0b t0m1 t0m2 vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, eight in series for 1/8 unit
xr0c t0m2 t0m3 vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, eight in series for 1/8 unit
xr0d t0m3 t0m4 vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, eight in series for 1/8 unit
xr0e t0m4 t0m5 vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, eight in series for 1/8 unit
xr0f t0m5 t0m6 vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, eight in series for 1/8 unit
xr0g t0m6 t0m7 vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, eight in series for 1/8 unit
xr0h t0m7 rext vss sky130_fd_pr__res_high_po w=1 l=6.2 $ zload unit resistor, eight in series for 1/8 unit

* bridge sense
* rep is taken at the rext pin on its own line, so the replica current never flows in it
rsense rext rep sky130_fd_pr__res_generic_m1 w=0.5 l=100 $ 25 ohm of met1 route, carries no current

* half-supply reference
xrefp refa enb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ near 20 ohm, so its spread against xrefn over corners stays under 0.1 % of ref
xrefa refa ref vss sky130_fd_pr__res_high_po w=4 l=50 $ 200 um2 for 0.16 % matching, 4.2 kohm so the comparator hold cap charges in a few ns
xrefb ref refb vss sky130_fd_pr__res_high_po w=4 l=50 $ matched to xrefa
xrefn refb en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ on resistance of xrefp, so the two cancel in the ratio

* range thresholds
* nine equal segments, vhi four down from the top and vlo three up from the bottom
xthp tha enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ near 200 ohm, under 1 % of the string
xth1 tha th1 vss sky130_fd_pr__res_high_po w=1 l=10 $ 3.6 kohm segment, 55 uA in the string
xth2 th1 th2 vss sky130_fd_pr__res_high_po w=1 l=10 $ 3.6 kohm segment
xth3 th2 th3 vss sky130_fd_pr__res_high_po w=1 l=10 $ 3.6 kohm segment
xth4 th3 vhi vss sky130_fd_pr__res_high_po w=1 l=10 $ 3.6 kohm segment
xth5 vhi th5 vss sky130_fd_pr__res_high_po w=1 l=10 $ 3.6 kohm segment
xth6 th5 vlo vss sky130_fd_pr__res_high_po w=1 l=10 $ 3.6 kohm segment
xth7 vlo th7 vss sky130_fd_pr__res_high_po w=1 l=10 $ 3.6 kohm segment
xth8 th7 th8 vss sky130_fd_pr__res_high_po w=1 l=10 $ 3.6 kohm segment
xth9 th8 thb vss sky130_fd_pr__res_high_po w=1 l=10 $ 3.6 kohm segment
xthn thb en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ half the drop of xthp, which keeps vlo and vhi within 0.4 %

* range check current, 40 x iref into rext
* the lvt mirror leaked over 1 uA into rext with en low (ff, 110 C), so high-threshold cut devices in both
* sources open it outside the check
xcopy cn biasn vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ eight bias reference diodes in 4 um fingers, 400 uA
xcsw cpg check cn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cuts the copy outside the check, and its 0.2 V drop leaves the copy near the 0.8 V of the reference diode
xcpd cpg cpg cds vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ low threshold for 0.9 V of vsg, about the drop left at the high threshold
xcpo rext cpg cps vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ five diodes for 2 mA, l=1 holds it within 3 % from 240 to 560 ohm
xcdc cds checkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 1/5 of xcpc, so the mirror sees equal drops
xcpc cps checkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ high threshold, so the stack with xcpo leaks a few nA at ff and 110 C, and wide for a small drop at 2 mA
xcoff cpg check vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears the 4 pF mirror gate within a few ns when the bridge takes over
xcbp checkb check vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 480 um of cut gate in a few ns
xcbn checkb check vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos for even edges

.ends zrep
