outstage ac, differential return loss at the pads, tx_out with tapdac and bias holding a steady one

.include @HEADER@
.include @NETLIST@

.param trim=@TRIM@

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u
ven en 0 {vdd}
vpark park 0 0

* bias and tail
xbias iref en park btail bdcc vdd vss bias
xdac btail park sink1 sink2 sink4 sink8 sink25 vdd vss tapdac
vsense1 u1 sink1 0
vsense2 u2 sink2 0
vsense4 u4 sink4 0
vsense8 u8 sink8 0
vsense25 u25 sink25 0

* output stage
xout me meb mo mob pe peb po pob ckm ckmb tap3 tap2 tap1 tap0 trim4 trim3 trim2 trim1 trim0
+ u1 u2 u4 u8 u25 park txp txn vdd vss tx_out

* pads
cpadp txp 0 200f
cpadn txn 0 200f

* trim code nearest 50 ohm, from the zload sweep
vtrim0 trim0 0 {vdd*(trim%2)}
vtrim1 trim1 0 {vdd*(floor(trim/2)%2)}
vtrim2 trim2 0 {vdd*(floor(trim/4)%2)}
vtrim3 trim3 0 {vdd*(floor(trim/8)%2)}
vtrim4 trim4 0 {vdd*(floor(trim/16)%2)}

* tap code 0
vtap0 tap0 0 0
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0

* clocks held with ckm high, so the me and pe pairs steer
vckm ckms 0 {vdd}
vckmb ckmbs 0 0
rckm ckms ckm 25
rckmb ckmbs ckmb 25

* every data input a steady one through predrv
vone one 0 {vdd}
vzero zero 0 0
xdrvme one zero me meb vdd vss predrv
xdrvmo one zero mo mob vdd vss predrv
xdrvpe one zero pe peb vdd vss predrv
xdrvpo one zero po pob vdd vss predrv

* differential port, 100 ohm
* the midpoint is grounded for ac only, so the common mode is terminated in 25 ohm as in a mixed-mode port
* while at dc the port is the far end's floating 100 ohm and the pads keep the operating point of the link
vportp portp mid dc 0 ac 0.5
vportn portn mid dc 0 ac 0.5 180
rportp portp txp 50
rportn portn txn 50
cmid mid 0 1u

.control
set num_threads=1
op
let tail = i(vsense1) + i(vsense2) + i(vsense4) + i(vsense8) + i(vsense25)
let common = (v(txp) + v(txn)) / 2
let supply = v(vdd)
echo outstage_ac_op $&tail $&common $&supply
destroy

* 12 points an octave over exactly six octaves, so both band edges are points of the sweep
ac oct 12 50e6 3.2e9
let vdiff = v(txp) - v(txn)
let idiff = ((v(portp) - v(txp)) - (v(portn) - v(txn))) / 100
let zdd = vdiff / idiff
let sdd11 = db((zdd - 100) / (zdd + 100))
let zre = real(zdd)
let zim = imag(zdd)
set wr_singlescale
wrdata @DIR@/outstage_ac.txt sdd11 zre zim
.endc

.end
