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

.ends tx_out
