block run, even and odd UIs at the pad through the clock path, retime and tx_out

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/clocked_tx.sp
.include @ROOT@/spice/clkdiv.sp
.include @ROOT@/benches/channel.sp

.param ui=312.5p

* the sensor starts at the clock means, because a start from the rails loads ckm and ckmb unevenly
* for hundreds of ns and moves the pad's UIs by about 1.5 ps at tt
.ic v(avgp)={vdd/2} v(xsense.avgp1)={vdd/2} v(avgn)={vdd/2} v(xsense.avgn1)={vdd/2}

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

* the shared part first, so a mismatch sample draws the same devices as in the dcc table run
* de and do held apart, so the pad carries 1010
xpath clk_p clk_n zero one zero @DCC_PINS@ @TAP_PINS@ @TRIM_PINS@ iref ck ckm ckmb txp txn vdd vss clocked_tx

* the rest after it: the divider on ck and the duty sensor on the mux clock pins, as in the slice
xclkdiv ck div_reset ck800 ck400 ck200 ck100 ck800b ck400b ck200b ck100b vdd vss clkdiv
xsense ckm ckmb avgp avgn vdd vss dccsense

* logic boundary
* static lines share two kit buffers, and their wire loads are left out because they carry no current
xbone vdd vss vss vdd vdd one sky130_fd_sc_hd__buf_2
xbzero vss vss vss vdd vdd zero sky130_fd_sc_hd__buf_2

* divider reset, released at 1.5 ns as in the slice decks
vdiv_reset div_resets 0 pwl(0 {vdd} 1.5n {vdd} 1.56n 0)
xbdiv_reset div_resets vss vss vdd vdd div_reset sky130_fd_sc_hd__buf_2
cw_div_reset div_reset vss 40f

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
let pins = v(ckm) - v(ckmb)
wrdata @DIR@/@PREFIX@_clock.txt v(ckm) v(ckmb) pins
rusage all
.endc

.end
