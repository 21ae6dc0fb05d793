block run, even and odd UIs at the pad through the clock path, retime and tx_out

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/tx_out.sp
.include @ROOT@/spice/clkdiv.sp
.include @ROOT@/benches/channel.sp

.param ui=312.5p

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference current from 10 Mohm, into the 200 fF pad
iref vdd iref 50u
rirefsource vdd iref 10meg
cirefpad iref 0 200f

* 45 % clock from 50 ohm
vclkp clkps 0 pulse(0 {vdd} 100p 50p 50p 231.25p {2*ui})
vclkn clkns 0 pulse({vdd} 0 100p 50p 50p 231.25p {2*ui})
rclkp clkps clk_p 50
rclkn clkns clk_n 50

* the blocks shared with the dcc table run (benches/dccsense_sweep.sp) come first, with the same names and in the same order:
* the kit draws each device's mismatch in the order ngspice expands the deck, so only then is a sample the same circuit in both runs

* clock path
xclkrx clk_p clk_n zero ck ckb vdd vss clkrx
xpark zero en vdd vss park_inv
xdcc ck ckb @DCC_PINS@ en bdcc cko ckbo vdd vss dcc
xclkbuf cko ckbo en ckm ckmb vdd vss clkbuf

* retime and predrivers
* de and do held apart, so the pad carries 1010
xretime one zero ckm ckmb rme rmeb rmo rmob rpe rpeb rpo rpob vdd vss retime
xpdme rme rmeb me meb vdd vss predrv
xpdmo rmo rmob mo mob vdd vss predrv
xpdpe rpe rpeb pe peb vdd vss predrv
xpdpo rpo rpob po pob vdd vss predrv

* output stage, tail and bias
xtx me meb mo mob pe peb po pob ckm ckmb @TAP_PINS@ @TRIM_PINS@
+ u1 u2 u4 u8 u25 zero txp txn vdd vss tx_out
xtapdac btail zero u1 u2 u4 u8 u25 vdd vss tapdac
xbias iref vdd zero btail bdcc vdd vss bias

* the rest after them: the divider on ck and the duty sensor on the mux clock pins, as in the slice
xclkdiv ck ck800 ck400 ck200 ck100 ck800b ck400b ck200b ck100b vdd vss clkdiv
xsense ckm ckmb avgp avgn vdd vss dccsense

* logic boundary
* static lines share two kit buffers, and their wire loads are left out because they carry no current
xbone vdd vss vss vdd vdd one sky130_fd_sc_hd__buf_2
xbzero vss vss vss vdd vdd zero sky130_fd_sc_hd__buf_2

* wire loads, as in the slice
cw_ck ck vss 20f
cw_ckm ckm vss 20f
cw_ckmb ckmb vss 20f
cw_me me vss 12f
cw_meb meb vss 12f
cw_mo mo vss 12f
cw_mob mob vss 12f
cw_pe pe vss 12f
cw_peb peb vss 12f
cw_po po vss 12f
cw_pob pob vss 12f

* pads and termination
xtxpad txp txn txpad
rterm txp txn 100

.options klu
.control
set num_threads=1
set wr_singlescale
tran 1p @STOP@ 0 @MAXSTEP@
let pad = v(txp) - v(txn)
wrdata @DIR@/@PREFIX@_pad.txt pad
rusage all
.endc

.end
