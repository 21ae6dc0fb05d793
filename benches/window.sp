window, setup and hold at the cmlmux data gates over the trained dcc code and the comparator offset

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/clocked_tx.sp

.option klu
.param period=625p trim=@TRIM@ tap=13 code=32 toggle=0 launch=0

* the sensor starts near the clock means, because a start from the rails loads ckm and ckmb unevenly for hundreds of ns
.ic v(avgp)={vdd/2} v(xsense.avgp1)={vdd/2} v(avgn)={vdd/2} v(xsense.avgn1)={vdd/2}

* slice path first, as in the dcc table and pad runs
xpath clk_p clk_n park de do dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 tap3 tap2 tap1 tap0 trim4 trim3 trim2 trim1 trim0
+ iref ck ckm ckmb txp txn vdd vss clocked_tx

* loads on ck and on the mux clock pins
* the sensor settles to the means of ckm and ckmb through its dc transfer, which a copy held at mid-rail gives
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

* dcc code from the logic boundary
vd0 dcc0s 0 {vdd*(code%2)}
vd1 dcc1s 0 {vdd*(floor(code/2)%2)}
vd2 dcc2s 0 {vdd*(floor(code/4)%2)}
vd3 dcc3s 0 {vdd*(floor(code/8)%2)}
vd4 dcc4s 0 {vdd*(floor(code/16)%2)}
vd5 dcc5s 0 {vdd*(floor(code/32)%2)}
xbd0 dcc0s vss vss vdd vdd dcc0 sky130_fd_sc_hd__buf_2
xbd1 dcc1s vss vss vdd vdd dcc1 sky130_fd_sc_hd__buf_2
xbd2 dcc2s vss vss vdd vdd dcc2 sky130_fd_sc_hd__buf_2
xbd3 dcc3s vss vss vdd vdd dcc3 sky130_fd_sc_hd__buf_2
xbd4 dcc4s vss vss vdd vdd dcc4 sky130_fd_sc_hd__buf_2
xbd5 dcc5s vss vss vdd vdd dcc5 sky130_fd_sc_hd__buf_2
* wire, 200 um to dcc
cw_dcc0 dcc0 vss 40f
cw_dcc1 dcc1 vss 40f
cw_dcc2 dcc2 vss 40f
cw_dcc3 dcc3 vss 40f
cw_dcc4 dcc4 vss 40f
cw_dcc5 dcc5 vss 40f

* held lines, tap 13 as the lane trains it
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

* data
* with toggle set, de and do swap every period from launch on, so each of me, mo, pe and po moves
* every period and in both directions. launch puts the de edges half a period from the ckm rise.
vde des 0 pulse({vdd} {vdd*(1-toggle)} {launch} 40p 40p {period-40p} {2*period})
vdo dos 0 pulse(0 {vdd*toggle} {launch} 40p 40p {period-40p} {2*period})
xbde des vss vss vdd vdd de sky130_fd_sc_hd__buf_2
xbdo dos vss vss vdd vdd do sky130_fd_sc_hd__buf_2
* wire, de and do 100 um from ser16
cw_de de vss 20f
cw_do do vss 20f

* pads and far-end termination
cpadp txp 0 200f
cpadn txn 0 200f
rterm txp txn 100

* sensor copy at mid-rail for its dc transfer, placed last so a mismatch sample draws the devices above as before
xsense_dc mid mid avgp_dc avgn_dc vdd vss dccsense
vmid mid 0 {vdd/2}

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2
let tperiod = 625e-12

* ckm phase and the de buffer delay, data launched at 0
alterparam code=32
alterparam toggle=1
reset
tran 4p 2n
meas tran ckm_rise when v(ckm)=$&half rise=last
meas tran de_fall when v(de)=$&half fall=1
let launch = ckm_rise + 0.5 * tperiod - de_fall
while launch > tperiod
  let launch = launch - tperiod
end
while launch < 0
  let launch = launch + tperiod
end
set launchtext = "$&launch"
destroy all
alterparam launch=$launchtext
echo "window_launch $launchtext"

* reach codes, then the trained code by false position on whole codes
* a reading is the mean of ckm - ckmb through the sensor's dc transfer over the last two periods of a run,
* which is what avgp - avgn settles to. Two periods are taken because clkdiv's load on ck makes ckm's duty alternate from one period to the next.
let from = 3.1e-9
let to = 4.35e-9
let lo = 0
let hi = 63
let rlo = 0
let rhi = 0
let done = vector(16) * 0 - 1
let runs = 0
let zero = -1
foreach step 0 63 32 @SEARCH@ -2 -3 -4
  let c = $step
  if c = -1
    if hi - lo <= 1 | rlo * rhi >= 0
      let c = -5
    else
      let c = nint(lo + rlo / (rlo - rhi) * (hi - lo))
      if c < lo + 1
        let c = lo + 1
      end
      if c > hi - 1
        let c = hi - 1
      end
    end
  end

  * trained code and offset codes
  * the comparator's 20 mV moves the trip point by 20 mV over the sensor gain between the two codes around
  * the zero. The loop dithers over the two codes around its trip point, so the outer one is taken each way.
  if c = -2
    if rlo * rhi < 0
      let zero = lo + rlo / (rlo - rhi)
      let gain = abs(rlo - rhi) / (hi - lo)
    else
      let gain = 1
      let zero = 63
      if abs(rlo) < abs(rhi)
        let zero = 0
      end
    end
    let shift = 0.02 / gain
    let c = nint(zero)
    echo "window_zero $&zero $&gain $&shift"
  end
  if c = -3
    let c = floor(zero - shift)
  end
  if c = -4
    let c = ceil(zero + shift)
  end
  if c < -4
    let c = -5
  end
  if c > 63
    let c = 63
  end
  if c < 0 & c > -5
    let c = 0
  end
  if $step < -1
    echo "window_code $step $&c"
  end

  let k = 0
  while k < runs
    if done[k] = c
      let c = -5
    end
    let k = k + 1
  end

  if c >= 0
    set codetext = "$&c"
    alterparam code=$codetext
    reset
    tran 4p 4.8n
    let diff = v(ckm) * v(avgp_dc) / v(mid) - v(ckmb) * v(avgn_dc) / v(mid)
    meas tran reading avg diff from=$&from to=$&to
    set readingtext = "$&reading"
    wrdata @DIR@/window_code_$codetext v(ckm) v(ckmb) v(xpath.me) v(xpath.meb) v(xpath.mo) v(xpath.mob) v(xpath.pe) v(xpath.peb) v(xpath.po) v(xpath.pob)
    echo "window_reading $codetext $readingtext"
    destroy all
    setplot const
    let reading = $readingtext
    let done[runs] = c
    let runs = runs + 1
    if c = 0
      let rlo = reading
    end
    if c = 63
      let rhi = reading
    end
    if c > 0 & c < 63 & zero < 0
      if reading * rlo > 0
        let lo = c
        let rlo = reading
      else
        let hi = c
        let rhi = reading
      end
    end
  end
end
echo "window_bracket $&lo $&rlo $&hi $&rhi"
.endc

.end
