outstage tran, tx_out with tapdac and bias into pads and 100 ohm, every tap code

.include @HEADER@
.include @NETLIST@

.param ui=312.5p trim=@TRIM@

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

* pads and far-end termination
cpadp txp 0 200f
cpadn txn 0 200f
rterm txp txn 100

* trim code nearest 50 ohm, from the zload sweep
vtrim0 trim0 0 {vdd*(trim%2)}
vtrim1 trim1 0 {vdd*(floor(trim/2)%2)}
vtrim2 trim2 0 {vdd*(floor(trim/4)%2)}
vtrim3 trim3 0 {vdd*(floor(trim/8)%2)}
vtrim4 trim4 0 {vdd*(floor(trim/16)%2)}

* tap code, set by alter below
vtap0 tap0 0 0
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0

* half-rate clock at the mux pins, 25 ohm source, 24 ps 20-80 edges
* ck crosses mid-rail at 0.5 ns and every 625 ps after, so even UIs start there
vckm ckms 0 pulse(0 {vdd} 480p 40p 40p {ui-40p} {2*ui})
vckmb ckmbs 0 pulse({vdd} 0 480p 40p 40p {ui-40p} {2*ui})
rckm ckms ckm 25
rckmb ckmbs ckmb 25

* data through predrv
* bits from 0.5 ns: 2 zeros, 8 ones, 8 zeros, then 1010 for 8 UIs
* me and pe launch in the middle of ck low, mo and po in the middle of ck high, 60 ps early for predrv
* pe carries the previous odd bit and po the previous even bit
vme mes 0 pwl(0 0 908.75p 0 958.75p {vdd} 3408.75p {vdd} 3458.75p 0 5908.75p 0 5958.75p {vdd})
vmeb mebs 0 pwl(0 {vdd} 908.75p {vdd} 958.75p 0 3408.75p 0 3458.75p {vdd} 5908.75p {vdd} 5958.75p 0)
vmo mos 0 pwl(0 0 1221.25p 0 1271.25p {vdd} 3721.25p {vdd} 3771.25p 0)
vmob mobs 0 pwl(0 {vdd} 1221.25p {vdd} 1271.25p 0 3721.25p 0 3771.25p {vdd})
vpe pes 0 pwl(0 0 1533.75p 0 1583.75p {vdd} 4033.75p {vdd} 4083.75p 0)
vpeb pebs 0 pwl(0 {vdd} 1533.75p {vdd} 1583.75p 0 4033.75p 0 4083.75p {vdd})
vpo pos 0 pwl(0 0 1221.25p 0 1271.25p {vdd} 3721.25p {vdd} 3771.25p 0 6221.25p 0 6271.25p {vdd})
vpob pobs 0 pwl(0 {vdd} 1221.25p {vdd} 1271.25p 0 3721.25p 0 3771.25p {vdd} 6221.25p {vdd} 6271.25p 0)
rme mes mein 100
rmeb mebs mebin 100
rmo mos moin 100
rmob mobs mobin 100
rpe pes pein 100
rpeb pebs pebin 100
rpo pos poin 100
rpob pobs pobin 100
xdrvme mein mebin me meb vdd vss predrv
xdrvmo moin mobin mo mob vdd vss predrv
xdrvpe pein pebin pe peb vdd vss predrv
xdrvpo poin pobin po pob vdd vss predrv

.control
set num_threads=1
let code = 0
op
let level = v(vdd)
set supply = $&level
while code < 16
  let bit0 = $supply * (code % 2)
  let bit1 = $supply * (floor(code / 2) % 2)
  let bit2 = $supply * (floor(code / 4) % 2)
  let bit3 = $supply * (floor(code / 8) % 2)
  alter vtap0 dc = $&bit0
  alter vtap1 dc = $&bit1
  alter vtap2 dc = $&bit2
  alter vtap3 dc = $&bit3
  tran 4p 8.65n
  set tap = $&code
  wrdata @DIR@/outstage_tap{$tap}.txt v(txp)-v(txn)
  let tail = i(vsense1) + i(vsense2) + i(vsense4) + i(vsense8) + i(vsense25)
  meas tran tail_avg avg tail from=1.1n to=8.6n
  echo outstage_tail $&code $&tail_avg
  destroy
  let code = code + 1
end
.endc

.end
