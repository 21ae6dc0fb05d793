outstage pad sweep, drawn tx_out parked, txp load at the pad common-mode level, every trim code

.include @HEADER@
.include @NETLIST@

* output stage parked, so only the txp load draws from the pad
xout me meb mo mob pe peb po pob ckm ckmb tap3 tap2 tap1 tap0 trim4 trim3 trim2 trim1 trim0
+ u1 u2 u4 u8 u25 park txp txn vdd vss tx_out
vdd vdd 0 {vdd}
vss vss 0 0
vpark park 0 {vdd}
vtap3 tap3 0 0
vtap2 tap2 0 0
vtap1 tap1 0 0
vtap0 tap0 0 0
vme me 0 0
vmeb meb 0 {vdd}
vmo mo 0 0
vmob mob 0 {vdd}
vpe pe 0 0
vpeb peb 0 {vdd}
vpo po 0 0
vpob pob 0 {vdd}
vckm ckm 0 0
vckmb ckmb 0 {vdd}
ru1 u1 0 1g
ru2 u2 0 1g
ru4 u4 0 1g
ru8 u8 0 1g
ru25 u25 0 1g
vtxn txn 0 {vdd-0.33}

* pad held 0.33 V below vdd, the drop of half the tail in both loads
vpad txp 0 {vdd-0.33}

* trim code, set by alter below
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

.control
set num_threads=1
let code = 0
op
let level = v(vdd)
set supply = $&level
while code < 32
  let bit0 = $supply * (code % 2)
  let bit1 = $supply * (floor(code / 2) % 2)
  let bit2 = $supply * (floor(code / 4) % 2)
  let bit3 = $supply * (floor(code / 8) % 2)
  let bit4 = $supply * (floor(code / 16) % 2)
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  alter vtrim3 dc = $&bit3
  alter vtrim4 dc = $&bit4
  op
  let ohm = 0.33 / abs(i(vpad))
  echo zload_code $&code $&ohm
  destroy
  let code = code + 1
end
.endc

.end
