* the clock path, retime, predrivers, tx_out, tapdac and bias, as placed in atrem_tx, with their wire
* loads: the part of the slice that the dcc table run (benches/dccsense_sweep.sp) and the pad run
* (benches/blockrun_uiskew.sp) must share under mismatch. The kit draws each device's mismatch in the
* order ngspice expands a deck, so both decks place this subcircuit first, and a sample is then the
* same circuit in both runs.

.subckt clocked_tx clk_p clk_n park de do dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 tap3 tap2 tap1 tap0
+ trim4 trim3 trim2 trim1 trim0 iref ck ckm ckmb txp txn vdd vss

* clock path
xclkrx clk_p clk_n park ck ckb vdd vss clkrx
xpark park en vdd vss park_inv
xdcc ck ckb dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 en bdcc cko ckbo vdd vss dcc
xclkbuf cko ckbo en ckm ckmb ckr ckrb vdd vss clkbuf

* retime and predrivers
xretime de do ckr ckrb rme rmeb rmo rmob rpe rpeb rpo rpob vdd vss retime
xpdme rme rmeb me meb vdd vss predrv
xpdmo rmo rmob mo mob vdd vss predrv
xpdpe rpe rpeb pe peb vdd vss predrv
xpdpo rpo rpob po pob vdd vss predrv

* output stage, tail and bias
xtx me meb mo mob pe peb po pob ckm ckmb tap3 tap2 tap1 tap0 trim4 trim3 trim2 trim1 trim0
+ u1 u2 u4 u8 u25 park txp txn vdd vss tx_out
xtapdac btail park u1 u2 u4 u8 u25 vdd vss tapdac
xbias iref vdd park btail bdcc vdd vss bias

* wire loads, as in the slice: ck 100 um to clkdiv, ckr and ckrb 100 um to retime, 60 um from retime to
* each predrv, which is placed at its cmlmux data gates
cw_ck ck vss 20f
cw_ckr ckr vss 20f
cw_ckrb ckrb vss 20f
cw_rme rme vss 12f
cw_rmeb rmeb vss 12f
cw_rmo rmo vss 12f
cw_rmob rmob vss 12f
cw_rpe rpe vss 12f
cw_rpeb rpeb vss 12f
cw_rpo rpo vss 12f
cw_rpob rpob vss 12f

.ends clocked_tx
