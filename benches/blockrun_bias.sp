block run, tail settling after park falls, tx_out as the load of tapdac

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/channel.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference current from 10 Mohm, into the 200 fF pad
iref vdd iref 50u
rirefsource vdd iref 10meg
cirefpad iref 0 200f

* logic boundary
* static lines share two kit buffers, and their wire loads are left out because they carry no current
xbone vdd vss vss vdd vdd one sky130_fd_sc_hd__buf_2
xbzero vss vss vss vdd vdd zero sky130_fd_sc_hd__buf_2

* park falls in the transient, while the operating point alone takes the dc value and so the running state
vpark parks 0 dc 0 pwl(0 @VDD@ @FALL@ @VDD@ @FALL_END@ 0)
xbpark parks vss vss vdd vdd park sky130_fd_sc_hd__buf_2
cw_park park vss 80f

* bias and tail, with ammeters on the unit lines
xbias iref vdd park btail bdcc vdd vss bias
xtapdac btail park sink1 sink2 sink4 sink8 sink25 vdd vss tapdac
vsense1 u1 sink1 0
vsense2 u2 sink2 0
vsense4 u4 sink4 0
vsense8 u8 sink8 0
vsense25 u25 sink25 0

* output stage at tap 0, muxes held with ckm high and a one on every data input
xtx one zero one zero one zero one zero one zero zero zero zero zero @TRIM_PINS@
+ u1 u2 u4 u8 u25 park txp txn vdd vss tx_out

* pads and termination
xtxpad txp txn txpad
rterm txp txn 100

.options klu
.control
set num_threads=1
set wr_singlescale
op
let running = i(vsense1) + i(vsense2) + i(vsense4) + i(vsense8) + i(vsense25)
echo tail_running $&running
tran 10p @STOP@ 0 @MAXSTEP@
let tail = i(vsense1) + i(vsense2) + i(vsense4) + i(vsense8) + i(vsense25)
wrdata @DIR@/@PREFIX@_tail.txt tail v(park)
rusage all
.endc

.end
