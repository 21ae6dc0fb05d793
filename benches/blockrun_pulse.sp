block run, far-end pulse response of each tap code through the clock path, retime, tx_out and channel

.include @HEADER@
.include @NETLIST@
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

* clock from 50 ohm, high @CLK_HIGH@ of the period
vclkp clkps 0 pulse(0 {vdd} 100p 50p 50p {@CLK_HIGH@*2*ui-50p} {2*ui})
vclkn clkns 0 pulse({vdd} 0 100p 50p 50p {@CLK_HIGH@*2*ui-50p} {2*ui})
rclkp clkps clk_p 50
rclkn clkns clk_n 50

* logic boundary
* static lines share two kit buffers, and their wire loads are left out because they carry no current
xbone vdd vss vss vdd vdd one sky130_fd_sc_hd__buf_2
xbzero vss vss vss vdd vdd zero sky130_fd_sc_hd__buf_2

* tap code, one code per slot
vtap0 tap0s 0 pwl(@TAP0@)
vtap1 tap1s 0 pwl(@TAP1@)
vtap2 tap2s 0 pwl(@TAP2@)
vtap3 tap3s 0 pwl(@TAP3@)
xbtap0 tap0s vss vss vdd vdd tap0 sky130_fd_sc_hd__buf_2
xbtap1 tap1s vss vss vdd vdd tap1 sky130_fd_sc_hd__buf_2
xbtap2 tap2s vss vss vdd vdd tap2 sky130_fd_sc_hd__buf_2
xbtap3 tap3s vss vss vdd vdd tap3 sky130_fd_sc_hd__buf_2
cw_tap3 tap3 vss 40f
cw_tap2 tap2 vss 40f
cw_tap1 tap1 vss 40f
cw_tap0 tap0 vss 40f

* single ones, even on de and odd on do, removed by alter for the run at long zeros
vde des 0 pwl(@DE@)
vdo dos 0 pwl(@DO@)
xbde des vss vss vdd vdd de sky130_fd_sc_hd__buf_2
xbdo dos vss vss vdd vdd do sky130_fd_sc_hd__buf_2
cw_de de vss 20f
cw_do do vss 20f

* divider reset, released at 1.5 ns as in the slice decks
vdiv_reset div_resets 0 pwl(0 {vdd} 1.5n {vdd} 1.56n 0)
xbdiv_reset div_resets vss vss vdd vdd div_reset sky130_fd_sc_hd__buf_2
cw_div_reset div_reset vss 40f

* clock path
xclkrx clk_p clk_n zero ck ckb vdd vss clkrx
xpark zero en vdd vss park_inv
xdcc ck ckb @DCC_PINS@ en bdcc cko ckbo vdd vss dcc
xclkbuf cko ckbo en ckm ckmb ckr ckrb vdd vss clkbuf
xclkdiv ck div_reset ck800 ck400 ck200 ck100 ck800b ck400b ck200b ck100b vdd vss clkdiv

* retime and predrivers
xretime de do ckr ckrb rme rmeb rmo rmob rpe rpeb rpo rpob vdd vss retime
xpdme rme rmeb me meb vdd vss predrv
xpdmo rmo rmob mo mob vdd vss predrv
xpdpe rpe rpeb pe peb vdd vss predrv
xpdpo rpo rpob po pob vdd vss predrv

* output stage, tail and bias
xtx me meb mo mob pe peb po pob ckm ckmb tap3 tap2 tap1 tap0 @TRIM_PINS@
+ u1 u2 u4 u8 u25 zero txp txn vdd vss tx_out
xtapdac btail zero u1 u2 u4 u8 u25 vdd vss tapdac
xbias iref vdd zero btail bdcc vdd vss bias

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

* pads, channel and receiver
xtxpad txp txn txpad
xchannel txp txn rxp rxn channel
xrxpad rxp rxn rxpad

* retime latches start holding zeros, because the operating point could pick either state
.ic v(xretime.em)=0 v(xretime.emb)=@VDD@ v(xretime.es)=0 v(xretime.esb)=@VDD@
.ic v(xretime.el)=0 v(xretime.elb)=@VDD@ v(xretime.om)=0 v(xretime.omb)=@VDD@
.ic v(xretime.os)=0 v(xretime.osb)=@VDD@ v(xretime.poq)=0 v(xretime.poqb)=@VDD@
.ic v(xretime.peq)=0 v(xretime.peqb)=@VDD@

.options klu
.control
set num_threads=1
set wr_singlescale
tran 1p @STOP@ 0 @MAXSTEP@
let near = v(txp) - v(txn)
let far = v(rxp) - v(rxn)
wrdata @DIR@/@PREFIX@_ones.txt near far
destroy all

alter @vde[pwl] = [ 0 0 1 0 ]
alter @vdo[pwl] = [ 0 0 1 0 ]
tran 1p @STOP@ 0 @MAXSTEP@
let near = v(txp) - v(txn)
let far = v(rxp) - v(rxn)
wrdata @DIR@/@PREFIX@_zeros.txt near far
rusage all
.endc

.end
