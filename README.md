# Ilosa

Ilosa is a 3.3 V fully differential switched-capacitor MASH 2-2 sigma-delta
modulator hard macro on IHP SG13G2. It samples at 6.4 MHz and is designed
to resolve a 200 kHz band (OSR 16) for 78 dB SNDR; on transistors it fails
78 dB SNDR at slow_cold, because INT2 and INT4 do not settle within φ2 on
their large steps there. Stage 1 is a second-order loop with a one-bit
comparator, and stage 2 is a second-order loop with a 3-bit flash, a
unit-capacitor DAC and a resonator. A digital noise-cancellation filter
(NCF) combines both decision streams, and its stage-2 coefficient carries a
7-bit trim code that matches it to the analog interstage gain of each die.

The analog core uses sg13_hv MOS, cap_cmim and rppd on VDDA. The phase
generator uses sg13g2_stdcell on VDDD (1.2 V), with hv level shifters up to
the switch gates and hv buffers down for the decisions.

```
 VINP/VINN ─► INT1 ─► INT2 ─► CMP1 ───────────────► Y1 ──────┐
 VREFP/N   ─►  ▲ DAC   ▲ DAC    │ y1                         │
               └───────┴────────┘                            ▼
              x2, y1 ─► INT3 ◄─ g ─ INT4 ─► FLASH ─► Y2T[6:0] ─► NCF (H1, H2, trim) ─► DOUT
                         ▲ DAC3 ───► ▲ DAC3    │
                         └───────────┴─────────┘
 CLK ─► CLKGEN (stdcell) ─► LSUP (hv) ─► φ1 φ1d φ2 φ2d strobe         BIAS, VCM
```

## 1. Status

The whole modulator is built on transistors with the revised coefficients,
and INT1 (ota1, its switches and a common-centroid capacitor array) is drawn
in Magic and simulated from its extracted netlist, with parallel fingers
merged as LVS compares them. Every whole-modulator run completes, through
restarts from its saved node voltages where ngspice stops. Stage 2 is reset
after an overload by two comparators on x4 at ±1 V. The real-number model,
the trim register with its make target and the logic flow come next.
Every row that is not met yet, and every part that is not built yet, is
listed in `signoff/pending` with its figure and reason.

In this build ota1's output pull-ups take a DC-coupled class-AB control,
INT1 is redrawn with mirrored halves, short tracks, a shielded clock bus
and a common-centroid array, and INT2 takes its reference charge from half
of its sampling capacitor. INT1 now settles within 70 ns on its extraction
at both slow corners, and its output common mode sits within 13 mV of VCM
at every corner. The class-AB control costs ota1 about 0.26 mA at tt and
adds noise, so input_noise is missed at tt and fast_cold (25.74 and
27.46 µV) and analog_power has 0.42 mW left below its limit at tt (design
notes sections 2.53, 2.58 and 2.59). The clean-clone CI run of commit
cf13ab7 took 87 minutes and ended SIGNOFF PASS on ilosa_ota1 and SIGNOFF
OPEN on ilosa_int1, with pytest passing. It ended SIGNOFF FAIL on ilosa
only because the rows vcm_accuracy and cm_offset named no input level, so
signoff ran mod_dc once more at each corner without one and those runs
stopped at once. The rows now take the runs at −0.5, 0.3141 and +0.5 FS,
and no CI run was made after that change. In that CI run every other row
was met or pending as listed, VCM sat 4.2 to 8.4 mV from the midpoint,
and the largest output common-mode offset was 36.0 mV (fast_cold).

## 2. Results

The table lists the figures of the current build. Each names the bench
that made it (`signoff sim signoff/ilosa.toml BENCH --corner CORNER`) and its
view: ota1 and INT1 are extracted, the other blocks are schematics.

| Row | Limit | tt | fast_cold | slow_hot | slow_cold | Run and view |
|---|---|---|---|---|---|---|
| ota1_dc_gain | ≥ 72 dB | 85.73 to 85.92 dB | 85.24 to 85.44 dB | 85.69 to 85.88 dB | 87.16 to 87.35 dB | signoff run signoff/ilosa_ota1.toml, ota1 extracted, 8 seeds a corner (A) |
| ota1_phase_margin | ≥ 60° | 102.3° | 97.9° | 103.2° | 102.6° | ota1_ac in INT1's own network, INT1 and ota1 extracted, worse phase (B) |
| ota1_cm_phase_margin | ≥ 45° | 78.0° | 77.4° | 78.7° | 78.3° | ota1_ac, as above (B) |
| ota2_phase_margin | ≥ 60° | 93.7° | 86.2° | 87.4° | 94.1° | ota2_ac in INT2's own network with INT3 and cmp1 as load, schematic (C) |
| ota2_cm_phase_margin | ≥ 45° | 86.0° | 84.5° | 87.1° | 87.2° | ota2_ac, as above (C) |
| ota3_phase_margin | ≥ 60° | 67.5° | 65.3° | 69.0° | 67.7° | ota3_ac, worse of INT3 and INT4 in both phases, schematic (C) |
| ota3_cm_phase_margin | ≥ 45° | 66.2° | 62.8° | 69.2° | 68.6° | ota3_ac, as above (C) |
| int1_settling | ≤ 70 ns | | | 63.96 ns | 62.33 ns | int1_settle, INT1 and ota1 extracted, signoff run signoff/ilosa_int1.toml (D) |
| int3_settling (project) | ≤ 0.2% | | | 0.013% | 0.085% | int3_settle, schematic (C) |
| flash_threshold (project) | ≤ 15 mV | 3.75 mV | 0.75 mV | 9.75 mV | 11.25 mV | flash, nominal, schematic (E) |
| input_noise | ≤ 25 µV | 25.74 µV, pending | 27.46 µV, pending | 23.70 µV | 23.70 µV | noise at 105 C, INT1 and ota1 extracted (B) |
| bias_startup | 5 to 20 µA | 7.6 to 11.1 µA over the corners | 10.36 µA | | | bias_start, 10 ns and 100 µs ramps, schematic (E; fast_cold C) |
| vcm_accuracy (project) | ≤ 10 mV | 6.56 mV | 4.28 mV | 8.27 mV | 8.40 mV | mod_dc, worst of −0.5, 0.3141 and +0.5 FS (G) |
| cm_offset (project) | ≤ 20 mV | 17.8 mV | 36.0 mV, pending | 22.9 mV, pending | 20.7 mV, pending | mod_dc, as above (G) |
| function_typical | ≤ 0.02% FS rms | 0.00093% | | | | mod_dc at 0.3141 FS (G) |
| dc_tracking | ≤ 1% FS | 0.018% | 0.066% | 0.0064% | 0.0021% | mod_dc, worse of ±0.5 FS (G) |
| analog_power | ≤ 10 mW | 9.57 mW at −0.5 and +0.5 FS | | | | mod_dc at tt (G) |
| residual_every_corner (project) | ≤ 0.02% FS rms | 0.00093% | 0.0024% | 0.0013% | 0.0144% | mod_dc at 0.3141 FS (G) |
| stage2_recovery | ≤ 40 periods | | | | 19 periods | mod_overload, make overload, outside CI (E) |

The runs are these, all `signoff sim` unless the row says otherwise:
(A) signoff run of signoff/ilosa_ota1.toml on the ota1 of this build;
(B) the merged build of this change (`signoff sim signoff/ilosa.toml ota1_ac noise`);
(C) the same build before ota1's class-AB control was merged, which these benches do not hold apart from ota1 as a bias load;
(D) signoff run of signoff/ilosa_int1.toml on the merged build;
(E) the clean-clone CI run of commit f8d0306, an earlier build (design
notes section 6.6);
(F) the scratch macro runs of design notes section 2.59 on the merged build;
(G) the clean-clone CI run of commit cf13ab7, whose vcm_accuracy and
cm_offset rows signoff could not judge (section 1), read here from its
mod_dc runs.
(H) `signoff sim signoff/ilosa.toml mod_dc` on commit 8fc812f at tt
(−0.5, 0.3141 and +0.5 FS) and at slow_cold (+0.5 FS), whose waveform
tables were read for the reference currents of section 3 and for the
settling of design notes section 8.
ota1 and INT1 are extracted in every run that holds them.

The rows of the model (residuals, SNDR, interstage gain, swing, agreement)
and of the logic flow have no bench yet and are pending. As drawn, stage 2
receives the stage-1 error at Cy1/DAC3 = 0.84 of its full scale, and the
Ge et al. figure β = 1/K is 0.167 (design notes, section 4).

The INT1 layout, drawn by `make layout` from layout/ilosa_int1.tcl with
ota1 from layout/ilosa_ota1.tcl, is shown below. The picture is generated
from the GDS by `make picture` (layout/picture.py, KLayout). Its 2 pF
units (two Cs1 and ten Ci1 a side) sit in one common-centroid array
ringed by dummies, with P and N mirrored about the cell's axis.

![INT1 layout](doc/int1_layout.png)

## 3. Ports

The macro `ilosa` in `spice/ilosa.spice` has the following ports.

| Port | Direction | Domain | Description |
|---|---|---|---|
| VDDA, VDDD, VSS | supply | | 3.3 V analog (3.0 to 3.6 V), 1.2 V logic, common ground |
| VINP, VINN | input | VDDA | differential input around VCM, 2 Vpp differential full scale |
| VREFP, VREFN | input | VDDA | 2.15 V and 1.15 V. At tt 173.6 to 175.9 µA DC flow into VREFP and 176.6 to 179.1 µA out of VREFN, and at slow_cold and +0.5 FS 165.0 and 167.5 µA (mod_dc, mean over the record, run H of section 2). The documented figures hold with a 1 Ω source and 1 nF at each pin, as mod_dc drives them; the full scale falls with the source resistance. |
| VCM | output | VDDA | reference midpoint for the input driver |
| CLK, RST_N | input | VDDD | 6.4 MHz clock, 50% duty; reset active low |
| Y1, Y2T[6:0] | output | VDDD | decisions, valid from 15 ns after CLK rises to the next rise |

For the documented figures RST_N is held low, with CLK running, for
3.79 µs (24¼ clock periods) from the start of a 1 µs ramp of the supplies
and references, that is for 2.79 µs (about 18 periods) after they reach
their levels; no shorter hold has been run on this build.

The NCF (`rtl/ilosa_ncf.sv`) registers y1 and y2t[6:0] on the falling edge
of clk and gives dout[23:0] in two's complement, 1 FS = 2^17.

## 4. Set-up and use

On a fresh machine with the tools below, from the repository root:

```
make          # leaf-cell netlists, the NCF RTL and the INT1 layout
make test     # the project's tests, then signoff run on each configuration
```

`make crossings` runs each block's shortest bench at the two corner
crossings (slow and cold at the highest VDDA and lowest VDDD, fast and hot
at the lowest VDDA, passives at the opposite extreme), outside CI.
`make overload` runs the stage-2 overload recovery at slow_cold, and
`make reference` the whole-modulator runs at tt (0.3141 FS) and fast_cold
(+0.5 FS) at the first build's step settings, against which the figures
of the CI runs are compared (design notes section 6.6). Both are outside
CI.

The tools are xschem, ngspice, Icarus Verilog, Magic, Netgen, KLayout,
Python 3 with NumPy and pytest, the IHP SG13G2 kit under `PDK_ROOT`
(default `/opt/pdk`), and `signoff`, the sign-off command of this project.
Its last line is the verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.
`.ci/run` installs the missing tools from Debian's packages, except
`signoff`, and runs `make test`.

The configurations are signoff/ilosa.toml (the macro, kind models),
signoff/ilosa_ota1.toml and signoff/ilosa_int1.toml (the drawn blocks, kind
analog, with DRC, LVS and their rows on the extracted netlists).

## 5. Run time

The whole-modulator bench mod_dc simulates 288 clock periods of the macro
as built: 798 MOS (426 hv NMOS, 314 hv PMOS and 58 lv MOS of the phase
generator's standard cells), counted in the netlist that the runs
simulate, with INT1 and ota1 from their merged extraction (design notes
section 2.35). It runs gear at reltol 1e-3, trtol 20, vntol 1e-4 and
abstol 1e-9 with KLU, a 2 ns step limit and each CLK and RST_N edge in
four PWL pieces; the clock is written out period by period and reaches
the pin through 50 Ω and 2 pF. ngspice does not recover from a failed Newton step, so a
run that stops with 'timestep too small' is restarted from every circuit
node voltage at the last period start before the stop, and a stretch that
stops again at once is run again with forced time points through its
clock edges (design notes section 2.36). Each run prints its restarts,
points_per_period, newton_per_point and cpu_min, and stray_decisions,
the decision changes that no rising CLK edge explains (design notes
section 2.42).

| Figure | Value | Run |
|---|---|---|
| points a period | 230 to 250 | the twelve mod_dc runs of the clean-clone CI run of commit cf13ab7 |
| Newton iterations a point | 4.74 to 5.28 | the same |
| CPU minutes of a run in CI | 34.1 (slow_hot) to 40.1 (slow_cold) | the same, twelve runs at once on eight cores (52.6 to 62.9 in the CI run of commit f8d0306) |
| CPU minutes of a lone run | about 43, not measured whole | 7.8 ms an iteration in a lone 48-period run of the macro at tt, times 1125 iterations a period and 288 periods |
| restarts | 0 to 5 a run, 21 in all | the CI run of commit cf13ab7 |
| CI time | 87 minutes | clean-clone `.ci/run` of commit cf13ab7 (107 minutes on commit f8d0306) |

The 20 CPU minutes aimed for a lone run and the 60 minutes for CI are not
met, and `run_time` in signoff/pending records the attempts (design notes
section 6.4): every step setting tried comes to 1120 to 1310 Newton
iterations a period, three quarters of the points fall in the 28 ns after
the clock edges, and an iteration costs 7.8 ms alone and about 9.4 ms with
the cores shared. `make test` therefore runs the twelve macro runs of
signoff/ilosa.toml at once (`signoff run -j 12`) rather than in two waves
of eight, and `minutes` on mod_dc is 126, twice the slowest run measured
(62.9 CPU minutes).

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic a block |
| `spice/` | phase path, the two stages and the macro, hand-written |
| `layout/` | Magic Tcl scripts of ota1 and INT1, and the GDS post-step |
| `benches/` | ngspice decks of the sign-off benches, the crossing corners, and the overload, reference and restart configurations |
| `scripts/` | the mod_dc command with its restarts, its measurement code, and the finger merge of the extraction |
| `rtl/` | the NCF |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | measurement, detector, restart and extraction tests, test cases (`tests/cases/`) and planted faults |
| `doc/` | design notes, the review table and the INT1 layout picture |
