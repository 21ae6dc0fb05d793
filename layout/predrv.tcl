# predrv layout from the kit's magic device generators, written to build/layout

source [file join [file dirname [info script]] draw.tcl]
start predrv

# Each output moves about 0.3 mA on average into its 100 fF at 1.6 GHz, with edge peaks near
# 7 mA. Against 6.8 mA/um of metal3, the output straps are 8 um wide and the supply bands 1.9 um
# or more. Each pmos drain plate has 32 via1 and 40 via2 cuts, each nmos one 8 and 9, against
# 0.29 and 0.48 mA per cut.

# The generator snaps finger widths to 10 nm, so 15.75 um is drawn as seven 2.25 um fingers.
set pfingers 16
set nfingers 7
set hp [expr {52.0 / $pfingers / 2.0}]
set hn [expr {15.75 / $nfingers / 2.0}]

# nmos guard ring 0.5 um clear of the nwell
set xm 10.5
set dx 4.875
set yp 6.5
set yn [expr {$yp - $hp - 1.095 - 0.5 - 0.995 - $hn}]

# supply plate over the strips of the source parity, carried past the gate bar to the ring
proc tie {inst parity dir ring} {
  set xs [g $inst xs]
  set x0 [expr {[lindex $xs 0] - 0.15}]
  set x1 [expr {[lindex $xs end] + 0.15}]
  set cy [g $inst cy]
  set s [expr {$dir eq "up" ? 1 : -1}]
  plate $inst $parity [expr {$cy + $s * 0.15}] [expr {$cy + $s * [g $inst h]}]
  rect metal2 $x0 [expr {$cy + $s * [g $inst h]}] $x1 [expr {$ring + $s * 0.16}]
  via via1 [expr {$x0 + 0.2}] [expr {$ring - 0.13}] [expr {$x1 - 0.2}] [expr {$ring + 0.13}]
  via via2 [expr {$x0 + 0.1}] [expr {$ring - 0.14}] [expr {$x1 - 0.1}] [expr {$ring + 0.14}]
}

# one inverter, the right one drawn as the mirror image of the left
# Generator cells on the right are flipped, so their poly contacts mirror those on the left too.
proc inverter {name sign gate drain} {
  global xm yp yn dx hp hn pfingers nfingers
  set cx [expr {$xm + $sign * $dx}]
  set side [expr {$sign < 0 ? "left" : "right"}]
  mos $name.p p 52 $pfingers 0.15 $cx $yp $side
  mos $name.n nl 15.75 $nfingers 0.15 [expr {$cx + $sign * ($pfingers - $nfingers) / 2.0 * 0.48}] $yn $side
  if {$sign > 0} {
    foreach device {p n} {
      select cell $name.$device
      sideways
      select clear
    }
  }

  # sources to the rings, drains to the output strap
  # The nmos has an odd finger count, so its outer strip changes parity on the mirrored side.
  set source [expr {$sign > 0 ? 1 : 0}]
  tie $name.p 0 up [expr {$yp + $hp + 0.83}]
  tie $name.n $source down [expr {$yn - $hn - 0.785}]
  plate $name.p 1 [expr {$yp - 0.15}] [expr {$yp - $hp}]
  plate $name.n [expr {1 - $source}] [expr {$yn + 0.15}] [expr {$yn + $hn}]
  set xs [g $name.p xs]
  set x0 [expr {[lindex $xs 0] - 0.15}]
  set x1 [expr {[lindex $xs end] + 0.15}]
  rect metal3 $x0 [expr {$yn + 0.3}] $x1 [expr {$yp - 0.3}]
  tag $drain metal3 $cx [expr {($yn + $yp) / 2.0}]

  # gate side bars in line, joined across the gap, input taken out at the block edge
  set ya [expr {$yn + $hn + [g $name.n gy1] - 0.23}]
  set yb [expr {$yp - $hp - [g $name.p gy1] + 0.23}]
  set outer [g $name.p gx]
  rect metal1 [expr {$outer + $sign * 0.27}] $ya [expr {$outer - $sign * 0.13}] $yb
  set ym [expr {($ya + $yb) / 2.0}]
  via via1 [expr {$outer - 0.13}] [expr {$ym - 0.13}] [expr {$outer + 0.13}] [expr {$ym + 0.13}]
  set edge [expr {$xm + $sign * ($xm - 0.3)}]
  rect metal2 $outer [expr {$ym - 0.16}] [expr {$edge + $sign * 0.3}] [expr {$ym + 0.16}]
  via via2 [expr {$edge - 0.14}] [expr {$ym - 0.14}] [expr {$edge + 0.14}] [expr {$ym + 0.14}]
  rect metal3 [expr {$edge - 0.3}] [expr {$ym - 0.4}] [expr {$edge + 0.3}] [expr {$ym + 0.4}]
  tag $gate metal3 $edge $ym
}

inverter left -1 inb out
inverter right 1 in outb

# supply bands and rails across both inverters
set xa [expr {[lindex [g left.p xs] 0] - 0.5}]
set xb [expr {[lindex [g right.p xs] end] + 0.5}]
set rp [expr {$yp + $hp + 0.83}]
set rn [expr {$yn - $hn - 0.785}]
rail $xa $xb $rp
rail $xa $xb $rn
rect metal3 [expr {$xa - 0.2}] [expr {$yp + 0.3}] [expr {$xb + 0.2}] [expr {$rp + 0.3}]
rect metal3 [expr {$xa - 0.2}] [expr {$rn - 0.3}] [expr {$xb + 0.2}] [expr {$yn - 0.3}]
set xw [expr {[lindex [g right.p xs] end] + 0.835 - $xm}]
rect nwell [expr {$xm - $xw}] [expr {$yp - $hp - 1.095}] [expr {$xm + $xw}] [expr {$yp + $hp + 1.095}]
tag vdd metal3 $xm [expr {$rp - 0.5}]
tag vss metal3 $xm [expr {$rn + 0.5}]

finish
