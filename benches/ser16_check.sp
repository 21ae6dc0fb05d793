ser16 and clkdiv serialisation check

.include models.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/div2.sp
.include ../spice/clkdiv.sp
.include ../spice/mux2_tspc.sp
.include ../spice/ser16.sp

vdd_div vdd_div 0 {vdd}
vdd_ser vdd_ser 0 {vdd}
vdd vdd 0 {vdd}
vss vss 0 0

* 1.6 GHz clock, 45 % high, 30 ps 20-80 edges from 50 ohm, two kit inverters as the receiver
vclk source 0 pulse(0 {vdd} 100p 50p 50p 231.25p 625p)
rsource source clk_in 50
xrx1 clk_in vss vss vdd vdd ckn sky130_fd_sc_hd__clkinv_4
xrx2 ckn vss vss vdd vdd ck sky130_fd_sc_hd__clkinv_4
cw_ck ck 0 20f  $ wire, 200 um to the divider

* the first ck edge raises every divided clock, so word 0 is taken at ck edge 0
* the stages start as the reset leaves them, with the reset already released
xdiv ck vss ck800 ck400 ck200 ck100 ck800b ck400b ck200b ck100b vdd_div vss clkdiv
.ic v(xdiv.xdiv800.state)=0 v(xdiv.xdiv400.state)=0 v(xdiv.xdiv200.state)=0 v(xdiv.xdiv100.state)=0
.ic v(xdiv.xrelease.xsync1.state)=0 v(xdiv.xrelease.xsync2.state)=0

* logic loads, clk200 also clocks the data flops
xroot200 ck200 vss vss vdd vdd clk200 sky130_fd_sc_hd__buf_2
cw_ck200 ck200 0 50f  $ wire, 500 um to the logic
xroot100 ck100 vss vss vdd vdd wclk sky130_fd_sc_hd__buf_2
cw_ck100 ck100 0 50f  $ wire, 500 um to the logic

* prbs7 words, word n holds bits 16n to 16n+15 with d0 first, changing mid-word
vpattern0 pattern0 0 pwl(0 0)
vpattern1 pattern1 0 pwl(0 0 12625p 0 12675p {vdd} 17625p {vdd} 17675p 0)
vpattern2 pattern2 0 pwl(0 0 2625p 0 2675p {vdd})
vpattern3 pattern3 0 pwl(0 0 12625p 0 12675p {vdd} 17625p {vdd} 17675p 0)
vpattern4 pattern4 0 pwl(0 0 2625p 0 2675p {vdd} 17625p {vdd} 17675p 0)
vpattern5 pattern5 0 pwl(0 0 7625p 0 7675p {vdd})
vpattern6 pattern6 0 pwl(0 {vdd} 2625p {vdd} 2675p 0)
vpattern7 pattern7 0 pwl(0 0 12625p 0 12675p {vdd} 17625p {vdd} 17675p 0)
vpattern8 pattern8 0 pwl(0 0 2625p 0 2675p {vdd} 12625p {vdd} 12675p 0 17625p 0 17675p {vdd})
vpattern9 pattern9 0 pwl(0 0 2625p 0 2675p {vdd} 12625p {vdd} 12675p 0 17625p 0 17675p {vdd})
vpattern10 pattern10 0 pwl(0 0 2625p 0 2675p {vdd} 12625p {vdd} 12675p 0)
vpattern11 pattern11 0 pwl(0 0 2625p 0 2675p {vdd} 7625p {vdd} 7675p 0 17625p 0 17675p {vdd})
vpattern12 pattern12 0 pwl(0 {vdd} 2625p {vdd} 2675p 0 7625p 0 7675p {vdd})
vpattern13 pattern13 0 pwl(0 {vdd} 2625p {vdd} 2675p 0 12625p 0 12675p {vdd} 17625p {vdd} 17675p 0)
vpattern14 pattern14 0 pwl(0 0 2625p 0 2675p {vdd})
vpattern15 pattern15 0 pwl(0 0)

xflop0 clk200 pattern0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xdrive0 q0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xflop1 clk200 pattern1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xdrive1 q1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xflop2 clk200 pattern2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xdrive2 q2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xflop3 clk200 pattern3 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xdrive3 q3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xflop4 clk200 pattern4 vss vss vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
xdrive4 q4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xflop5 clk200 pattern5 vss vss vdd vdd q5 sky130_fd_sc_hd__dfxtp_1
xdrive5 q5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xflop6 clk200 pattern6 vss vss vdd vdd q6 sky130_fd_sc_hd__dfxtp_1
xdrive6 q6 vss vss vdd vdd d6 sky130_fd_sc_hd__buf_2
xflop7 clk200 pattern7 vss vss vdd vdd q7 sky130_fd_sc_hd__dfxtp_1
xdrive7 q7 vss vss vdd vdd d7 sky130_fd_sc_hd__buf_2
xflop8 clk200 pattern8 vss vss vdd vdd q8 sky130_fd_sc_hd__dfxtp_1
xdrive8 q8 vss vss vdd vdd d8 sky130_fd_sc_hd__buf_2
xflop9 clk200 pattern9 vss vss vdd vdd q9 sky130_fd_sc_hd__dfxtp_1
xdrive9 q9 vss vss vdd vdd d9 sky130_fd_sc_hd__buf_2
xflop10 clk200 pattern10 vss vss vdd vdd q10 sky130_fd_sc_hd__dfxtp_1
xdrive10 q10 vss vss vdd vdd d10 sky130_fd_sc_hd__buf_2
xflop11 clk200 pattern11 vss vss vdd vdd q11 sky130_fd_sc_hd__dfxtp_1
xdrive11 q11 vss vss vdd vdd d11 sky130_fd_sc_hd__buf_2
xflop12 clk200 pattern12 vss vss vdd vdd q12 sky130_fd_sc_hd__dfxtp_1
xdrive12 q12 vss vss vdd vdd d12 sky130_fd_sc_hd__buf_2
xflop13 clk200 pattern13 vss vss vdd vdd q13 sky130_fd_sc_hd__dfxtp_1
xdrive13 q13 vss vss vdd vdd d13 sky130_fd_sc_hd__buf_2
xflop14 clk200 pattern14 vss vss vdd vdd q14 sky130_fd_sc_hd__dfxtp_1
xdrive14 q14 vss vss vdd vdd d14 sky130_fd_sc_hd__buf_2
xflop15 clk200 pattern15 vss vss vdd vdd q15 sky130_fd_sc_hd__dfxtp_1
xdrive15 q15 vss vss vdd vdd d15 sky130_fd_sc_hd__buf_2

vpark park_level 0 0
xpark park_level vss vss vdd vdd park sky130_fd_sc_hd__buf_2
xser d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ck200 ck400 ck800 park de do vdd_ser vss ser16
cde de 0 10f
cw_de de 0 30f  $ wire, 300 um to retime
cdo do 0 10f
cw_do do 0 30f  $ wire, 300 um to retime

.control
set num_threads=1
tran 10p 36n

* sample each pair 200 ps after the ck edge that follows its launch
let half = v(vdd)[0] / 2
meas tran tck when v(ck)=$&half rise=1
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
let errors = 0
let pair = 0
while pair < 32
  let at = tck + (22 + pair) * 625p + 200p
  meas tran even find v(de) at=$&at
  meas tran odd find v(do) at=$&at
  let errors = errors + ((even gt half) ne sent[2 * pair]) + ((odd gt half) ne sent[2 * pair + 1])
  let pair = pair + 1
end
echo bits = 64
echo errors = $&errors

meas tran i_div avg i(vdd_div) from=15n to=35n
meas tran i_ser avg i(vdd_ser) from=15n to=35n
let clkdiv_uw = -i_div * v(vdd)[0] * 1e6
let ser16_uw = -i_ser * v(vdd)[0] * 1e6
echo clkdiv_uw = $&clkdiv_uw
echo ser16_uw = $&ser16_uw
.endc

.end
