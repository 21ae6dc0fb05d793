block run, small-signal impedance at each pad with the tail on, every trim code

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

* trim code, set by alter
vtrim0 trim0s 0 0
vtrim1 trim1s 0 0
vtrim2 trim2s 0 0
vtrim3 trim3s 0 0
vtrim4 trim4s 0 0
xbtrim0 trim0s vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbtrim1 trim1s vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbtrim2 trim2s vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbtrim3 trim3s vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbtrim4 trim4s vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2

* bias and tail
xbias iref vdd zero btail bdcc vdd vss bias
xtapdac btail zero u1 u2 u4 u8 u25 vdd vss tapdac

* output stage at tap 0, muxes held with ckm high and a one on every data input, so txn carries the tail
xtx one zero one zero one zero one zero one zero zero zero zero zero trim4 trim3 trim2 trim1 trim0
+ u1 u2 u4 u8 u25 zero txp txn vdd vss tx_out

* pads and a 1 A ac probe on each, one at a time
xtxpad txp txn txpad
iprobep 0 txp dc 0 ac 1
iproben 0 txn dc 0 ac 0

.options klu
.control
set num_threads=1
foreach code @CODES@
  let level0 = @VDD@ * (floor($code / 1) % 2)
  let level1 = @VDD@ * (floor($code / 2) % 2)
  let level2 = @VDD@ * (floor($code / 4) % 2)
  let level3 = @VDD@ * (floor($code / 8) % 2)
  let level4 = @VDD@ * (floor($code / 16) % 2)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  alter iprobep acmag = 1
  alter iproben acmag = 0
  ac lin 1 1meg 1meg
  let zp = real(v(txp))
  echo zload_txp $code $&zp
  alter iprobep acmag = 0
  alter iproben acmag = 1
  ac lin 1 1meg 1meg
  let zn = real(v(txn))
  echo zload_txn $code $&zn
  destroy all
end
rusage all
.endc

.end
