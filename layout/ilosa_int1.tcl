# =============================================================================
# ilosa_int1.tcl  Integrator 1 layout
# =============================================================================
# Run from build/layout after ilosa_ota1.gds is built.

source [file join [file dirname [info script]] ilosa_draw.tcl]

drc off
gds readonly true
gds read ilosa_ota1.gds
cellname rename (UNNAMED) ilosa_int1
load ilosa_int1
box 0 0 0 0
getcell ilosa_ota1 child 0 0 parent 0 0

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------
# The opamp sits above, its own tracks reached from the left. P2D has no
# load in this cell and only carries its port label.
#
# The top plates float in the non-overlap gaps, so their tracks lie between
# quiet nets (VCM and REFN). Beside P1, TOPN alone took 67 fF from the clock
# and an input offset of about 0.05 FS.

set ypc -20.0
set ync -80.0
track_set upper -28.0 {VDDA SUMN SUMP RSTB OUTP OUTN BSP BSN P1DB INP INN
                       YPB YNB REFP CAP CAN P2B}
track_set lower -46.0 {VSS SUMN SUMP RST OUTP OUTN VCM TOPP TOPN REFN P1 P2 BSP
                       BSN P1D INP INN YN YP CAP CAN CBP CBN CMFB CMREF P2D}

# -----------------------------------------------------------------------------
# PMOS switches
# -----------------------------------------------------------------------------

set x 0.0
foreach {name w l nf g d s} {
  MRPP  10 0.45 1  RSTB SUMN OUTP
  MIPSP 10 0.45 4  P1DB BSP  INP
  MRFSP 10 0.45 6  YPB  BSP  REFP
  MCAPP 4  0.45 1  P2B  CAP  OUTP
  MRPN  10 0.45 1  RSTB SUMP OUTN
  MIPSN 10 0.45 4  P1DB BSN  INN
  MRFSN 10 0.45 6  YNB  BSN  REFP
  MCAPN 4  0.45 1  P2B  CAN  OUTN
} {
  set x [fet pmos $name $x $ypc $w $l $nf $g $d $s upper down]
}
set pend $x

# -----------------------------------------------------------------------------
# NMOS switches
# -----------------------------------------------------------------------------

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
  MRNN  5  0.45 1  RST  SUMP OUTN
  MTVN  10 0.45 4  P1   TOPN VCM
  MTSN  10 0.45 4  P2   TOPN SUMP
  MINSN 10 0.45 2  P1D  BSN  INN
  MRNSN 10 0.45 2  YP   BSN  REFN
  MCANN 2  0.45 1  P2   CAN  OUTN
  MCAVN 2  0.45 1  P1   CAN  VCM
  MCBNN 2  0.45 1  P2   CBN  CMFB
  MCBRN 2  0.45 1  P1   CBN  CMREF
} {
  set x [fet nmos $name $x $ync $w $l $nf $g $d $s lower up]
}
set nend $x

ring_tie 0.0 $ypc VDDA upper
ring_tie 0.0 $ync VSS lower
set xl [expr {max($pend, $nend) + 3.0}]
set xl [link $xl {SUMN SUMP OUTP OUTN BSP BSN INP INN CAP CAN}]

# -----------------------------------------------------------------------------
# Opamp connections
# -----------------------------------------------------------------------------
# Each opamp track is carried left past its own end and dropped on M4 to
# the matching track here. IB goes nowhere else and is labelled on the
# opamp's track.

set xo -5.0
foreach {yo net} {33 VDDA 27 SUMP 25 SUMN 29 OUTP 23 OUTN 20 VSS 18 CMFB 31 CMREF} {
  rect metal3 $xo [expr {$yo - 0.2}] -2.9 [expr {$yo + 0.2}]
  stack $xo $yo 3 4
  drop_to $xo $yo $net
  set xo [expr {$xo - 1.0}]
}
rect metal3 -8.0 20.8 -2.9 21.2
box -8.0um 20.8um -7.5um 21.2um
label IB c metal3

# -----------------------------------------------------------------------------
# Capacitor array
# -----------------------------------------------------------------------------
# Per side Cs1 sits among its five Ci1 units, side P above side N, so the
# centroid offsets of the two sides are equal and opposite. A ring of
# dummies with both plates on VSS surrounds the twelve units.

set side 51.533
set xa [expr {max($xl, 572.0) + 6.0}]
set ya -20.0
set pitch_x [expr {$side + 1.2 + 3.0}]
set pitch_y [expr {$side + 1.2 + 4.0}]
set plan {
  {D   D   D   D   D}
  {D   CiP CiP CiP D}
  {D   CiP CsP CiP D}
  {D   CiN CsN CiN D}
  {D   CiN CiN CiN D}
  {D   D   D   D   D}
}
array set plates {
  D   {VSS  VSS}
  CiP {SUMN OUTP}
  CsP {TOPP BSP}
  CiN {SUMP OUTN}
  CsN {TOPN BSN}
}
set n 0
for {set row 0} {$row < 6} {incr row} {
  set kinds [lindex $plan [expr {5 - $row}]]
  for {set col 0} {$col < 5} {incr col} {
    set kind [lindex $kinds $col]
    set xu [expr {$xa + $col * $pitch_x}]
    set yu [expr {$ya + $row * $pitch_y}]
    lassign $plates($kind) top bot
    mim_unit C$kind$n $xu $yu $side $top $bot \
      [expr {$xu + 3.0 + 2.5 * $row}] [expr {$xu + 28.0 + 2.5 * $row}]
    incr n
  }
}

# -----------------------------------------------------------------------------
# Common-mode sense capacitors
# -----------------------------------------------------------------------------

set xs [expr {$xa + 5 * $pitch_x + 2.0}]
foreach {name size top bot} {
  CFP 18.151 OUTP CMFB
  CSP 12.804 CAP  CBP
  CFN 18.151 OUTN CMFB
  CSN 12.804 CAN  CBN
} {
  mim_unit $name $xs $ya $size $top $bot [expr {$xs + 3.0}] [expr {$xs + $size - 2.0}]
  set xs [expr {$xs + $size + 1.2 + 4.0}]
}
tracks_to $xs -16.0

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

foreach {net set} {VDDA upper VSS lower VCM lower INP lower INN lower
                   REFP upper REFN lower P1 lower P1D lower P1DB upper
                   P2 lower P2B upper P2D lower YPB upper YP lower
                   YNB upper YN lower RST lower RSTB upper OUTP lower
                   OUTN lower} {
  port $net $set -15.8
}

save ilosa_int1
gds write ilosa_int1.gds
quit -noprompt
