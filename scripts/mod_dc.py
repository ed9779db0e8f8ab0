#!/usr/bin/env python3
# =============================================================================
# mod_dc.py  Whole modulator on transistors at a DC input
# =============================================================================

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------

REPO          = Path(__file__).resolve().parent.parent
MACRO         = REPO / "spice" / "ilosa.spice"
CLOCK_PERIOD  = 156.25e-9
RAMP          = 1e-6               # supplies, references and input from 0 V
RESET_PERIODS = 24
SETTLE        = 8                  # periods after reset before the record
HISTORY       = 8                  # extra edges handed to the NCF ahead of the record
TOTAL         = RESET_PERIODS + SETTLE + measure.PERIODS
RELEASE       = (RESET_PERIODS + 0.25) * CLOCK_PERIOD

# Each CLK and RST_N edge is a straight 1 ns ramp given in four pieces.
# ngspice restarts with a small step at every PWL corner. With one piece
# the step grew to 0.4 ns while the input gates switched, and every stopped
# run of this build stopped there with 'timestep too small'.
EDGE          = 1e-9
EDGE_PIECES   = 4
TRIM_CODE     = 64
VCM_IN        = 1.65
REFP          = 2.15
REFN          = 1.15
DECISION_NODES = ("y1",) + tuple(f"y2t{k}" for k in range(7))
SUPPLIES      = {"i(vdda_src)": "vdd", "i(vrefp_src)": REFP, "i(vrefn_src)": REFN}
INTEGRATORS   = {"x1p": "xdut.xstage1.x1p", "x1n": "xdut.xstage1.x1n",
                 "x2p": "xdut.x2p", "x2n": "xdut.x2n",
                 "x3p": "xdut.xstage2.x3p", "x3n": "xdut.xstage2.x3n",
                 "x4p": "xdut.xstage2.x4p", "x4n": "xdut.xstage2.x4n"}
PROBES        = {"p1": "xdut.p1", "p1d": "xdut.p1d", "p2": "xdut.p2", "p2d": "xdut.p2d",
                 "stb": "xdut.stb", "rst2": "xdut.rst2", "cmfb1": "xdut.xstage1.xint1.cmfb"}

# overload run: the input leaves full scale for a while, then returns
OVERLOAD_FS      = 1.25
OVERLOAD_BEFORE  = 16              # periods at the normal input after the settling
OVERLOAD_PERIODS = 16
OVERLOAD_AFTER   = 80
OVERLOAD_TOTAL   = RESET_PERIODS + SETTLE + OVERLOAD_BEFORE + OVERLOAD_PERIODS + OVERLOAD_AFTER
SWING_LIMIT      = 0.8             # V differential, every integrator
SETTLED_TAIL     = 32

# Run-time settings of this long transient: the first build's reltol 1e-3
# in place of the project's 1e-4, with KLU. Trapezoidal integration was
# faster but stopped runs with 'timestep too small' as P2 connected the
# references, and chgtol 1e-13 stopped them in the power-up.
OPTIONS       = "reltol=1e-3 klu"

def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set; mod_dc runs under signoff")
    return value


def number(name: str) -> float:
    text = environment(name)
    try:
        return float(text)
    except ValueError:
        raise measure.MeasureError(f"{name} = '{text}' is not a number") from None


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def input_source(vin_fs: float, overload: bool, sign: int) -> str:
    """PWL of one input pin, ramped up with the supplies.

    With overload, the input leaves full scale for OVERLOAD_PERIODS and
    then returns to vin_fs.
    """
    points = [(0.0, 0.0), (RAMP, vin_fs)]
    if overload:
        begin = (RESET_PERIODS + SETTLE + OVERLOAD_BEFORE) * CLOCK_PERIOD
        end = begin + OVERLOAD_PERIODS * CLOCK_PERIOD
        points += [(begin, vin_fs), (begin + 2e-9, OVERLOAD_FS),
                   (end, OVERLOAD_FS), (end + 2e-9, vin_fs)]
    volts = [(t, (VCM_IN + sign * v / 2) * min(t / RAMP, 1.0)) for t, v in points]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in volts)


def edge_points(start: float, rising: bool) -> list[tuple[float, str]]:
    """One 1 ns logic edge in EDGE_PIECES straight pieces, levels as VDDD fractions."""
    points = []
    for k in range(EDGE_PIECES + 1):
        level = k if rising else EDGE_PIECES - k
        points.append((start + k * EDGE / EDGE_PIECES, f"{{vddd*{level}/{EDGE_PIECES}}}"))
    return points


def clock_source() -> str:
    """PWL of one clock period, high first, repeated for the whole run."""
    points = edge_points(0.0, True) + edge_points(CLOCK_PERIOD / 2, False)
    points.append((CLOCK_PERIOD, "0"))
    return " ".join(f"{t:.6g} {v}" for t, v in points)


def reset_source() -> str:
    """PWL of RST_N, low through the reset, then one edge to VDDD."""
    points = [(0.0, "0")] + edge_points(RELEASE, True)
    return " ".join(f"{t:.9g} {v}" for t, v in points)


def deck(header: str, netlist: str, vin_fs: float, table: Path, probe: Path | None,
         periods: int = TOTAL, overload: bool = False) -> str:
    decisions = " ".join(f"v({node})" for node in DECISION_NODES)
    currents = " ".join(SUPPLIES)
    outputs = " ".join(f"v({net})" for net in INTEGRATORS.values()) + " v(vcm)"
    stop = periods * CLOCK_PERIOD
    probes = ("", "")
    if probe is not None:
        saved = " ".join(f"v({net})" for net in PROBES.values())
        probes = (f"save {saved}\n", f"wrdata {probe} {saved}\n")
    return f"""* mod_dc  Ilosa macro at a DC input of {vin_fs} FS
.include {header}
.include {netlist}
.include {MACRO}

.option {OPTIONS}

.param tclk = {CLOCK_PERIOD}
.param tramp = {RAMP}

* Supplies ramped from 0 V by their regulators at the pins. With 0.5 ohm
* and 1 nF between the regulators and the pins, runs at reltol 1e-3 stopped
* in the power-up with 'timestep too small' on the supply node.
vdda_src  VDDA    0 pwl(0 0 {{tramp}} {{vdd}})
vddd_src  VDDD    0 pwl(0 0 {{tramp}} {{vddd}})

* references ramped with them, through their board impedance
vrefp_src vrefp_s 0 pwl(0 0 {{tramp}} {REFP})
rrefp     vrefp_s VREFP 1
crefp     VREFP   0 1n
vrefn_src vrefn_s 0 pwl(0 0 {{tramp}} {REFN})
rrefn     vrefn_s VREFN 1
crefn     VREFN   0 1n

* input driver, 50 ohm with its filter capacitor
vinp_src  vinp_s  0 pwl({input_source(vin_fs, overload, 1)})
rinp      vinp_s  VINP 50
cinp      VINP    0 10p
vinn_src  vinn_s  0 pwl({input_source(vin_fs, overload, -1)})
rinn      vinn_s  VINN 50
cinn      VINN    0 10p

* clock, high first so that phi1 opens the run, and reset
vclk_src  clk     0 pwl({clock_source()}) r=0
rclk      clk     CLK 50
vrst_src  rst_s   0 pwl({reset_source()})
rrst      rst_s   RST_N 50

* pad and board trace of the digital inputs
cclk      CLK     0 2p
crst      RST_N   0 2p
cvcm      VCM     0 2p

* macro and the NCF register inputs it drives
xdut VDDA VDDD 0 VINP VINN VREFP VREFN VCM CLK RST_N
+ y1 y2t0 y2t1 y2t2 y2t3 y2t4 y2t5 y2t6 ilosa
cy1  y1   0 10f
cy20 y2t0 0 10f
cy21 y2t1 0 10f
cy22 y2t2 0 10f
cy23 y2t3 0 10f
cy24 y2t4 0 10f
cy25 y2t5 0 10f
cy26 y2t6 0 10f

.control
set num_threads=1
set wr_singlescale
save v(clk) {decisions} {currents} {outputs}
{probes[0]}tran 1n {stop:.6g} 0 2n uic
rusage all
wrdata {table} v(clk) {decisions} {currents} {outputs}
{probes[1]}print length(time)
.endc

.end
"""


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def integrator_outputs(table: dict, times) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Differential outputs, common modes and VCM of INT1 to INT4 at times."""
    names = list(INTEGRATORS)
    levels = {name: measure.sample(table, name, times) for name in names + ["vcm"]}
    pairs = [(names[k], names[k + 1]) for k in range(0, len(names), 2)]
    differential = np.array([levels[p] - levels[n] for p, n in pairs])
    common = np.array([(levels[p] + levels[n]) / 2 for p, n in pairs])
    return differential, common, levels["vcm"]


def table_columns() -> list[str]:
    return (["time", "clk"] + list(DECISION_NODES) + list(SUPPLIES)
            + list(INTEGRATORS) + ["vcm"])


def figures(table_path: Path, vin_fs: float, vdd: float, vddd: float, workdir: Path) -> dict:
    table = measure.load_table(table_path, table_columns())
    record = measure.PERIODS + HISTORY
    start = (TOTAL - record - 0.5) * CLOCK_PERIOD
    captured = measure.capture(table, vddd, min_edges=record, start=start)
    bits = captured.bits[-record:]
    dout = measure.run_ncf(bits, TRIM_CODE, workdir=workdir)[-measure.PERIODS:]

    first = captured.times[-record + HISTORY - 1]
    stop = captured.times[-1]
    volts = {name: (vdd if level == "vdd" else level) for name, level in SUPPLIES.items()}
    watts = measure.power(table, volts, first, stop)

    # integrator outputs at the end of each phi2, and common mode at reset release
    ends = measure.rising_edges(table, vddd)
    ends = ends[(ends > first) & (ends <= stop)]
    differential, common, vcm = integrator_outputs(table, ends)
    _, release_common, release_vcm = integrator_outputs(table, [RELEASE])

    mean = measure.hann_mean(dout)
    return {
        "mean_error_pct":    abs(mean - vin_fs) * 100.0,
        "residual_pct":      measure.residual(dout),
        "power_mw":          sum(watts.values()) * 1e3,
        "hann_mean_fs":      mean,
        "y1_mean":           float(np.mean(2.0 * bits[HISTORY:, 0] - 1.0)),
        "peak_output_v":     float(np.max(np.abs(differential))),
        "cm_release_mv":     float(np.max(np.abs(release_common - release_vcm))) * 1e3,
        "cm_offset_mv":      float(np.max(np.abs(np.mean(common - vcm, axis=1)))) * 1e3,
        "points_per_period": len(table["time"]) / TOTAL,
    }


def overload_figures(table_path: Path, vddd: float) -> dict:
    """Periods from the input's return until every integrator is back in range."""
    table = measure.load_table(table_path, table_columns())
    ends = measure.rising_edges(table, vddd)
    if len(ends) < OVERLOAD_TOTAL - 1:
        raise measure.MeasureError(f"{len(ends)} rising CLK edges, {OVERLOAD_TOTAL - 1} expected")
    differential, _, _ = integrator_outputs(table, ends)
    excursion = np.max(np.abs(differential), axis=0)

    first = RESET_PERIODS + SETTLE
    back = first + OVERLOAD_BEFORE + OVERLOAD_PERIODS
    stage2 = np.max(np.abs(differential[2:]), axis=0)
    return {
        "recovery_periods": measure.recovery_periods(excursion, SWING_LIMIT, back, SETTLED_TAIL),
        "overload_peak_v":  float(np.max(stage2[back - OVERLOAD_PERIODS:])),
        "before_peak_v":    float(np.max(excursion[first:back - OVERLOAD_PERIODS])),
        "after_peak_v":     float(np.max(excursion[-SETTLED_TAIL:])),
    }


def simulate(deck_text: str, deck_path: Path, table: Path) -> dict:
    deck_path.write_text(deck_text)
    began = time.process_time()
    started = time.time()
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck_path.with_suffix(".log").write_text(log)
    cpu = time.process_time() - began
    children = os.times()
    # ngspice still writes the table after an aborted transient
    aborted = "simulation(s) aborted" in log or "timestep too small" in log.lower()
    if result.returncode != 0 or aborted or "fatal" in log.lower() or not table.is_file():
        print(result.stdout[-3000:] + result.stderr[-3000:], file=sys.stderr)
        raise measure.MeasureError(f"ngspice failed ({result.returncode})")
    return {"cpu_min": (children.children_user + children.children_system + cpu) / 60.0,
            "wall_min": (time.time() - started) / 60.0}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Ilosa macro at a DC input")
    parser.add_argument("--probe", action="store_true",
                        help="also write the phases and CMFB node to probe.txt")
    parser.add_argument("--overload", action="store_true",
                        help="take the input past full scale and report the recovery")
    arguments = parser.parse_args(argv)

    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    workdir = Path(environment("SIGNOFF_DIR"))
    vin_fs = number("SIGNOFF_VIN_FS")
    vdd = number("SIGNOFF_VDD")
    vddd = number("SIGNOFF_VDDD")

    table = workdir / "mod_dc.txt"
    table.unlink(missing_ok=True)
    probe = workdir / "probe.txt" if arguments.probe else None
    periods = OVERLOAD_TOTAL if arguments.overload else TOTAL
    text = deck(header, netlist, vin_fs, table, probe, periods, arguments.overload)
    timing = simulate(text, workdir / "mod_dc.sp", table)

    if arguments.overload:
        values = overload_figures(table, vddd)
    else:
        values = figures(table, vin_fs, vdd, vddd, workdir)
    values.update(timing)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"mod_dc: {error}", file=sys.stderr)
        sys.exit(1)
