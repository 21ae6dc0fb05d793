# drawing procs shared by the block layouts, um, on the kit's magic device generators
# a block script sets top, sources this file and calls start, draws, then calls finish

set layout_dir [file dirname [file normalize [info script]]]

proc start {cell} {
  set ::top $cell
  set out [file normalize [file join $::layout_dir .. build layout $cell]]
  file mkdir $out
  cd $out
  file delete -force {*}[glob -nocomplain *.mag]
  drc off
  load $cell
}

proc finish {} {
  select top cell
  writeall force
  gds write ../$::top.gds
  quit -noprompt
}

proc q {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
  box [q [expr {min($x0, $x1)}]]um [q [expr {min($y0, $y1)}]]um \
      [q [expr {max($x0, $x1)}]]um [q [expr {max($y0, $y1)}]]um
  paint $layer
}

# cut with its metals, grown along y for the directional enclosure
proc via {cut x0 y0 x1 y1} {
  lassign [dict get {via1 {metal1 0 0.03 metal2 0 0.03} via2 {metal2 0 0.05 metal3 0.03 0.05}
                     via3 {metal3 0.06 0.04 metal4 0.06 0.06}} $cut] lo lx ly hi hx hy
  rect $lo [expr {$x0 - $lx}] [expr {$y0 - $ly}] [expr {$x1 + $lx}] [expr {$y1 + $ly}]
  rect $hi [expr {$x0 - $hx}] [expr {$y0 - $hy}] [expr {$x1 + $hx}] [expr {$y1 + $hy}]
  rect $cut $x0 $y0 $x1 $y1
}

proc tag {net layer x y} {
  box [q $x]um [q $y]um [q $x]um [q $y]um
  label $net c $layer
}

# generator transistor centred at (cx, cy)
# the offsets below are where the generator puts the strips and poly pads for l = 0.15 and l = 1.
# Metal1 bars join the gate pads at both ends, because fingers alternate top and bottom contacts.
# extra passes more generator parameters, such as viasrc and viadrn for the metal1 on the strips
proc mos {inst kind W nf L cx cy {side left} {extra {}}} {
  global geo cache
  set wf [expr {double($W) / $nf}]
  set gen [dict get {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8} $kind]
  set key "$gen $wf $L $nf $extra"
  if {![info exists cache($key)]} {
    set cache($key) [magic::gencell_makecell sky130::$gen w $wf l $L nf $nf guard 1 {*}$extra]
    load $::top
  }
  select cell [getcell $cache($key) child 0 0 parent [q $cx]um [q $cy]um]
  identify $inst
  select clear

  set xs {}
  if {$nf == 1} {
    set d [expr {$L / 2.0 + 0.145}]
    set xs [list [expr {$cx - $d}] [expr {$cx + $d}]]
  } else {
    for {set k 0} {$k <= $nf} {incr k} {
      lappend xs [expr {$cx + ($k - $nf / 2.0) * ($L + 0.33)}]
    }
  }
  set h [expr {$wf / 2.0}]
  if {$kind eq "p"} {lassign {0.205 0.435} gy0 gy1} {lassign {0.16 0.39} gy0 gy1}
  set xl [expr {[lindex $xs 0] - 0.115}]
  set xr [expr {[lindex $xs end] + 0.115}]
  if {$side eq "left"} {
    set b0 [expr {$xl - 0.6}]; set b1 [expr {$xl - 0.34}]; set e0 $b0; set e1 $xr
  } else {
    set b0 [expr {$xr + 0.34}]; set b1 [expr {$xr + 0.6}]; set e0 $xl; set e1 $b1
  }
  rect metal1 $e0 [expr {$cy - $h - $gy1}] $e1 [expr {$cy - $h - $gy0}]
  rect metal1 $e0 [expr {$cy + $h + $gy0}] $e1 [expr {$cy + $h + $gy1}]
  rect metal1 $b0 [expr {$cy - $h - $gy1}] $b1 [expr {$cy + $h + $gy1}]
  set geo($inst) [dict create xs $xs cy $cy h $h gy1 $gy1 gx [expr {($b0 + $b1) / 2.0}]]
}

proc g {inst key} {global geo; dict get $geo($inst) $key}

# pin points for a channel above (up) or below (down)
proc gpin {inst dir} {
  set y [expr {$dir eq "up" ? [g $inst cy] + [g $inst h] + [g $inst gy1] - 0.13 : [g $inst cy] - [g $inst h] - [g $inst gy1] + 0.13}]
  list [g $inst gx] $y
}
proc spin {inst k dir} {
  set y [expr {$dir eq "up" ? [g $inst cy] + [g $inst h] - 0.2 : [g $inst cy] - [g $inst h] + 0.2}]
  list [lindex [g $inst xs] $k] $y
}

# source or drain plate, metal2 over the strips of one parity and via2 up to metal3
proc plate {inst parity a b} {
  set y0 [expr {min($a, $b)}]
  set y1 [expr {max($a, $b)}]
  set xs [g $inst xs]
  rect metal2 [expr {[lindex $xs 0] - 0.15}] $y0 [expr {[lindex $xs end] + 0.15}] $y1
  set k 0
  foreach x $xs {
    if {$k % 2 == $parity} {via via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]}
    incr k
  }
  via via2 [expr {[lindex $xs 0] - 0.1}] [expr {$y0 + 0.2}] [expr {[lindex $xs end] + 0.1}] [expr {$y1 - 0.2}]
}

# guard ring tie along a row
proc rail {x0 x1 y} {
  rect mcon $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
  rect metal1 [expr {$x0 - 0.06}] [expr {$y - 0.145}] [expr {$x1 + 0.06}] [expr {$y + 0.145}]
}

# res_high_po drawn at the schematic's width
# the generator's fixed-width variants stop at 5.73 um, so its drawing proc is called with w directly
proc res {inst W L cx cy} {
  global geo cache
  set key "res $W $L"
  if {![info exists cache($key)]} {
    set cache($key) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w $W l $L guard 1]
    load $::top
  }
  select cell [getcell $cache($key) child 0 0 parent [q $cx]um [q $cy]um]
  identify $inst
  select clear
  set geo($inst) [dict create head [expr {$cy + $L / 2.0}] foot [expr {$cy - $L / 2.0}]]
}

# channel wiring, one metal3 track per net and a metal2 drop from each pin
# the script stops where two drops of different nets would touch
proc pin {ch net x y {layer m1}} {
  global pins
  lappend pins($ch) [list $net $x $y $layer]
}

proc channel {ch ytop slots} {
  global pins track
  set i 0
  foreach slot $slots {
    foreach net $slot {set ty($net) [expr {$ytop - 0.35 - $i * 0.7}]}
    incr i
  }
  set stubs {}
  foreach p $pins($ch) {
    lassign $p net x y layer
    if {![info exists ty($net)]} {error "channel $ch has no track for $net"}
    set t $ty($net)
    set y0 [expr {min($y, $t) - 0.2}]
    set y1 [expr {max($y, $t) + 0.2}]
    foreach s $stubs {
      lassign $s n2 x2 a2 b2
      if {$n2 ne $net && abs($x2 - $x) < 0.42 && $y0 < $b2 + 0.14 && $a2 < $y1 + 0.14} {
        error "channel $ch: $net at $x clashes with $n2 at $x2"
      }
    }
    lappend stubs [list $net $x $y0 $y1]
    rect metal2 [expr {$x - 0.14}] $y0 [expr {$x + 0.14}] $y1
    if {$layer eq "m1"} {via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
    if {$layer eq "m3"} {via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}
    via via2 [expr {$x - 0.14}] [expr {$t - 0.14}] [expr {$x + 0.14}] [expr {$t + 0.14}]
    if {![info exists x0($net)] || $x < $x0($net)} {set x0($net) $x}
    if {![info exists x1($net)] || $x > $x1($net)} {set x1($net) $x}
  }
  foreach net [array names ty] {
    if {![info exists x0($net)]} {error "channel $ch: track $net has no pin"}
    rect metal3 [expr {$x0($net) - 0.3}] [expr {$ty($net) - 0.2}] [expr {$x1($net) + 0.3}] [expr {$ty($net) + 0.2}]
    set track($ch,$net) [list $ty($net) [expr {$x0($net) - 0.3}] [expr {$x1($net) + 0.3}]]
  }
}

# track extension to x
proc reach {ch net x} {
  global track
  lassign $track($ch,$net) ty a b
  rect metal3 [expr {min($a, $x - 0.3)}] [expr {$ty - 0.2}] [expr {max($b, $x + 0.3)}] [expr {$ty + 0.2}]
}

# metal4 link from a track to y
proc link4 {ch net x y} {
  global track
  lassign $track($ch,$net) ty
  reach $ch $net $x
  via via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
  rect metal4 [expr {$x - 0.25}] [expr {$ty - 0.22}] [expr {$x + 0.25}] $y
}

# metal5 supply link between two channels
proc link5 {net a b x} {
  global track
  foreach ch [list $a $b] {
    lassign $track($ch,$net) ty
    reach $ch $net $x
    via via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    rect metal4 [expr {$x - 0.8}] [expr {$ty - 0.8}] [expr {$x + 0.8}] [expr {$ty + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$ty - 0.59}] [expr {$x + 0.59}] [expr {$ty + 0.59}]
  }
  rect metal5 [expr {$x - 0.8}] [expr {[lindex $track($a,$net) 0] + 0.8}] [expr {$x + 0.8}] [expr {[lindex $track($b,$net) 0] - 0.8}]
}
