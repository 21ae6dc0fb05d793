.subckt tx_out me meb mo mob pe peb po pob ckm ckmb tap3 tap2 tap1 tap0 trim4 trim3 trim2 trim1 trim0 u1 u2 u4 u8 u25 park txp txn vdd vss

* main and post muxes
* the post mux drives the pads crossed, so it subtracts
xmain me meb mo mob ckm ckmb tmain txp txn vdd vss cmlmux
xpost pe peb po pob ckm ckmb tpost txn txp vdd vss cmlmux

* tail steering
xtapsw tap3 tap2 tap1 tap0 park u1 u2 u4 u8 u25 tmain tpost vdd vss tapsw

* loads
xloadp txp trim4 trim3 trim2 trim1 trim0 vdd vss zload
xloadn txn trim4 trim3 trim2 trim1 trim0 vdd vss zload

* wire loads
* wire, 200 um from mux drains to the pad
cw_txp txp vss 40f
* wire, 200 um from mux drains to the pad
cw_txn txn vss 40f
* wire, 100 um from tapsw
cw_tmain tmain vss 20f
* wire, 100 um from tapsw
cw_tpost tpost vss 20f
* wire, 60 um between the two muxes
cw_ckm ckm vss 12f
* wire, 60 um between the two muxes
cw_ckmb ckmb vss 12f

.ends tx_out
