# retime layout from the kit's magic device generators, written to build/layout

source [file join [file dirname [info script]] draw.tcl]
start retime

# The even path is drawn left of xm and the odd path is its mirror image on the right. Every latch
# has its true stack (a) and its complement stack (b) mirrored about its own centre, and each pmos
# sits in a column over its nmos with both gate bars on the same edge, so their drops into the middle
# channel meet only where they carry the same net.
#
# Electromigration follows the kit's technology LEF (average current at Tj 90 C): 2.8 mA/um on
# metal1 and metal2, 6.8 mA/um on metal3 and metal4, 0.29 mA per via1 cut and 0.48 mA per via2
# or via3 cut. An output driver moves about 100 fF by 1.8 V at 1.6 GHz, 0.29 mA on average, which
# its drain strips share through one via1 and one via2 cut each (four strips). The supply tracks
# of every block are 1 um of metal3 and the supply straps 2 um of metal4.

set xm 0.0
set reach 0.0
set inner 5.0
set gap 0.6

proc span {kind W nf} {
  set bw [expr {$nf == 1 ? 1.58 : $nf * 0.48 + 1.14}]
  set bh [expr {double($W) / $nf + ($kind eq "p" ? 1.66 : 1.57)}]
  list $bw $bh
}

# nets on the outer channels, everything else goes to the middle one
set upper {vdd ap bp cp dp}
set lower {vss an bn cn dn}

# latch halves, inner column first: {id kind W nf gate strip0 strip1} for the pmos and the nmos
set flip_ids {xb xa cp1 dp1 cp2 dp2 ap2 bp2 ap1 bp1 sp spb dp dpb lp lpb cn1 dn1 cn2 dn2 an2 bn2
              an1 bn1 sn snb dn dnb ln lnb bufa bufb}
set flip_nets {ina inb inb ina X Xb Xb X ap bp bp ap cp dp dp cp an bn bn an cn dn dn cn
               out outb outb out qa qb qb qa}

proc mirror {column} {
  global flip_ids flip_nets
  set out {}
  foreach spec $column {
    if {$spec eq ""} {lappend out {}; continue}
    lassign $spec id kind W nf gate n0 n1
    set swap [lmap sym [list $id $gate $n0 $n1] map [list $flip_ids $flip_nets $flip_nets $flip_nets] {
      expr {[dict exists $map $sym] ? [dict get $map $sym] : $sym}
    }]
    lassign $swap id gate n0 n1
    lappend out [list $id $kind $W $nf $gate $n0 $n1 1]
  }
  return $out
}

# row of columns from the centre outward: the b half reversed, then the a half
proc latch_row {half {centre {}} {outer {}}} {
  set cols $centre
  foreach column [lreverse $half] {lappend cols [mirror $column]}
  concat $cols $half $outer
}

set small_half {
  {{cp1 p 0.42 1 X vdd cp} {cn1 n 0.42 1 X vss cn}}
  {{cp2 p 0.42 1 kpg cp Xb} {cn2 n 0.42 1 kng cn Xb}}
  {{ap2 p 3 1 pclk ap Xb} {an2 n 1 1 nclk an Xb}}
  {{ap1 p 3 1 ina vdd ap} {an1 n 1 1 ina vss an}}
}
set launch_half {
  {{xb p 2 1 X vdd Xb} {}}
  {{cp1 p 0.42 1 X vdd cp} {cn1 n 0.42 1 X vss cn}}
  {{cp2 p 0.42 1 kpg cp Xb} {cn2 n 0.42 1 kng cn Xb}}
  {{ap2 p 16.5 6 pclk Xb ap} {an2 nl 5.5 2 nclk Xb an}}
  {{ap1 p 16.5 6 ina vdd ap} {an1 nl 5.5 2 ina vss an}}
  {{sp p 4 2 outb vdd out} {sn n 2 1 outb vss out}}
  {{dp p 23.8 8 Xb vdd out} {dn nl 11.2 4 Xb vss out}}
}
set load_half [concat $launch_half {{{lp p 16.5 6 out vdd vdd} {ln nl 5.5 2 out vss vss}}}]

proc netof {map sym} {
  if {[dict exists $map $sym]} {return [dict get $map $sym]}
  return $sym
}

proc latch_nets {name ina inb pclk nclk kpg kng q qb args} {
  set map [dict create ina $ina inb $inb pclk $pclk nclk $nclk kpg $kpg kng $kng X $q Xb $qb]
  foreach node {ap an bp bn cp cn dp dn} {dict set map $node ${name}_$node}
  dict merge $map [dict create {*}$args]
}

# one block, both sides: channel a, pmos row, channel m, nmos row, channel b
proc block {blk ytop slots sides} {
  global xm inner gap upper lower pins track bottom colx reach
  lassign $slots slots_a slots_m slots_b
  set hp 0
  set hn 0
  foreach {side prefix map cols} $sides {
    foreach column $cols {
      foreach spec $column {
        if {$spec eq ""} continue
        lassign [span [lindex $spec 1] [lindex $spec 2] [lindex $spec 3]] bw bh
        if {[lindex $spec 1] eq "p"} {set hp [expr {max($hp, $bh)}]} {set hn [expr {max($hn, $bh)}]}
      }
    }
  }
  set ya [expr {$ytop - 0.6}]
  set yp [expr {$ya - 0.7 * [llength $slots_a] - 0.3}]
  set ym [expr {$yp - $hp - 0.2}]
  set yn [expr {$ym - 0.7 * [llength $slots_m] - 0.3 - $hn}]
  set yb [expr {$yn - 0.4}]

  foreach {side prefix map cols} $sides {
    set sign [expr {$side eq "L" ? -1 : 1}]
    set flipped [expr {$side eq "L" ? 0 : 1}]
    set ch [list $side.$blk.a $side.$blk.m $side.$blk.b]
    set x $inner
    foreach column $cols {
      set bw [lindex [span {*}[lrange [lindex $column 0] 1 3]] 0]
      set cx [expr {$xm + $sign * ($x + $bw / 2.0)}]
      set colx($prefix.[lindex $column 0 0]) $cx
      foreach spec $column {
        if {$spec eq ""} continue
        lassign $spec id kind W nf gate n0 n1 m
        set flip [expr {($m eq "1") != $flipped}]
        lassign [span $kind $W $nf] dw dh
        set cy [expr {$kind eq "p" ? $yp - $dh / 2.0 : $yn + $dh / 2.0}]
        set at [expr {$cx + ($flip ? 1 : -1) * ($bw - $dw) / 2.0}]
        set inst $prefix.$id
        mos $inst $kind $W $nf 0.15 $at $cy [expr {$flip ? "right" : "left"}]
        if {$kind eq "p"} {
          pin [lindex $ch 1] [netof $map $gate] {*}[gpin $inst down]
        } else {
          pin [lindex $ch 1] [netof $map $gate] {*}[gpin $inst up]
        }
        for {set k 0} {$k <= $nf} {incr k} {
          set parity [expr {$flip ? ($nf - $k) % 2 : $k % 2}]
          set sym [expr {$parity ? $n1 : $n0}]
          if {$kind eq "p"} {
            if {$sym in $upper} {set c 0; set dir up} {set c 1; set dir down}
          } else {
            if {$sym in $lower} {set c 2; set dir down} {set c 1; set dir up}
          }
          pin [lindex $ch $c] [netof $map $sym] {*}[spin $inst $k $dir]
        }
      }
      set x [expr {$x + $bw + $gap}]
    }
    set x [expr {$x - $gap}]
    set reach [expr {max($reach, $x + 1.0)}]

    # well, ring ties and their drops
    set a [expr {$xm + $sign * ($inner - 0.3)}]
    set b [expr {$xm + $sign * ($x + 0.3)}]
    rect nwell $a [expr {$yp + 0.3}] $b [expr {$yp - $hp - 0.3}]
    set a [expr {$xm + $sign * $inner}]
    set b [expr {$xm + $sign * ($x + 1.0)}]
    rail [expr {min($a, $b)}] [expr {max($a, $b)}] $yp
    rail [expr {min($a, $b)}] [expr {max($a, $b)}] $yn
    pin [lindex $ch 0] vdd [expr {$xm + $sign * ($x + 0.6)}] $yp
    pin [lindex $ch 2] vss [expr {$xm + $sign * ($x + 0.6)}] $yn

    foreach c $ch y [list $ya [expr {$ym}] $yb] plan [list $slots_a $slots_m $slots_b] {
      set used {}
      foreach p $pins($c) {lappend used [lindex $p 0]}
      set real {}
      foreach slot $plan {
        set keep {}
        foreach sym $slot {
          set net [netof $map $sym]
          if {$net in $used} {lappend keep $net}
        }
        lappend real $keep
      }
      channel $c $y $real
    }
  }
  set bottom [expr {$yb - 0.7 * [llength $slots_b] - 0.9}]
}

set slots_a {vdd {ap bp} {cp dp}}
set slots_b {{an bn} {cn dn} vss}

# masters and input complements
set s1 [latch_row $small_half {} {{{inv p 2.2 1 ina vdd inb} {invn n 1 1 ina vss inb}}}]
block s1 -4.0 [list $slots_a {pclk kpg ina inb Xb X kng nclk} $slots_b] [list \
  L em [latch_nets em de deb ck ckb kn kp em emb] $s1 \
  R om [latch_nets om do dob ck ckb kn kp om omb] $s1]

# even slave and launch buffers, odd launch buffers and keeper clocks
set buffers {{{bufb p 3 1 X vdd qb} {bufbn n 1.5 1 X vss qb}} {{bufa p 3 1 Xb vdd qa} {bufan n 1.5 1 Xb vss qa}}}
set keepers {{{knp p 1.4 1 gck vdd gkn} {knn n 0.7 1 gck vss gkn}} {{kpp p 1.4 1 gckb vdd gkp} {kpn n 0.7 1 gckb vss gkp}}}
block s2 [expr {$bottom - 0.5}] [list $slots_a {{pclk gckb} {kpg gkp} ina inb Xb X qa qb {kng gkn} {nclk gck}} $slots_b] [list \
  L es [latch_nets es em emb ckb ck kp kn es esb qa esd qb esbd] [latch_row $small_half $buffers] \
  R ob [dict create X om Xb omb qa omd qb ombd gck ck gckb ckb gkn kn gkp kp] [concat $buffers $keepers]]

# launch latches and their output drivers
set slots_m {pclk kpg ina inb Xb X out outb kng nclk}
block u1 [expr {$bottom - 0.5}] [list $slots_a $slots_m $slots_b] [list \
  L el [latch_nets el esd esbd ck ckb kn kp el elb out me outb meb] [latch_row $launch_half] \
  R os [latch_nets os omd ombd ckb ck kp kn os osb out mo outb mob] [latch_row $launch_half]]
block u2 [expr {$bottom - 0.5}] [list $slots_a $slots_m $slots_b] [list \
  L po [latch_nets po me meb ckb ck kp kn poq poqb out po outb pob] [latch_row $load_half] \
  R pe [latch_nets pe mo mob ck ckb kn kp peq peqb out pe outb peb] [latch_row $load_half]]
set ylow $bottom

# clock and keeper spines beside xm, joined across it above the masters
set spines {ck 1.0 ckb 2.0 kn 3.0 kp 4.0}
set yjoin -3.4
foreach {net d} $spines {
  set yj [expr {$yjoin + [lsearch $spines $net] / 2 * 0.7}]
  rect metal3 [expr {$xm - $d - 0.3}] [expr {$yj - 0.2}] [expr {$xm + $d + 0.3}] [expr {$yj + 0.2}]
  set ylast $yj
  foreach sign {-1 1} side {L R} {
    set x [expr {$xm + $sign * $d}]
    via via3 [expr {$x - 0.16}] [expr {$yj - 0.16}] [expr {$x + 0.16}] [expr {$yj + 0.16}]
    foreach blk {s1 s2 u1 u2} {
      if {![info exists track($side.$blk.m,$net)]} continue
      reach $side.$blk.m $net $x
      set ty [lindex $track($side.$blk.m,$net) 0]
      via via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
      set ylast [expr {min($ylast, $ty)}]
    }
    rect metal4 [expr {$x - 0.25}] [expr {$ylast - 0.22}] [expr {$x + 0.25}] [expr {$yj + 0.22}]
  }
}

# data links between blocks, true and complement on mirrored columns
proc hop {side a b net x} {
  global track
  link4 $side.$a.m $net $x [lindex $track($side.$b.m,$net) 0]
  link4 $side.$b.m $net $x [lindex $track($side.$a.m,$net) 0]
}
set step 0.55
hop L s1 s2 em $colx(es.ap1)
hop L s1 s2 emb $colx(es.bp1)
hop R s1 s2 om [expr {$colx(ob.bufb) - $step}]
hop R s1 s2 omb [expr {$colx(ob.bufa) - $step}]
hop L s2 u1 esd [expr {$colx(es.bufa) - $step}]
hop L s2 u1 esbd [expr {$colx(es.bufb) - $step}]
hop R s2 u1 omd [expr {$colx(ob.bufa) + $step}]
hop R s2 u1 ombd [expr {$colx(ob.bufb) + $step}]
hop L u1 u2 me $colx(el.ap1)
hop L u1 u2 meb $colx(el.bp1)
hop R u1 u2 mo $colx(os.ap1)
hop R u1 u2 mob $colx(os.bp1)

# supply straps at both outer edges, 1 um tracks into them and bands across the top and bottom
set ytop 3.9
set ybot [expr {$ylow - 4.2}]
foreach sign {-1 1} side {L R} {
  set xv [expr {$xm + $sign * ($reach + 2.0)}]
  set xs [expr {$xm + $sign * ($reach + 4.5)}]
  foreach x [list $xv $xs] {rect metal4 [expr {$x - 1.0}] $ybot [expr {$x + 1.0}] $ytop}
  foreach blk {s1 s2 u1 u2} {
    foreach {c net x lo hi} [list a vdd $xv -0.2 0.8 b vss $xs -0.8 0.2] {
      lassign $track($side.$blk.$c,$net) ty t0 t1
      rect metal3 [expr {min($t0, $x - 1.0)}] [expr {$ty + $lo}] [expr {max($t1, $x + 1.0)}] [expr {$ty + $hi}]
      via via3 [expr {$x - 0.8}] [expr {$ty + $lo + 0.06}] [expr {$x + 0.8}] [expr {$ty + $hi - 0.06}]
    }
  }
}
foreach {net d y} [list vdd 2.0 0.2 vss 4.5 2.3 vdd 2.0 [expr {$ybot + 2.1}] vss 4.5 $ybot] {
  set x [expr {$reach + $d}]
  rect metal3 [expr {$xm - $x - 1.0}] $y [expr {$xm + $x + 1.0}] [expr {$y + 1.6}]
  foreach sign {-1 1} {
    via via3 [expr {$xm + $sign * $x - 0.8}] [expr {$y + 0.1}] [expr {$xm + $sign * $x + 0.8}] [expr {$y + 1.5}]
  }
}

# ports
tag vdd metal4 [expr {$xm - $reach - 2.0}] [expr {$ytop - 1.0}]
tag vss metal4 [expr {$xm - $reach - 4.5}] [expr {$ytop - 1.0}]
tag ck metal3 $xm $yjoin
tag ckb metal3 $xm [expr {$yjoin + 0.7}]
foreach {ch nets} {L.s1.m de R.s1.m do L.u1.m {me meb} R.u1.m {mo mob} L.u2.m {po pob} R.u2.m {pe peb}} {
  foreach net $nets {
    lassign $track($ch,$net) ty a b
    tag $net metal3 [expr {($a + $b) / 2.0}] $ty
  }
}

finish
