dccsense sweep, clock path into tx_out and retime, every dcc code in one transient

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/clocked_tx.sp

.option klu
.param period=625p trim=@TRIM@ tap=13

* the sensor starts near the clock mean, as a start from the operating point moves the ckm duty by a few ps for hundreds of ns
.ic v(avgp)={vdd/2} v(xsense.avgp1)={vdd/2} v(avgn)={vdd/2} v(xsense.avgn1)={vdd/2}

* the shared part first, so a mismatch sample draws the same devices as in the pad run
xpath clk_p clk_n park de do dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 tap3 tap2 tap1 tap0 trim4 trim3 trim2 trim1 trim0
+ iref ck ckm ckmb txp txn vdd vss clocked_tx

* the rest after it: the whole clkdiv on ck and the sensor on the mux clock pins, as in the slice.
* The release flops and the clear device of clkdiv load ck too, and set the ckm high time against ckmb by about 8 ps at tt
.include @ROOT@/spice/clkdiv.sp
xclkdiv ck div_reset ck800 ck400 ck200 ck100 ck800b ck400b ck200b ck100b vdd vss clkdiv
xsense ckm ckmb avgp avgn vdd vss dccsense

* divider reset, released at 1.5 ns as in the slice decks
vdiv_reset div_resets 0 pwl(0 {vdd} 1.5n {vdd} 1.56n 0)
xbdiv_reset div_resets vss vss vdd vdd div_reset sky130_fd_sc_hd__buf_2
cw_div_reset div_reset vss 40f

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u

* clock from 50 ohm, high @CLK_HIGH@ of the period
vclkp clkps 0 pulse(0 {vdd} 100p 50p 50p {@CLK_HIGH@*period-50p} {period})
vclkn clkns 0 pulse({vdd} 0 100p 50p 50p {@CLK_HIGH@*period-50p} {period})
rclkp clkps clk_p 50
rclkn clkns clk_n 50

* logic boundary
* code counts up through the window from two or three codes below it, three periods a code (seven after a change of four bits or more)
* after 5 ns of start-up, written by the script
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
