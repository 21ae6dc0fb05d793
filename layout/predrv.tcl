# predrv layout from the kit's magic device generators, written to build/layout

source [file join [file dirname [info script]] draw.tcl]
start predrv

# Each output moves about 100 fF by 1.8 V at 1.6 GHz, 0.3 mA on average. Against the kit's 2.8 mA/um
# on metal2, 0.29 mA per via1 cut and 0.48 mA per via2 cut, its drains are joined by metal2 bars 0.3 um
# wide over one via1 cut per drain strip, and leave through two via2 cuts. Each fF on an output costs
# about 0.6 ps of setup at ss, so no supply metal runs over or beside an output. The edges come to
# about 1 mA RMS in each device, against 6.1 mA/um RMS on metal2.

# sizes from spice/predrv.sp, in fingers that the generator draws exactly at its 10 nm grid
set wp 36.0
set wn 16.0
set pfingers 12
set nfingers 8
set hp [expr {$wp / $pfingers / 2.0}]
set hn [expr {$wn / $nfingers / 2.0}]
set pitch 0.48

# pmos cells abut at the centre line, each nmos under the outer end of its pmos
set half [expr {$pfingers / 2.0 * $pitch + 0.835}]
set xm [expr {2 * $half}]
set yp 0.0
set yn [expr {$yp - $hp - 1.095 - 0.5 - 0.995 - $hn}]
set rp [expr {$yp + $hp + 0.83}]
set rn [expr {$yn - $hn - 0.785}]
set bar 0.3

# via1 on every strip of one parity at the given end, the strip's own metal2 above it
proc cuts {inst parity end} {
  set cy [g $inst cy]
  set h [g $inst h]
  set y [expr {$end eq "top" ? $cy + $h - 0.23 : $cy - $h + 0.23}]
  set k 0
  set xs {}
  foreach x [g $inst xs] {
    if {$k % 2 == $parity} {
      via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
      lappend xs $x
    }
    incr k
  }
  list $xs $y
}

# source strips straight to the ring rail, one metal2 stub each
proc tie {inst parity end ring} {
  lassign [cuts $inst $parity $end] xs y
  foreach x $xs {
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ring
  }
}

# drain strips joined by one bar, returned as its span and height
proc drains {inst parity end} {
  lassign [cuts $inst $parity $end] xs y
  rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.16}]
  list $xs $y
}

# one inverter, the right one drawn as the mirror image of the left
# Generator cells on the right are flipped, so their poly contacts mirror those on the left too.
proc inverter {name sign gate drain} {
  global xm half yp yn rp rn hp hn pitch pfingers nfingers wp wn bar
  set cp [expr {$xm + $sign * $half}]
  set cn [expr {$cp + $sign * ($pfingers - $nfingers) / 2.0 * $pitch}]
  set side [expr {$sign < 0 ? "left" : "right"}]
  # Metal1 covers only the 40 % of each output strip next to its drain bar and the other 60 % of each
  # supply strip, so the two barely face each other, which takes 4 fF off each output. The local
  # interconnect alone carries the rest of each strip, about 2.7 ohm at each drain and 0.8 ohm at each
  # source. The capacitance-only extraction does not see it, and it costs about 0.7 ps of setup at ss.
  # The generator's source strips are the ones wired to the output here.
  mos $name.p p $wp $pfingers 0.15 $cp $yp $side {viasrc +40 viadrn -60}
  mos $name.n nl $wn $nfingers 0.15 $cn $yn $side {viasrc -40 viadrn +60}
  if {$sign > 0} {
    foreach device {p n} {
      select cell $name.$device
      sideways
      select clear
    }
  }

  # sources to the rings
  # With an odd finger count the outer strip changes parity on the mirrored side.
  set source [expr {$sign > 0 ? $nfingers % 2 : 0}]
  tie $name.p 0 top $rp
  tie $name.n $source bottom $rn

  # drains joined at the ends that face each other, linked at the inner nmos drain strip
  lassign [drains $name.p 1 bottom] pxs py
  lassign [drains $name.n [expr {1 - $source}] top] nxs ny
  set xl [expr {$sign < 0 ? [lindex $nxs end] : [lindex $nxs 0]}]
  rect metal2 [expr {$xl - $bar / 2.0}] $ny [expr {$xl + $bar / 2.0}] $py
  set ym [expr {($yn + $hn + $yp - $hp) / 2.0}]
  via via2 [expr {$xl - 0.14}] [expr {$ym - 0.34}] [expr {$xl + 0.14}] [expr {$ym + 0.34}]
  tag $drain metal3 $xl $ym

  # gate side bars in line, joined across the gap, input on a pad at the block edge
  set ya [expr {$yn + $hn + [g $name.n gy1] - 0.23}]
  set yb [expr {$yp - $hp - [g $name.p gy1] + 0.23}]
  set outer [g $name.p gx]
  rect metal1 [expr {$outer + $sign * 0.27}] $ya [expr {$outer - $sign * 0.13}] $yb
  via via1 [expr {$outer - 0.13}] [expr {$ym - 0.13}] [expr {$outer + 0.13}] [expr {$ym + 0.13}]
  via via2 [expr {$outer - 0.14}] [expr {$ym - 0.14}] [expr {$outer + 0.14}] [expr {$ym + 0.14}]
  rect metal3 [expr {$outer - 0.3}] [expr {$ym - 0.4}] [expr {$outer + 0.3}] [expr {$ym + 0.4}]
  tag $gate metal3 $outer $ym
}

inverter left -1 inb out
inverter right 1 in outb

# supply rails on the rings, metal3 bands over them
# Each band is 0.6 um wide, for the 0.6 mA average of both inverters and under 10 mV drop at the edge
# peaks, and stays off the gate bars and drains.
set xa [expr {[lindex [g left.p xs] 0] - 0.5}]
set xb [expr {[lindex [g right.p xs] end] + 0.5}]
foreach ring [list $rp $rn] {
  rail $xa $xb $ring
  rect metal2 $xa [expr {$ring - 0.16}] $xb [expr {$ring + 0.16}]
  via via1 [expr {$xa + 0.2}] [expr {$ring - 0.13}] [expr {$xb - 0.2}] [expr {$ring + 0.13}]
  via via2 [expr {$xa + 0.1}] [expr {$ring - 0.14}] [expr {$xb - 0.1}] [expr {$ring + 0.14}]
  rect metal3 [expr {$xa - 0.2}] [expr {$ring - 0.3}] [expr {$xb + 0.2}] [expr {$ring + 0.3}]
}
rect nwell 0 [expr {$yp - $hp - 1.095}] [expr {2 * $xm}] [expr {$yp + $hp + 1.095}]
tag vdd metal3 $xm $rp
tag vss metal3 $xm $rn

finish
