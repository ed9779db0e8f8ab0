# Ilosa

Ilosa is a 3.3 V fully differential switched-capacitor MASH 2-2 sigma-delta
modulator hard macro on IHP SG13G2. It samples at 6.4 MHz and resolves a
200 kHz band (OSR 16) for 78 dB SNDR. Stage 1 is a second-order loop with a
one-bit comparator, and stage 2 is a second-order loop with a 3-bit flash, a
unit-capacitor DAC and a resonator. A digital noise-cancellation filter (NCF)
combines both decision streams, and its stage-2 coefficient carries a 7-bit
trim code that matches it to the analog interstage gain of each die.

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
listed in `signoff/pending` with its figure and reason. The clean-clone
CI run of commit f8d0306, whose macro runs take the clock written out
period by period (design notes section 2.42), ended SIGNOFF PASS on
ilosa_ota1, SIGNOFF OPEN on ilosa_int1 and SIGNOFF FAIL on ilosa only
because residual_every_corner, still on the pending list, was met; that
row has left the list since. The clean-clone CI run of commit f9f28d9,
made while other simulations shared the machine, took 146 minutes. It
ended SIGNOFF PASS on ilosa_ota1 and SIGNOFF OPEN on ilosa_int1, but one
test failed (the restart bench at the first build's step settings ran past
its 40-minute limit) and ilosa ended SIGNOFF FAIL, because the mod_dc runs
at slow_cold and ±0.5 FS ran past their 126 minutes and int1_settle at
slow_cold past its 30. The other ten mod_dc runs matched those of commit
f8d0306. The restart benches have 80 minutes since.

## 2. Results

The table lists the figures of the current build. Each names the bench
that made it (`signoff sim signoff/ilosa.toml BENCH --corner CORNER`) and its
view: ota1 and INT1 are extracted, the other blocks are schematics.

| Row | Limit | Figure | Run and view |
|---|---|---|---|
| ota1_dc_gain | ≥ 72 dB | 83.60 to 85.90 dB; 84.20 to 84.48 dB over 8 seeds at tt | ota1_ac in INT1's own network, INT1 extracted, 4 corners without mismatch (signoff sim, design notes section 9) |
| ota1_phase_margin | ≥ 60° | 64.2° worst (fast_cold, φ1) | ota1_ac, as above |
| ota1_cm_phase_margin | ≥ 45° | 77.3° worst (fast_cold) | ota1_ac, as above |
| ota2_phase_margin | ≥ 60° | 74.1° worst (fast_cold, φ1) | ota2_ac in INT2's own network with INT3 and cmp1 as load, 4 corners, schematic (signoff sim, design notes section 9) |
| ota2_cm_phase_margin | ≥ 45° | 82.2° worst (fast_cold) | ota2_ac, as above |
| ota3_phase_margin | ≥ 60° | 65.1° worst (fast_cold, INT4 in φ1) | ota3_ac, INT3 and INT4 in both phases, 4 corners, schematic (signoff sim, design notes section 9) |
| ota3_cm_phase_margin | ≥ 45° | 64.2° worst (fast_cold, INT4 in φ1) | ota3_ac, as above |
| int1_settling | ≤ 70 ns | not settled inside φ2 at either slow corner (0.87% and 0.54% of the step left), pending | int1_settle, INT1 extracted, DAC select driven by cmp1 |
| int3_settling (project) | ≤ 0.2% | 0.021% (slow_hot), 0.082% (slow_cold) | int3_settle, schematic |
| flash_threshold (project) | ≤ 15 mV | 11.25 mV (slow_cold); 3.75 tt, 9.75 slow_hot, 0.75 fast_cold | flash, nominal, schematic |
| input_noise | ≤ 25 µV | 22.8 (slow corners), 24.1 (tt), 25.6 µV (fast_cold, pending) | noise at 105 C, INT1 extracted, estimate from .noise and kT/C |
| bias_startup | 5 to 20 µA | 7.6 to 11.1 µA | bias_start, 4 corners, 10 ns and 100 µs ramps |
| function_typical | ≤ 0.02% FS rms | 0.0016% at tt | mod_dc at tt, 0.3141 FS, INT1 and ota1 extracted |
| dc_tracking | ≤ 1% FS | 0.0001 to 0.427% (fast_cold +0.5 FS) | mod_dc, 4 corners at ±0.5 FS, INT1 and ota1 extracted |
| analog_power | ≤ 10 mW | 8.73 mW at −0.5 and +0.5 FS | mod_dc at tt, ±0.5 FS |
| residual_every_corner (project) | ≤ 0.02% FS rms | 0.0016% (tt), 0.0023% (fast_cold), 0.0025% (slow_cold), 0.0012% (slow_hot) | mod_dc, 4 corners at 0.3141 FS |
| stage2_recovery | ≤ 40 periods | 19 periods at slow_cold, design notes section 6.6 | mod_overload at slow_cold (make overload), outside CI |

Unless a row says otherwise, the figures are from the clean-clone run of
`signoff run signoff/ilosa.toml` on commit f8d0306, as its runs printed
them (design notes section 6.6).

The rows of the model (residuals, SNDR, interstage gain, swing, agreement)
and of the logic flow have no bench yet and are pending. As drawn, stage 2
receives the stage-1 error at Cy1/DAC3 = 0.84 of its full scale, and the
Ge et al. figure β = 1/K is 0.167 (design notes, section 4).

The INT1 layout, drawn by `make layout` from layout/ilosa_int1.tcl with
ota1 from layout/ilosa_ota1.tcl, is shown below. The picture is generated
from the GDS by `make picture` (layout/picture.py, KLayout). Its 4 pF Cs1
and 20 pF Ci1 units sit in one array ringed by dummies.

![INT1 layout](doc/int1_layout.png)

## 3. Ports

The macro `ilosa` in `spice/ilosa.spice` has the following ports.

| Port | Direction | Domain | Description |
|---|---|---|---|
| VDDA, VDDD, VSS | supply | | 3.3 V analog (3.0 to 3.6 V), 1.2 V logic, common ground |
| VINP, VINN | input | VDDA | differential input around VCM, 2 Vpp differential full scale |
| VREFP, VREFN | input | VDDA | 2.15 V and 1.15 V |
| VCM | output | VDDA | reference midpoint for the input driver |
| CLK, RST_N | input | VDDD | 6.4 MHz clock, 50% duty; reset active low |
| Y1, Y2T[6:0] | output | VDDD | decisions, valid from 15 ns after CLK rises to the next rise |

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
as built: 798 MOS (428 hv NMOS, 312 hv PMOS and 58 lv MOS of the phase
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
| points a period | 240 to 260 | the twelve mod_dc runs of the CI run of commit f8d0306 |
| Newton iterations a point | 4.55 to 5.25 | the same |
| CPU minutes of a run in CI | 52.6 (tt) to 62.9 (slow_cold) | the same, twelve runs at once on eight cores; each run in design notes section 6.6 |
| CPU minutes of a lone run | about 43, not measured whole | 7.8 ms an iteration in a lone 48-period run of the macro at tt, times 1125 iterations a period and 288 periods |
| restarts | 0 to 4 a run, 13 in all | the same |
| CI time | 107 minutes | clean-clone `.ci/run` of commit f8d0306 |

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
