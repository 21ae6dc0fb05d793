# tx_out layout from the kit's magic device generators, written to build/layout

source [file join [file dirname [info script]] draw.tcl]
start tx_out

# Electromigration follows the kit's technology LEF (average current at Tj 90 C): 2.8 mA/um on
# metal1 and metal2, 6.8 mA/um on metal3 and metal4, 0.29 mA per via1 cut and 0.48 mA per via2
# or via3 cut. Every path that carries the whole 12.5 mA tail (mux tails, tmain, tpost) is 2 um or
# more of metal3 or metal4 and crosses each via level through 36 or more cuts. txp and txn each carry
# half the tail on average, so their buses, trunks and load band are 1.2 to 1.8 um wide with 14 or
# more cuts a via. Each switch, leg and finger has cuts for its own share.
# The pad nets are kept short and off the mux sources because every fF on them costs return loss.

set xm 94.0

# zload pair, txp load on the left, txn load mirrored on the right
set legs {{4 16 6.06 192 32} {3 8 6.07 96 16} {2 4 6.09 48 8} {1 2 6.13 24 4} {0 1 6.2 12 2}
          {f1 10 6.07 120 20} {f2 10 6.07 120 20} {f3 10 6.07 120 20} {f4 10 6.07 120 20}}
set ysw -17.8
set yres -28.9
set band [list [expr {$yres - 5.0}] [expr {$yres - 3.2}]]
foreach side {p n} sign {-1 1} {
  set x 6.0
  foreach leg $legs {
    lassign $leg id rw rl pw pnf
    set cw [expr {$rw + 1.13}]
    set cx [expr {$xm + $sign * ($xm - $x - $cw / 2.0)}]
    set sw $side.s$id
    set r $side.r$id
    mos $sw p $pw $pnf 0.15 $cx $ysw [expr {$sign < 0 ? "left" : "right"}]
    res $r $rw $rl $cx $yres
    set h [g $sw h]

    # source to vdd above, drain down to the resistor head
    plate $sw 0 [expr {$ysw + 0.15}] [expr {$ysw + $h}]
    set xs [g $sw xs]
    rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {[g $r head] + 0.05}] [expr {[lindex $xs end] + 0.15}] [expr {$ysw - 0.15}]
    set k 0
    foreach xx $xs {
      if {$k % 2 == 1} {via via1 [expr {$xx - 0.13}] [expr {$ysw - $h + 0.1}] [expr {$xx + 0.13}] [expr {$ysw - 0.2}]}
      incr k
    }
    set hx [expr {$rw / 2.0 - 0.1}]
    via via1 [expr {$cx - $hx}] [expr {[g $r head] + 0.15}] [expr {$cx + $hx}] [expr {[g $r head] + 1.85}]
    via via1 [expr {$cx - $hx}] [expr {[g $r foot] - 1.85}] [expr {$cx + $hx}] [expr {[g $r foot] - 0.15}]
    via via2 [expr {$cx - $hx}] [expr {[g $r foot] - 1.85}] [expr {$cx + $hx}] [expr {[g $r foot] - 0.15}]

    pin z [expr {$id in {f1 f2 f3 f4} ? "vss" : "$side.trimb$id"}] {*}[gpin $sw up]
    if {$id == 3} {pin z vdd $cx [expr {$ysw + $h - 0.05}] m2}
    set x [expr {$x + $cw + 0.6}]
  }

  # vdd band over the sources and the pad band under the resistor feet
  set a [expr {$xm + $sign * ($xm - 6.0)}]
  rect metal3 $a [expr {$ysw + 0.3}] $xm [expr {$ysw + 3.0}]
  rect metal3 [expr {$xm + $sign * ($xm - 6.3)}] [lindex $band 0] [expr {$xm + $sign * 0.5}] [lindex $band 1]
  rect nwell $a [expr {$ysw - 4.1}] $xm [expr {$ysw + 4.1}]

  # nwell tie along the top of the switch row
  rail [expr {min($a, $xm)}] [expr {max($a, $xm)}] [expr {$ysw + 3.83}]
  pin z vdd [expr {$xm + $sign * 2.0}] [expr {$ysw + 3.83}]

  # trim inverters, pmos over the trim legs and nmos over the first fixed leg
  set bar [expr {$sign < 0 ? "left" : "right"}]
  for {set k 0} {$k < 5} {incr k} {
    set cx [expr {$xm + $sign * ($xm - 8.4 - $k * 2.2)}]
    mos $side.ip$k p 1 1 0.15 $cx -4.33 $bar
    set cx [expr {$xm + $sign * ($xm - 47.6 - $k * 2.2)}]
    mos $side.in$k n 0.5 1 0.15 $cx -4.035 $bar
    foreach inv [list $side.ip$k $side.in$k] supply {vdd vss} {
      pin z trim$k {*}[gpin $inv down]
      pin z $supply {*}[spin $inv [expr {$sign < 0 ? 0 : 1}] down]
      pin z $side.trimb$k {*}[spin $inv [expr {$sign < 0 ? 1 : 0}] down]
    }
  }
  foreach x0 {7.0 46.2} x1 {18.0 57.4} supply {vdd vss} {
    set a [expr {$xm + $sign * ($xm - $x0 + 0.5)}]
    set b [expr {$xm + $sign * ($xm - $x1)}]
    rail [expr {min($a, $b)}] [expr {max($a, $b)}] -3.0
    pin z $supply [expr {$xm + $sign * ($xm - $x0 + 0.2)}] -3.0
  }
  set a [expr {$xm + $sign * ($xm - 7.2)}]
  set b [expr {$xm + $sign * ($xm - 18.1)}]
  rect nwell $a -2.7 $b -5.95
}
channel z -6.0 {vdd vss trim0 trim1 trim2 trim3 trim4 {p.trimb0 n.trimb0} {p.trimb1 n.trimb1}
  {p.trimb2 n.trimb2} {p.trimb3 n.trimb3} {p.trimb4 n.trimb4}}

# cmlmux rows, main below the loads and post below main's channel
# Sources and gates face down, drains up. The row runs a, ab, the ckb dummy and ck, then its mirror image.
proc mux {m ch cy gates} {
  global xm
  lassign $gates a ab b bb ck ckb
  set row [list xa nl 64 8 $a left  xab nl 64 8 $ab left  xna nl 80 8 $ckb left  xck nl 160 16 $ck left \
                xckb nl 160 16 $ckb right  xnb nl 80 8 $ck right  xbb nl 64 8 $bb right  xb nl 64 8 $b right]
  set x [expr {$xm - 25.86}]
  foreach {id kind W nf gate side} $row {
    set bw [expr {$nf * 0.48 + 1.14}]
    mos $m.$id $kind $W $nf 0.15 [expr {$x + $bw / 2.0}] $cy $side
    pin $ch $gate {*}[gpin $m.$id down]
    set x [expr {$x + $bw + 0.6}]
  }

  foreach id {xa xab xna xck xckb xnb xbb xb} {
    set h [g $m.$id h]
    plate $m.$id 0 [expr {$cy - 0.15}] [expr {$cy - $h}]
    plate $m.$id 1 [expr {$cy + 0.15}] [expr {$cy + $h}]
  }
  foreach group {{xa xna} {xck xckb} {xnb xb}} {
    lassign $group first last
    rect metal3 [expr {[lindex [g $m.$first xs] 0] - 0.15}] [expr {$cy - 0.3}] \
        [expr {[lindex [g $m.$last xs] end] + 0.15}] [expr {$cy - 4.0}]
  }
  foreach group {{xna xck} {xckb xnb}} dummy {xna xnb} {
    lassign $group first last
    rect metal3 [expr {[lindex [g $m.$first xs] 0] - 0.15}] [expr {$cy + 0.3}] \
        [expr {[lindex [g $m.$last xs] end] + 0.15}] [expr {$cy + 4.0}]
    rect metal3 [expr {[lindex [g $m.$dummy xs] 0] - 0.15}] [expr {$cy - 4.0}] \
        [expr {[lindex [g $m.$dummy xs] end] + 0.15}] [expr {$cy + 4.0}]
  }

  # drain buses above the row, on nearer and op beyond
  # op climbs in metal4 over the on bus. Neither bus crosses the sources' metal3, and the buses keep
  # 2.8 um apart and 2 um from the load band and the channel above, because side coupling to the
  # other pad or a clock track counts against return loss as much as wire to ground.
  foreach id {xa xab xbb xb} {
    set xs [g $m.$id xs]
    set xc($id) [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set h [g $m.$id h]
    if {$id in {xa xb}} {
      rect metal3 [expr {$xc($id) - 0.6}] [expr {$cy + $h - 0.5}] [expr {$xc($id) + 0.6}] [expr {$cy + 7.6}]
    } else {
      via via3 [expr {$xc($id) - 0.5}] [expr {$cy + 0.5}] [expr {$xc($id) + 0.5}] [expr {$cy + $h - 0.4}]
      rect metal4 [expr {$xc($id) - 0.6}] [expr {$cy + 0.4}] [expr {$xc($id) + 0.6}] [expr {$cy + 11.6}]
      via via3 [expr {$xc($id) - 0.5}] [expr {$cy + 10.5}] [expr {$xc($id) + 0.5}] [expr {$cy + 11.5}]
    }
  }
  rect metal3 [expr {$xc(xa) - 0.6}] [expr {$cy + 6.4}] [expr {$xc(xb) + 0.6}] [expr {$cy + 7.6}]
  rect metal3 [expr {$xc(xab) - 0.6}] [expr {$cy + 10.4}] [expr {$xc(xbb) + 0.6}] [expr {$cy + 11.6}]
  dict create on [list [expr {$cy + 6.4}] [expr {$cy + 7.6}]] op [list [expr {$cy + 10.4}] [expr {$cy + 11.6}]] \
      tail [list [expr {$cy - 0.3}] [expr {$cy - 3.9}]]
}

set ymain [expr {[lindex $band 0] - 13.6}]
set mm [mux main cm $ymain {me meb mo mob ckm ckmb}]
dict set mm feed band
channel cm [expr {$ymain - 6.3}] {me meb mo mob ckm ckmb}

set ypost [expr {$ymain - 24.0}]
set pm [mux post cp $ypost {pe peb po pob ckm ckmb}]
dict set pm feed trunk
channel cp [expr {$ypost - 6.3}] {pe peb po pob ckm ckmb}

# tapsw steering switches, pairs sharing their unit net
set ysw2 [expr {$ypost - 16.3}]
set row {xsm1 1 main0 u1  xsp1 1 post0 u1  xsm2 2 main1 u2  xsp2 2 post1 u2  xsm4 4 main2 u4  xsp4 4 post2 u4
         xsm8 8 main3 u8  xsp8 8 post3 u8  xsm25 25 parkb u25}
set x [expr {$xm - 20.69}]
foreach {id nf gate unit} $row {
  set bw [expr {$nf == 1 ? 1.58 : $nf * 0.48 + 1.14}]
  set cx [expr {$x + $bw / 2.0}]
  mos sw.$id n [expr {10 * $nf}] $nf 0.15 $cx $ysw2
  pin s $gate {*}[gpin sw.$id down]
  plate sw.$id 0 [expr {$ysw2 - 0.15}] [expr {$ysw2 - 5.0}]
  plate sw.$id 1 [expr {$ysw2 + 0.15}] [expr {$ysw2 + 5.0}]
  set xs [g sw.$id xs]
  set l [expr {[lindex $xs 0] - 0.15}]
  set r [expr {[lindex $xs end] + 0.15}]
  if {[string match xsm* $id]} {
    via via3 [expr {$l + 0.1}] [expr {$ysw2 + 3.0}] [expr {$r - 0.1}] [expr {$ysw2 + 4.9}]
  } else {
    via via3 [expr {$l + 0.1}] [expr {$ysw2 + 0.4}] [expr {$r - 0.1}] [expr {$ysw2 + 2.4}]
  }
  if {![info exists ul($unit)]} {
    set ul($unit) $l
    pin s $unit $cx [expr {$ysw2 - 4.95}] m2
  }
  set ur($unit) $r
  set x [expr {$x + $bw + 0.6}]
}
foreach unit {u1 u2 u4 u8 u25} {
  rect metal3 $ul($unit) [expr {$ysw2 - 0.3}] $ur($unit) [expr {$ysw2 - 5.0}]
  tag $unit metal3 [expr {($ul($unit) + $ur($unit)) / 2.0}] [expr {$ysw2 - 2.5}]
}
set sl [expr {$xm - 20.69}]
set sr [expr {$xm + 20.69}]
rect metal4 [expr {$sl - 3.0}] [expr {$ysw2 + 0.3}] $sr [expr {$ysw2 + 2.5}]
rect metal4 $sl [expr {$ysw2 + 2.9}] [expr {$sr + 3.0}] [expr {$ysw2 + 5.5}]

# main tail down to its switch track, over the post mux
lassign [dict get $mm tail] t0 t1
via via3 [expr {$xm - 1.0}] [expr {min($t0, $t1)}] [expr {$xm + 1.0}] [expr {max($t0, $t1)}]
rect metal4 [expr {$xm - 1.1}] [expr {$ysw2 + 2.9}] [expr {$xm + 1.1}] [expr {max($t0, $t1)}]

# tapsw logic row, pmos left and nmos right of the switches, pins up
set ytop [expr {$ysw2 - 25.8}]
set x 6.0
proc cell {inst kind W L pins {side left}} {
  global x ytop
  set bh [expr {$kind eq "p" ? $W + 1.66 : $W + 1.57}]
  set bw [expr {$L == 1 ? 2.43 : 1.58}]
  mos $inst $kind $W 1 $L [expr {$x + $bw / 2.0}] [expr {$ytop - $bh / 2.0}] $side
  lassign $pins gate src drn
  pin s $gate {*}[gpin $inst up]
  if {$src ne ""} {pin s $src {*}[spin $inst 0 up]}
  if {$drn ne ""} {pin s $drn {*}[spin $inst 1 up]}
  set x [expr {$x + $bw + 0.62}]
}
set pl $x
cell parkp p 1 0.15 {park vdd parkb}
for {set k 0} {$k < 4} {incr k} {cell tap${k}p p 1 0.15 [list tap$k vdd tapb$k]}
foreach bank {main post} {
  for {set k 0} {$k < 4} {incr k} {
    set in [expr {$bank eq "main" ? "tap$k" : "tapb$k"}]
    cell ${bank}${k}p1 p 2 0.15 {park vdd {}}
    cell ${bank}${k}p2 p 2 0.15 [list $in {} $bank$k] right
    set a [lindex [g ${bank}${k}p1 xs] 1]
    set b [lindex [g ${bank}${k}p2 xs] 0]
    set y [g ${bank}${k}p2 cy]
    rect metal1 [expr {$a - 0.115}] [expr {$y - 0.15}] [expr {$b + 0.115}] [expr {$y + 0.15}]
  }
}
foreach node {main post u1 u2 u4 u8 u25} {cell hold_$node p 0.42 1 [list parkb vdd $node]}
set pr [expr {$x - 0.62}]
rect nwell [expr {$pl - 0.3}] [expr {$ytop + 0.3}] [expr {$pr + 0.3}] [expr {$ytop - 3.66 - 0.3}]
rail [expr {$pl - 1.0}] $pr $ytop
pin s vdd [expr {$pl - 0.6}] $ytop
set x [expr {$sr + 1.8}]
set nl $x
cell parkn n 0.5 0.15 {park vss parkb}
for {set k 0} {$k < 4} {incr k} {cell tap${k}n n 0.5 0.15 [list tap$k vss tapb$k]}
foreach bank {main post} {
  for {set k 0} {$k < 4} {incr k} {
    set in [expr {$bank eq "main" ? "tap$k" : "tapb$k"}]
    cell ${bank}${k}n1 n 0.5 0.15 [list park vss $bank$k]
    cell ${bank}${k}n2 n 0.5 0.15 [list $in vss $bank$k]
  }
}
set nr [expr {$x - 0.62}]
rail [expr {$nl - 1.0}] $nr $ytop
pin s vss [expr {$nl - 0.6}] $ytop

channel s [expr {$ysw2 - 6.2}] {u1 u2 u4 u8 u25 parkb main0 post0 main1 post1 main2 post2 main3 post3
  park tap0 tap1 tap2 tap3 tapb0 tapb1 tapb2 tapb3 main post vdd vss}

# hold links up to the switch tracks, outside the switch row
link4 s main [expr {$sr + 2.0}] [expr {$ysw2 + 3.2}]
link4 s post [expr {$sl - 2.0}] [expr {$ysw2 + 0.6}]

# post tail to its switch track, round the left end of the main track
# The jog runs under the source band rather than over it, so it does not load sa alone.
lassign [dict get $pm tail] t0 t1
via via3 [expr {$xm - 8.5}] [expr {min($t0, $t1)}] [expr {$xm - 6.5}] [expr {max($t0, $t1)}]
rect metal4 [expr {$xm - 8.6}] [expr {$ypost - 6.3}] [expr {$xm - 6.4}] [expr {$ypost - 0.4}]
rect metal4 [expr {$sl - 3.0}] [expr {$ypost - 6.3}] [expr {$xm - 6.4}] [expr {$ypost - 4.3}]
rect metal4 [expr {$sl - 3.0}] [expr {$ysw2 + 0.3}] [expr {$sl - 0.9}] [expr {$ypost - 4.3}]

# pad feeds, main straight up into the load band and post through a metal4 trunk each side
proc drain {mx name pad} {
  global xm band
  lassign [dict get $mx $name] y0 y1
  lassign $band b0 b1
  set sign [expr {$pad eq "txp" ? -1 : 1}]
  if {[dict get $mx feed] eq "band"} {
    set x [expr {$xm + $sign * 3.0}]
    if {$name eq "op"} {
      rect metal3 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] $b0
    } else {
      via via3 [expr {$x - 1.2}] [expr {$y0 + 0.1}] [expr {$x + 1.2}] [expr {$y1 - 0.1}]
      rect metal4 [expr {$x - 0.6}] $y0 [expr {$x + 0.6}] $b1
      via via3 [expr {$x - 1.2}] [expr {$b0 + 0.1}] [expr {$x + 1.2}] [expr {$b1 - 0.1}]
    }
  } else {
    set x [expr {$xm + $sign * 28.0}]
    rect metal3 [expr {$xm + $sign * 15.0}] $y0 [expr {$x + $sign * 1.3}] $y1
    via via3 [expr {$x - 1.2}] [expr {$y0 + 0.1}] [expr {$x + 1.2}] [expr {$y1 - 0.1}]
    rect metal4 [expr {$x - 0.6}] $y0 [expr {$x + 0.6}] $b1
    via via3 [expr {$x - 1.2}] [expr {$b0 + 0.1}] [expr {$x + 1.2}] [expr {$b1 - 0.1}]
  }
}
drain $mm op txp
drain $mm on txn
drain $pm op txn
drain $pm on txp
tag txp metal3 [expr {$xm - 30.0}] [expr {[lindex $band 0] + 0.9}]
tag txn metal3 [expr {$xm + 30.0}] [expr {[lindex $band 0] + 0.9}]
tag vdd metal3 $xm [expr {$ysw + 1.5}]

# clock links between the two mux channels, supply links between the load and tapsw channels
link4 cm ckm 28.0 [lindex $track(cp,ckm) 0]
link4 cp ckm 28.0 [lindex $track(cm,ckm) 0]
link4 cm ckmb 29.5 [lindex $track(cp,ckmb) 0]
link4 cp ckmb 29.5 [lindex $track(cm,ckmb) 0]
link5 vdd z s 172.0
link5 vss z s 176.0

# ports
foreach {ch nets} {cm {me meb mo mob ckm ckmb} cp {pe peb po pob} s {tap3 tap2 tap1 tap0 park}
                   z {trim4 trim3 trim2 trim1 trim0 vss}} {
  foreach net $nets {
    lassign $track($ch,$net) ty a b
    tag $net metal3 [expr {$a + 0.3}] $ty
  }
}

finish
