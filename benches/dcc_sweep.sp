dcc code sweep, clkrx to clkbuf on the 45 % input clock

.include models.inc
.include spice/clkrx.sp
.include spice/dcc.sp
.include spice/clkbuf.sp

.param period=625p edge=50p duty=0.45 dwell={4*period} settle=2.5n

* supplies, one per block
vrx vddrx 0 {vdd}
vdc vdddc 0 {vdd}
vbf vddbf 0 {vdd}
vbn vddbn 0 {vdd}

* clock from 50 ohm, 30 ps 20-80 edges
vclkp clk_ps 0 pulse(0 {vdd} 0 {edge} {edge} {duty*period-edge} {period})
vclkn clk_ns 0 pulse({vdd} 0 0 {edge} {edge} {duty*period-edge} {period})
rclkp clk_ps clk_p 50
rclkn clk_ns clk_n 50

* dcc bias, the diode of the bias block
ibdcc vddbn bdcc 25u
xbdcc bdcc bdcc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code counts 0 to 63, one code per dwell after the start-up settles
vd0 d0s 0 pulse(0 {vdd} {settle+1*dwell} 50p 50p {1*dwell-50p} {2*dwell})
vd1 d1s 0 pulse(0 {vdd} {settle+2*dwell} 50p 50p {2*dwell-50p} {4*dwell})
vd2 d2s 0 pulse(0 {vdd} {settle+4*dwell} 50p 50p {4*dwell-50p} {8*dwell})
vd3 d3s 0 pulse(0 {vdd} {settle+8*dwell} 50p 50p {8*dwell-50p} {16*dwell})
vd4 d4s 0 pulse(0 {vdd} {settle+16*dwell} 50p 50p {16*dwell-50p} {32*dwell})
vd5 d5s 0 pulse(0 {vdd} {settle+32*dwell} 50p 50p {32*dwell-50p} {64*dwell})
rd0 d0s dcc0 500
rd1 d1s dcc1 500
rd2 d2s dcc2 500
rd3 d3s dcc3 500
rd4 d4s dcc4 500
rd5 d5s dcc5 500

* running, not parked
vpark park 0 0
ven en 0 {vdd}

xrx clk_p clk_n park ck ckb vddrx 0 clkrx
xdc ck ckb dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 en bdcc cko ckbo vdddc 0 dcc
xbf cko ckbo en ckm ckmb vddbf 0 clkbuf

* div2 gate, and 20 fF of wire to clkdiv
cdiv ck 0 10f
cw_ck ck 0 20f
* two cmlmux clock gates and the retime latches
cmuxm ckm 0 170f
cmuxmb ckmb 0 170f

.control
set num_threads=1
set numdgt=6
tran 1p 163.5n 0 2p

let period = 625e-12
let dwell = 4*period
let settle = 2.5e-9
let mid = 0.5*mean(v(vddrx))
let ckd = v(ckm) - v(ckmb)
let cko_high = vector(64)
let ckbo_low = vector(64)
let ckm_ui = vector(64)
let i = 0
while i < 64
  let t0 = settle + i*dwell + 1.5*period
  meas tran r1 when v(cko)=$&mid rise=1 td=$&t0
  meas tran f1 when v(cko)=$&mid fall=1 td=$&r1
  let cko_high[i] = f1 - r1
  meas tran f2 when v(ckbo)=$&mid fall=1 td=$&t0
  meas tran r2 when v(ckbo)=$&mid rise=1 td=$&f2
  let ckbo_low[i] = r2 - f2
  meas tran r3 when ckd=0 rise=1 td=$&t0
  meas tran f3 when ckd=0 fall=1 td=$&r3
  meas tran r4 when ckd=0 rise=1 td=$&f3
  let ckm_ui[i] = (f3 - r3) - (r4 - f3)
  let h = cko_high[i]*1e12
  let l = ckbo_low[i]*1e12
  let u = ckm_ui[i]*1e12
  echo "code $&i cko_high_ps $&h ckbo_low_ps $&l ckm_ui_diff_ps $&u"
  let i = i + 1
end

meas tran irx avg i(vrx) from=2.5n to=162.5n
meas tran idc avg i(vdc) from=2.5n to=162.5n
meas tran ibf avg i(vbf) from=2.5n to=162.5n

* reach and steps
let step = cko_high[1,63] - cko_high[0,62]
let stepb = ckbo_low[1,63] - ckbo_low[0,62]
let up = (cko_high[63] - cko_high[32])*1e12
let down = (cko_high[32] - cko_high[0])*1e12
let upb = (ckbo_low[63] - ckbo_low[32])*1e12
let downb = (ckbo_low[32] - ckbo_low[0])*1e12
let step_max = vecmax(step)*1e12
let step_min = vecmin(step)*1e12
let stepb_max = vecmax(stepb)*1e12
let stepb_min = vecmin(stepb)*1e12

* code nearest equal halves at ckm
let skew = abs(ckm_ui)
let best = 0
let k = 1
while k < 64
  if skew[k] < skew[best]
    let best = k
  end
  let k = k + 1
end
let best_ui = ckm_ui[best]*1e12
let mid_ui = ckm_ui[32]*1e12
let p_rx = -irx*2*mid*1e3
let p_dcc = -idc*2*mid*1e3
let p_buf = -ibf*2*mid*1e3

echo "cko_reach_up_ps = $&up"
echo "cko_reach_down_ps = $&down"
echo "ckbo_reach_up_ps = $&upb"
echo "ckbo_reach_down_ps = $&downb"
echo "cko_step_max_ps = $&step_max"
echo "cko_step_min_ps = $&step_min"
echo "ckbo_step_max_ps = $&stepb_max"
echo "ckbo_step_min_ps = $&stepb_min"
echo "best_code = $&best"
echo "best_ui_diff_ps = $&best_ui"
echo "mid_ui_diff_ps = $&mid_ui"
echo "clkrx_mw = $&p_rx"
echo "dcc_mw = $&p_dcc"
echo "clkbuf_mw = $&p_buf"
.endc

.end
