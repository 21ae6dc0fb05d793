postcursor tran, retime and tx_out at tap 15, single ones in an even and an odd UI

.include @HEADER@
.include @NETLIST@

.param ui=312.5p trim=@TRIM@ duty_code=@DCC@
* de and do move this long after a clk_p rise, about half a period away from the ckm rise that takes them
.param launch=@LAUNCH@p
* the even single one rides on de in pair 6 and the odd one on do in pair 11
.param teven={125p+6*2*ui+launch} todd={125p+11*2*ui+launch}

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u
ven en 0 {vdd}
vpark park 0 0

* clock path, clock from 50 ohm high @CLK_HIGH@ of the period
vclkp clkps 0 pulse(0 {vdd} 100p 50p 50p {@CLK_HIGH@*2*ui-50p} {2*ui})
vclkn clkns 0 pulse({vdd} 0 100p 50p 50p {@CLK_HIGH@*2*ui-50p} {2*ui})
rclkp clkps clk_p 50
rclkn clkns clk_n 50
xrx clk_p clk_n park ck ckb vdd vss clkrx
* wire, 200 um to dcc and the divider
cw_ck ck vss 20f
xenable park clken vdd vss park_inv
xdcc ck ckb dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 clken bdcc cko ckbo vdd vss dcc
xclkbuf cko ckbo clken ckm ckmb ckr ckrb vdd vss clkbuf
vdcc0 dcc0 0 {vdd*(duty_code%2)}
vdcc1 dcc1 0 {vdd*(floor(duty_code/2)%2)}
vdcc2 dcc2 0 {vdd*(floor(duty_code/4)%2)}
vdcc3 dcc3 0 {vdd*(floor(duty_code/8)%2)}
vdcc4 dcc4 0 {vdd*(floor(duty_code/16)%2)}
vdcc5 dcc5 0 {vdd*(floor(duty_code/32)%2)}

* bias and tail
xbias iref en park btail bdcc vdd vss bias
xdac btail park u1 u2 u4 u8 u25 vdd vss tapdac

* data from kit buffers
vde des 0 pwl(0 0 {teven} 0 {teven+50p} {vdd} {teven+2*ui} {vdd} {teven+2*ui+50p} 0)
vdo dos 0 pwl(0 0 {todd} 0 {todd+50p} {vdd} {todd+2*ui} {vdd} {todd+2*ui+50p} 0)
xbufde des vss vss vdd vdd de sky130_fd_sc_hd__buf_2
xbufdo dos vss vss vdd vdd do sky130_fd_sc_hd__buf_2
* wire, 300 um from the serializer
cw_de de vss 30f
* wire, 300 um from the serializer
cw_do do vss 30f

* retime and predrivers
xretime de do ckr ckrb me meb mo mob pe peb po pob vdd vss retime
xdrvme me meb mein mebin vdd vss predrv
xdrvmo mo mob moin mobin vdd vss predrv
xdrvpe pe peb pein pebin vdd vss predrv
xdrvpo po pob poin pobin vdd vss predrv

* output stage at tap 15
vtap0 tap0 0 {vdd}
vtap1 tap1 0 {vdd}
vtap2 tap2 0 {vdd}
vtap3 tap3 0 {vdd}
vtrim0 trim0 0 {vdd*(trim%2)}
vtrim1 trim1 0 {vdd*(floor(trim/2)%2)}
vtrim2 trim2 0 {vdd*(floor(trim/4)%2)}
vtrim3 trim3 0 {vdd*(floor(trim/8)%2)}
vtrim4 trim4 0 {vdd*(floor(trim/16)%2)}
xout mein mebin moin mobin pein pebin poin pobin ckm ckmb tap3 tap2 tap1 tap0 trim4 trim3 trim2 trim1 trim0
+ u1 u2 u4 u8 u25 park txp txn vdd vss tx_out

* pads and far-end termination
cpadp txp 0 200f
cpadn txn 0 200f
rterm txp txn 100

* a 4 ps step gives the same post cursor delays to 0.001 UI as 2 ps at tt and ss, and 0.001 UI later at ff
.control
set num_threads=1
tran 4p 10n
let pad = v(txp) - v(txn)
wrdata @DIR@/postcursor_pad.txt pad
let ui = 312.5e-12
let t_even = 125e-12 + 12 * ui + @LAUNCH@e-12
let t_odd = 125e-12 + 22 * ui + @LAUNCH@e-12

* each pulse: baseline before it, main peak and post dip, crossing centres at half height
let start = t_even
let index = 0
while index < 2
  let quiet_from = start - 1.2e-9
  let quiet_to = start - 0.2e-9
  let stop = start + 2.2e-9
  meas tran base avg pad from=$&quiet_from to=$&quiet_to
  meas tran peak max pad from=$&start to=$&stop
  meas tran dip min pad from=$&start to=$&stop
  let main_level = (base + peak) / 2
  let post_level = (base + dip) / 2
  meas tran main_up when pad=$&main_level rise=1 from=$&start
  meas tran main_down when pad=$&main_level fall=1 from=$&start
  meas tran post_down when pad=$&post_level fall=1 from=$&start
  meas tran post_up when pad=$&post_level rise=1 from=$&start
  let delay_ui = ((post_down + post_up) - (main_up + main_down)) / 2 / ui
  let post_mv = (base - dip) * 1000
  let main_mv = (peak - base) * 1000
  if index eq 0
    echo postcursor_even $&delay_ui $&post_mv $&main_mv
  else
    echo postcursor_odd $&delay_ui $&post_mv $&main_mv
  end
  let start = t_odd
  let index = index + 1
end
.endc

.end
