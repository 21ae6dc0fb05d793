* atrem_tx: transistor slice
* rext, zcal_en and the comparator ports arrive with zrep, dccsense, cmpmux and strongarm, not yet placed
.subckt atrem_tx clk_p clk_n iref txp txn wclk clk200
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ tap3 tap2 tap1 tap0 trim4 trim3 trim2 trim1 trim0
+ dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 park vdd vss

* clock input and duty correction
xclkrx clk_p clk_n park ck ckb vdd vss clkrx
xpark park en vdd vss park_inv
xdcc ck ckb dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 en bdcc cko ckbo vdd vss dcc
xclkbuf cko ckbo en ckm ckmb vdd vss clkbuf

* dividers, taken ahead of the dcc
xclkdiv ck ck800 ck400 clk200 wclk ck800b ck400b ck200b ck100b vdd vss clkdiv

* serialiser and retiming
xser16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk200 ck400 ck800 park de do vdd vss ser16
xretime de do ckm ckmb rme rmeb rmo rmob rpe rpeb rpo rpob vdd vss retime

* predrivers
xpdme rme rmeb me meb vdd vss predrv
xpdmo rmo rmob mo mob vdd vss predrv
xpdpe rpe rpeb pe peb vdd vss predrv
xpdpo rpo rpob po pob vdd vss predrv

* output stage and its current
xtx me meb mo mob pe peb po pob ckm ckmb tap3 tap2 tap1 tap0 trim4 trim3 trim2 trim1 trim0
+ u1 u2 u4 u8 u25 park txp txn vdd vss tx_out
xtapdac btail park u1 u2 u4 u8 u25 vdd vss tapdac
* bias en is tied high because the bias and its reference stay alive in idle
xbias iref vdd park btail bdcc vdd vss bias

* wire loads at 0.2 fF/um

* wire, ckm and ckmb 100 um from clkbuf to retime
cw_ckm ckm vss 20f
cw_ckmb ckmb vss 20f

* wire, ck 100 um from clkrx to clkdiv
cw_ck ck vss 20f

* wire, de and do 100 um from ser16 to retime
cw_de de vss 20f
cw_do do vss 20f

* wire, 60 um from each predrv to its cmlmux
cw_me me vss 12f
cw_meb meb vss 12f
cw_mo mo vss 12f
cw_mob mob vss 12f
cw_pe pe vss 12f
cw_peb peb vss 12f
cw_po po vss 12f
cw_pob pob vss 12f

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
.ends atrem_tx
