# =============================================================================
# test_int1_settle.py  Settling measurement of int1_settle on known waveforms
# =============================================================================
# The measurement block of benches/int1_settle.sp runs here on PWL sources
# that stand in for the phases, x1 and INT2's sampling capacitor.

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO  = Path(__file__).resolve().parent.parent
BENCH = REPO / "benches" / "int1_settle.sp"

T_P2_RISE = 100e-9
T_P2_FALL = 170e-9
T_P1_RISE = 172e-9
T_P1_FALL = 242e-9
EDGE      = 0.2e-9
PERIOD_NS = 156.25
BAND      = 1e-3

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def measurement_block() -> str:
    """Lines of the bench between its measured transient and the end of .control."""
    lines = BENCH.read_text().splitlines()
    start = max(k for k, line in enumerate(lines) if line.startswith("tran "))
    end = next(k for k, line in enumerate(lines) if line.startswith(".endc"))
    return "\n".join(lines[start + 1:end])


def pwl(points) -> str:
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def phase(rise: float, fall: float, high: float = 3.0):
    return [(0, 0), (rise - EDGE, 0), (rise, high), (fall - EDGE, high), (fall, 0), (400e-9, 0)]


def x1_wave(step: float, tau: float, drift: float):
    """x1 from 0 toward step in phi2, then toward step + drift in phi1."""
    points = [(0, 0), (T_P2_RISE, 0)]
    t = T_P2_RISE
    while t < T_P2_FALL:
        t += 0.25e-9
        points.append((t, step * (1 - math.exp(-(t - T_P2_RISE) / tau))))
    held = points[-1][1]
    points += [(T_P1_RISE, held), (T_P1_RISE + 5e-9, step + drift), (400e-9, step + drift)]
    return points


def cs2_wave(level: float, tau: float):
    points = [(0, 0), (T_P1_RISE, 0)]
    t = T_P1_RISE
    while t < 300e-9:
        t += 0.25e-9
        points.append((t, level * (1 - math.exp(-(t - T_P1_RISE) / tau))))
    return points


def run(tmp_path, x1_points, cs2_points, p2=True, reference=None, cm=0.0) -> dict:
    """Run the measurement; reference is x1 at the end of the held phi2."""
    p2_points = phase(T_P2_RISE, T_P2_FALL) if p2 else [(0, 0), (400e-9, 0)]
    if reference is None:
        reference = x1_points[-1][1]
    deck = f"""* int1_settle measurement on known waveforms
.csparam tsearch = 90n
.csparam tperiod = {PERIOD_NS}n
.csparam tstep = {T_P2_RISE - 20e-9}
.csparam tcm = {T_P2_RISE - 60e-9}
vvcm VCM 0 dc 1.65
vp1 P1 0 pwl({pwl(phase(T_P1_RISE, T_P1_FALL))})
vp2 P2 0 pwl({pwl(p2_points)})
vx1p X1P 0 pwl({pwl([(t, 1.65 + cm + v / 2) for t, v in x1_points])})
vx1n X1N 0 pwl({pwl([(t, 1.65 + cm - v / 2) for t, v in x1_points])})
.subckt load ref
vbsp BSP ref pwl({pwl([(t, 1.65 + v / 2) for t, v in cs2_points])})
vtopp TOPP ref dc 1.65
vbsn BSN ref pwl({pwl([(t, 1.65 - v / 2) for t, v in cs2_points])})
vtopn TOPN ref dc 1.65
.ends
xload 0 load
.control
set x1_ref = {reference}
tran 0.05n 300n
{measurement_block()}
.endc
.end
"""
    path = tmp_path / "settle.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "settle_ns" not in figures:
        raise RuntimeError("no settle_ns\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return figures


def test_settling_time_of_an_exponential(tmp_path):
    # 0.1% of the step is reached after tau * ln(1000)
    figures = run(tmp_path, x1_wave(-0.4, 5e-9, 0.0), cs2_wave(0.35, 3e-9))
    assert figures["settle_phi2_ns"] == pytest.approx(5 * math.log(1 / BAND), abs=0.6)
    assert figures["settle_phi1_ns"] == pytest.approx(3 * math.log(1 / BAND), abs=0.6)
    assert figures["settle_ns"] == pytest.approx(figures["settle_phi2_ns"])
    assert figures["end_error_pct"] < 0.01


def test_slower_phase_sets_the_figure(tmp_path):
    # unequal phases in both orders
    phi1_slow = run(tmp_path, x1_wave(0.4, 2e-9, 0.0), cs2_wave(-0.35, 6e-9))
    assert phi1_slow["settle_ns"] == pytest.approx(6 * math.log(1 / BAND), abs=0.6)
    phi2_slow = run(tmp_path, x1_wave(0.4, 6e-9, 0.0), cs2_wave(-0.35, 2e-9))
    assert phi2_slow["settle_ns"] == pytest.approx(6 * math.log(1 / BAND), abs=0.6)


def test_step_that_moves_after_phi2_is_not_settled(tmp_path):
    # x1 settles in phi2 but moves 0.5% of its step in phi1, so the value
    # INT2 samples was never reached inside phi2
    figures = run(tmp_path, x1_wave(-0.4, 2e-9, 0.002), cs2_wave(0.35, 2e-9))
    assert figures["end_error_pct"] == pytest.approx(0.5, abs=0.05)
    assert figures["settle_phi2_ns"] == pytest.approx(PERIOD_NS)
    assert figures["settle_ns"] == pytest.approx(PERIOD_NS)


def test_reference_is_the_held_value_not_the_next_phi1(tmp_path):
    # x1 reaches -0.4 V in phi2 and drifts by 0.5% in phi1. The held phi2
    # also ends at -0.4 V, so the drift comes from phi1 and x1 has settled.
    figures = run(tmp_path, x1_wave(-0.4, 2e-9, 0.002), cs2_wave(0.35, 2e-9), reference=-0.4)
    assert figures["end_error_pct"] < 0.01
    assert figures["settle_phi2_ns"] == pytest.approx(2 * math.log(1 / BAND), abs=0.6)


def test_slow_tail_seen_only_by_the_held_value(tmp_path):
    # x1 stays at -0.4 V through phi1, but the held phi2 ends 0.3% further
    # on (a tail too slow to show within one period), in both directions
    for reference in (-0.4012, -0.3988):
        figures = run(tmp_path, x1_wave(-0.4, 2e-9, 0.0), cs2_wave(0.35, 2e-9), reference=reference)
        assert figures["end_error_pct"] == pytest.approx(0.3, abs=0.02)
        assert figures["settle_ns"] == pytest.approx(PERIOD_NS)


def test_common_mode_offset_and_drift(tmp_path):
    # outputs 40 mV above VCM, steady before the step
    figures = run(tmp_path, x1_wave(-0.4, 5e-9, 0.0), cs2_wave(0.35, 3e-9), cm=0.04)
    assert figures["cm_offset_mv"] == pytest.approx(40, abs=0.1)
    assert abs(figures["cm_drift_mv"]) < 0.1
    figures = run(tmp_path, x1_wave(-0.4, 5e-9, 0.0), cs2_wave(0.35, 3e-9), cm=-0.04)
    assert figures["cm_offset_mv"] == pytest.approx(-40, abs=0.1)


def test_end_error_with_the_next_phi1_reference_dropped(tmp_path):
    # the old reference would have read this x1 as settled
    figures = run(tmp_path, x1_wave(-0.4, 2e-9, 0.0), cs2_wave(0.35, 2e-9), reference=-0.41)
    assert figures["end_error_pct"] == pytest.approx(2.44, abs=0.05)
    assert figures["settle_phi2_ns"] == pytest.approx(PERIOD_NS)
    assert figures["settle_ns"] == pytest.approx(PERIOD_NS)


def test_missing_phase_edge_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, x1_wave(-0.4, 5e-9, 0.0), cs2_wave(0.35, 3e-9), p2=False)
