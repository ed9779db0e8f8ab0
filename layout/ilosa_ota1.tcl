# =============================================================================
# ilosa_ota1.tcl  Integrator 1 opamp layout
# =============================================================================
# Run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> this.

source [file join [file dirname [info script]] ilosa_draw.tcl]

drc off
cellname rename (UNNAMED) ilosa_ota1
load ilosa_ota1

# -----------------------------------------------------------------------------
# Finger row with its own net map
# -----------------------------------------------------------------------------
# One generated PMOS with every finger inside a single guard ring. gates
# lists a net for each finger and diffs a net for each diffusion. Each
# diffusion net gets an M3 bar across the row at yc plus its offset in bars;
# each gate net is contacted on the side that sides names and joined by an
# M3 bar over its run of fingers. drops gives the column of each net's drop
# to the tracks, as an offset from the row's centre, or ends for a drop from
# every gate run of that net. A net with a diffusion bar drops from the bar.
# Returns the right edge.

proc finger_row {name x yc w l gates diffs bars sides drops set} {
  set x [ring_strap $x $yc $w]
  set nf [llength $gates]
  set p  [expr {$l + 0.38}]
  set bw [expr {$nf * $p + 1.02}]
  set bh [expr {$w + 1.18}]
  set yb [expr {$yc - $bh / 2.0}]
  box ${x}um ${yb}um ${x}um ${yb}um
  magic::gencell sg13g2::sg13_hv_pmos $name w $w l $l nf $nf guard 1 \
    conn_gates 0 viasrc 90 viadrn 90 doports 0
  set x0 [expr {$x + 0.51}]
  set xn [expr {$x0 + $nf * $p}]
  set xm [expr {($x0 + $xn) / 2.0}]

  # diffusion bars
  foreach {net offset} $bars {
    set y [expr {$yc + $offset}]
    rect metal3 [expr {$x0 - 0.25}] [expr {$y - 0.25}] [expr {$xn + 0.25}] [expr {$y + 0.25}]
    set ybar($net) $y
  }
  for {set k 0} {$k <= $nf} {incr k} {
    stack [expr {$x0 + $k * $p}] $ybar([lindex $diffs $k]) 2 3
  }

  # gate runs; a run ends where another net is contacted on the same side
  set runs {}
  set open {}
  for {set k 0} {$k < $nf} {incr k} {
    set net [lindex $gates $k]
    set side [dict get $sides $net]
    set xg [expr {$x0 + ($k + 0.5) * $p}]
    set yg [expr {$side eq "top" ? $yc + $w / 2.0 + 0.22 : $yc - $w / 2.0 - 0.22}]
    set yo [expr {2.0 * $yc - $yg}]
    stack $xg $yg 2 3
    # the pad left open on the far side is under the M2 minimum area alone
    square metal2 $xg $yo 0.25
    if {[dict exists $open $side] && [lindex [dict get $open $side] 0] eq $net} {
      lset runs [lindex [dict get $open $side] 1] 3 $xg
    } else {
      dict set open $side [list $net [llength $runs]]
      lappend runs [list $net $yg $xg $xg]
    }
  }
  foreach run $runs {
    lassign $run net yg xa xb
    rect metal3 [expr {$xa - 0.25}] [expr {$yg - 0.25}] [expr {$xb + 0.25}] [expr {$yg + 0.25}]
    set gbar($net) $yg
    set gate_runs($net,[expr {($xa + $xb) / 2.0}]) $yg
  }

  # drops; a net with two gate runs drops from the middle of each
  foreach {net offset} $drops {
    if {$offset eq "ends"} {
      foreach key [array names gate_runs $net,*] {
        set xd [lindex [split $key ,] 1]
        stack $xd $gate_runs($key) 3 4
        drop $xd $gate_runs($key) $set $net
      }
      continue
    }
    set xd [expr {$xm + $offset}]
    set yd [expr {[info exists ybar($net)] ? $ybar($net) : $gbar($net)}]
    stack $xd $yd 3 4
    drop $xd $yd $set $net
  }
  return [expr {$x + $bw}]
}

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------
# PMOS drops end on the upper set and NMOS drops on the lower set, so the two
# bands' M4 drops never share a column. Partner nets sit mirrored about the
# centre of each set, so each sees its partner's neighbours. Nets used by
# both sets are joined by the links at the right end.

set ypc 50.0
set ync -2.0
track_set upper 33.0 {VDDA VCP CMREF G7 OUTP X1 INP TAIL INN X2 OUTN G8 IB VSS}
track_set lower 18.0 {CMFB VCP CMREF Z1 OUTP G7 X1 SM X2 G8 OUTN Z2 IB VSS}

# -----------------------------------------------------------------------------
# PMOS band
# -----------------------------------------------------------------------------

set x 0.0
foreach {name w l nf g d s set} {
  MB    10     1   1  IB    IB   VDDA upper
  MBN   10     1   1  IB    CMREF VDDA upper
  MCD   10     1   1  VCP   VCP  VDDA upper
  MT2   20     1   3  VCP   TAIL VDDA upper
  MT1   22.15  1   14 IB    TAIL VDDA upper
} {
  set x [fet pmos $name $x $ypc $w $l $nf $g $d $s $set down]
}

# Input pair in ABBA order, 20 fingers a quarter, with three dummy fingers
# at each end inside the same ring. Every quarter starts and ends on a TAIL
# diffusion. The dummies' gates and diffusions are all TAIL, so that LVS and
# the finger merge drop them as shorted.
set gates [lrepeat 3 TAIL]
set diffs [lrepeat 3 TAIL]
foreach {net drain} {INP X1 INN X2 INN X2 INP X1} {
  for {set k 0} {$k < 20} {incr k} {
    lappend gates $net
    lappend diffs [expr {$k % 2 ? $drain : "TAIL"}]
  }
}
lappend gates {*}[lrepeat 3 TAIL]
lappend diffs {*}[lrepeat 4 TAIL]
set x [finger_row MP $x $ypc 20 0.5 $gates $diffs \
  {X1 3.0 TAIL 0.0 X2 -3.0} \
  {INP bottom INN top TAIL bottom} \
  {X1 -6.0 TAIL 0.0 X2 6.0 INP -12.0 INN 12.0 TAIL ends} upper]

foreach {name w l nf g d s set} {
  M11   10  0.5 1  G7    G7   VDDA upper
  M7    10  0.5 9  G7    OUTP VDDA upper
  M8    10  0.5 9  G8    OUTN VDDA upper
  M12   10  0.5 1  G8    G8   VDDA upper
} {
  set x [fet pmos $name $x $ypc $w $l $nf $g $d $s $set down]
}

# Class-AB split resistors, above the tracks beside the PMOS band
set x [expr {$x + 3.0}]
set x [rppd_tied RM1 $x 37.0 0.5 48 G7 SM IB]
set x [rppd_tied RM2 $x 37.0 0.5 48 G8 SM IB]
set pend $x

# -----------------------------------------------------------------------------
# NMOS band
# -----------------------------------------------------------------------------
# Loads in ABBA order, a dummy at each end of their row.

set x 0.0
foreach {name w l nf g d s set} {
  MNR   5   4   1  CMREF CMREF VSS lower
  MCS   5   4   1  CMFB  VCP  VSS  lower
  MCM   12  4   1  CMREF SM   VSS  lower
  DN1   9   4   1  VSS   VSS  VSS  lower
  M3A   9   4   5  CMREF X1   VSS  lower
  M4A   9   4   5  CMREF X2   VSS  lower
  M4B   9   4   5  CMREF X2   VSS  lower
  M3B   9   4   5  CMREF X1   VSS  lower
  DN2   9   4   1  VSS   VSS  VSS  lower
  M9    10  1   1  X2    G7   VSS  lower
  M5    10  1   16 X1    OUTP VSS  lower
  M6    10  1   16 X2    OUTN VSS  lower
  M10   10  1   1  X1    G8   VSS  lower
} {
  set x [fet nmos $name $x $ync $w $l $nf $g $d $s $set up]
}
set nend $x

# -----------------------------------------------------------------------------
# Well ties and links
# -----------------------------------------------------------------------------

ring_tie 0.0 $ypc VDDA upper
ring_tie 0.0 $ync VSS lower
set xl [expr {max($pend, $nend) + 3.0}]
set xl [link $xl {VSS CMREF VCP X1 X2 OUTP OUTN G7 G8 IB}]

# -----------------------------------------------------------------------------
# Miller capacitors and nulling resistors
# -----------------------------------------------------------------------------
# Cc units ABBA along the tracks. Each plate drops onto its track from a tab
# outside the MIM.

set xc [expr {$xl + 4.0}]
foreach {name side top bot} {
  CC1A 63.05 X1 Z1
  CC2A 63.05 X2 Z2
  CC2B 63.05 X2 Z2
  CC1B 63.05 X1 Z1
} {
  set xc [mim $name $xc 34.0 $side $top $bot]
}
set xr [rppd_tied RZ1 $xc 0.0 1 1.9 Z1 OUTP IB]
set xr [rppd_tied RZ2 $xr 0.0 1 1.9 Z2 OUTN IB]
tracks_to [expr {$xr + 1.0}]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

foreach {net set} {VDDA upper VSS lower IB upper INP upper INN upper
                   OUTP lower OUTN lower CMFB lower CMREF lower} {
  port $net $set
}

save ilosa_ota1
gds write ilosa_ota1.gds
quit -noprompt
