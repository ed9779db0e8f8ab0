# =============================================================================
# ilosa_int1.tcl  Integrator 1 layout
# =============================================================================
# Run from build/layout after ilosa_ota1.gds is built.
#
# Side P is drawn above y = 0 and side N is the same code mirrored below it,
# with every net of one side renamed to its partner. The capacitor array is
# centred on the same axis, so partner nets see mirrored neighbours
# everywhere except in the two link bundles and inside the opamp.

source [file join [file dirname [info script]] ilosa_draw.tcl]

drc off
gds readonly true
gds read ilosa_ota1.gds

# -----------------------------------------------------------------------------
# Opamp outline and pins
# -----------------------------------------------------------------------------
# Read from the opamp's own GDS, so a redrawn opamp drops in. Its pins must
# sit on its left edge, where they face the array.

load ilosa_ota1
select top cell
lassign [box values] ota_x1 ota_y1 ota_x2 ota_y2
foreach {net pin} {SUMP INP SUMN INN OUTP OUTP OUTN OUTN CMFB CMFB
                   CMREF CMREF VDDA VDDA VSS VSS IB IB} {
  findlabel $pin
  lassign [box values] lx1 ly1 lx2 ly2
  if {$lx1 - $ota_x1 > 3.0} {
    error "ilosa_ota1 pin $pin lies [expr {$lx1 - $ota_x1}] um inside the left edge"
  }
  set ota_pin($net) [list $lx2 [expr {($ly1 + $ly2) / 2.0}]]
}
select clear

cellname rename (UNNAMED) ilosa_int1
load ilosa_int1

# -----------------------------------------------------------------------------
# Side P and the partner names of side N
# -----------------------------------------------------------------------------

array set partner {
  SUMN SUMP  SUMP SUMN  OUTP OUTN  OUTN OUTP  TOPP TOPN  TOPN TOPP
  BSP  BSN   BSN  BSP   INP  INN   CAP  CAN   CBP  CBN   YPB  YNB
  YN   YP
}

proc dev {name} {
  global flip
  return [expr {$flip ? [regsub {P$} $name N] : $name}]
}

proc net {name} {
  global flip partner
  if {$flip && [info exists partner($name)]} {return $partner($name)}
  return $name
}

# Tracks of one side, by height above the axis. Set n takes the NMOS drops
# and set p the PMOS drops. The clocks lie between VSS shields, apart from
# every signal track.
proc side_tracks {} {
  global track
  foreach {set y name} {
    n 0 VSS   n 1 VCM   n 2 REFN  n 3 CMREF  n 4 CMFB  n 5 VDDA
    n 31 INP  n 32 BSP  n 34 CAP  n 35 CBP   n 37 TOPP n 39 SUMN n 41 OUTP
    n 43 YN   n 44 RST  n 45 P1D  n 46 P2    n 47 P1
    p 48 P1DB p 49 P2B  p 50 RSTB p 51 YPB
    p 53 OUTP p 55 SUMN p 57 CAP  p 59 BSP   p 60 INP  p 61 REFP p 62 VDDA
  } {
    set track($set,[net $name]) $y
  }
}

set shield_l     {30 33 36 38 40}
set shield_clock {42 52}
set shield_u     {54 56 58}
set ync 18.0
set ypc 69.0

# -----------------------------------------------------------------------------
# Fixed columns
# -----------------------------------------------------------------------------
# Spine on the left: the partner copies of the static nets, then the nets
# that both sides share.

array set spine {
  VCM -2.5  REFN -3.5  CMREF -4.5  CMFB -5.5  VDDA -6.5  REFP -7.5  VSS -8.5
  P1 -9.5  P2 -10.5  P1D -11.5  RST -12.5  P1DB -13.5  P2B -14.5  RSTB -15.5
}

# Capacitor array, 2 pF units. Each side holds 2 Cs1 and 10 Ci1 units, the
# Cs1 pair on a diagonal at the centre and the Ci1 units in point-symmetric
# pairs, inside a ring of dummies with both plates on VSS.
set side 36.46
set cell [expr {$side + 1.2}]
set pitch_x [expr {$cell + 3.0}]
set gap 19.0
set pitch_y [expr {$cell + $gap}]
array set plates {
  D  {VSS  VSS}
  P  {SUMN OUTP}
  N  {SUMP OUTN}
  Ps {TOPP BSP}
  Ns {TOPN BSN}
}

# Rows above the axis, left to right with the dummy columns, and the lines
# in the gap above each row. Top plates land on the lower lines, so their
# TopMetal1 pads keep clear of the next row.
set rows {
  {D N P Ps Ns N P D}
  {D N P N  P  N P D}
  {D D D D  D  D D D}
}
set row_lines {
  {VSS TOPP VSS TOPN VSS SUMN VSS SUMP VSS BSP VSS BSN VSS OUTP VSS OUTN VSS}
  {VSS SUMN VSS SUMP VSS OUTP VSS OUTN VSS}
  {VSS}
}

# -----------------------------------------------------------------------------
# One side
# -----------------------------------------------------------------------------

proc draw_side {} {
  global track span ync ypc spine shield_l shield_clock shield_u
  global side cell pitch_x gap pitch_y plates rows row_lines
  global xloc xb0 xa xr0 left_link right_link left_vss right_vss ymax
  array unset track
  array unset span
  side_tracks

  # PMOS switches
  set x 0.0
  foreach {name w l nf g d s} {
    MRPP  10 0.45 1  RSTB SUMN OUTP
    MIPSP 10 0.45 4  P1DB BSP  INP
    MRFSP 10 0.45 6  YPB  BSP  REFP
    MCAPP 4  0.45 1  P2B  CAP  OUTP
  } {
    set x [fet pmos [dev $name] $x $ypc $w $l $nf [net $g] [net $d] [net $s] p down]
  }
  set pend $x

  # NMOS switches
  set x 0.0
  foreach {name w l nf g d s} {
    MRNP  5  0.45 1  RST  SUMN OUTP
    MTVP  10 0.45 4  P1   TOPP VCM
    MTSP  10 0.45 4  P2   TOPP SUMN
    MINSP 10 0.45 2  P1D  BSP  INP
    MRNSP 10 0.45 2  YN   BSP  REFN
    MCANP 2  0.45 1  P2   CAP  OUTP
    MCAVP 2  0.45 1  P1   CAP  VCM
    MCBNP 2  0.45 1  P2   CBP  CMFB
    MCBRP 2  0.45 1  P1   CBP  CMREF
  } {
    set x [fet nmos [dev $name] $x $ync $w $l $nf [net $g] [net $d] [net $s] n up]
  }
  set nend $x
  ring_tie 0.0 $ypc VDDA p
  ring_tie 0.0 $ync VSS n

  set xclock -1e9
  foreach name {YN RST P1D P2 P1 P1DB P2B RSTB YPB} {
    set key [expr {[info exists track(n,[net $name])] ? "n" : "p"}],[net $name]
    set xclock [expr {max($xclock, [lindex [lsort -real $span($key)] end])}]
  }

  # Common-mode sense capacitors beside the NMOS row. The feedback cap's
  # bottom plate steps down to CMFB, every other plate up to its track.
  set yc 8.5
  set x [expr {$nend + 3.0}]
  foreach {name size top bot botdir} {
    CFP 18.151 OUTP CMFB down
    CSP 12.804 CAP  CBP  up
  } {
    box ${x}um ${yc}um ${x}um ${yc}um
    gencell sg13g2::cap_cmim [dev $name] w $size l $size wmax 75 lmax 75 doports 0
    set ytop [expr {$yc + $size + 1.2}]
    set xb [expr {$x + 0.6 + 0.25 * $size}]
    set xt [expr {$x + 0.6 + 0.75 * $size}]
    plate_tab top $xt [expr {$ytop - 1.5}] $track(n,[net $top])
    lappend span(n,[net $top]) $xt
    set yin [expr {$botdir eq "up" ? $ytop - 0.3 : $yc + 0.3}]
    plate_tab bottom $xb $yin $track(n,[net $bot])
    lappend span(n,[net $bot]) $xb
    set x [expr {$x + $size + 1.2 + 4.0}]
  }

  # Columns right of the switches: local links between the two track sets,
  # then the left bundle that joins the tracks, the array lines and side N.
  set xloc [expr {max($x, $pend) + 2.0}]
  set xb0 [expr {$xloc + 7.0}]
  set k 0
  foreach name {VSS SUMN VSS SUMP VSS OUTP VSS OUTN VSS TOPP VSS TOPN VSS BSP VSS BSN VSS} {
    if {$name ne "VSS"} {set left_link($name) [expr {$xb0 + 2 + $k}]}
    incr k
  }
  set xa [expr {$xb0 + 21.0}]
  set xr0 [expr {$xa + 7 * $pitch_x + $cell + 3.0}]
  foreach {name dx} {SUMN 1 SUMP 3 OUTP 5 OUTN 7 CMFB 10 CMREF 11 VDDA 12} {
    set right_link($name) [expr {$xr0 + $dx}]
  }
  set left_vss  {}
  set right_vss {}
  for {set k 0} {$k <= 16} {incr k 2} {lappend left_vss [expr {$xb0 + 2 + $k}]}
  for {set k 0} {$k <= 8} {incr k 2} {lappend right_vss [expr {$xr0 + $k}]}

  # Track landings
  set k 0
  foreach name {INP CAP BSP SUMN OUTP} {
    land n [net $name] [expr {$xloc + $k}]
    land p [net $name] [expr {$xloc + $k}]
    incr k
  }
  foreach name {BSP TOPP SUMN OUTP} {
    land n [net $name] $left_link([net $name])
  }
  foreach name {VCM REFN CMREF CMFB VDDA VSS} {land n $name $spine($name)}
  foreach name {CMREF CMFB VDDA} {land n $name $right_link($name)}
  foreach x [concat $left_vss $right_vss] {land n VSS $x}
  foreach name {RST P1D P2 P1} {land n $name $spine($name)}
  foreach name {P1DB P2B RSTB REFP VDDA} {land p $name $spine($name)}

  # Shields
  foreach {ys xend} [list $shield_l [expr {$xb0 + 2.0}] $shield_clock [expr {$xclock + 1.0}] \
                          $shield_u [expr {$xloc + 5.0}]] {
    foreach y $ys {
      set track(s$y,VSS) $y
      land s$y VSS $spine(VSS)
      lappend span(s$y,VSS) $xend
    }
  }
  foreach y $shield_l {land s$y VSS [expr {$xb0 + 2.0}]}

  # Capacitor array, rows above the axis
  set ymax [expr {$gap / 2.0 + 2 * $pitch_y + $cell + 1.5}]
  for {set row 0} {$row < 3} {incr row} {
    set yu [expr {$gap / 2.0 + $row * $pitch_y}]
    set ytop [expr {$yu + $cell}]
    set lines [lindex $row_lines $row]
    set k 0
    foreach name $lines {
      set y [expr {$ytop + 1.5 + $k}]
      if {$name eq "VSS"} {
        set key g$row$k
        set track($key,VSS) $y
        land $key VSS [lindex $left_vss end]
        land $key VSS [lindex $right_vss 0]
      } else {
        set key g$row
        set track($key,[net $name]) $y
        land $key [net $name] $left_link([net $name])
        if {[info exists right_link([net $name])]} {
          land $key [net $name] $right_link([net $name])
        }
      }
      incr k
    }
    set col 0
    foreach kind [lindex $rows $row] {
      set xu [expr {$xa + $col * $pitch_x}]
      box ${xu}um ${yu}um ${xu}um ${yu}um
      gencell sg13g2::cap_cmim [dev C${kind}_${row}_${col}_P] w $side l $side \
        wmax 75 lmax 75 doports 0
      lassign $plates($kind) top bot
      set xb [expr {$xu + 0.6 + 0.25 * $side}]
      set xt [expr {$xu + 0.6 + 0.75 * $side}]
      if {$kind eq "D"} {
        set yt [expr {$ytop + 1.5}]
        plate_tab top $xt [expr {$ytop - 1.5}] $yt
        plate_tab bottom $xb [expr {$ytop - 0.3}] $yt
      } else {
        plate_tab top $xt [expr {$ytop - 1.5}] $track(g$row,[net $top])
        lappend span(g$row,[net $top]) $xt
        plate_tab bottom $xb [expr {$ytop - 0.3}] $track(g$row,[net $bot])
        lappend span(g$row,[net $bot]) $xb
      }
      incr col
    }
  }

  tracks_cut

  # Side ports, on the left end of their tracks
  foreach {set name} {n INP n OUTP n YN p YPB n VCM n REFN p REFP p VDDA
                      n P1 n P1D n P2 n RST p P1DB p P2B p RSTB} {
    set x [lindex [lsort -real $span($set,[net $name])] 0]
    pin_label [net $name] $x $track($set,[net $name])
  }
}

set flip 0
draw_side
set flip 1
draw_side
set flip 0

# -----------------------------------------------------------------------------
# Opamp
# -----------------------------------------------------------------------------
# Placed right of the array with its lowest pin 7 um above the axis, clear
# of the static lines that run along the axis. Each pin steps left on M3 to
# its column.

set ymin 1e9
foreach net [array names ota_pin] {
  set ymin [expr {min($ymin, [lindex $ota_pin($net) 1])}]
}
set ox [expr {$xr0 + 15.0 - $ota_x1}]
set oy [expr {7.0 - $ymin}]
box 0 0 0 0
getcell ilosa_ota1 child 0 0 parent ${ox}um ${oy}um

set right_link(VSS) [expr {$xr0 + 8.0}]
foreach net {SUMP SUMN OUTP OUTN CMFB CMREF VDDA VSS} {
  lassign $ota_pin($net) lx ly
  set x $right_link($net)
  set y [expr {$ly + $oy}]
  rect metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$lx + $ox}] [expr {$y + 0.2}]
  tap $x $y
  lappend link($x,$net) $y
}
lassign $ota_pin(IB) lx ly
set y [expr {$ly + $oy}]
rect metal3 [expr {$ox + $ota_x1 - 3.0}] [expr {$y - 0.2}] [expr {$lx + $ox}] [expr {$y + 0.2}]
pin_label IB [expr {$ox + $ota_x1 - 2.5}] $y

# -----------------------------------------------------------------------------
# Links and shared ports
# -----------------------------------------------------------------------------

foreach x [concat $left_vss $right_vss] {
  lappend link($x,VSS) $ymax [expr {-$ymax}]
}
links
pin_label VSS $spine(VSS) 0.0
rect metal3 -20.0 -0.2 -19.0 0.2
pin_label P2D -19.5 0.0

save ilosa_int1
gds write ilosa_int1.gds
quit -noprompt
