* atrem_tx: transistor slice
.subckt atrem_tx clk_p clk_n iref rext txp txn wclk clk200
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ tap3 tap2 tap1 tap0 trim4 trim3 trim2 trim1 trim0 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0
+ park div_reset zcal_en cmp_sel1 cmp_sel0 cmp_swap cmp_strobe cmp_q
+ vdd_clock vdd_serial vdd_launch vdd_driver vdd_bias vdd_cal vss

* clock input and duty correction
xclkrx clk_p clk_n park ck ckb vdd_clock vss clkrx
xpark park en vdd_clock vss park_inv
xdcc ck ckb dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 en bdcc cko ckbo vdd_clock vss dcc
xclkbuf cko ckbo en ckm ckmb ckr ckrb vdd_clock vss clkbuf

* dividers, taken ahead of the dcc
xclkdiv ck div_reset ck800 ck400 clk200 wclk ck800b ck400b ck200b ck100b vdd_clock vss clkdiv

* serialiser and retiming
* de and do cross here because retime sends its do input first, so d0 leaves first at the pad
xser16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk200 ck400 ck800 park de do vdd_serial vss ser16
xretime do de ckr ckrb rme rmeb rmo rmob rpe rpeb rpo rpob vdd_launch vss retime

* predrivers
xpdme rme rmeb me meb vdd_launch vss predrv
xpdmo rmo rmob mo mob vdd_launch vss predrv
xpdpe rpe rpeb pe peb vdd_launch vss predrv
xpdpo rpo rpob po pob vdd_launch vss predrv

* output stage and its current
xtx me meb mo mob pe peb po pob ckm ckmb tap3 tap2 tap1 tap0 trim4 trim3 trim2 trim1 trim0
+ u1 u2 u4 u8 u25 park txp txn vdd_driver vss tx_out
xtapdac btail park u1 u2 u4 u8 u25 vdd_driver vss tapdac
* bias en is tied high because the bias and its reference stay alive in idle
xbias iref vdd_bias park btail bdcc vdd_bias vss bias

* calibration sensors and comparator
* zrep mirrors the bias block's reference diode through iref, and its range check runs while cmp_sel1 is high
xzrep trim4 trim3 trim2 trim1 trim0 zcal_en cmp_sel1 iref rext rep ref vlo vhi vdd_cal vss zrep
xdccsense ckm ckmb avgp avgn vdd_cal vss dccsense
xcmpmux avgp avgn rep ref rext vlo vhi cmp_sel1 cmp_sel0 cmp_swap cmp_inp cmp_inn vdd_cal vss cmpmux
xstrongarm cmp_inp cmp_inn cmp_strobe cmp_q vdd_cal vss strongarm

* wire loads at 0.2 fF/um

* wire, ckr and ckrb 100 um from clkbuf to retime
cw_ckr ckr vss 20f
cw_ckrb ckrb vss 20f

* wire, ckm and ckmb 40 um from the clkbuf row to dccsense
cw_sense_ckm ckm vss 8f
cw_sense_ckmb ckmb vss 8f

* wire, ck 100 um from clkrx to clkdiv
cw_ck ck vss 20f

* wire, de and do 100 um from ser16 to retime
cw_de de vss 20f
cw_do do vss 20f

* wire, 60 um from retime to each predrv, which is placed at its cmlmux data gates
cw_rme rme vss 12f
cw_rmeb rmeb vss 12f
cw_rmo rmo vss 12f
cw_rmob rmob vss 12f
cw_rpe rpe vss 12f
cw_rpeb rpeb vss 12f
cw_rpo rpo vss 12f
cw_rpob rpob vss 12f

* wire, tap 200 um from the logic edge to tapsw
cw_tap3 tap3 vss 40f
cw_tap2 tap2 vss 40f
cw_tap1 tap1 vss 40f
cw_tap0 tap0 vss 40f

* wire, trim 300 um from the logic edge to both zload
cw_trim4 trim4 vss 60f
cw_trim3 trim3 vss 60f
cw_trim2 trim2 vss 60f
cw_trim1 trim1 vss 60f
cw_trim0 trim0 vss 60f

* wire, dcc 200 um from the logic edge to dcc
cw_dcc5 dcc5 vss 40f
cw_dcc4 dcc4 vss 40f
cw_dcc3 dcc3 vss 40f
cw_dcc2 dcc2 vss 40f
cw_dcc1 dcc1 vss 40f
cw_dcc0 dcc0 vss 40f

* wire, park 400 um from the logic edge past every parked block
cw_park park vss 80f

* wire, div_reset 200 um from the logic edge to clkdiv
cw_div_reset div_reset vss 40f

* wire, iref 150 um on to zrep
cw_iref iref vss 30f

* wire, rext 150 um from its pad to zrep and cmpmux
cw_rext rext vss 30f

* wire, 50 um from zrep to cmpmux
cw_rep rep vss 10f
cw_ref ref vss 10f
cw_vlo vlo vss 10f
cw_vhi vhi vss 10f

* wire, avgp and avgn 100 um from dccsense to cmpmux
cw_avgp avgp vss 20f
cw_avgn avgn vss 20f

* wire, 20 um from cmpmux to strongarm
cw_cmp_inp cmp_inp vss 4f
cw_cmp_inn cmp_inn vss 4f

* wire, comparator controls 200 um from the logic edge, and cmp_q 200 um back
cw_zcal_en zcal_en vss 40f
cw_cmp_sel1 cmp_sel1 vss 40f
cw_cmp_sel0 cmp_sel0 vss 40f
cw_cmp_swap cmp_swap vss 40f
cw_cmp_strobe cmp_strobe vss 40f
cw_cmp_q cmp_q vss 40f
.ends atrem_tx
