# =============================================================================
# ilosa_draw.tcl  Wire and via shorthand for the hand-drawn cells
# =============================================================================

# While flip is set, everything drawn is mirrored about y = 0, so one side
# of a differential cell can be drawn twice from the same code.
set flip 0

proc rect {layer x1 y1 x2 y2} {
  global flip
  if {$flip} {
    lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
  }
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# A kit generator cell placed at the box, and mirrored about y = 0 when flip
# is set. The mirrored copy is generated far away first, because Magic
# refuses a cell placed exactly on an identical one.
proc gencell {type name args} {
  global flip
  if {!$flip} {
    magic::gencell $type $name {*}$args
    return
  }
  lassign [box values] x1 y1
  box ${x1}um [expr {$y1 + 10000}]um ${x1}um [expr {$y1 + 10000}]um
  magic::gencell $type $name {*}$args
  select cell $name
  lassign [box values] x1 y1 x2 y2
  upsidedown
  set shift [expr {$y1 + $y2 - 10000}]
  if {$shift >= 0} {move s ${shift}um} else {move n [expr {-$shift}]um}
  select clear
}

proc square {layer x y half} {
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal lo up to metal hi, each metal padded for enclosure
proc stack {x y lo hi} {
  for {set m $lo} {$m <= $hi} {incr m} {
    square metal$m $x $y [expr {$m >= 5 && $hi == 6 ? ($m == 6 ? 0.95 : 0.55) : 0.25}]
  }
  for {set m $lo} {$m < $hi} {incr m} {
    square via$m $x $y [expr {$m == 5 ? 0.35 : 0.13}]
  }
}

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------

proc track_set {set ytop nets} {
  global track
  set y $ytop
  foreach net $nets {
    set track($set,$net) $y
    set y [expr {$y - 1.0}]
  }
}

# M4 from (x, y) to the net's track
proc drop {x y set net} {
  global track span
  lappend span($set,$net) $x
  set yt $track($set,$net)
  rect metal4 [expr {$x - 0.15}] [expr {min($y, $yt)}] [expr {$x + 0.15}] [expr {max($y, $yt)}]
  rect metal4 [expr {$x - 0.18}] [expr {$yt - 0.25}] [expr {$x + 0.18}] [expr {$yt + 0.25}]
  square via3 $x $yt 0.13
}

proc track_of {net} {
  global track
  if {[info exists track(lower,$net)]} {return $track(lower,$net)}
  return $track(upper,$net)
}

proc tracks_to {xend {xstart -3.0}} {
  global track
  foreach key [array names track] {
    set y $track($key)
    rect metal3 $xstart [expr {$y - 0.2}] $xend [expr {$y + 0.2}]
  }
}

# Joins a net's upper and lower tracks, one column per net
proc link {x nets} {
  global track
  foreach net $nets {
    set y1 $track(upper,$net)
    set y2 $track(lower,$net)
    rect metal4 [expr {$x - 0.15}] $y2 [expr {$x + 0.15}] $y1
    stack $x $y1 3 4
    stack $x $y2 3 4
    set x [expr {$x + 1.0}]
  }
  return $x
}

proc port {net set {x -2.8}} {
  global track
  set y $track($set,$net)
  box ${x}um [expr {$y - 0.2}]um [expr {$x + 0.5}]um [expr {$y + 0.2}]um
  label $net c metal3
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# An M1 strap in line with the lower ring's top side joins the ring of the
# device before. Returns the left edge of the next device.

proc ring_strap {x yc w} {
  global last_w
  if {$x > 0} {
    set ys [expr {$yc + min($w, $last_w) / 2.0 + 0.59}]
    rect metal1 [expr {$x - 0.1}] [expr {$ys - 0.08}] [expr {$x + 1.1}] [expr {$ys + 0.08}]
    set x [expr {$x + 1.0}]
  }
  set last_w $w
  return $x
}

# A FET from the kit generator with its own guard ring, the boundary's left
# edge at x and centred on yc. Drains and sources gather on M3 bars inside
# the device and drop once each to the tracks. The gate steps on M3 from its
# bar on the track side into the gap after the device and drops there.
# Devices sit 1 um apart, because ring contacts of two cells that overlap
# are cut off-grid (Cnt.b), and an M1 strap in line with the lower ring's
# top side joins the two rings. Returns the right edge.

proc fet {type name x yc w l nf g d s set dir} {
  set x [ring_strap $x $yc $w]
  set p  [expr {$l + 0.38}]
  set bw [expr {$nf * $p + 1.02}]
  set bh [expr {$w + 1.18}]
  set yb [expr {$yc - $bh / 2.0}]
  box ${x}um ${yb}um ${x}um ${yb}um
  # A finger under 5 um leaves no room for M2 on its contacts beside the gate bars.
  set cover [expr {$w < 5 ? 0 : 90}]
  set lo    [expr {$w < 5 ? 1 : 2}]
  gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf guard 1 \
    conn_gates 1 viasrc $cover viadrn $cover doports 0
  set x0 [expr {$x + 0.51}]
  set xn [expr {$x0 + $nf * $p}]
  set yg [expr {$dir eq "down" ? $yc - $w / 2.0 - 0.22 : $yc + $w / 2.0 + 0.22}]
  set x1 [expr {$x0 + $p}]
  if {$nf == 1} {
    stack $x0 $yc $lo 4
    drop $x0 $yc $set $d
    stack $x1 $yc $lo 4
    drop $x1 $yc $set $s
    set xg [expr {$x0 + $p / 2.0}]
  } else {
    set yd [expr {$yc + 2.0}]
    set ys [expr {$yc - 2.0}]
    rect metal3 [expr {$x0 - 0.25}] [expr {$yd - 0.25}] [expr {$xn + 0.25}] [expr {$yd + 0.25}]
    rect metal3 [expr {$x0 - 0.25}] [expr {$ys - 0.25}] [expr {$xn + 0.25}] [expr {$ys + 0.25}]
    for {set k 0} {$k <= $nf} {incr k} {
      stack [expr {$x0 + $k * $p}] [expr {$k % 2 ? $ys : $yd}] 2 3
    }
    stack $x0 $yd 3 4
    drop $x0 $yd $set $d
    stack $x1 $ys 3 4
    drop $x1 $ys $set $s
    set xg [expr {$xn - $p / 2.0}]
  }
  set xj [expr {$x + $bw + 0.5}]
  stack $xg $yg 2 3
  rect metal3 $xg [expr {$yg - 0.25}] $xj [expr {$yg + 0.25}]
  stack $xj $yg 3 4
  drop $xj $yg $set $g
  return [expr {$x + $bw}]
}

# M1 strap from the leftmost guard ring of a band to its supply track
proc ring_tie {x yc net set} {
  rect metal1 [expr {$x - 1.4}] [expr {$yc - 0.25}] [expr {$x + 0.05}] [expr {$yc + 0.25}]
  stack [expr {$x - 1.1}] $yc 1 4
  drop [expr {$x - 1.1}] $yc $set $net
}

# A MIM unit with its lower-left plate corner at (x, y). The bottom plate
# (M5) and the top plate (TopMetal1, through TopVia1) each drop to a track
# from a tab below the MIM, clear of MIM.i. Returns the next free x.
# The generator stops at 30 um, MIM.g at 75 um (5625 um2).
proc mim {name x y side top bot} {
  box ${x}um ${y}um ${x}um ${y}um
  gencell sg13g2::cap_cmim $name w $side l $side wmax 75 lmax 75 doports 0
  set xb [expr {$x + 0.6 + 0.25 * $side}]
  set xt [expr {$x + 0.6 + 0.75 * $side}]
  set yt [track_of $top]
  set yb [track_of $bot]
  rect metal5 [expr {$xb - 0.5}] $yb [expr {$xb + 0.5}] [expr {$y + 0.3}]
  stack $xb $yb 3 5
  rect metal6 [expr {$xt - 0.9}] $yt [expr {$xt + 0.9}] [expr {$y + 1.5}]
  stack $xt $yt 3 6
  return [expr {$x + $side + 1.2 + 2.0}]
}

# An rppd in an n-well ring whose tap sets the body. R1 (top) drops straight
# to its track, R2 (bottom) steps aside on M3 first.
proc rppd_tied {name x y w l n1 n2 body} {
  box ${x}um ${y}um ${x}um ${y}um
  gencell sg13g2::rppd $name w $w l $l bar 0 guard 1 n_guard 1 doports 0
  select cell $name
  set bb [box values]
  set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
  set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
  set half [expr {([lindex $bb 2] - [lindex $bb 0]) / 2.0}]
  select clear
  set ytop [expr {$cy + $l / 2.0 + 0.24}]
  set ybot [expr {$cy - $l / 2.0 - 0.24}]
  stack $cx $ytop 2 4
  drop $cx $ytop lower $n1
  set xs [expr {$cx + $half + 1.0}]
  stack $cx $ybot 2 3
  rect metal3 $cx [expr {$ybot - 0.25}] $xs [expr {$ybot + 0.25}]
  stack $xs $ybot 3 4
  drop $xs $ybot lower $n2
  set xw [expr {$cx - $half - 0.6}]
  rect metal1 $xw [expr {$cy - 0.25}] [expr {$cx - $half + 0.5}] [expr {$cy + 0.25}]
  stack $xw $cy 1 4
  drop $xw $cy upper $body
  return [expr {$xs + 2.0}]
}

# -----------------------------------------------------------------------------
# Cut tracks and vertical links
# -----------------------------------------------------------------------------
# A track registers every x where something lands on it and is drawn from
# the first to the last. Links are M4 columns at a fixed x, one net each,
# drawn from the lowest to the highest landing on them, in the cell's own
# coordinates.

proc tap {x y} {
  rect metal4 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
  square via3 $x $y 0.13
}

proc land {set net x} {
  global track span link flip
  set y $track($set,$net)
  lappend span($set,$net) $x
  tap $x $y
  lappend link($x,$net) [expr {$flip ? -$y : $y}]
}

proc tracks_cut {} {
  global track span
  foreach key [array names span] {
    set xs [lsort -real $span($key)]
    set y $track($key)
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] \
      [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
  }
}

proc links {} {
  global link
  foreach key [array names link] {
    set x [lindex [split $key ,] 0]
    set ys [lsort -real $link($key)]
    rect metal4 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
  }
}

# A plate tab from inside the plate edge at yin straight to a track at yt,
# Metal5 for a bottom plate and TopMetal1 for a top plate. The TopMetal1 tab
# is as wide as its via pad, since a step between them is a notch (TM1.b).
proc plate_tab {plate x yin yt} {
  if {$plate eq "bottom"} {
    rect metal5 [expr {$x - 0.5}] [expr {min($yin, $yt)}] [expr {$x + 0.5}] [expr {max($yin, $yt)}]
    stack $x $yt 3 5
  } else {
    rect metal6 [expr {$x - 0.95}] [expr {min($yin, $yt)}] [expr {$x + 0.95}] [expr {max($yin, $yt)}]
    stack $x $yt 3 6
  }
}

proc pin_label {net x y} {
  global flip
  if {$flip} {set y [expr {-$y}]}
  box [expr {$x - 0.25}]um [expr {$y - 0.2}]um [expr {$x + 0.25}]um [expr {$y + 0.2}]um
  label $net c metal3
}
