# =============================================================================
# ilosa_ota1.tcl  Integrator 1 opamp layout
# =============================================================================
# Run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> this.

source [file join [file dirname [info script]] ilosa_draw.tcl]

drc off
cellname rename (UNNAMED) ilosa_ota1
load ilosa_ota1

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------
# PMOS drops end on the upper set and NMOS drops on the lower set, so the two
# bands' M4 drops never share a column. Nets used by both sets are joined by
# the links at the right end.

set ypc 45.0
set ync -2.0
track_set upper 28.0 {VDDA IB CMREF VCP TAIL INP INN X1 X2 OUTP OUTN G7 G8 VSS}
track_set lower 13.0 {VSS CMREF VCP CMFB X1 X2 OUTP OUTN Z1 Z2}

# -----------------------------------------------------------------------------
# PMOS band
# -----------------------------------------------------------------------------

set x 0.0
foreach {name w l nf g d s set} {
  MRB1  1   16  1  VSS   G7   IB   upper
  MRB2  1   16  1  VSS   G8   IB   upper
  MB    10  1   1  IB    IB   VDDA upper
  MBN   10  1   1  IB    CMREF VDDA upper
  MCD   10  1   1  VCP   VCP  VDDA upper
  MT2   20  1   3  VCP   TAIL VDDA upper
  MT1   20  1   18 IB    TAIL VDDA upper
  DP1   20  0.5 3  VDDA  VDDA VDDA upper
  M1A   20  0.5 20 INP   X1   TAIL upper
  M2A   20  0.5 20 INN   X2   TAIL upper
  M2B   20  0.5 20 INN   X2   TAIL upper
  M1B   20  0.5 20 INP   X1   TAIL upper
  DP2   20  0.5 3  VDDA  VDDA VDDA upper
  M7    20  1   9  G7    OUTP VDDA upper
  M8    20  1   9  G8    OUTN VDDA upper
} {
  set x [fet pmos $name $x $ypc $w $l $nf $g $d $s $set down]
}
set pend $x

# -----------------------------------------------------------------------------
# NMOS band
# -----------------------------------------------------------------------------
# Loads interdigitated, a dummy at each end of their row.

set x 0.0
foreach {name w l nf g d s set} {
  MNR   5   4   1  CMREF CMREF VSS lower
  MCS   5   4   1  CMFB  VCP  VSS  lower
  DN1   10  4   1  VSS   VSS  VSS  lower
  M3A   10  4   5  CMREF X1   VSS  lower
  M4A   10  4   5  CMREF X2   VSS  lower
  M3B   10  4   5  CMREF X1   VSS  lower
  M4B   10  4   5  CMREF X2   VSS  lower
  DN2   10  4   1  VSS   VSS  VSS  lower
  M5    10  1   16 X1    OUTP VSS  lower
  M6    10  1   16 X2    OUTN VSS  lower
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
set xl [link $xl {VSS CMREF VCP X1 X2 OUTP OUTN}]

# -----------------------------------------------------------------------------
# Miller and class-AB capacitors, nulling resistors
# -----------------------------------------------------------------------------
# Cc units ABBA along the tracks, the class-AB caps beside them. Each plate
# drops onto its track from a tab outside the MIM.

set xc [expr {$xl + 4.0}]
foreach {name side top bot} {
  CC1A 63.05 X1 Z1
  CC2A 63.05 X2 Z2
  CC2B 63.05 X2 Z2
  CC1B 63.05 X1 Z1
  CB1  30   X1 G7
  CB2  30   X2 G8
} {
  set xc [mim $name $xc 34.0 $side $top $bot]
}
set xr [rppd_tied RZ1 $xc 0.0 1 1.6 Z1 OUTP IB]
set xr [rppd_tied RZ2 $xr 0.0 1 1.6 Z2 OUTN IB]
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
