.. ============================================================================
.. design_notes.rst  Design failures, departures and run records
.. ============================================================================

===================
Ilosa design notes
===================

1. Scope
========

These notes keep what the transistor builds of Ilosa ran into: each design
failure with its cause and fix, the places where the circuit departs from
the architecture, and the records of the whole-modulator runs. Sections 2.1
to 2.15 come from the first build, and the later ones from the build with
the revised coefficients, the corners and the drawn INT1. Every figure
names the bench and corner that produced it and whether it comes from the
schematic or the extracted layout. Scratch runs are named as such.

2. Design failures
==================

The failures below were met while the blocks were brought up. Each entry
gives the symptom, the cause and the fix.

2.1 Opamp output polarity
-------------------------

The first INT1 transient did not integrate. The opamp outputs had been
wired so that the summing node fed back positively. The outputs were
swapped in the integrator schematics, so that the integrating capacitor of
the P side runs from SUMN to OUTP.

2.2 Common-mode loop in the AC bench
------------------------------------

The first ota1_ac broke the common-mode loop at the CMFB gate alone. The
input common mode also returns to the output through the integrating
capacitors, so a second loop stayed closed and the printed margin was not
that of the whole common-mode loop. The break is now at the opamp outputs.

2.3 Phase margin from a wrapped phase
-------------------------------------

The loop phase was first read without unwrapping, which gave a wrong
margin. The AC benches now unwrap the phase before the crossing is read.

2.4 Slow start of the SC common-mode feedback
---------------------------------------------

The switched-capacitor CMFB corrects about a third of its error each period,
so the integrator outputs reached their common mode only after 20 to 25
periods from power-up. The benches hold reset for eight periods, and the
settling bench also sets the CMFB node at its working point before the run.

2.5 Start-up leg of the bias left on
------------------------------------

The first start-up pull-up of ilosa_bias (w = 1 µm, l = 20 µm) drew about
6 µA and left the start-up node at 0.4 to 0.6 V at fast_cold, so the
start-up device stayed partly on and raised the master current. The pull-up
is now w = 0.5 µm, l = 60 µm, and the node sits at 9 to 18 mV once the bias
runs (scratch run at all four corners, both ramps).

2.6 Floating nodes in the noise bench
-------------------------------------

The summing and CMFB nodes hold only charge, so in .noise the opamp outputs
sat at 0.8 V instead of 1.65 V. With 1 GΩ helper paths, switch junction
leakage of about 0.5 nA at 105 C still moved them. The bench ties those
internal nodes through noiseless 10 MΩ paths to their working points, and
no operating point fails.

2.7 Series resistance of cap_cmim counted as sampled noise
----------------------------------------------------------

The kit's cap_cmim carries a 55 mΩ series resistor, whose noise grew with
the upper limit of the integration (INT1 from 12.5 to 16.9 µV between
10 GHz and 1 THz). The noise bench now reads the sampled charge at the inner
plate node and integrates to 10 GHz.

2.8 INT3 DAC select in the noise bench
--------------------------------------

The first noise bench turned on both reference switches of some INT3 DAC
units. The select levels were corrected, and every noise figure quoted is
from the corrected bench.

2.9 INT1 ringing after the top-plate switch
-------------------------------------------

The first int1_settle never settled (end error 24 to 29% at tt and
slow_hot). In a whole-macro run at tt, INT2 to INT4 followed their
difference equations to within 0.5 mV a period, but INT1 was off by 40 to
80 mV in every period in which y1 changed sign. The waveforms showed the
cause. When the top-plate switch closes, Cs1 pulls the summing node by
about 0.65 V and Ci1 carries that kick to the output, so x1 jumps about
0.6 V the wrong way and the input pair switches fully to one side. The
output stage could then source only the fixed 180 µA of its PMOS mirror,
so x1 climbed back at 15 to 18 V/µs, overshot and rang in saturation with
a period of about 40 ns. The same happened in φ1 when INT2's Cs2 was
connected. The output PMOS devices of ota1 are now driven from the first
stage through 1.4 pF coupling capacitors, with their gates held at the
mirror bias through long PMOS devices, so the output stage is push-pull
above about 0.5 MHz. The DC gain and the quiescent current are unchanged,
and the zero resistor went from 0.7 to 0.45 kΩ to restore the margin.
With the bench of section 2.13 and the real bias, int1_settle now gives
35.2 ns at tt (signoff sim, schematic) and 49.4 ns at slow_hot and 51.5 ns
at slow_cold (CI run, schematic).

2.10 Settling bench read through charge injection
-------------------------------------------------

After the fix the bench still printed 0.52% end error at tt. It read x1 at
the 50% crossing of the falling switch gate, which counted 0.7 to 2.6 mV of
switch charge injection as settling error. The bench now reads 1 ns before
each falling switch edge, and the end error was 0.017% at tt (scratch
run with the ideal bias of that time, schematic). The bench also
held u = −1 with y1 stuck at +1, which ramped x1 out of range over the
run. It now warms up with u = 0 and alternating y1 and then takes the
largest loop step, 0.4 V, in the measured period.

2.11 Non-overlap gap at fast_cold
---------------------------------

The gap between the end of φ2 and the start of φ1 was 0.81 ns at
fast_cold, because the DAC select outputs trail P2D by 0.39 ns and only
three delay gates followed P2D. The hold chain after P2D now has five
delay gates (gap 1.29 ns) and the one after P1D four (gap 1.33 ns). φ2 is
72.97 ns at slow_hot (scratch deck of the phase path with its switch-gate
loads, schematic); int1_settle in CI reads 73.0 ns there.

2.12 Flash thresholds pulled in by kickback
-------------------------------------------

The ±125, ±250 and ±375 mV comparators of the flash did not trip inside a
±12 mV window around their thresholds. The strobe kicked the 100 fF ladder
taps down by about 0.42 V through the reference-pair gates, and the taps
recover over about 15 ns while the decision takes about 1 ns. Each tap now
has about 2 pF, and the thresholds trip, but they are still pulled in by
3 to 11 mV. With a random offset of about 6.4 mV (21 samples of a scratch
flash deck on the ladder, schematic), the flash
misses its 15 mV (3σ) budget. Section 2.22 gives the fix of the second
build and what is still open.

2.13 No operating point for the macro and the settling bench
------------------------------------------------------------

The operating point of the assembled macro failed through gmin and source
stepping, with every node at NaN, and int1_settle failed the same way at
slow_cold. Both hold many nodes that connect only through capacitors, and
several regenerative latches. Both runs are therefore power-up transients
from 0 V (tran with uic). mod_dc holds reset for eight periods and discards
the next 24, by which time the SC CMFB has brought every integrator to its
common mode (about 22 periods from 0 V at tt). Setting the outputs and CMFB
nodes with .ic did not shorten this, because the opamps pull their outputs
to 0 V in the first nanoseconds of the power-up.

2.14 Whole-macro run stops at fast_cold
----------------------------------------

Both mod_dc runs at fast_cold stop with 'timestep too small' at 234 ns,
during the power-up, while every tt and slow run completes. A scratch run
of the same deck with the supplies, references and input ramped over
200 ns got past the power-up but stopped at the first clock edge after the
reset (1.41 µs). With reltol 1e-4 the run passed its first 12 periods,
which costs about 2.5 times the CPU, too much for CI; with reltol 5e-4 or
with itl4 = 50 it stopped again. Section 2.18 gives the power-up of the
second build.

2.15 Decision capture during reset
----------------------------------

The first CI run lost the slow_hot run at +0.5 FS because y2t4 was at
0.85 V (between the logic thresholds of VDDD = 1.08 V) at the first falling
CLK edge, during the power-up. The capture checked every edge of the run,
including those that the record never uses. It now keeps and checks only
the edges from half a period before the NCF history starts, and a test
shows both cases: an undefined level during reset is ignored, and one
inside the record still fails the run.

2.16 Common mode held down by VCM at power-up
---------------------------------------------

At slow_cold the first build released reset with every integrator's output
common mode below 0.3 V, and the flash then misread x4 and drove stage 2
into overload. A 40-period power-up at slow_cold (scratch run of the
mod_dc deck with 24 periods of reset, schematic of the first-build blocks)
showed the cause. VCM itself was only 0.68 V at period 24 and reached
1.70 V at period 40, and every output common mode followed it within
80 mV. Each period every sampling capacitor returns its top plate from a
summing node near 0 V to VCM, which loads the 12.5 kΩ divider of
ilosa_vcm like about 3.5 kΩ (45 pF switched at 6.4 MHz). VCM and the
common modes therefore climb together at about 0.1 V a period.
ilosa_vcmstart now drives VCM from a 250 Ω divider of the references while
reset is asserted (1 mA from VREFP, during reset only), and reset is held
for 24 periods.

2.17 Phases on during the supply ramp
-------------------------------------

With the supplies ramped over 1 µs, every level shifter held its output at
VDDA while VDDD was too low to set its latch, so φ1, φ2 and their delayed
phases were all on together. The DAC and input switches then joined VREFP
to VREFN and the input, and VREFP delivered up to 4.9 mA (scratch run at
slow_hot, schematic). Each level shifter latch now carries 50 fF from
LATCH_T to VSS and from LATCH_B to VDDA. LATCH_B wins the power-up race, so
every phase comes up off and RST comes up asserted.

2.18 Power-up transient stops with 'timestep too small'
-------------------------------------------------------

With the supplies, references and input ramped over 1 µs, scratch runs at
reltol 1e-3 stopped between 0.42 and 1.1 µs at every corner. Neither KLU,
the looser absolute tolerances (abstol 1e-9, vntol 1e-4, chgtol 1e-13),
rshunt, gmin 1e-10, itl4 = 100, an ESR on the supply decap nor removing the
decap moved the stop past the power-up. The node that ngspice named moved
from VDDA to VDDD, VREFP and VINP as each of them was fed without series
resistance, so it names the node with the largest Newton step, not a fault
of the supply network. At the project's reltol 1e-4 with the looser
absolute tolerances, KLU and rshunt 1e12, the power-up passed at all four
corners in scratch runs of 8 to 40 periods, at about 18 CPU seconds a
period. With those settings for the whole run, a run at reltol 1e-3 still
stopped at period 33 at slow_cold, and one at reltol 1e-4 stopped at
period 108 at fast_cold (node clk_b of the phase generator). A run that
powered up at reltol 1e-4 and then switched to reltol 1e-3 with ngspice's
stop, option and resume kept the cost of the first settings after the
switch, so the new option did not reach the running transient. mod_dc
therefore runs at the first build's reltol 1e-3, with KLU, and feeds the
supplies from ideal sources at the pins, ramped over 1 µs. With those
settings a 40-period power-up at slow_cold passed (scratch run, first-build
blocks), and one at fast_cold stopped at 0.86 µs before the level shifters
powered up off (section 2.17). The CI run of this build shows whether the
fast_cold runs now complete; if they do not, dc_tracking stays pending.

2.19 Stage 2 without overload recovery
--------------------------------------

Once saturated, the first build's stage 2 stayed in a limit cycle with x4
at ±3 V for the rest of the run at slow_cold. ilosa_ovld, from
sg13g2_stdcell on VDDD, counts the falling CLK edges at which the flash
holds a full-scale code (Y2T6 high or Y2T0 low). On the fourth in a row it
holds INT3 and INT4 in reset for one period, through a level shifter of
their own (RST2). In the ideal loop with the drawn counts, no run of equal
full-scale codes is longer than two periods for tones from 1 to 190 kHz at
−1 dBFS or DC inputs up to ±0.8 FS, so the reset never acts in normal
operation. With integrators clipped at ±2 V, the ideal loop recovers 22
periods after an input of 1.25 FS for 16 periods returns to 0.5 FS
(scratch script). The transistor run mod_overload holds this at
slow_cold, with the project row stage2_recovery at 40 periods. That
detector counted codes 0 and 7 together and fired in normal operation
(section 2.34), and it has been replaced.

2.20 INT3 settling at slow_cold
-------------------------------

The first INT3 opamp (ota2 at a higher bias) left 0.29% at the end of φ2 at
slow_cold (int3_settle, schematic). On the rising side only the 110 µA
output current source (about 66 µA at slow_cold) charged about 6 pF, so x3
slewed at about 14 V/µs per side, the output common mode dipped by 0.2 V
and the loop rang with 22% overshoot near 25 MHz. INT3 and INT4 now use
ilosa_ota3, whose output source has 28 units (140 µA), with a 1.6 kΩ zero
resistor, Cc = 3 pF and a 190 µA tail. int3_settle gives 0.073% at
slow_cold and 0.020% at slow_hot (schematic).

2.21 INT4 off its difference equation
-------------------------------------

INT4 missed its update by up to 10 mV a period in the first build. Its
150 fF DAC4 units were not a ratio of units with the single 1.2 pF Ci4, so
the cap_cmim perimeter term did not cancel, and ota2 ran at 2.5 µA of bias.
The DAC4 unit is now 9.928 µm wide, so eight units equal Ci4 with the
perimeter term, and INT4 runs on ota3 at 1.7 µA of master current. A
scratch transient of INT2 to INT4 with the real phases and an ideal-loop
decision sequence gives a miss of at most 4.5 mV a period at tt, with
−0.69% on the y2 path and −0.43% on x3 (least-squares fit, schematic).

2.22 Flash thresholds moved by kickback
---------------------------------------

With INT4's output modelled as 2 pF behind 50 Ω, the first-build flash
tripped outside ±25 mV at the ±250 and ±375 mV thresholds (flash bench,
tt, schematic). The seven input-pair gates draw a charge at the strobe
that depends on their gate voltage, and x4 carries seven gates where a
ladder tap carries two. Each input and reference gate of ilosa_cmp2 now has
a neutralising NMOS with source and drain on STB, which returns that
charge as the strobe rises, and the pairs went from 6/2 µm to 12/3 µm for
offset. Dummies of full input size left a gain error (thresholds pulled in
by 5%, ±18.75 mV at ±375 mV). The threshold of the four-input comparator
scales with the ratio of the reference and input common modes, and the
strobe moves the taps and x4 apart by up to 86 mV while it decides.
Dummies at 0.83 of the input area give 3.75 mV at tt, 9.75 mV at slow_hot,
11.25 mV at slow_cold and 0.75 mV at fast_cold (flash bench, nominal,
schematic). A scratch deck of 24 comparators with mismatch models gave a
random offset of 4.9 and 5.4 mV rms at threshold 0 (two seeds, tt), so 56
thresholds over eight seeds would not all fit in 15 mV. That part is open
and listed as pending. A front end that rejects common mode, such as a
biased preamplifier with degenerated pairs, is the next step.

2.23 Flash bench run time
-------------------------

A bench that limits the step to 0.1 ns ran 2300 points a period. The flash
bench now finds each trip point by a successive approximation inside one
transient (stop, alter the x4 sources, resume), one comparator per strobe,
five rounds over ±24 mV for a resolution of 0.75 mV. A run takes 12 to 16
CPU minutes, so eight seeds at four corners would cost 7 to 8 CPU hours,
and the row runs without mismatch in CI.

2.24 ota1 tail raised without the loads
---------------------------------------

While ota1's noise was reduced, INT1 ended 40% short of its step at
slow_cold (int1_settle, 72.9 ns, schematic) with the tail MT1 raised to 36
units, although ota1_ac looked fine. The loads (20 times MNR) fix the pair
current, so MT1 alone supplied all of it, MT2 turned off and the SC CMFB
had no range left. The pair current is now set through the load-to-MNR
ratio, and MT2 keeps part of the tail. Loads of 100/4 µm and Cc = 16 pF
brought ota1's share of the input noise from 10.6 to 9.1 µV at fast_cold
(noise, schematic), at a GBW of 31 MHz at tt. With INT1 extracted and its
DAC select driven by cmp1, that ota1 missed the settling row (int1_settle:
71.3 ns at slow_cold, and 69.7 ns at slow_hot with 0.85% left at the end
of φ2). Cc went back to 12 pF, in two 6 pF units per side, with the loads
at 100/4 µm, but the settling figures did not move (71.3 and 69.7 ns, with
0.36% and 1.25% left at the end of φ2), while the schematic INT1 settled
in 48.7 ns at slow_hot on the same bench. The cause lies in the drawn INT1
or in the DAC timing of the repaired bench, not in ota1's bandwidth, and
it is open (pending row int1_settling).

2.25 Drawing ota1 and INT1
--------------------------

The 12 pF Miller capacitor, 89.4 µm square, was over MIM.g, which limits
one MIM to 5625 µm². Cc is drawn as two 6 pF units per side. Where two
generated FETs of different heights abutted, Magic cut the contacts of each
guard ring separately and the cuts landed too close (Cnt.b). The devices
now sit 1 µm apart with a Metal1 strap in line with the lower ring. With
conn_gates and full via coverage the gate bar came too close to the
drain and source metal (M2.b). Drain and source vias now cover 90%,
fingers under 5 µm carry no Metal2, and the gate is taken into the gap on
Metal3. Magic writes rppd without EXTBlock, so layout/extblock.py adds it
to the GDS.

2.26 rppd body of the zero resistors
------------------------------------

The zero resistors of ota1 and ota2 had their body at VSS, about 1.6 V
from the resistor and past the model's vmax. In ota1 the body is now IB,
drawn as an n-well ring tied to IB, and in ota2 each resistor sits on the
X side of its Miller capacitor with its body at CMREF, which is close to
X1 and X2. With the body on IB, the model printed vmax warnings during
ota1_ac's operating point, because Newton starts the current-fed IB far
from its working point; a nodeset of 2.3 V on IB removes them.

2.27 Noise bench after INT1 was drawn
-------------------------------------

Once INT1's layout key was in place, the noise bench's operating point
failed with a singular matrix. The bench probed a node inside a schematic
capacitor instance of INT1, which the extracted netlist does not have. It
now reads Cs1 at its labelled plate nets, which moves Cs1's kT/C by about
0.3% through the 55 mΩ series resistance of cap_cmim.

2.28 INT1 settling figure held at the φ2 length
-----------------------------------------------

int1_settle reports the last time in φ2 at which x1 is more than 0.1% of
its step away from the value that INT2 samples at the end of the next φ1.
Whenever x1 is still outside that band 1 ns before φ2 ends, the figure is
simply the φ2 length less 1 ns (69.7 ns at slow_hot, 71.3 ns at
slow_cold), which is why the earlier attempts on ota1's Cc left it
unchanged. The bench's end_error_pct gives the distance that is left. On
the current bench (signoff sim signoff/ilosa_int1.toml int1_settle, this
build) it is 1.25% at slow_hot with INT1 extracted, and 0.17% at slow_hot
with the schematic INT1 (run with --schematic), so the schematic misses the
row as well, and the 48.7 ns quoted for the schematic in section 2.24 came
from an older version of the bench.

In the extracted INT1 each summing node and output does not see the same
neighbours as its partner. The M3 tracks of the switch row run the whole
width of the cell at 1 µm pitch, about 65 fF between neighbours, and the
track order put SUMN between VDDA and SUMP and put OUTN beside the top and
bottom plates of the P side. Extracted, SUMN carried about 0.64 pF and
SUMP about 0.47 pF, and OUTN coupled 69 fF into TOPP and 71 fF into BSP. A
mirrored track order (each summing node between its own output and a
static net, each top plate between two static nets) passed DRC and LVS,
balanced the switch-row loads to within about 10% and left the
asymmetries inside the ota1 cell (SUMN to OUTN 44 fF, OUTP to X2 73 fF).
With the 4 µm leaks of section 2.29 it moved the end error to 0.44% at
slow_hot and 0.81% at slow_cold (from 1.25% and 0.36%), and ota1's share
of the noise at fast_cold from 8.05 to 8.39 µV (input_noise 25.54 to
25.65 µV). That is not a fix, so the drawn
tracks are as before. x1 ended φ2 beyond its final value by 0.7 to 5 mV
and relaxed in φ1 by an amount that changed with the corner, which pointed
at a slow settling component of ota1 rather than at a fixed charge
(section 2.29).

2.29 Slow tail from the class-AB drive of ota1
----------------------------------------------

ota1's output PMOS devices take their gates from the first stage through
1.4 pF (CB1, CB2) and their bias through 1/4 µm PMOS leaks (MRB1, MRB2) of
about 150 kΩ. That RC of about 0.2 µs puts a pole-zero pair near 1 MHz,
inside the loop bandwidth, and its slow recovery is what x1 still carried
at the end of φ2. Scratch runs of int1_settle with the schematic INT1 at
slow_hot and the leak varied gave these end errors.

=================  ==================
MRB1, MRB2 (W/L)   End error
=================  ==================
4 µm / 1 µm        0.67% (overshoot)
1 µm / 1 µm        0.32% (overshoot)
1 µm / 4 µm        0.17% (overshoot)
1 µm / 16 µm       0.07% (short)
1 µm / 40 µm       0.16% (short)
=================  ==================

The leaks are now 1/16 µm in the schematic and the layout. With INT1
extracted the end error fell from 1.25% to 0.53% at slow_hot and from
0.36% to 0.19% at slow_cold (signoff run signoff/ilosa_int1.toml), so the
row is still missed. ota1 still ends SIGNOFF PASS on its own configuration,
and its share of the noise at fast_cold went from 8.05 to 8.09 µV. The
extracted INT1 still overshoots where the schematic now falls short, so
the rest of the error lies in the drawn cell.

2.30 Whole-macro stops at reltol 1e-3
-------------------------------------

With 2 pF of pad and trace capacitance on CLK and RST_N, the stops of the
tt runs moved but did not go away: −0.5 FS stopped at 1.56 µs in the
power-up (node clk_b of the phase generator) and +0.5 FS at 7.03 µs,
period 45 (node VCM), where both had run to periods 98 and 30 without the
capacitance (signoff sim of mod_dc, this build). Most stops of this build
and the last fall within a nanosecond after a clock edge, when the phase
generator, the comparators and their latches switch, or during a level
shifter's flip in the power-up. At fast_cold every variant stopped within
the first 2.1 µs, as the table lists (scratch copies of the mod_dc deck,
gear and reltol 1e-3 unless stated).

=============================================  ======================
Variant                                        Stop
=============================================  ======================
supplies and references ramped together        1.02 µs, VINP
the same with method = trap                    1.02 µs, VINP
references ramped after the supplies           1.80 µs, VINP
clock held until 2 µs                          0.54 µs, VREFP
the same with rshunt = 1e12                    0.54 µs, VREFP
the same with method = trap                    2.00 µs, VREFP
VDDD ramped before VDDA                        0.70 µs, RST_N
VDDD before VDDA, clock held until 2 µs        2.08 µs, VINP
=============================================  ======================

With the clock held, the stop at 0.54 µs came while the bias start-up
released and the P2 and P2D level shifters flipped, at VDDD ≈ 0.7 V. The
node that ngspice names is the one with the largest Newton step and says
little about the cause. The tool notes' remedy, reltol 1e-4, costs about
2.5 times the CPU and still stopped at period 108 at fast_cold (section
2.18). The capacitance on CLK and RST_N is kept, because a real pad has
it.

2.31 Stops inside the CLK edge
------------------------------

Every mod_dc run of the last clean-clone CI run that stopped with
'timestep too small' stopped inside a CLK edge. The tt runs and the
slow_cold run at +0.5 FS stopped 0.41 to 0.44 ns after a rising edge
began, and both fast_cold runs 0.30 ns after a falling edge began, as did
each fast_cold variant of section 2.30 that kept the clock running. The
node named in the message changed from run to run.

The clock was a pulse source with a straight 1 ns ramp. ngspice puts a
breakpoint at each corner of the ramp, restarts with a step of a tenth of
the ramp there and then doubles the step. The third step, 0.2 to 0.4 ns
long, spans the moment at which the clock input gates of the phase
generator and of the overload detector switch. Newton failed on that step,
and every retry at an eighth of the step failed as well, down to
2.5e-21 s. Why the retries fail was not traced. Scratch copies of two CI
decks showed the same stops with the sparse solver in place of KLU, and
the fast_cold deck stopped at exactly the same 859.675 ns with itl4 = 4,
with itl4 = 40 and with gmin = 1e-9. A step limit of 0.2 ns (2.6 times the
points) or trtol = 1 took that deck past 3 µs, which pointed at the step
size inside the edge.

Each CLK and RST_N edge is now the same 1 ns ramp given as a PWL of four
straight pieces, so ngspice restarts its step at each corner and keeps it
near 0.1 ns while the gates switch. In scratch copies of the CI decks with
this clock, gear and reltol 1e-3 (INT1 and ota1 extracted, the rest from
the schematics), the fast_cold deck at +0.5 FS ran to
4 µs (25.6 periods, through the power-up and the reset release) at 431
accepted points a period, and the tt deck at 0.3141 FS ran to 8 µs
(51 periods, past its CI stop in period 20) at 433 points a period,
against 401 before. Eight pieces gave the same result with 8% more points.
Trapezoidal integration and the looser absolute tolerances (abstol 1e-9,
vntol 1e-4, chgtol 1e-13) still stopped with the new clock, at 1.26 µs
(trap, slow_cold), 0.94 µs (trap with the tolerances, tt) and 0.79 µs
(gear with the tolerances, tt), none of them inside a clock edge, so
mod_dc keeps gear at reltol 1e-3.

2.32 Input offset from the P1 track of INT1
-------------------------------------------

The first whole run of this build at tt and 0.3141 FS (scratch copy of
the mod_dc deck, gear, reltol 1e-3, sparse solver, INT1 and ota1
extracted, the phase generator of before section 6.2) read a Hann mean of
0.2513 FS and a residual of 2.57% FS. A least-squares fit of the change of
x1 in each period to the decision y1, over periods 40 to 286, gave
Δx1 = 0.0523 − 0.2003·y1. Forty-period runs of the deck with the new phase
generator of section 6.2 gave the same 0.0523 − 0.2003·y1 with INT1
extracted and 0.0628 − 0.2000·y1 with the schematic INT1, where
0.3141/5 = 0.0628 is expected. The DAC term was right and the input term
was short by a constant, so the drawn INT1 added an input offset of about
−0.052 FS. The trapezoidal run of the same deck read 0.2515 FS and 2.59%.

The M3 track of P1 ran beside TOPN over the whole width of the cell
(67.4 fF extracted), and no clock track lay beside TOPP. When P1 falls,
the top plate is already floating, so the 0.22 pC of the 3.3 V edge stays
on TOPN and reaches Ci1 in the next φ2 on one side only. LVS cannot see
it, and int1_settle, whose reference is x1 at the end of the next φ1,
takes such a fixed charge into its final value. The lower track set now puts VCM
and REFN beside the two top plates, and P1 couples 2.8 fF into each. The
40-period run then gave Δx1 = 0.0632 − 0.2000·y1, an offset of +0.002 FS,
and the same runs at slow_hot, slow_cold and fast_cold gave +0.0005,
+0.0003 and +0.0055 FS (gear, scratch decks). DRC and LVS still pass (signoff run signoff/ilosa_int1.toml). The
overload run of section 6.3 and every whole run before this change carried
the offset.

2.33 Trapezoidal runs stopped at the start of φ2
------------------------------------------------

With the CLK edges in pieces, method = trap ran 40-period profiles at tt
and slow_cold to the end, and the whole tt run at 0.3141 FS of section
2.32 completed. With the new phase generator of section 6.2, six of the
nine mod_dc runs of the locked rows
(tt, slow_cold and fast_cold, each at −0.5 and +0.5 FS) stopped with
'timestep too small' on VREFP between 0.70 and 11.0 µs, and damped
trapezoidal integration (xmu = 0.45) stopped five of them between 6.5 and
17.0 µs (scratch runs of the mod_dc command, before the INT1 track
change). Every stop came
5 to 12 ns after CLK fell, where P2 connects the DAC capacitors to the
references. In a 1.2 µs copy of the tt +0.5 FS deck, which stopped at
0.70 µs, xmu = 0.45, 100 pF in place of the 1 nF at the reference pins,
0.01 Ω in place of their 1 Ω and the sparse solver each ran past the
stop, so the stop turns on small details and its cause was not traced. A
step limit of 5 or 10 ns in place of 2 ns stopped trap at tt as well (4.6
and 5.6 µs, VREFP). mod_dc keeps gear.

Gear is not free of the stop either. The whole gear run at tt and
0.3141 FS with the new phase generator and INT1 tracks stopped at
19.53 µs (period 125) with 'timestep too small' on VREFP, 0.1 ns before a
rising CLK edge (scratch run of the mod_dc command, 47 CPU minutes). Up to
the stop, x1 followed Δx1 = 0.0632 − 0.2000·y1 and y1 averaged 0.325 over
periods 40 to 124.

2.34 Overload reset in normal operation
---------------------------------------

The detector of section 2.19 counted codes 0 and 7 together, while its
comment and the ideal-loop check behind it counted runs of one code. A
busy stage 2 alternates between the two (0, 7, 0, 7), so four full-scale
codes of either sign in a row are common. The whole tt run at 0.3141 FS
of section 2.32 shows 38% of the flash codes at 0 or 7 and a stage-2 reset
in period 79, and the ideal loop with the drawn counts fires that rule 2
to 8 times in 4096 periods at each of the ten tones of
tests/cases/ovld_tones.txt.

The detector now looks at x4 itself. Two comparators in stage 2 compare
x4 with +1 V and −1 V. The first form, ilosa_cmp1 comparing x4p and x4n
each with VREFP, fired in normal operation on transistors (section 2.38);
the comparators are now ilosa_cmpov, differential as the flash, and
the detector with its combiner takes 58 hv MOS. They strobe with the
flash, and their SR latches hold a decision for one period. ilosa_ovld is
now an hv NOR3 and inverter that combines the two decisions with the
global reset into RST2 and RST2B. In the ideal loop x4 stays within ±
0.56 V at every tone at −6 and −1 dBFS (tests/test_ovld.py counts no
reset), and a burst of 1.25 FS trips it. The detector and its combiner
took 54 hv MOS in place of 154 MOS with the old level shifter. A scratch
bench of the single-ended detector alone, x4 driven from ideal sources,
put the threshold at 0.995 to 1.000 V at the four corners, with the reset
released one period later; that bench could not show the flash's kick on
x4 (section 2.38).

2.35 One device a finger in the extracted INT1
----------------------------------------------

Magic extracts every finger as a device of its own, so the drawn INT1
entered the macro with 244 MOS against 43 in its schematic, and the
dummies were simulated as well. Device evaluation is about 84% of a
whole-macro run. scripts/merge_fingers.py now writes each group of
fingers with the same gate, bulk, drain and source pair, W and L as one
device (w summed, ng the count, junction areas and perimeters summed per
terminal) and drops the shorted dummies, as LVS compares them. signoff
takes that netlist through the extracted key of each drawn cell, and
passes its lvs and pex there (signoff run signoff/ilosa_int1.toml --only
drawn). INT1 comes to 43 MOS, ota1 to 17 from 186, every one of the 621
parasitic capacitors is kept, and the macro as simulated had 794 MOS
(798 with the differential detector of section 2.38).

ota1_ac at tt reads 84.329 dB, 78.59° and 87.94° merged against
84.330 dB, 78.67° and 87.95° finger by finger (signoff sim, nominal). The
gate resistance term of the kit's model counts once a device, which
accounts for the 0.08°. Over the 32 mismatch samples of the ota1 gain row
the merged devices spread about three times wider, since the kit draws
its length variation once a device, and the worst gain is 83.50 dB
against 83.58 dB (signoff run signoff/ilosa_ota1.toml).

2.36 Stops that no step setting removes
---------------------------------------

Every whole run of the second build stopped with 'timestep too small',
whatever the step control. After a failed Newton step ngspice cuts the
step by eight and starts Newton again from its last iterate, and the
kit's OSDI devices evaluate at that iterate, so once a step diverges every
retry fails down to 2.5e-21 s. An unbroken run stops at the same instant
every time. A fresh run started from the node voltages of an earlier
instant takes other steps, and so a stop turns on numerical detail.

mod_dc therefore saves every circuit node voltage of the run, and a run
that stops is started again from the last period start at least 10 ns
before the stop, with each node voltage given as .ic and without uic, so
that ngspice solves the devices' internal nodes from them. A stretch that
stops again before it gets 10 ns past its start is run again from the
same state with forced time points through its clock edges every 0.5 ns,
then 0.25 and 0.125 ns. Each run prints its restarts and where they fell.

The first version ran a restarted stretch on the sparse solver, because
KLU refused the .ic lines ("KLU mode cannot create a new element"), and
the sparse solver took about 2.7 times KLU's CPU time a point. A bisection
of the .ic lines of a restart deck (scratch script, 1334 nodes, 12 runs of
a 2 ps transient) found the ten nodes that KLU refuses: the taps n1 to n4
and n12 to n15 of the flash ladder and the two taps of ilosa_vcm's divider.
Each is touched by rppd pins alone, and the kit's rppd, an r3_cmc device,
stamps no diagonal element on its pins, which KLU would need in order to
clamp the node. mod_dc now finds such nodes in the macro netlist
(bare_nodes, tested on tests/cases/bare_nodes.spice), leaves them out of
the .ic and keeps KLU for every stretch; the operating point of the
restart sets them from their neighbours. Should KLU still refuse, the run
goes on with the sparse solver and says so.

The 40-period profiles of section 6.4 stopped as often as before with
every faster setting tried, and each stop was passed by one restart from
the same settings, except one with two-piece clock edges, which needed
the forced points.

2.37 Restart exactness at the relaxed tolerance
-----------------------------------------------

A restart from every node voltage at the start of period 32, run for
eight periods beside an unbroken run at the first build's step settings,
matched it within 0.019 mV on x1 to x4 at every period end with the same
decisions (scratch run, schematic INT1 and the old detector). At the
relaxed truncation tolerance of the whole runs (trtol 20) the same
comparison gave 0.20 to 0.23 mV, almost all of it on x4 at INT4's low
bias, with the same decisions. Two runs that take different steps at
trtol 20 differ by its integration error, so tests/test_restart.py holds
the restart to 0.1 mV at the first build's settings, keeps the trtol 20
case as a listed miss, and a rescued run is judged on its whole-run
figures against a denser reference (section 6.5).

With the restart on KLU (section 2.36) and this build's macro (extracted
INT1 and ota1 merged, new detector), the check at the first build's
settings reads 0.010 mV with the same decisions (signoff sim
benches/restart.toml mod_restart --corner tt; 0.020 mV with the sparse
restart). At trtol 20 x1 and x2 stay within 0.3 mV of the unbroken run,
but a flash comparator that sat within that distance of its threshold
decided one level lower in the third period, and stage 2 then took
another path, 453 mV away on x4 by the eighth period, with six periods of
other decisions (mod_restart_run). Stage 2 is a loop whose decisions
near a threshold turn on any difference, so the trtol 20 case stays a
listed miss.

With the clock of section 2.42 the check reads 0.017 mV with the same
decisions at the first build's settings (10.6 CPU minutes) and 0.272 mV
with the same decisions at trtol 20 (6.4 CPU minutes), both `signoff sim
benches/restart.toml` at tt, the two at once on the machine.

2.38 The overload detector fired in normal operation on transistors
--------------------------------------------------------------------

The whole tt run at 0.3141 FS of the single-ended detector of section 2.34
(signoff sim signoff/ilosa.toml mod_dc, INT1 and ota1 extracted) gave a
residual of 1.158% FS against 0.02%, and its integrator outputs showed
stage 2 reset every five to seven periods: x3 and x4 went to zero in φ1
after periods that ended with x4 at only ±0.34 to ±0.56 V. A
48-period scratch run of the same deck that also wrote the strobe, the
detector outputs and x4p and x4n showed the cause. As the strobe rises,
x4p and x4n both jump by about 0.33 V for about 1 ns (in period 26 from
1.86 to 2.19 V and from 1.32 to 1.64 V), the kick of the seven flash
comparators on x4, and over_p latched high with x4 at +0.55 V. The flash
compares x4 differentially and does not see a common-mode kick, but each
detector comparator took one side of x4 against VREFP, so the kick moved
its threshold from 1 V down to about 0.4 V differential. The scratch bench
of section 2.34 drove x4 from ideal sources and could not show it.

Each detector comparator is now differential as the flash: ilosa_cmpov
compares x4p − x4n with VREFP − VREFN (+1 V) and, with its inputs
swapped, −x4 with +1 V. It is ilosa_cmp2's front end and latch without
the four kickback dummies (25 MOS in place of 29), which keeps the macro
within 800 MOS (798); x4p and x4n each drive one INP and one INN gate of
the pair, so the detector's own kick is common mode as well.

2.39 Two times that the written table could not tell apart
-----------------------------------------------------------

In the clean-clone CI run of commit 44f09df, five of the twelve mod_dc
runs completed their transient and then failed with 'time axis is not
strictly increasing'. Each had restarted, and the stretch that stopped
held a last point a few zeptoseconds before the period start where the
next stretch began. mod_dc kept it, as it lay before that start, and
wrote the joined table with 12 digits, so the two times came out equal
and the table it read back was refused. mod_dc now drops every point
within 1 fs of the next stretch's start and writes 15 digits
(tests/test_mod_dc.py holds the case). The figures of those five runs in
section 6.5 were measured after the CI run, from its stretch tables,
with the fixed join.

2.40 A one-point clock spike that shifted the decisions
--------------------------------------------------------

As first measured, the twelve runs of that CI run met the residual row
only at slow_cold (0.3141 and +0.5 FS) and at fast_cold −0.5 FS, with
0.88% to 2.8% FS elsewhere and mean errors of 1.30% (tt +0.5 FS) and
1.54% (fast_cold +0.5 FS). The sinc5 output taken every eight periods
was flat for long stretches and then wandered by up to 0.07 FS over 50
to 100 periods, with no stage-2 reset. The flash codes as captured
differed from x4 at the period end by 4 to 7 levels in four to six
periods of each failing run, at the same periods in runs of other
corners (109, 125 and 202), and x4 did not move in those periods. The
rising CLK edges found in the table came 0.004 to 0.009 of a period
apart there: the table held v(clk) at 1.2 V for a single time point
exactly at the period start, between points at 0 V (scratch scripts on
the runs' tables). The clock is ngspice's repeating PWL source (r=0), and
the spike sits where a time point falls exactly on its repeat, which
points to that source; the source itself was not examined further. The
macro sees CLK through 50 Ω and 2 pF (100 ps), so a spike of one 3 ps
step reaches it by an estimated 40 mV at most, but the measurement took
it as a clock period: one extra decision entered the
NCF, and y1 and y2 were paired with the wrong periods until the records
realigned.

measure.falling_edges (and rising_edges through it) now counts a
crossing only if the clock stays on its new side for 2 ns
(tests/test_measure.py holds a one-point spike and a 3 ns pulse). Writing
the clock as a plain PWL over the whole run, without r=0, would remove
the spike at its source, but changes every deck and needs the whole runs
again, so it was left for the next run of them (done in section 2.42,
after the spike was found to reach the circuit). With it
and the join of section 2.39, the transients of that CI run give a
residual of 0.0012% to 0.0055% FS at eleven runs and 0.0219% at fast_cold
and 0.3141 FS, and mean errors of 0.003% to 0.499% FS (section 6.5).
function_typical, dc_tracking and analog_power are met on those
transients; residual_every_corner misses at fast_cold by 0.0019% FS and
stays pending.

2.41 The ota1 fault after the merged extraction
------------------------------------------------

The planted fault ota1_cc_tenth shrinks ota1's Miller capacitors in the
schematic and the layout alike. Once the macro took ota1 from its merged
extraction (section 2.35), the fault's build (make netlists layout) no
longer remade that netlist, and signoff refused the stale extraction
against the patched schematic, so the CI run of commit 44f09df failed
the faults check. The fault now builds with make netlists layout
extracted.

2.42 The clock source drove the pin, with false points at the boundaries
--------------------------------------------------------------------------

The reference runs of section 6.5 disagreed with the CI runs. Read with
the final measurement (scratch scripts on their tables), each reference
run held exactly one decision that changed ahead of its strobe: y1 at
36.5619 µs in the tt run and y2t6 at 36.4056 µs in the fast_cold run, in
a single time step that ended 0.6 to 0.7 ns before the rising CLK edge of
periods 234 and 233, where every other decision of the run changed 3 to
8 ns after its edge. Both came in the step just ahead of a time point
that the table holds at exactly the period boundary with CLK at its high
level, the one-point spike of section 2.40, which the reference runs hold
at eight (tt) and three (fast_cold) boundaries. In the tt run the early y1
switched INT1's DAC inside φ2: INT1's output stepped by −0.48 V and then
+0.72 V against the −0.137 V of a normal period, and the record's
residual rose from flat to 1.226% FS. The fast_cold run's early y2t6
took its residual to 0.0086% against 0.0032% in the CI run.

Two faults of the bench made this possible. The deck named the clock
source's node clk and the pin CLK, with 50 Ω and 2 pF between them, but
ngspice folds node names to lower case, so the resistor was shorted and
the source drove the pin directly: every false source point reached the
macro at full height, not through the 100 ps filter that section 2.40
counted on. And the false points come from the repeating PWL source
(r=0); the mechanism by which a point on the boundary brings a latch over
a step earlier was inferred, not traced: a trial step to the boundary
breakpoint sees CLK high, is cut back, and Newton keeps the other state
of a latch from there. A small deck of the source alone, run with points
forced onto every boundary, showed no false point (scratch run), so the
source was not reduced to a test case.

The clock is now written out period by period as a plain PWL, shifted
for each restarted stretch as the other sources are, and its source node
is clk_s, so that the pin sees it through the 50 Ω and 2 pF
(tests/test_mod_dc.py). Each run prints stray_decisions, the decision
changes in the record that come more than 20 ns after the last rising
CLK edge (measure.stray_decisions, tests in tests/test_measure.py); it is
1 in each reference run above. The runs with the new clock are in
section 6.6.

2.43 Loop gain read by voltage injection alone
----------------------------------------------

The AC benches cut each loop with a zero-volt source and read the loop
gain as the return voltage over the forward one (Middlebrook's voltage
injection). That reading equals the loop gain only where the side that
drives the cut has a far lower impedance than the side it drives, and at
the opamp gates it has not: the gate-drain capacitance of the input pair,
multiplied by the gain of the first stage, loads the gate side. In the
first ota3_ac run at tt (schematic) the voltage injection read 105.8° for
INT3 and 95.0° for INT4 in φ1, where the loop gain itself gives 80.8° and
66.3°. At the output cut of the common-mode loop it rose above one again
from about 100 MHz, where the opamp's output impedance is no longer small
against the network's, so the worst crossing read −97°. On the extracted
INT1 at tt it read 71.7° (φ1) and 80.1° (φ2) against 66.1° and 75.4°.

The benches now follow each voltage injection with a current injection
into the return side of the same cut and combine the two, 1/(1 + T) =
1/(1 + Tv) + 1/(1 + Ti), which holds whatever the impedances on either
side. As a check, the differential loops of INT3 and INT4 in φ1 were also
cut at the opamp outputs (scratch deck on the tt run of ota3_ac,
schematic). The combined figure was the same there, 80.768° and 66.303°,
while the voltage injection alone gave no unity crossing for INT3 at that
cut.

2.44 No operating point with the flash comparators at fast_cold
---------------------------------------------------------------

With its strobe low, the output latch of each comparator holds either
state. The operating point of ota3_ac at fast_cold failed through gmin
and source stepping with every node at NaN, and the same deck without the
nine comparators converged. The bench now sets a nodeset on each latch
output (Q and QB), and ota2_ac does the same for cmp1.

2.45 A shunt on every node after gmin stepping
----------------------------------------------

In the first ota2_ac run of the loop-gain script at tt (schematic), INT2's
summing nodes sat at 1.770 V in φ2 against DC-path targets of 1.598 and
1.702 V, with the outputs 0.103 V apart. Zero-volt ammeters in a scratch
copy of that deck found 17.70 nA in each of the nine Cs2 and Cb2 units on
the top plate at 1.7704 V, that is 10 nS from the capacitor's inner node to
ground, and nothing else on that node conducts. ngspice had reached this
operating point through dynamic gmin stepping. The same deck started from
that point through nodesets converged without stepping, the ammeters read
0.1 pA and the summing nodes 1.6500 V. A 1 V source feeding 1 pF through
1 GΩ, added to a run that went through ngspice's true gmin stepping, read
16 mV, about 60 nS to ground. So after gmin stepping (ngspice-45) the
reported solution carries a shunt of 10 to 60 nS on every node, and any
node held through more than about 10 MΩ is wrong. Section 2.6 ascribes a
similar shift of 1 GΩ paths at 105 C to switch leakage, which this may
explain; that was not rerun.

The loop-gain benches now rerun the operating-point deck from its own
result until a run needs no stepping, which took two runs in each phase
at every corner of every bench, and start the sweep run from there. The
sweep run fails if any of its operating points needs stepping, and each
integrator's output common mode, differential output and summing-node
common mode must lie within 0.1 V of their working point. Holding the
nodes through 1 MΩ was tried first and dropped. With unclamped targets it
found a second operating point, with the outputs at 0 V, the CMFB target
below ground and the CMFB switches pulling CMREF down with it, and with
targets clamped to 0.2 V no stepping method converged for ota1_ac at
slow_hot in φ1. The margins of the runs recorded in section 9 did not move
(ota3_ac 67.14° at slow_hot before and after), and the supply currents
moved by up to 0.4%.

2.46 The settling benches ran with VCM far below its level
----------------------------------------------------------

int1_settle and int3_settle start from 0 V with uic and take VCM from
the divider alone, without the start-up pull that the macro places on it
(ilosa_vcmstart). The divider charges the 40 pF VCM decap through
12.5 kΩ, so when the measured step came VCM still sat about 0.6 V low: a
scratch copy of the tt int1_settle deck (schematic) read VCM 0.63 V
below 1.65 V at the end of the measured period, and INT1's summing nodes
and outputs sat that much lower. With the start-up pull placed as in the
macro, the same deck read VCM within 60 to 90 mV of 1.65 V after the
reset release and the end error fell from 0.075% to 0.021% of the step
(settle_ns 48.0 and 50.0 ns). int3_settle now places the start-up pull,
and its row stays met (signoff sim int3_settle at both slow corners,
schematic): 0.0107% at slow_hot and 0.0635% at slow_cold, against 0.0211%
and 0.0815% before. int1_settle still runs without it, and its figures in
this build carry the fault until the bench is rebuilt with its long-φ2
reference (R26).

2.47 VCM pulled off the midpoint by its switched load
-----------------------------------------------------

The four 12.5 kΩ rppd units of ilosa_vcm give a Thevenin resistance of
12.5 kΩ, and the integrators' switched capacitors draw a small net
current from VCM each period. In the reference runs of section 6.6 VCM
sat 14.7 mV (tt) and 9.9 mV (fast_cold) above the midpoint of VREFP and
VREFN, and 19.8 mV at slow_cold in the CI run of commit f9f28d9, against
the 10 mV of row vcm_accuracy. An operating point of the divider alone
sits within 0.4 µV of 1.65 V at tt, slow_cold and fast_cold, so the error
is the load. 72-period macro runs at 0.3141 FS (scratch copy of the mod_dc
command, means over the last 32 period ends) put that load at about 1 µA
at tt and 2.3 µA at slow_cold. Each unit is now six times as wide (2.1 kΩ,
120 µA from the references, about 0.1 mW more), and the same runs read
VCM 3.0 mV (tt, 3.1 kΩ units), 5.4 mV (slow_cold) and 2.0 mV below the
midpoint (fast_cold, 3.1 kΩ units). The start-up pull of ilosa_vcmstart
stays, since reset still needs the output common modes settled early.

2.48 Output common mode through the period
------------------------------------------

Row cm_offset reads each integrator's output common mode at the end of φ2
of every period. Within a period the common modes move far more than the
row allows: in the 72-period tt run of section 2.47, INT1's common mode
falls from +60 mV at the end of φ2 to −99 mV at the end of φ1, while INT2
samples x1, and climbs back through φ2, and INT4's drops by up to 0.24 V
just after the flash strobe at fast_cold and drifts down again through
φ2. The time averages over the last 32 periods are −27 mV (INT1), +13,
+10 and −2 mV at tt, and −30, +9, +3 and −15 mV at fast_cold, against
+64, +14, −11 and −21 mV (tt) and +81, +5, −23 and −52 mV (fast_cold) at
the ends of φ2. Doubling the steered part of ota3's tail (5 to 10 of 38
units) moved INT4's end-of-φ2 figure at fast_cold from −51.5 to −51.8 mV,
so a faster common-mode loop alone does not bring it in, and the change
was not kept. The row stays pending with these figures.

2.49 No φ2 operating point from a cold start
--------------------------------------------

With the steered part of ota3's tail doubled (the trial of section 2.48),
ota3_ac at fast_cold found no φ2 operating point: gmin and source stepping
failed and the transient start stopped on the bias block's start-up node.
The φ1 point had converged. Each bench of scripts/loop_gain.py now starts
its φ2 search from the φ1 point, and the trial then ran through (65.09°,
CM 46.08° at fast_cold). On the circuit as built the margins did not move
(ota3_ac at fast_cold, 65.09° and CM 64.20° before and after).

2.50 INT1 tracks and array redrawn
----------------------------------

The drawn INT1 of the second build ran its 43 M3 tracks over the full
cell width at 1 µm pitch, placed the capacitor array far from the
switches, and gave partner nets different neighbours (R33). Its array of
4 pF units was ringed by dummies but not common-centroid (R34). The
redraw (layout/ilosa_int1.tcl) mirrors the P and N halves about one axis,
cuts each track to the span of its pins, puts the clocks on their own bus
between VSS shields, and places the array beside the switches and ota1.
The array uses 2 pF units, two Cs1 and ten Ci1 a side, with each side's
Cs1 pair on the diagonal at the centre, the Ci1 units in point-symmetric
pairs and 24 dummies with both plates on VSS, so Cs1/Ci1 stays exact. The
cell shrank from 957 × 402 µm to 946 × 326 µm, and its wiring capacitance
from 7.03 to 5.15 pF. The table compares the couplings of the merged
extractions, before (commit 804890c) and after, in fF.

===============================  =============  =========
Coupling                         Before         After
===============================  =============  =========
BSP to BSN                       140.0          1.5
BSP / BSN to all clocks          74.9 / 139.4   7.8 / 7.8
SUMP to SUMN                     183.5          22.0
SUMP / SUMN to all clocks        136.2 / 5.1    3.0 / 3.0
OUTP to OUTN                     262.9          13.5
OUTP / OUTN to all clocks        138.0 / 9.3    7.1 / 7.1
INP to INN                       130.7          0.0
INP / INN to all clocks          133.1 / 133.1  3.0 / 3.0
CBN to CMFB / CBP to CMFB        66.3 / 2.0     0.6 / 0.6
SUMN to OUTN / SUMP to OUTP      43.6 / 3.0     2.7 / 2.9
OUTN to BSP / OUTP to BSN        71.0 / 5.3     0.2 / 0.2
===============================  =============  =========

Every partner net now carries the same total capacitance within 0.5%
(the summing nodes 581.2 and 580.5 fF, against 631.6 and 709.8 fF
before). The summing nodes carry 341 fF each to the VSS shields, against
99 and 190 fF. DRC, LVS and pex pass on INT1 and ota1 (signoff run
signoff/ilosa_int1.toml --only drc,lvs,pex), and the merged extraction
holds 46 MOS (243 fingers, 8 shorted dummies dropped) and 528
capacitors.

2.51 ota1 redrawn
-----------------

ota1's input pair was an ABBA row, but each half and each dummy sat in
its own guard ring, the loads were ABAB and the track order was not
mirrored (R35). The redraw puts the pair and its dummy end fingers in one
ring, the loads in ABBA order, and mirrors the tracks. The couplings of
the merged extraction (fF, before and after):

=======================  ===========  ===========
Coupling                 Before       After
=======================  ===========  ===========
X1 to OUTP / X2 to OUTN  8.9 / 8.9    41.5 / 41.4
X1 to OUTN / X2 to OUTP  0.7 / 76.4   0.9 / 1.8
X1 to X2                 84.2         9.4
=======================  ===========  ===========

The fixed tail MT1 is 14 fingers of 22.15 µm in the schematic and the
layout, and the steered part MT2 is six 10 µm fingers in the schematic
and three 20 µm ones in the layout, which LVS takes as the same total.
Neither is drawn from units of the 10 µm bias diode MB, so the tail
ratio carries the narrow-width effect of the finger sizes.

2.52 int1_settle measured during power-up
-----------------------------------------

int1_settle ran without the VCM start-up pull that section 2.46 placed in
int3_settle, so VCM still sat at 0.35 to 0.9 V when the step came. With
the DC-coupled class-AB ota1 of section 2.53 this held INT1's output
common mode at 0.25 to 0.5 V, both output devices on and 17.7 mA from
VDDA until about 1.3 µs, and the bench read 17.6% (slow_hot) and 39.2%
(slow_cold) of the step left, with steps of 0.49 and 0.66 V against
0.40 V. The figures of the second build (0.87% and 0.54%) were read in
the same state: its ota1's class-AB gate bias had not settled either
(G7 at 1.60 V against about 2.1 V), and the leak sweep of section 2.29
carries the same fault. The bench now places the start-up pull and 12
reset periods, loads the spare bias outputs with ota3 as the macro does,
and prints INT1's output common mode one period before the step
(cm_offset_mv) and its drift over that period (cm_drift_mv). Its
reference is x1 at the end of the same step with φ2 held for six more
periods (about 1 µs), so a slow tail still moving when INT2 samples
counts as error. The second run doubles the bench's time, so it has 60
minutes.

2.53 DC-coupled class-AB output of ota1
---------------------------------------

ota1's output PMOS devices took their gates through capacitors with
leaks of about 150 kΩ, a pole-zero pair inside the loop band (R26). Each
pull-up (M7, M8) is now a 9:1 mirror of a diode (M11, M12) whose current
a cross driver (M9, M10) takes from the opposite first-stage output, so
the pull-up follows the signal without a capacitor in its path. Their
quiescent current comes from MCM, a copy of the CMREF diode, split
between the two diodes through RM1 and RM2, and the output stage settles
near 20 times that share whatever VDDA.

The first cut, with MCM at 7 µm, passed every check of its own
configuration, but INT1 rang at about 20 MHz after the φ2 kick and left
12.7% of its step at slow_hot (scratch int1_settle with VCM settled),
although its small-signal margin in φ2 was 80°. The output NMOS devices
sat near threshold at about 150 µA a side, and when x1 first jumped
0.36 V the wrong way each side's NMOS and its cross driver cut off in
turn. MCM at 10 µm settled slow_hot (53.4 ns) but still left 2.65% at
slow_cold, where MCM's share follows the low bias to 0.7 of its typical
current. MCM is now 12 µm, and the fixed tail and the loads are a tenth
smaller (31 and 36 units, against 35 and 40), which the GBW allowed
(40.1 against 43.0 MHz at tt, 36 MHz aimed). On the first cut (MCM 7 µm, ota1_ac at
tt, INT1 of the second build extracted) the loop gain fell at 19.6 to
20.0 dB a decade from 100 kHz to 10 MHz with its phase falling
monotonically, so no doublet showed there; the final sizes were not
swept that way.

The table gives ota1_ac in the macro's configuration (INT1 and ota1
extracted, signoff sim on the merged build) and int1_settle at the slow
corners (signoff/ilosa_int1.toml, INT1 and ota1 extracted).

===========  ================  ==========  ==========  ===========
Corner       PM φ1 / φ2        CM PM       Supply      int1_settle
===========  ================  ==========  ==========  ===========
tt           102.5° / 102.3°   78.0°       1.069 mA
fast_cold    97.9° / 99.8°     77.4°       1.125 mA
slow_hot     106.6° / 103.2°   78.7°       1.093 mA    63.96 ns   
slow_cold    104.2° / 102.6°   78.3°       0.752 mA    62.33 ns   
===========  ================  ==========  ==========  ===========

ota1 draws 1.069 mA at tt against 0.812 mA before, about 0.85 mW more
than the 0.2 mW that the plan gave the class-AB control, because its
quiescent current must be large at tt to be large enough at slow_cold. A
sink that tracks the bias less, such as a poly resistor from SM to VSS
that follows VDDA, would allow a smaller one at tt, and was not tried.
The control also adds noise (section 2.58). The merged ota1 holds 20
MOS, three more than before.

2.54 Noise read from each device
--------------------------------

The noise bench took the opamp share as the total less the theoretical
kT/C, with noiseless pin resistors, while the simulated passive noise is
only 72 to 79% of kT/C (R27). The pin resistors are now noisy, as the
whole-macro testbench drives the pins, and scripts/noise_budget.py reads
each device's share from the same .noise run and sums it by instance
(tests/test_noise_budget.py, with a known RC case in tests/cases). INT2
takes its reference charge from three of Cs2's six units, as INT1 shares
Cs1, so Cb2's 3 pF leaves the summing node and INT2's kT/C falls from
10.8 to 8.8 µV at fast_cold. A scratch bench of INT2 with the real phase
path, bias, VCM and its loads, driven by ±0.3 V steps of x1 at tt,
fitted x2 += 0.37447 x1 − 0.18738 y1 (3/8 and 3/16 within 0.14%) over 11
periods, before the switch change below.

With these changes the build read 24.89 µV with INT1 extracted and
25.48 µV on the schematic at fast_cold and 105 C. Scratch variants at
fast_cold on the schematic showed that ota2's bias (+15%) and the Miller
capacitors (×1.5) barely move the noise that the next stage samples, and
that flicker noise adds under 1 µV². What INT2 and INT3 sample in φ1 is
the wideband output noise of the driving opamp, up to its output pole.
The x1 switches of INT2 are now 3 and 6 µm (15 and 30 µm before) and its
top-plate switch 30 µm (90 µm), and the x2 switches of INT3 3 and 6 µm
(20 and 40 µm), which puts the sampling pole below the driver's
bandwidth. At fast_cold on the schematic the ota1 share sampled by INT2
fell from 60.2 to 27.1 µV² and the ota2 share sampled by INT3 from 12.0
to 4.2 µV², while the passive share of INT2 in φ1 rose from 18.8 to
31.6 µV². The change costs no power and adds no device. It also raised
ota1's φ1 margin from 66.1° to 75.2° and ota2's from 85.2° to 94.6° at
tt, since the switch resistance isolates the sampling capacitors.

2.55 ota3 Miller capacitor raised for noise
-------------------------------------------

A first noise trial also raised ota3's Miller capacitor from 3 to
4.5 pF. INT3 then left 0.226% of its step at slow_cold (int3_settle,
limit 0.2%). The capacitor is back at 3 pF, and the smaller x2 switches
of INT3 took over its share of the noise. int3_settle then read 0.090% at
slow_cold.

2.56 Flash bench driven by INT4
-------------------------------

R29 asks the flash bench to drive x4 from INT4 rather than from 50 Ω and
2 pF. A version that steered INT4 onto each threshold by its inputs gave
no figure at tt: it predicts the next x4 from one gain and one drift
measured early, and the jumps between comparators (up to 0.75 V of x4)
landed up to 35 mV off, wider than its ±24 mV bracket, so the bracket
never narrowed. The bench keeps its 50 Ω drive in this build. Probing the
comparators in threshold order, so that each step is small, or updating
the gain and drift after every landing, would fix the search.

2.57 Stacked bias units and the device count
--------------------------------------------

The shared Cb2 of section 2.54 gives the reference half of Cs2 its own
CMOS x1 switch, two MOS more, and the class-AB control of section 2.53
three more, against the limit of 800 MOS in the macro run (798 before).
IB4 (1.7 µA to INT4) came from six 2 µm units in series, and it is now
one 2/11 µm device, five MOS fewer. Operating points of both forms from
the same 10 µA diode gave 1.67 to 1.69 µA stacked and 1.64 to 1.82 µA
single (ss −40 C to ss 125 C), and bias_start read IB4 1.67 µA at
fast_cold. ota3_ac at fast_cold read 65.28° and CM 62.84°, against 65.09°
and 64.20° before.

2.58 Noise of the class-AB control
----------------------------------

Before the class-AB control of section 2.53 and the INT1 redraw were
merged, the noise bench read 24.41 µV at fast_cold and 105 C with INT1
extracted, 24.99 µV with the schematics, and 24.27 µV at cross_cold
(section 2.54). On the merged build it reads 23.70 µV at the slow
corners, 25.74 µV at tt and 27.46 µV at fast_cold with INT1 extracted
(signoff sim signoff/ilosa.toml noise, 105 C), 28.19 µV at fast_cold on
the schematic (the same with --schematic), and ota1's share at
fast_cold rose from 12.70 to 17.52 µV. The per-device shares at fast_cold
put 108 µV² of the 754 µV² in the four devices of the control (the diodes
M11 and M12 and the cross drivers M9 and M10): their current noise
reaches the output through the 9:1 mirrors, and INT1 samples it up to
its loop bandwidth. Without them the figure would be 25.4 µV, so the
smaller tail (gm1 about 7% lower) and the redrawn array carry the rest.
Longer diodes with the same mirror ratio, or a degenerated mirror, would
cut the control's share, and neither was tried in this build. input_noise
stays pending with these figures.

2.59 Output common mode after the redraw
----------------------------------------

With INT1 redrawn (section 2.50) INT1's output common mode one period
before the step of int1_settle reads −5.5 mV at both slow corners, against
+69 to +74 mV with the old layout and the same ota1 (scratch runs on the
branch of section 2.53). On the schematic at tt it read −12.6 mV, and a
CMFB sampling capacitor of four times the area moved it to +13.5 mV, so
charge on the CMFB node, which the old tracks coupled to the clocks, set
the old offset. 72-period macro runs at 0.3141 FS (scratch copy of the
mod_dc command, means over the last 24 period ends) on the merged build
gave these end-of-φ2 offsets in mV.

===========  ======  ======  ======  ======  ==========  =========
Corner       INT1    INT2    INT3    INT4    VCM error   Power
===========  ======  ======  ======  ======  ==========  =========
tt           +10.6   +13.8   −12.4   −5.6    6.7 mV      9.58 mW
fast_cold    +2.6    +5.4    −35.5   −19.6   4.2 mV      10.73 mW
slow_hot     +5.5    +23.2   +2.9    +9.0    8.3 mV      9.06 mW
slow_cold    +12.7   +20.7   −9.4    −6.5    8.3 mV      6.39 mW
===========  ======  ======  ======  ======  ==========  =========

INT1 and INT4 are now within 20 mV at every corner, but INT3 at fast_cold
and INT2 at both slow corners are not, so cm_offset stays pending. The
power at tt, 9.58 mW at 0.3141 FS, leaves 0.42 mW below the 10 mW of
analog_power, short of the 0.5 mW margin that the plan keeps, mainly
because of ota1's quiescent current (section 2.53).

3. Departures from the architecture
===================================

The circuit follows the revised coefficients, capacitors and timing of the
architecture. The departures below remain.

- ota1 drives its output PMOS devices through coupling capacitors (class-AB
  output, section 2.9), and its 12 pF Miller capacitor is drawn as two
  units per side (section 2.25).
- INT3 and INT4 use ilosa_ota3 in place of a scaled ota2 (section 2.20).
  ota3 draws 0.51 mA in INT3 and 0.17 mA in INT4 at tt (idd_int3_ma and
  idd_int4_ma of ota3_ac, schematic), about 2.3 mW against the 1.8 mW
  budget of both.
- ilosa_vcmstart (section 2.16) is a block that the architecture does
  not list. The overload detector of section 2.34 is two ilosa_cmpov
  comparators in stage 2 (the flash comparator without its kickback
  dummies, section 2.38) with ilosa_ovld as their hv reset combiner. The
  phase path lost three complement drivers (P1B, P2DB and STBB, which
  drove no switch).
- INT3's Cy1 is not on x2 in φ1, since its plate sits at VCM then, so the
  φ1 load of INT2 is Cx2 and its switches rather than the 5.5 pF planned.
- mod_dc feeds VDDA and VDDD from ideal sources at the pins, ramped over
  1 µs, and runs at reltol 1e-3 (section 2.18).
- ilosa_clkgen takes three of its four delays from cap_cmim loads on
  single delay gates (section 6.2), so the phase generator holds three
  MIM capacitors beside its standard cells.
- The flash row runs without mismatch in CI (section 2.23).

4. Interstage gain
==================

Stage 1 hands stage 2 the error E1 = y1 − k·x2 with k = Cx2/Cy1 = 125/47
(8/3 planned). INT3 takes (125/150)·x2 − (47/150)·y1 = −(47/150)·E1, against
a DAC3 of 56/150 for a full-scale y2, so stage 2 receives E1 at
Cy1/DAC3 = 47/56 = 0.839 of its full scale. This is the interstage gain as
the specification reads it, and the row interstage_gain (at least 0.5) is
judged on it by the model bench of the next build. Ge et al. count the
interstage gain on their unscaled prototype as β = b1·a2·a3/b3, the
inverse of the H2 gain ("Study and analysis of coefficient mismatch in a
MASH21 sigma-delta modulator", section 2, eq. 9). Here that gain is
K = (56/125)/(a1·a2) = 5.9733 with a1·a2 = 3/40, so β = 1/K = 0.167. β is
the figure that sets how much stage-2 noise reaches the output, and no
set with this stage 1 reaches 1/2 on it (architecture section 7).

The NCF carries the drawn ratios: H1 = z^-2 (c1 + (2.5 − 2c1) z^-1 +
(c1 − 1.5) z^-2) with c1 = (47/125)/(a1·a2) = 376/75, and H2 = K (1 + t)
(1 − z^-1)² (1 + 0.0275 z^-2) with t = (code − 64)/3200. Both share one
denominator, so the RTL forms DOUT = 4096 (10000 s + (3136 + code) r) / 46875,
where s is the H1 sum in units of 1/150 and r the H2 sum in units of
1/400, and rounds only the final division (within 0.52 LSB). The ideal
loop with the drawn counts gives 84.7 to 84.9 dB SQNR at −6 dBFS for tones
at 10, 100 and 190 kHz and keeps every integrator within 0.75 V at
−1 dBFS (scratch script, 32768 samples, Hann window). Its 288-period record
at 0.3141 FS, committed as tests/cases/ideal_dc_0p3141.txt with its
generator, gives a residual of 0.0012% FS through the RTL, and 0.085% with
stage 2 stuck.

5. Whole-modulator run of the first build
=========================================

The waveforms below come from the mod_dc deck at tt and 0.3141 FS, run
for its first 48 of 288 periods with the integrator outputs, the phases at
the switch gates, the comparator strobe and INT1's CMFB node saved (scratch
run of the schematic, reltol 1e-3 as in mod_dc). The full-length runs of
CI give the same deck's figures in section 5.2.

5.1 Waveforms
-------------

The phases at the switch gates, read in period 40, are listed below in ns
from the rising CLK edge.

=====================  ========
Event                  Time, ns
=====================  ========
P2 falls               1.67
P2D falls              2.77
STB rises              3.50
P1 rises               5.44
P1D rises              6.46
CLK falls              78.63
P1 falls               79.71
P1D falls              80.79
STB falls              82.47
P2 rises               83.18
P2D rises              84.21
=====================  ========

φ2 is 74.7 ns wide and φ1 74.3 ns. The sampling phase opens 2.7 ns after
P2D falls and the integrating phase 2.4 ns after P1D falls, and the delayed
phases trail by about 1.05 ns, so the bottom plates open after the top
plates. The strobe is high from just after φ2 ends to just before the next
φ2 starts, so the comparators decide on the final x2 and x4 and reset
while the DACs use the latched decisions.

Between periods 32 and 48, x1 stays within ±0.39 V at the ends of φ2 and
peaks at 0.64 V during the top-plate kick at the start of φ2. x2 stays
within ±0.34 V, and x3 and x4 within ±0.13 V, all inside ±0.8 V. Each
period, the change of every integrator output was compared with its
difference equation, taking the decisions from the captured bits. INT1
follows to within 0.2 mV, INT2 to within 0.4 mV and INT3 to within 0.8 mV. INT4 is off by up to
10 mV, because ota2 runs at 2.5 µA of bias there; the stage-2 loop shapes
that error with its own quantization noise.

Y1 and Y2T[6:0] settle within 4.9 ns of the rising CLK edge in every period,
well inside the 15 ns of the port table. y1 toggles in the pattern that a
0.31 FS input gives, and three or four of the seven flash outputs are high
(y2 = ±1/7), so stage 2 is well away from overload.

The common-mode feedback is the slowest part of the start. With the
supplies switched on at 0 V, INT1's CMFB node reaches its working point of
0.80 V within six periods, but the output common mode climbs by only about
0.1 V a period, from 0.35 V in period 6 to 1.65 V in period 22, overshoots
to 1.75 V near period 30 and is at 1.70 V in period 46. The record of mod_dc
starts at period 32. The output common mode then sits 50 to 100 mV above
VCM. The cause is not traced yet; the offset is within the opamp swing.

5.2 Run time
------------

The mod_dc runs of CI take 366 to 389 time points a period at reltol 1e-3,
and 72 to 79 CPU minutes each when they share the eight cores (CI run of
the commit that added the capture window, 83 minutes in all). The first lone
run at tt took 58.8 CPU minutes at 372 points a period. Of the CPU time,
device evaluation takes about three quarters (ngspice's rusage over a
four-period run: 41.8 s of 54.1 s in the matrix load), and every accepted
time point needs 5.7 Newton iterations with a quarter of the points
rejected. Merging the 300 units of Ci3 into two capacitors did not shorten
the run, and a larger maximum step (5 ns) cut the points by only 8%. The
time points crowd into the first 7 ns after each clock edge, where the
phase edges, the comparators and the DAC selects switch in turn. Cutting
the device count (the 15 delay gates of the phase generator, the
comparator output buffers) and the points at the edges is the work left
for R5.

6. Whole-modulator runs of the second build
===========================================

6.1 Power-up and reset
----------------------

Supplies, references and input ramp from 0 V over 1 µs, reset is held for
24 periods and the record starts 8 periods after its release. Every mod_dc
run prints cm_release_mv, the largest distance of an integrator's output
common mode from VCM at the reset release, and cm_offset_mv, the largest
mean distance over the record. The figures of the CI runs are listed in
section 6.3.

6.2 Settings and run time
-------------------------

Over a 16-period profile at tt (scratch runs of the mod_dc deck on the
first build's blocks, schematic, on a loaded machine), the first build's
settings (gear, reltol 1e-3, sparse solver) took 313 CPU seconds at 389
points a period with a quarter of the points rejected. KLU with abstol
1e-9, vntol 1e-4 and chgtol 1e-13 took 161 seconds at 197 points a period,
and method = trap with those tolerances about 100 seconds, but every
setting faster than the first build's stopped with 'timestep too small' at
one corner or another (section 2.18).

A 40-period profile of this build at tt (scratch copies of the mod_dc
deck, INT1 extracted, on a machine shared with six to ten other runs) gave
the figures below. About 80% of the points lie in the 10 ns after each
clock edge, where the phase generator, the level shifters, the comparators
and the switches act one after the other, so the 2 ns step limit between
edges costs little.

================================  =========  ==============  ==========
Setting                           CPU s      Points/period   Newton it.
================================  =========  ==============  ==========
gear, reltol 1e-3, KLU            1054       401             91 394
the same, 2 pF on CLK and RST_N   1039       406             91 625
the same, 5 ns step limit         1007       373             88 500
method = trap                     684        254             59 982
trap with the looser tolerances   stopped    at 0.94 µs
================================  =========  ==============  ==========

Trap stopped both slow_cold runs in the reset (2.90 and 4.62 µs, node
VREFP) and was not kept, so no reference comparison was made. mod_dc runs
gear at reltol 1e-3 with KLU. Each whole run of this build took 0.55 to
0.65 CPU minutes a period on the shared machine, so a run of 288 periods
takes two to three CPU hours. CI cannot hold nine such runs, and mod_dc
carries a limit that ends them with a time-out. The limit was 50 minutes
in the CI runs of section 6.3 and is 25 minutes since no run stops early
(README, run time).

A second set of 40-period profiles at tt and 0.3141 FS (scratch copies of
the mod_dc deck, KLU, reltol 1e-3, INT1 and ota1 extracted, sharing the
machine with four to ten other runs) gave the figures below.

====================================  ======================  ===========  =========
Setting                               CPU time                Points       Newton
                                                              acc./rej.    it.
====================================  ======================  ===========  =========
gear                                  636 s                   16955/5242   88 914
gear, itl4 = 30                       545 s                   16955/5242   88 914
gear, abstol 1e-9                     609 s                   16962/5235   —
gear, vntol 1e-4                      600 s                   16956/5262   —
gear, chgtol 1e-13                    stopped at 0.70 µs      —            —
gear, all three tolerances            stopped at 0.79 µs      —            —
the same with cshunt = 1 fF           stopped at 0.78 µs      —            —
trap                                  385 s                   11423/2561   62 201
trap, one unloaded gate a delay       291 s                   9827/1855    46 840
the same, 5 or 10 ns step limit       stopped at 4.6, 5.6 µs  —            —
gear, new phase generator             624 s                   14797/4261   71 316
the same, new INT1 tracks             596 s                   14831/4267   71 576
====================================  ======================  ===========  =========

Of the three tolerances only chgtol changed the run, and it stopped it,
so they stay at their defaults. Trap ran these profiles to the
end but stopped whole runs (section 2.33), so mod_dc keeps gear.

The phase generator now has one delay gate in each of its four delays,
where it had fifteen, and the two bottom-plate delays and the φ2 hold each
take their lag from a cap_cmim load (218, 218 and 152 fF). The generator
went from 134 to 46 MOS and the macro from 1183 to 1095, and on the gear
profile it cut the Newton iterations by 20% and the accepted points by
13%. Its edges at the switch gates, from 12-period macro runs at each
corner (scratch decks, trap), are listed below.

=======================================  ======  =========  ========  =========
Figure                                   tt      fast_cold  slow_hot  slow_cold
=======================================  ======  =========  ========  =========
φ2 width, ns                             —       —          72.19     73.33
gap P1D falling to P2 rising, ns         2.66    1.68       4.23      3.19
gap P2D falling to P1 rising, ns         2.91    1.91       4.83      3.84
P1 to P1D falling, ns                    1.00    0.59       1.86      1.81
P2 to P2D falling, ns                    0.97    0.58       1.73      1.66
=======================================  ======  =========  ========  =========

With the old generator the same runs gave 70.26 ns of φ2 at slow_hot and
gaps of 2.42 and 2.54 ns at fast_cold. int1_settle prints a φ2 of 72.18 ns
at slow_hot with the new generator (signoff run signoff/ilosa_int1.toml).

6.3 Runs of this build
----------------------

The first runs below are `signoff sim signoff/ilosa.toml mod_dc` outside
CI, with INT1 and ota1 extracted and the rest from the schematics, 2 pF on
CLK and RST_N, and ota1's 4 µm bias leaks of before section 2.29.

=================  ===========================================================
Run                Result
=================  ===========================================================
fast_cold +0.5 FS  stopped at 1.02 µs in the power-up (node VINP, scratch
                   copy of the same deck)
tt −0.5 FS         stopped at 1.56 µs, period 10 (node clk_b)
tt +0.5 FS         stopped at 7.03 µs, period 45 (node VCM)
tt 0.3141 FS       stopped at 28.28 µs, period 181 (node clk_b), after 116
                   CPU minutes (scratch copy of the same deck)
slow_hot +0.5 FS   stopped at 9.84 µs, period 63 (node RST_N)
slow_cold +0.5 FS  stopped at 9.69 µs, period 62 (node RST_N)
slow −0.5 FS       both ended by hand after about 100 CPU minutes, before
                   the end of their record, to free the machine
=================  ===========================================================

In the slow_hot run at +0.5 FS, read 0.9 of a period after each rising
clock edge from period 26 to the stop, the output common modes of all four
integrators stayed within 41 mV of VCM, the differential outputs within
±0.61 V, and the flash gave code 0 or 7 in 11 of the 37 periods.

The clean-clone `.ci/run` of this build, with the 16 µm leaks, took 55
minutes and ended SIGNOFF OPEN on signoff/ilosa.toml. Its mod_dc runs
ended as listed below.

=================  ===========================================================
Run in CI          Result
=================  ===========================================================
fast_cold ±0.5 FS  stopped at 0.86 µs in the power-up (node VINP)
tt −0.5 FS         stopped at 8.59 µs, period 55 (node clk_b)
tt 0.3141 FS       stopped at 3.13 µs, period 20 (node clk_b)
tt +0.5 FS         stopped at 5.16 µs, period 33 (node RST_N)
slow_hot ±0.5 FS   ended at the 50-minute limit
slow_cold −0.5 FS  ended at the 50-minute limit
slow_cold +0.5 FS  stopped at 6.88 µs, period 44 (node RST_N)
=================  ===========================================================

The overload run (benches/overload.toml) stopped at the same 6.88 µs as
the slow_cold run at +0.5 FS, whose deck it shares up to the overload at
period 48, so stage-2 recovery is not shown yet.

With the CLK and RST_N edges in pieces (section 2.31) and the 25-minute
limit, the clean-clone `.ci/run` of commit 4f274f0 took 56 minutes and
ended SIGNOFF OPEN on signoff/ilosa.toml. All nine mod_dc runs ended at
the 25-minute limit and none stopped, the fast_cold runs included. Three
scratch runs shared the machine for most of that CI run, and the four
int1_settle runs, which took 20 minutes in the CI run before, ended at
their 30-minute limit, so that run gave no int1_settling figure. Both rows
were pending already.

The overload run (`signoff sim benches/overload.toml mod_overload --corner
slow_cold` on the same commit, INT1 and ota1 extracted, the rest from the
schematics) is the first whole-macro run of this build to complete. It
took 74.6 CPU minutes for its 144 periods. Stage 2 recovered 24 periods
after the input returned from 1.25 FS to 0.5 FS, inside the 40 periods of
the row stage2_recovery. The largest integrator output was 3.00 V during
the overload, 0.56 V before it and 0.61 V after the recovery. That run
carried the input offset of section 2.32.

With the new phase generator and INT1 tracks, the clean-clone `.ci/run`
of commit c666b35 took 38 minutes. signoff/ilosa_ota1.toml ended SIGNOFF
PASS, and signoff/ilosa.toml and signoff/ilosa_int1.toml ended SIGNOFF
OPEN. All nine mod_dc runs ended at the 25-minute limit.

6.4 Step settings of this build
-------------------------------

The profiles below ran the mod_dc deck for 40 periods at tt and
0.3141 FS through the restart loop of section 2.36 (scratch runs of the
mod_dc code with the macro of before section 2.34 and INT1 from its
schematic, 894 MOS, on a machine shared with two to six other runs). All
use gear at reltol 1e-3 with a 2 ns step limit unless the row says
otherwise.

=================================================  =======  ========  =======  ==========
Setting                                            CPU s    Points a  Newton   Restarts
                                                            period    a point
=================================================  =======  ========  =======  ==========
first build's settings (trtol 7), KLU              333      368       4.85     0
trtol 20                                           282      235       5.24     1
trtol 50                                           220      248       4.86     2
trtol 20, vntol 1e-4, abstol 1e-9                  245      229       4.88     0
the same with a 5 ns step limit                    278      201       5.61     1
the same with a 10 ns step limit                   300      188       5.66     1
the same with maxord 3                             251      229       4.88     0
the same with two-piece clock edges                307      225       5.18     2
reltol 2e-3, trtol 20, vntol 1e-4, abstol 1e-9     304      192       5.66     3
trapezoidal, trtol 7                               245      246       4.92     0
trapezoidal, trtol 20                              —        —         —        3 stops in 24 periods
=================================================  =======  ========  =======  ==========

The restarts of the trtol 50 row ran with forced points every 0.25 ns
for two periods, an earlier form of the rescue. Every setting comes to
about 1120 to 1310 Newton iterations a period, so
the longer steps of a looser tolerance or a larger step limit were paid
back in iterations and rejected points. Each restart costs about one
period lost, the load of the deck and the sparse solver from then on
(the factor time per iteration is about three times that of KLU). mod_dc
runs gear at reltol 1e-3, trtol 20, vntol 1e-4 and abstol 1e-9, with the
2 ns step limit and the four-piece clock edges.

The same comparison on this build's macro (794 MOS, INT1 and ota1 from
the merged extraction, the new detector) ran the first 40 periods of the
restart check at tt and 0.3141 FS with mod_dc's --options (scratch
configuration holding four such benches, signoff sim, four runs at once):

=================================================  =======  ========  =======  ==========
Setting                                            CPU s    Points a  Newton   Stopped at
                                                            period    a point
=================================================  =======  ========  =======  ==========
trtol 20, vntol 1e-4, abstol 1e-9 (mod_dc)         389      238       4.72     completed
the same with itl4 30                              392      238       4.72     completed
trtol 50, vntol 1e-4, abstol 1e-9                  208      172       5.42     4.07 µs
trtol 100, vntol 1e-4, abstol 1e-9                 123      147       6.11     2.35 µs
=================================================  =======  ========  =======  ==========

The run with itl4 30 took the very same points, so no step was cut by a
failed Newton solve: the steps are set by the truncation error. trtol 50
and 100 took 933 and 893 iterations a period up to their stops, against
1125 over the 40 periods at trtol 20, and both stopped on VREFP, the
trtol 100 run already in the reset. The time points of the trtol 20 run after period
30 fall as follows: about 100 in the 12 ns after the rising CLK edge,
about 90 in the 16 ns after the falling one, where the phases, the
switches and the latches move, and one every 2 ns (the step limit)
elsewhere. The edges thus take three quarters of the points, and fewer
of them needs fewer switching events, which is a change of the circuit.
An iteration took 8.6 ms with four runs at once against 7.2 ms with
three, so the CPU time of a run depends on the machine's load.

6.5 Runs of the third build
---------------------------

The first whole runs of this build, with the single-ended detector of
section 2.34, were `signoff sim` runs of the mod_dc, mod_reference and
mod_overload benches on commit 47fbddd (INT1 and ota1 extracted, the rest
from the schematics, 794 MOS), five at once on the machine. Each restart
is listed with the period where it resumed.

==========================  =========================================================
Run                         Result
==========================  =========================================================
mod_dc tt 0.3141 FS         completed after 3 restarts (periods 63, 121 and 129), 48.1
                            CPU minutes, 254 points a period, 4.91 Newton iterations
                            a point; residual 1.158% FS, mean error 0.059% FS,
                            8.70 mW
mod_dc fast_cold +0.5 FS    completed after 2 restarts (periods 108 and 216), 46.3
                            CPU minutes, 258 points a period, 4.62 iterations a
                            point; residual 0.209% FS, mean error 0.497% FS, 9.60 mW
mod_overload slow_cold      completed after 2 restarts (periods 97 and 134), 25.0
                            CPU minutes for 144 periods; stage 2 recovered 20 periods
                            after the input returned to 0.5 FS, integrator peaks
                            3.00 V during the overload and 0.46 V before and after
mod_reference, two runs     stopped by hand after 56 (tt) and 50 minutes, when the
                            detector fault of section 2.38 showed
==========================  =========================================================

The tt run stopped at 10.006 µs, the same instant as the run of the
profile build, and each stop was passed by one restart at the same
settings, on KLU. The residuals of both runs came from the detector
firing in normal operation (section 2.38): x3 and x4 sat at zero through
φ1 in 47 of the 255 periods after the reset release at tt and in 34 at
fast_cold (scratch script on the runs' tables), throughout the record and
not at the restarts.

With the differential detector (section 2.38), the clean-clone `.ci/run`
of commit 44f09df ran the twelve mod_dc runs of signoff/ilosa.toml twelve
at once on the eight cores (signoff run -j 12), INT1 and ota1 extracted,
the rest from the schematics, 798 MOS. Every transient completed. The
five runs marked * failed on the join of section 2.39 after their
transient, and their CPU time was not printed. Every figure below was
measured afterwards from the run's stretch tables with the fixed join and
the clock edges of section 2.40, since the run's own figures were
corrupted by the clock spike; points, iterations and CPU time are as the
run printed them. Residual and mean error are in % FS, power in mW, CPU
time in minutes.

===========================  ========  ========  ========  ======  ========  =======  ======
Run                          Residual  Mean      Power     Re-     Points a  Newton   CPU
                                       error               starts  period    a point  min
===========================  ========  ========  ========  ======  ========  =======  ======
tt 0.3141 FS *               0.0021    0.210     8.73      5
tt −0.5 FS *                 0.0055    0.193     8.73      3
tt +0.5 FS                   0.0027    0.214     8.73      0       251       4.79     54.3
fast_cold 0.3141 FS *        0.0219    0.458     9.64      2
fast_cold −0.5 FS            0.0017    0.331     9.63      5       262       4.67     55.7
fast_cold +0.5 FS *          0.0032    0.499     9.63      1
slow_cold 0.3141 FS          0.0026    0.0036    5.93      3       256       5.18     61.1
slow_cold −0.5 FS            0.0121    0.045     5.93      3       257       5.16     61.5
slow_cold +0.5 FS *          0.0012    0.0034    5.93      3
slow_hot 0.3141 FS           0.0013    0.041     8.38      0       239       4.81     53.3
slow_hot −0.5 FS             0.0015    0.065     8.37      0       239       4.84     52.2
slow_hot +0.5 FS             0.0015    0.036     8.38      0       238       4.83     52.1
===========================  ========  ========  ========  ======  ========  =======  ======

Twenty-five restarts in all passed every stop. Two stretches stopped
again before they got past the next period start: tt 0.3141 FS in period
112, one period after its restart, and fast_cold −0.5 FS at the very
instant of its stop before, in period 150. The retry from the same state
with forced points every 0.5 ns over one period passed each.
The runs took 52 to 62 CPU minutes each, at about 9.4 ms a Newton iteration
on the shared cores, and up to about 90 minutes of wall time; the whole
`.ci/run` took 107 minutes. On these figures function_typical
(0.0021% at tt), dc_tracking (0.499% at most) and analog_power (8.73 mW
at tt, both signs) are met, and residual_every_corner misses at fast_cold
(0.0219%).

The waveforms of all twelve runs were read with the final measurement
(scratch script on the joined tables): x1 to x4 stay within 0.53 to
0.69 V of zero at the period ends after the reset release (limit 0.8 V),
the output common modes sit 38 to 91 mV from VCM at the release and 28 to
91 mV on average over the record (R30, issue 14), no flash code holds a
bubble or differs from x4 at the period end by more than one level, and
codes 0 and 7 make 11% to 33% of the periods.

The reference runs of benches/reference.toml on this build (first
build's step settings, tt 0.3141 FS and fast_cold +0.5 FS) ran beside
the CI run at the lowest priority. They had run about 30 CPU minutes
each when the CI run ended, and had not completed when this record was
written, except the tt run. That run completed without a restart in
74.8 CPU minutes at 405 points a period and 4.83 Newton iterations a
point. Measured with the final code as in the table above, its sinc5
output taken every eight periods sits at 0.3162 FS for the first 200
periods of the record, as the CI run at trtol 20 does, and then moves up
by as much as 0.042 FS over its last 50 periods, with clean clock edges.
Over the whole record it reads a residual of 1.226% FS and a Hann mean
of 0.3195 FS, against 0.0021% and 0.3162 FS for the CI run, so the two
do not agree within a tenth of the limits. The cause of that late
excursion, a decision that changed ahead of its strobe, is in section 2.42. The fast_cold reference had stopped once,
at 19.53 µs (period 124), and gone on after a restart at the same
settings, and had not completed; it later completed with the same kind
of early decision (section 2.42).

The overload run on this build (`signoff sim benches/overload.toml
mod_overload --corner slow_cold`, commit 44f09df, beside the CI run at the
lowest priority) completed after 2 restarts (periods 105 and 117) and
failed on the join of section 2.39; measured afterwards from its stretch
tables, stage 2 recovered 20 periods after the input returned from
1.25 FS to 0.5 FS (row stage2_recovery, at most 40), with integrator
peaks of 3.00 V during the overload and 0.48 V before and 0.49 V after
it. Stage 2 was reset in periods 64, 68, 72, 76, 80 and 84, each after a
period that ended with x4 at 0.87 to 2.0 V, and not before the overload,
where x4 stayed within ±0.52 V. Its stretches ran 122 minutes, most of
them waiting at the lowest priority while the CI run held the cores.

6.6 Runs with the clock written out
-----------------------------------

The clean-clone `.ci/run` of commit f8d0306 (clock of section 2.42, INT1
and ota1 extracted, the rest from the schematics, 798 MOS) ran the twelve
mod_dc runs of signoff/ilosa.toml twelve at once on the eight cores. The
two reference runs and the overload run of this commit ran beside it at
the lowest priority (signoff sim, benches/reference.toml and
benches/overload.toml). Every figure below is as the run printed it.
Residual and mean error in % FS, power in mW, CPU time in minutes.

===========================  ========  ========  ======  ======  ======  ======  =====  ======
Run                          Residual  Mean      Power   Re-     Points  Newton  CPU    Stray
                                       error             starts  a       a       min    deci-
                                                                 period  point          sions
===========================  ========  ========  ======  ======  ======  ======  =====  ======
tt 0.3141 FS                 0.0016    0.193     8.73    0       255     4.63    53.5   0
tt −0.5 FS                   0.0012    0.182     8.73    3       258     4.67    53.9   0
tt +0.5 FS                   0.0018    0.196     8.73    0       255     4.62    52.6   0
fast_cold 0.3141 FS          0.0023    0.394     9.64    1       256     4.59    54.1   0
fast_cold −0.5 FS            0.0024    0.285     9.63    1       257     4.61    53.6   0
fast_cold +0.5 FS            0.0043    0.427     9.63    0       255     4.55    52.7   0
slow_cold 0.3141 FS          0.0025    0.0047    5.94    0       256     5.19    60.5   0
slow_cold −0.5 FS            0.0124    0.035     5.93    4       260     5.25    62.9   0
slow_cold +0.5 FS            0.0104    0.0001    5.93    3       258     5.19    62.1   0
slow_hot 0.3141 FS           0.0012    0.043     8.38    0       240     4.91    54.3   0
slow_hot −0.5 FS             0.0013    0.071     8.38    0       240     4.90    54.1   0
slow_hot +0.5 FS             0.0012    0.036     8.38    1       240     4.91    54.1   0
===========================  ========  ========  ======  ======  ======  ======  =====  ======

Thirteen restarts, each at the same settings, passed every stop; no
stretch needed the forced points. No decision changed outside its strobe
window in any run. residual_every_corner (0.3141 FS) is met at every
corner, at most 0.0025% (slow_cold), and leaves the pending list;
function_typical reads 0.0016% at tt, dc_tracking at most 0.427%
(fast_cold +0.5 FS) and analog_power 8.73 mW at tt. The runs took 52.6
to 62.9 CPU minutes each and the whole `.ci/run` 107 minutes, so run_time
stays pending. The fast_cold 0.3141 FS residual of 0.0219% that the CI
run of commit 44f09df gave (section 6.5) did not come back; that run had
the clock of before, and whether a stray decision caused it was not
checked, since its tables are gone.

The waveforms of all twelve runs were read (scratch script on their
tables): x1 to x4 stay within 0.66 V of zero at the period ends after the
reset release (limit 0.8 V), the output common modes sit 42 to 89 mV from
VCM at the release (cm_release_mv as printed; R30, issue 14), no flash
code of the record holds a bubble, each code is within one level of x4
at its strobe against ideal thresholds at 0.125 V steps, and codes 0 and
7 make 11% to 29% of the periods.

The overload run (`signoff sim benches/overload.toml mod_overload
--corner slow_cold`) completed after 2 restarts (periods 13 and 56) in
28.0 CPU minutes: stage 2 recovered 19 periods after the input returned
from 1.25 FS to 0.5 FS (row stage2_recovery, at most 40), with integrator
peaks of 3.00 V during the overload, 0.46 V before and 0.63 V after it.

The two reference runs of this commit (`signoff sim benches/reference.toml
mod_reference`, the first build's step settings) completed without a
restart and with no stray decision:

==========================  ========  ===========  ==========  ======  =======  ======
Run                         Residual  Hann mean    Mean error  Points  Newton   CPU
                            % FS      FS           % FS        a       a point  min
                                                               period
==========================  ========  ===========  ==========  ======  =======  ======
reference tt 0.3141 FS      0.00079   0.316226     0.213       411     4.82     68.1
CI run tt 0.3141 FS         0.00165   0.316029     0.193       255     4.63     53.5
reference fast_cold +0.5    0.00152   0.505296     0.530       405     4.79     67.0
CI run fast_cold +0.5       0.00434   0.504267     0.427       255     4.55     52.7
==========================  ========  ===========  ==========  ======  =======  ======

At tt the CI run agrees with its reference within a tenth of the limits:
0.00086% FS apart on the residual (a tenth of the limit is 0.002%) and
0.020% FS on the Hann mean (0.1%). At fast_cold +0.5 FS it does not, by
a little: 0.0028% FS apart on the residual and 0.103% FS on the Hann
mean. Neither fast_cold run restarted, so that difference is the
integration error of the relaxed truncation tolerance (trtol 20 against
the reference's default), not the restart; the CI run's figures are still
far inside their rows (0.0043% against 0.02%, 0.43% against 1%). The tt
CI run had no restart either, so these two runs do not exercise the
rescue; the runs that did restart (thirteen restarts in seven runs) have
no reference of their own. reference_comparison stays on the pending
list with these figures.

The same two reference runs give the common modes that the new rows
vcm_accuracy and cm_offset judge, read as means over the 256 period ends
of the record from their tables. VCM sits 14.7 mV (tt) and 9.9 mV
(fast_cold) above the midpoint of VREFP and VREFN. The output common
modes, each against VCM, are given in the next table.

==========================  ======  ======  ======  ======
Run                         INT1    INT2    INT3    INT4
                            mV      mV      mV      mV
==========================  ======  ======  ======  ======
reference tt 0.3141 FS      +68.6   +18.2   -11.7   -22.5
reference fast_cold +0.5    +89.9   +13.1   -13.6   -42.0
==========================  ======  ======  ======  ======

7. Crossings
============

`make crossings` runs each block's shortest bench at cross_cold (ss,
−40 C, VDDA 3.6 V, VDDD 1.08 V, res and cap bcs) and cross_hot (ff, 105 C,
VDDA 3.0 V, VDDD 1.08 V, res and cap wcs), with ota1 and INT1 extracted and
the other blocks from the schematic. The table gives the runs of this
build (signoff sim benches/crossings.toml BENCH --samples 0): ota1_ac,
int1_settle and noise on the merged build, and ota2_ac, ota3_ac,
int3_settle and bias_start on the build before ota1's class-AB control
was merged, which those benches do not hold apart from ota1 as a bias
load. The flash bench and its comparators did not change, and it was not
run again (11.25 and 5.25 mV in the runs of the previous build).

===========  ==========  ===========================================
Bench        Crossing    Result
===========  ==========  ===========================================
ota1_ac      cross_cold  85.7 dB, PM 98.7°, CM PM 77.5° (met)
ota1_ac      cross_hot   85.1 dB, PM 103.2°, CM PM 78.5° (met)
ota2_ac      cross_cold  83.9 dB, PM 88.7°, CM PM 85.0° (met)
ota2_ac      cross_hot   84.0 dB, PM 94.8°, CM PM 86.7° (met)
ota3_ac      cross_cold  PM 65.2°, CM PM 64.2°, worse of INT3 and INT4
                         in both phases (met)
ota3_ac      cross_hot   PM 68.7°, CM PM 67.8° (met)
int1_settle  cross_cold  42.8 ns, 0.009% of the step left (met)
int1_settle  cross_hot   63.4 ns, 0.025% left (met)
int3_settle  cross_cold  0.175% (met, limit 0.2%)
int3_settle  cross_hot   0.006% (met)
noise        cross_cold  26.91 µV at 105 C (missed)
noise        cross_hot   24.55 µV at 105 C (met)
bias_start   both        10.57 to 10.82 µA, both ramps (met)
===========  ==========  ===========================================

The miss is that of input_noise at the locked corners (section 2.58),
and it stays in the pending list under the key crossings until that row
is met.

8. Open observations
====================

The points below were seen in the runs of this build and are not yet
acted on.

- The idle opamps that load the bias outputs in int1_settle and the
  loop-gain benches have no common-mode loop, so their outputs sit wherever
  their offset puts them. Only their bias branches matter to those benches.
- The flash's neutralising devices add about 0.5 to 0.8 pF per side on x4
  in φ2 and about 2 pF on STB (estimates, not measured). INT4 carries
  that load only in the macro runs, which judge no settling figure.
- ota2 draws about 0.8 mA in INT2, at its budget.
- At slow_cold INT2 and INT4 do not finish their large φ2 steps, so on
  transistors the modulator fails 78 dB SNDR there. At the start of φ2
  the reference half of Cs2 pulls INT2's summing node below its virtual
  ground (seen outside the project's runs) and ota2 slews; x2 is still
  moving at the rising CLK edge at the end of φ2. INT4 does the same on its
  largest steps. In the mod_dc run at slow_cold and +0.5 FS
  (run H of the README, waveform table read at each rising CLK edge and
  10 ns before it) x2 changes by up to 102 mV over those 10 ns, by more
  than 10 mV in 52 of the 256 periods, and x4 by up to 112 mV, in 100
  periods; at tt the three runs give at most 0.35 mV on x2 and 5.8 mV on
  x4, and x1 moves by at most 0.13 mV at either corner. x2's output
  common mode falls to 274 mV below VCM within φ2 at slow_cold and to
  247 mV at tt (+0.5 FS runs). No bench of the project settles INT2 or
  INT4 (int1_settle and int3_settle hold INT1 and INT3), dc_tracking reads
  the Hann mean, which this error does not move, and
  residual_every_corner passes at slow_cold with 0.0144% FS, 15 times the
  0.00093% FS of tt (run G of the README). No fix has been made.

9. Opamp loop gain in the integrators
=====================================

The benches ota1_ac, ota2_ac and ota3_ac are command benches of
scripts/loop_gain.py. Each run reads the integrator from the netlist that
signoff hands it and writes a copy in which the opamp is cut from its
network. In a schematic the opamp is the one instance of its cell, and in
a flat extraction (INT1 in signoff/ilosa.toml) every element on a net
named xamp_* belongs to it. On the summing nodes, the outputs and VDDA the
opamp's side becomes a new port amp_NET, and the network keeps its own
net. The copy is then placed with the real bias block, the integrator's
load and an idle opamp on each spare bias output, as in the macro. The
benches are listed in the table below.

=========  =====================  ==============================================
Bench      Opamp under test       Load and bias
=========  =====================  ==============================================
ota1_ac    INT1                   INT2 with its opamp on IB2, 30 fF x1 wire,
                                  ota3 on IB3 and IB4
ota2_ac    INT2                   INT3 with its opamp on IB3, cmp1 with its strobe
                                  low, ota1 on IB1 and ota3 on IB4
ota3_ac    INT3 and INT4, each    INT4 on x3; on x4 seven cmp2 with the ladder,
           cut in turn            two cmpov, INT3's Cg and 70 fF of wire;
                                  ota1 on IB1, ota2 on IB2
=========  =====================  ==============================================

Each phase is a static deck, with the switch gates at their levels of φ1
or φ2, y1 = 1 and flash bits 0 to 3 set. The summing and CMFB nodes of
every integrator get their DC through 1 GΩ in the sweep run, from an
operating point found as section 2.45 describes. Each loop is read with a voltage
and a current injection (section 2.43), from 1 Hz to 1 GHz at 20 points
a decade, and the margin is the least over every unity crossing, with the
phase unwrapped point by point from 1 Hz. dc_gain_db is the opamp gain in
φ2 at 1 Hz, gbw_mhz its magnitude at 1 MHz, and idd_ma the opamp's own
supply current; in the flat INT1 the bias diodes MB and MBN stay on the
network's VDDA, since they touch no inner net of the opamp. Started from
nodesets, the operating point before each of the eight sweeps also takes
2 s in place of 11 s (ota3_ac at tt).

The ota3_ac figures below are from `signoff sim signoff/ilosa.toml ota3_ac
--corner CORNER --samples 0`, schematic, in degrees.

==========  =======  =======  =======  =======  ======  =========
Corner      INT3 φ1  INT3 φ2  INT4 φ1  INT4 φ2  pm_deg  cm_pm_deg
==========  =======  =======  =======  =======  ======  =========
tt          80.8     92.0     66.3     78.6     66.3    66.5
slow_hot    91.1     100.5    67.1     81.6     67.1    68.6
slow_cold   87.4     96.5     67.6     80.6     67.6    68.6
fast_cold   71.0     88.1     65.1     76.9     65.1    64.2
==========  =======  =======  =======  =======  ======  =========

The ota2_ac figures below are from `signoff sim signoff/ilosa.toml ota2_ac
--corner CORNER --samples 0`, schematic, in degrees. The deck that ota2_ac
replaced read 104.1° and 88.4° at tt by voltage injection on a hand copy
of INT2 with 80 fF of extra wire on each output; the new bench read by
voltage injection alone gives 106.8° in φ1.

==========  ==========  =======  =======  ======  =========
Corner      dc_gain_db  φ1       φ2       pm_deg  cm_pm_deg
==========  ==========  =======  =======  ======  =========
tt          84.16       82.8     91.1     82.8    83.9
slow_hot    84.56       93.6     102.7    93.6    85.2
slow_cold   85.62       89.9     97.9     89.9    85.3
fast_cold   83.40       74.1     84.7     74.1    82.2
==========  ==========  =======  =======  ======  =========

The ota1_ac figures below are from `signoff sim signoff/ilosa.toml ota1_ac
--corner CORNER --samples 0`, with INT1 as its merged extraction. The
block's own configuration, signoff/ilosa_ota1.toml, keeps the plain deck
benches/ota1_ac.sp: the other cells of the loop (INT2, the bias block,
ota3) have no layout, and a kind-analog row on a bench that holds them
fails its plain item, so that deck holds ota1 at its rated 10 µA bias
with INT1's devices and INT2's sampling capacitor written out. Its copy
was brought back to the schematics in this build (one finger on each
input and reference switch, Cf 18.151 µm, the CMFB capacitor 12.804 µm,
six 25.767 µm Cs2 units on 30 and 60 µm switches). It keeps estimated
wire loads (40 fF on each summing node, 50 fF on each output and on each
Cs2 plate) in place of INT1's extracted tracks, which it does not hold. It still reads by voltage injection alone, which read
5.6° high at tt against the combined reading in the macro's bench
(section 2.43). Its columns below are from `signoff sim
signoff/ilosa_ota1.toml ota1_ac --corner tt,slow_hot,slow_cold,fast_cold
--samples 0`, ota1 extracted.

==========  ==========  ===========  ==============  ================  ===================
Corner      dc_gain_db  pm_deg       cm_pm_deg       pm_deg            cm_pm_deg
                        (ilosa)      (ilosa)         (ilosa_ota1)      (ilosa_ota1)
==========  ==========  ===========  ==============  ================  ===================
tt          84.30       66.1         78.4            75.1              87.9
slow_hot    84.45       69.2         79.4            74.5              88.7
slow_cold   85.90       69.6         79.2            91.0              89.5
fast_cold   83.60       64.2         77.3            75.0              87.1
==========  ==========  ===========  ==============  ================  ===================

The worst margin is in φ1 everywhere. The block deck gives 84.33, 84.58,
85.75 and 83.61 dB at the four corners. Eight mismatch seeds at tt gave
84.20 to 84.48 dB, 65.0 to 69.3° and 78.3 to 78.7° in signoff/ilosa.toml;
the other corners were run without mismatch. The deck that ota1_ac
replaced in the macro's configuration read 78.6° at tt. Read by voltage
injection alone, the new bench gives 71.7° there, so 6.9° of the
difference comes from the network as built with the bias block, and 5.6°
from the reading (section 2.43). The old hand copy held INT2's Cs2 as ten
19.89 µm units where INT2 samples x1 on six 25.767 µm units, multi-finger
input switches where INT1 has one finger, an 18 µm Cf against 18.151 µm
and the wire loads that INT1 lost when drawn.
A scratch run with the four Miller units of the extracted INT1 cut to
19.94 µm, as the planted fault ota1_cc_tenth draws them, read 19.8° at tt.
