dccsense sweep, clock path into tx_out and retime, every dcc code in one transient

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/tx_out.sp

.option klu
.param period=625p trim=@TRIM@ tap=13

* the sensor starts near the clock mean, as a start from the operating point moves the ckm duty by a few ps for hundreds of ns
.ic v(avgp)={vdd/2} v(xsense.avgp1)={vdd/2} v(avgn)={vdd/2} v(xsense.avgn1)={vdd/2}

* the blocks shared with the pad run (benches/blockrun_uiskew.sp) come first, with the same names and in the same order:
* the kit draws each device's mismatch in the order ngspice expands the deck, so only then is a sample the same circuit in both runs

* clock path as in the slice
xclkrx clk_p clk_n park ck ckb vdd vss clkrx
xpark park clken vdd vss park_inv
xdcc ck ckb dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 clken bdcc cko ckbo vdd vss dcc
xclkbuf cko ckbo clken ckm ckmb vdd vss clkbuf

* retime, predrivers and output stage
xretime de do ckm ckmb rme rmeb rmo rmob rpe rpeb rpo rpob vdd vss retime
xpdme rme rmeb me meb vdd vss predrv
xpdmo rmo rmob mo mob vdd vss predrv
xpdpe rpe rpeb pe peb vdd vss predrv
xpdpo rpo rpob po pob vdd vss predrv
xtx me meb mo mob pe peb po pob ckm ckmb tap3 tap2 tap1 tap0 trim4 trim3 trim2 trim1 trim0
+ u1 u2 u4 u8 u25 park txp txn vdd vss tx_out

* bias, en tied high as in the slice
xtapdac btail park u1 u2 u4 u8 u25 vdd vss tapdac
xbias iref vdd park btail bdcc vdd vss bias

* the rest after them: the first divider of clkdiv, the only load it puts on ck, and the sensor on
* the mux clock pins, as in the slice
xdiv800 ck ck800 ck800b vdd vss div2
xsense ckm ckmb avgp avgn vdd vss dccsense

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u

* clock, 45 % from 50 ohm
vclkp clkps 0 pulse(0 {vdd} 100p 50p 50p 231.25p {period})
vclkn clkns 0 pulse({vdd} 0 100p 50p 50p 231.25p {period})
rclkp clkps clk_p 50
rclkn clkns clk_n 50

* wire, ck 100 um to clkdiv
cw_ck ck vss 20f
* wire, ckm and ckmb 100 um to retime
cw_ckm ckm vss 20f
cw_ckmb ckmb vss 20f

* logic boundary
* code counts up, three periods a code (seven after a change of four bits or more) after 5 ns of start-up, written by the script
.include @DIR@/dccsense_codes.inc
xbd0 dcc0s vss vss vdd vdd dcc0 sky130_fd_sc_hd__buf_2
xbd1 dcc1s vss vss vdd vdd dcc1 sky130_fd_sc_hd__buf_2
xbd2 dcc2s vss vss vdd vdd dcc2 sky130_fd_sc_hd__buf_2
xbd3 dcc3s vss vss vdd vdd dcc3 sky130_fd_sc_hd__buf_2
xbd4 dcc4s vss vss vdd vdd dcc4 sky130_fd_sc_hd__buf_2
xbd5 dcc5s vss vss vdd vdd dcc5 sky130_fd_sc_hd__buf_2
* wire, dcc 200 um to dcc
cw_dcc0 dcc0 vss 40f
cw_dcc1 dcc1 vss 40f
cw_dcc2 dcc2 vss 40f
cw_dcc3 dcc3 vss 40f
cw_dcc4 dcc4 vss 40f
cw_dcc5 dcc5 vss 40f

* held lines, tap 13 as the lane trains it
* they are driven straight, as a kit buffer holding a rail adds only run time
vtap0 tap0 0 {vdd*(tap%2)}
vtap1 tap1 0 {vdd*(floor(tap/2)%2)}
vtap2 tap2 0 {vdd*(floor(tap/4)%2)}
vtap3 tap3 0 {vdd*(floor(tap/8)%2)}
vtrim0 trim0 0 {vdd*(trim%2)}
vtrim1 trim1 0 {vdd*(floor(trim/2)%2)}
vtrim2 trim2 0 {vdd*(floor(trim/4)%2)}
vtrim3 trim3 0 {vdd*(floor(trim/8)%2)}
vtrim4 trim4 0 {vdd*(floor(trim/16)%2)}
vpark park 0 0

* data held at de high and do low, so the pad toggles every UI and every period is alike
vde des 0 {vdd}
vdo dos 0 0
xbde des vss vss vdd vdd de sky130_fd_sc_hd__buf_2
xbdo dos vss vss vdd vdd do sky130_fd_sc_hd__buf_2
* wire, de and do 100 um from ser16
cw_de de vss 20f
cw_do do vss 20f

* wire, 60 um from each predrv
cw_me me vss 12f
cw_meb meb vss 12f
cw_mo mo vss 12f
cw_mob mob vss 12f
cw_pe pe vss 12f
cw_peb peb vss 12f
cw_po po vss 12f
cw_pob pob vss 12f

* pads and far-end termination
cpadp txp 0 200f
cpadn txn 0 200f
rterm txp txn 100

.control
set num_threads=1
tran 8p @STOP@
wrdata @DIR@/dccsense_sweep.txt v(ckm) v(ckmb)
.endc

.end
