.subckt ser16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ck200 ck400 ck800 park de do vdd vss

* bit order and timing
* every mux sends a in the low half of its clock and b in the high half that follows, so the
* tree gives de = d0 d2 .. d14 and do = d1 d3 .. d15 in that order, and de0 do0 de1 do1 .. = d0 d1 .. d15.
* a word taken at the ck200 rising edge made by ck rising edge k leaves as d0/d1 launched by edge k+13
* through d14/d15 launched by edge k+20. de and do change together 410 to 550 ps after the launching
* edge at tt (330 to 450 at ff, 550 to 700 at ss), so both hold from 80 ps before to 400 ps after
* the next rising edge of ck at tt, 70 to 540 ps after it at ss and 170 before to 330 after it at ff.

* 16:8 on ck200
xmux200_0 d0 d8 ck200 park d400_0 vdd vss mux2_tspc
xmux200_1 d1 d9 ck200 park d400_1 vdd vss mux2_tspc
xmux200_2 d2 d10 ck200 park d400_2 vdd vss mux2_tspc
xmux200_3 d3 d11 ck200 park d400_3 vdd vss mux2_tspc
xmux200_4 d4 d12 ck200 park d400_4 vdd vss mux2_tspc
xmux200_5 d5 d13 ck200 park d400_5 vdd vss mux2_tspc
xmux200_6 d6 d14 ck200 park d400_6 vdd vss mux2_tspc
xmux200_7 d7 d15 ck200 park d400_7 vdd vss mux2_tspc

* 8:4 on ck400
xmux400_0 d400_0 d400_4 ck400 park d800_0 vdd vss mux2_tspc
xmux400_1 d400_1 d400_5 ck400 park d800_1 vdd vss mux2_tspc
xmux400_2 d400_2 d400_6 ck400 park d800_2 vdd vss mux2_tspc
xmux400_3 d400_3 d400_7 ck400 park d800_3 vdd vss mux2_tspc

* 4:2 on ck800
xmux800_even d800_0 d800_2 ck800 park de vdd vss mux2_tspc
xmux800_odd d800_1 d800_3 ck800 park do vdd vss mux2_tspc

* clock wires along the mux rows
cw_ck200 ck200 vss 12f  $ wire, 120 um past eight muxes
cw_ck400 ck400 vss 6f  $ wire, 60 um past four muxes
cw_ck800 ck800 vss 4f  $ wire, 40 um past two muxes

.ends ser16
