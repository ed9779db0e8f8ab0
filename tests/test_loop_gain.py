# =============================================================================
# test_loop_gain.py  Opamp cut and phase margin of the loop-gain benches
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO  = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "loop_gain_cells.spice"

sys.path.insert(0, str(REPO / "scripts"))

import loop_gain  # noqa: E402
from measure import MeasureError  # noqa: E402


def cells(text=None):
    return loop_gain.subcircuits(CASES.read_text() if text is None else text)


def body(copy):
    return {line.split()[0].lower(): line.split() for line in copy.text.splitlines()
            if line and line[0] not in ".+"}


def two_pole(frequency, dc_gain, first, second):
    s = 2j * math.pi * np.asarray(frequency)
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def two_pole_margin(dc_gain, first, second):
    # |T| = 1 solved as a quadratic in the square of the frequency
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return margin, crossing


def sweep(per_decade=20):
    return np.logspace(0, 9, 9 * per_decade + 1)


# -----------------------------------------------------------------------------
# Opamp cut
# -----------------------------------------------------------------------------

def test_schematic_cut_moves_only_the_opamp_pins():
    copy = loop_gain.rewire(cells(), "test_int", "test_ota", "test_int_loop")
    lines = body(copy)
    assert lines["xamp"][1:10] == ["amp_vdda", "vss", "ib", "amp_sump", "amp_sumn",
                                   "amp_outp", "amp_outn", "cmfb", "cmref"]
    assert lines["xamp"][10] == "test_ota"
    assert lines["xcip"][1:3] == ["SUMN", "OUTP"]
    assert lines["xmrp"][1:5] == ["SUMN", "VDDA", "OUTP", "VDDA"]
    assert copy.ports == ("vdda", "vss", "ib", "vcm", "p1", "p2", "outp", "outn",
                          "amp_sump", "amp_sumn", "amp_outp", "amp_outn", "amp_vdda",
                          "sump", "sumn", "cmfb", "cmref")
    assert copy.added == copy.ports[8:]
    assert copy.text.startswith(".subckt test_int_loop vdda vss")
    assert copy.text.rstrip().endswith(".ends test_int_loop")


def test_flat_cut_moves_every_element_of_the_opamp():
    copy = loop_gain.rewire(cells(), "test_int_flat", "test_ota", "flat_loop")
    lines = body(copy)
    assert lines["x0"][1:5] == ["xamp_x1", "amp_sump", "xamp_tail", "amp_vdda"]
    assert lines["x1"][1:5] == ["xamp_x2", "amp_sumn", "xamp_tail", "amp_vdda"]
    assert lines["x2"][1:3] == ["amp_outp", "xamp_x1"]
    assert lines["x4"][1:4] == ["amp_vdda", "ib", "xamp_tail"]
    assert lines["cw0"][1:3] == ["amp_outp", "xamp_x2"]
    # the network keeps its nets, and so does a device of the opamp on none of its inner nets
    assert lines["x8"][1:3] == ["sumn", "OUTP"]
    assert lines["x12"][1:5] == ["sumn", "VDDA", "OUTP", "VDDA"]
    assert lines["cw1"][1:3] == ["OUTP", "sumn"]
    assert lines["x6"][1:4] == ["cmref", "cmref", "VSS"]


@pytest.mark.parametrize("cell, says", [
    ("test_int_two", "2 instances of test_ota"),
    ("test_int_none", "no instance of test_ota"),
    ("test_missing", "no subcircuit test_missing"),
])
def test_cut_fails_without_exactly_one_opamp(cell, says):
    with pytest.raises(MeasureError, match=says):
        loop_gain.rewire(cells(), cell, "test_ota", "loop")


def test_first_definition_is_the_one_cut():
    # ngspice ignores the second test_int, which has no opamp
    assert len(cells()["test_int"].ports) == 8


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace(".ends test_int_flat", ""), "has no .ends"),
    (lambda text: "+ VDDA VSS\n" + text, "continuation with nothing before it"),
    (lambda text: text.replace("Cw2 VDDA xamp_tail 5.2e-14", "Cw2 VDDA"), "fewer than 2 nodes"),
    (lambda text: text.replace("X4 VDDA IB", "B4 VDDA IB"), "kind 'b'"),
    (lambda text: text.replace("X12 sumn VDDA OUTP VDDA", "X12 sumn VSS OUTP VSS"),
     "net vdda does not join"),
    (lambda text: text.replace("X13 OUTP cmfb", "X13 OUTP cmx").replace("X14 OUTN cmfb", "X14 OUTN cmx")
     .replace("X5 VSS cmfb", "X5 VSS cmx"), "no net cmfb"),
])
def test_cut_fails_on_a_garbled_netlist(edit, says):
    with pytest.raises(MeasureError, match=says):
        loop_gain.rewire(cells(edit(CASES.read_text())), "test_int_flat", "test_ota", "loop")


def test_ends_outside_a_subcircuit_fails():
    with pytest.raises(MeasureError, match="outside a subcircuit"):
        cells(".ends\n")


def test_instance_takes_ports_by_name():
    line = loop_gain.instance_line("xa", "cell", ("vdda", "vss", "outp"), {"vss": "0", "outp": "x1p"})
    assert line.split() == ["xa", "vdda", "0", "x1p", "cell"]


# -----------------------------------------------------------------------------
# Phase margin
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("per_decade, tolerance", [(400, 0.02), (20, 0.5)])
def test_two_pole_loop(per_decade, tolerance):
    frequency = sweep(per_decade)
    expected, crossing = two_pole_margin(1e4, 100.0, 1e6)
    loop = loop_gain.phase_margin(frequency, two_pole(frequency, 1e4, 100.0, 1e6))
    assert loop.margin_deg == pytest.approx(expected, abs=tolerance)
    assert loop.crossover_hz == pytest.approx(crossing, rel=0.01)
    assert 40 < expected < 60


def test_three_pole_loop_reads_negative():
    frequency = sweep()
    gain = two_pole(frequency, 1e4, 100.0, 1e5) / (1 + 1j * frequency / 1e5)
    assert loop_gain.phase_margin(frequency, gain).margin_deg == pytest.approx(-37, abs=3)


def test_low_frequency_phase_counts():
    # the same loop turned by -10 degrees at every frequency
    frequency = sweep()
    expected, _ = two_pole_margin(1e4, 100.0, 5e6)
    gain = two_pole(frequency, 1e4, 100.0, 5e6) * np.exp(-1j * math.radians(10))
    assert loop_gain.phase_margin(frequency, gain).margin_deg == pytest.approx(expected - 10, abs=0.5)


def bumped(frequency, margins):
    """A loop that falls through one at 1 MHz, rises again near 100 MHz and falls at 300 MHz."""
    logf = np.log10(frequency)
    decibels = 60 - 10 * logf + 30 * np.exp(-((logf - 8.2) / 0.25) ** 2)
    first, second = margins
    phase = np.interp(logf, [0, 6, 6.5, 7.5, 9], [-90, first - 180, first - 180,
                                                  second - 180, second - 180])
    return 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(70.0, 35.0), (35.0, 70.0)])
def test_worst_of_several_crossings(margins):
    frequency = sweep(100)
    decibels = 20 * np.log10(np.abs(bumped(frequency, margins)))
    assert np.count_nonzero(np.diff(decibels > 0)) == 3
    loop = loop_gain.phase_margin(frequency, bumped(frequency, margins))
    assert loop.margin_deg == pytest.approx(min(margins), abs=1.0)


@pytest.mark.parametrize("gain, says", [
    (lambda f: -two_pole(f, 1e4, 100.0, 5e6), "not positive"),
    (lambda f: two_pole(f, 0.5, 100.0, 5e6), "below one"),
    (lambda f: 1e4 * np.ones_like(f, dtype=complex), "never falls to one"),
    (lambda f: np.where(f > 1e5, np.nan, two_pole(f, 1e4, 100.0, 5e6)), "NaN"),
    (lambda f: two_pole(f, 1e4, 100.0, 5e6)[:-1], "one length"),
])
def test_margin_fails_on_a_bad_loop(gain, says):
    frequency = sweep()
    with pytest.raises(MeasureError, match=says):
        loop_gain.phase_margin(frequency, gain(frequency))


def test_margin_refuses_a_sweep_too_coarse_to_unwrap():
    frequency = sweep(1)
    with pytest.raises(MeasureError, match="too fast to unwrap"):
        loop_gain.phase_margin(frequency, 2e6 / (1 + 1j * frequency / 10) *
                               np.exp(-2j * math.pi * frequency * 5e-8))


@pytest.mark.parametrize("ratio", [0.05, 3.0, 0.4 - 2.0j])
def test_combined_injections_give_the_loop(ratio):
    # Middlebrook: Tv = T (1 + Z1/Z2) + Z1/Z2 and Ti = T (1 + Z2/Z1) + Z2/Z1
    loop = two_pole(sweep(), 1e4, 100.0, 5e6)
    voltage = loop * (1 + ratio) + ratio
    current = loop * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(loop_gain.combined(voltage, current), loop, rtol=1e-9)
    assert not np.allclose(voltage, loop, rtol=1e-2)


@pytest.mark.parametrize("values", [{"a": 61.0, "b": 75.0}, {"b": 75.0, "a": 61.0}])
def test_worst_takes_the_least(values):
    assert loop_gain.worst(values) == 61.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        loop_gain.worst({})


# -----------------------------------------------------------------------------
# Simulator output
# -----------------------------------------------------------------------------

def test_operating_point_reads_print_all(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("int3_amp_outp = 1.6542042773e+00\nvidd_int3#branch = 5.1288e-04\n")
    point = loop_gain.operating_point(path)
    assert point == {"int3_amp_outp": 1.6542042773, "vidd_int3#branch": 5.1288e-4}


@pytest.mark.parametrize("text", ["", "int3_amp_outp 1.65\n", "x = nan-ish\n", "x = -nan\n"])
def test_operating_point_fails_when_garbled(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        loop_gain.operating_point(path)


def test_operating_point_fails_when_missing(tmp_path):
    with pytest.raises(MeasureError, match="no operating point"):
        loop_gain.operating_point(tmp_path / "op.txt")


def test_columns_pair_real_and_imaginary(tmp_path):
    path = tmp_path / "dm.txt"
    path.write_text(" frequency v(a) v(a)\n 1.0 2.0 -3.0\n 10.0 4.0 5.0\n")
    frequency, value = loop_gain.complex_columns(path, 1)
    assert list(frequency) == [1.0, 10.0]
    assert list(value) == [2 - 3j, 4 + 5j]
    path.write_text(" frequency v(a) v(a)\n 1.0 2.0\n")
    with pytest.raises(MeasureError):
        loop_gain.complex_columns(path, 1)


# -----------------------------------------------------------------------------
# Operating point of an integrator
# -----------------------------------------------------------------------------

STAGE = loop_gain.BENCHES["ota2"].stages[0]


def settled(**moved):
    point = {"x2p": 1.66, "x2n": 1.66, "int2_sump": 1.65, "int2_sumn": 1.65,
             "int2_cmfb": 0.89, "int2_cmref": 0.88}
    point.update(moved)
    return point


def test_point_at_its_working_point_passes():
    loop_gain.check_point(STAGE, settled())


@pytest.mark.parametrize("moved, says", [
    ({"x2p": 1.0, "x2n": 1.0}, "output common mode -0.650"),
    ({"x2p": 1.55}, "differential output -0.110"),
    ({"int2_sump": 1.24, "int2_sumn": 1.24}, "summing-node common mode -0.410"),
])
def test_point_off_its_working_point_fails(moved, says):
    with pytest.raises(MeasureError, match=says):
        loop_gain.check_point(STAGE, settled(**moved))


def test_point_without_a_node_fails():
    point = settled()
    del point["int2_sumn"]
    with pytest.raises(MeasureError, match="no node int2_sumn"):
        loop_gain.check_point(STAGE, point)


def test_load_integrator_nodes_are_inside_its_instance():
    load = loop_gain.BENCHES["ota2"].stages[1]
    assert loop_gain.charge_nodes(load)["sump"] == "xint3.sump"
    assert loop_gain.charge_nodes(STAGE)["sump"] == "int2_sump"
