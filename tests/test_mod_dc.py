# =============================================================================
# test_mod_dc.py  mod_dc figures from a known simulator table
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
sys.path.insert(0, str(REPO / "tests"))

import measure  # noqa: E402
import mod_dc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
from test_measure import IDEAL, IDEAL_INPUT, VDDD, clock_table  # noqa: E402

VDD        = 3.3
IDD        = 2.0e-3                # VDDA current, A
IREFP      = 50e-6
IREFN      = -40e-6                # VREFN sinks the ladder current


VCM        = 1.65
PEAK_AT    = 200                   # period of INT4's negative peak, inside the record


def integrator_levels(t, excursion=None, offsets=(0.0, 0.0, 0.05, 0.0), vcm=VCM):
    """x1p to x4n and VCM with known figures.

    The differential outputs are 0.1, 0.2, 0.3 and 0.4 V, INT4 swings to
    -0.6 V in period PEAK_AT, the common modes sit offsets above vcm (INT3
    50 mV by default) and INT2's 300 mV below it until one period after
    reset release. excursion, one value a period, replaces INT3's
    differential output.
    """
    period = np.floor(t / mod_dc.CLOCK_PERIOD).astype(int)
    differential = [np.full(len(t), 0.1), np.full(len(t), 0.2),
                    np.full(len(t), 0.3), np.where(period == PEAK_AT, -0.6, 0.4)]
    if excursion is not None:
        differential[2] = np.asarray(excursion)[np.minimum(period, len(excursion) - 1)]
    common = [np.full(len(t), vcm + offset) for offset in offsets]
    common[1] = np.where(t < mod_dc.RELEASE + mod_dc.CLOCK_PERIOD, vcm - 0.3, common[1])
    levels = {}
    for k in range(4):
        levels[f"x{k + 1}p"] = common[k] + differential[k] / 2
        levels[f"x{k + 1}n"] = common[k] - differential[k] / 2
    levels["vcm"] = np.full(len(t), vcm)
    return levels


def write_table(path, bits, idd=IDD, undefined_until=0.0, excursion=None, **levels):
    """wrdata layout with a single time column, as mod_dc asks ngspice for.

    y2t4 sits at half of VDDD until undefined_until, as a comparator output
    may during power-up.
    """
    table = clock_table(bits, bits, samples_per_period=64)
    early = table["time"] < undefined_until
    table["y2t4"] = np.where(early, 0.5 * VDDD, table["y2t4"])
    length = len(table["time"])
    currents = {"i(vdda_src)": -idd, "i(vrefp_src)": -IREFP, "i(vrefn_src)": -IREFN}
    columns = [table["time"], table["clk"]] + [table[name] for name in measure.DECISIONS]
    columns += [np.full(length, value) for value in currents.values()]
    columns += list(integrator_levels(table["time"], excursion, **levels).values())
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


@pytest.fixture(scope="module")
def ideal_record():
    bits = measure.read_bits(IDEAL)
    assert len(bits) >= mod_dc.measure.PERIODS + mod_dc.HISTORY
    return bits


def test_ideal_stream_gives_its_input(tmp_path, ideal_record):
    table = tmp_path / "mod_dc.txt"
    write_table(table, ideal_record)
    values = mod_dc.figures(table, IDEAL_INPUT, VDD, VDDD, tmp_path)
    assert values["mean_error_pct"] < 0.01
    assert values["residual_pct"] < 0.005
    expected = (VDD * IDD + 2.15 * IREFP + 1.15 * IREFN) * 1e3
    assert values["power_mw"] == pytest.approx(expected, rel=1e-3)


def test_integrator_figures(tmp_path, ideal_record):
    table = tmp_path / "mod_dc.txt"
    write_table(table, ideal_record)
    values = mod_dc.figures(table, IDEAL_INPUT, VDD, VDDD, tmp_path)
    assert values["peak_output_v"] == pytest.approx(0.6, abs=1e-6)
    assert values["cm_release_mv"] == pytest.approx(300, abs=1e-3)
    assert values["cm_offset_mv"] == pytest.approx(50, abs=1e-3)
    assert values["vcm_error_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("offsets", [(-0.07, 0.0, 0.0, 0.03), (0.03, 0.0, 0.0, -0.07)])
def test_largest_common_mode_offset_either_way(tmp_path, ideal_record, offsets):
    table = tmp_path / "mod_dc.txt"
    write_table(table, ideal_record, offsets=offsets, vcm=VCM + 0.012)
    values = mod_dc.figures(table, IDEAL_INPUT, VDD, VDDD, tmp_path)
    assert values["cm_offset_mv"] == pytest.approx(70, abs=1e-3)
    assert values["vcm_error_mv"] == pytest.approx(12, abs=1e-3)


def test_vcm_below_the_reference_midpoint(tmp_path, ideal_record):
    table = tmp_path / "mod_dc.txt"
    write_table(table, ideal_record, vcm=VCM - 0.025)
    values = mod_dc.figures(table, IDEAL_INPUT, VDD, VDDD, tmp_path)
    assert values["vcm_error_mv"] == pytest.approx(25, abs=1e-3)
    assert values["cm_offset_mv"] == pytest.approx(50, abs=1e-3)


def test_wrong_sign_input_is_seen(tmp_path, ideal_record):
    table = tmp_path / "mod_dc.txt"
    write_table(table, ideal_record)
    values = mod_dc.figures(table, -IDEAL_INPUT, VDD, VDDD, tmp_path)
    assert values["mean_error_pct"] == pytest.approx(200 * IDEAL_INPUT, abs=0.05)


def test_stage2_stuck_raises_residual(tmp_path, ideal_record):
    stuck = ideal_record.copy()
    stuck[:, 1:] = 1
    table = tmp_path / "mod_dc.txt"
    write_table(table, stuck)
    values = mod_dc.figures(table, IDEAL_INPUT, VDD, VDDD, tmp_path)
    assert values["residual_pct"] > 0.02


def test_power_doubles_with_supply_current(tmp_path, ideal_record):
    one, two = tmp_path / "one.txt", tmp_path / "two.txt"
    write_table(one, ideal_record, idd=1e-3)
    write_table(two, ideal_record, idd=2e-3)
    low = mod_dc.figures(one, IDEAL_INPUT, VDD, VDDD, tmp_path)["power_mw"]
    high = mod_dc.figures(two, IDEAL_INPUT, VDD, VDDD, tmp_path)["power_mw"]
    assert high - low == pytest.approx(VDD, rel=1e-3)


def test_short_or_garbled_table_fails(tmp_path, ideal_record):
    short = tmp_path / "short.txt"
    write_table(short, ideal_record[:100])
    with pytest.raises(measure.MeasureError):
        mod_dc.figures(short, IDEAL_INPUT, VDD, VDDD, tmp_path)

    garbled = tmp_path / "garbled.txt"
    write_table(garbled, ideal_record)
    lines = garbled.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        mod_dc.figures(garbled, IDEAL_INPUT, VDD, VDDD, tmp_path)

    with pytest.raises(measure.MeasureError):
        mod_dc.figures(tmp_path / "missing.txt", IDEAL_INPUT, VDD, VDDD, tmp_path)


def test_power_up_levels_are_ignored_but_record_levels_are_not(tmp_path, ideal_record):
    table = tmp_path / "mod_dc.txt"
    period = mod_dc.CLOCK_PERIOD
    write_table(table, ideal_record, undefined_until=4 * period)
    values = mod_dc.figures(table, IDEAL_INPUT, VDD, VDDD, tmp_path)
    assert values["residual_pct"] < 0.005

    write_table(table, ideal_record, undefined_until=(mod_dc.TOTAL - 100) * period)
    with pytest.raises(measure.MeasureError, match="y2t4"):
        mod_dc.figures(table, IDEAL_INPUT, VDD, VDDD, tmp_path)


def test_runs_only_under_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(measure.MeasureError):
        mod_dc.main([])


# -----------------------------------------------------------------------------
# Overload run
# -----------------------------------------------------------------------------

def overload_excursion(recovery):
    """INT3's output: 0.5 V, 2.5 V while overloaded, back in range after recovery."""
    first = mod_dc.RESET_PERIODS + mod_dc.SETTLE
    back = first + mod_dc.OVERLOAD_BEFORE + mod_dc.OVERLOAD_PERIODS
    excursion = np.full(mod_dc.OVERLOAD_TOTAL, 0.5)
    excursion[back - mod_dc.OVERLOAD_PERIODS:back + recovery] = 2.5
    excursion[back + recovery - 3] = -2.7
    return excursion


@pytest.mark.parametrize("recovery", [5, 23])
def test_overload_recovery_counts_periods(tmp_path, recovery):
    bits = np.zeros((mod_dc.OVERLOAD_TOTAL, 8), dtype=np.uint8)
    table = tmp_path / "mod_dc.txt"
    write_table(table, bits, excursion=overload_excursion(recovery))
    values = mod_dc.overload_figures(table, VDDD)
    assert values["recovery_periods"] == recovery
    assert values["overload_peak_v"] == pytest.approx(2.7, abs=1e-6)
    assert values["after_peak_v"] == pytest.approx(0.5, abs=1e-6)


def test_overload_without_recovery_fails(tmp_path):
    bits = np.zeros((mod_dc.OVERLOAD_TOTAL, 8), dtype=np.uint8)
    table = tmp_path / "mod_dc.txt"
    write_table(table, bits, excursion=overload_excursion(mod_dc.OVERLOAD_AFTER - 10))
    with pytest.raises(measure.MeasureError, match="needed"):
        mod_dc.overload_figures(table, VDDD)
    short = tmp_path / "short.txt"
    write_table(short, bits[:100], excursion=overload_excursion(5))
    with pytest.raises(measure.MeasureError, match="rising"):
        mod_dc.overload_figures(short, VDDD)


def pwl_levels(text, times):
    """Evaluate a PWL written by mod_dc at the given times."""
    body = [word for word in text.split() if word != "+"]
    t = np.array([float(a) for a in body[0::2]])
    v = np.array([float(b) for b in body[1::2]])
    return np.interp(times, t, v)


def corners(points):
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


def test_clock_is_high_first_and_falls_at_half_period():
    period = mod_dc.CLOCK_PERIOD
    times = np.array([0.0, 0.5e-9, 1e-9, period / 4, period / 2 + 0.5e-9,
                      period / 2 + 1e-9, 0.75 * period, 2 * period - 1e-12, 2 * period,
                      2 * period + 1e-9, 3 * period])
    levels = pwl_levels(corners(mod_dc.clock_points(1.2, 3)), times)
    assert levels == pytest.approx([0.0, 0.6, 1.2, 1.2, 0.6, 0.0, 0.0, 0.0, 0.0, 1.2, 0.0],
                                   abs=1e-9)


def test_edges_come_in_pieces():
    assert len(mod_dc.clock_points(1.2, 5)) == 5 * 2 * (mod_dc.EDGE_PIECES + 1) + 1


def test_clock_is_written_out_and_filtered_at_the_pin(tmp_path):
    # a repeating PWL put single points at the high level on the period
    # boundaries, and a source node named clk is the pin CLK in ngspice
    period = mod_dc.CLOCK_PERIOD
    plan = mod_dc.Plan(0.3141, VDD, VDDD, 40)
    text = mod_dc.deck("h.spice", "n.spice", plan, mod_dc.Stretch(12 * period, 40 * period),
                       tmp_path / "t.txt")
    source = [line for line in text.splitlines() if line.startswith("vclk_src")]
    assert len(source) == 1 and "r=" not in text.lower()
    name, plus, minus = source[0].split()[:3]
    assert plus.lower() != "clk" and f"rclk      {plus}   CLK 50" in text
    body = text[text.index(source[0]) + len(f"{name}  {plus}   0 pwl("):]
    body = body[:body.index(")")]
    # the stretch keeps the absolute clock: high just after each period start
    local = np.array([0.0, 1e-9, period / 2 + 1e-9, period - 1e-12, period + 1e-9, 28 * period])
    levels = pwl_levels(body, local)
    assert levels == pytest.approx([0.0, VDDD, 0.0, 0.0, VDDD, 0.0], abs=1e-9)


def test_reset_released_once():
    release = mod_dc.RELEASE
    times = np.array([0.0, release - 1e-9, release + 0.5e-9, release + 1e-9, 2 * release])
    levels = pwl_levels(corners(mod_dc.reset_points(1.2)), times)
    assert levels == pytest.approx([0.0, 0.0, 0.6, 1.2, 1.2], abs=1e-9)


# -----------------------------------------------------------------------------
# Restarted stretches
# -----------------------------------------------------------------------------

def test_shifted_source_starts_where_the_stretch_starts():
    ramp = mod_dc.ramp_points(3.0)
    text = mod_dc.shifted(ramp, 0.25e-6, 2e-6)
    levels = pwl_levels(text, np.array([0.0, 0.25e-6, 0.75e-6, 1.5e-6]))
    assert levels == pytest.approx([0.75, 1.5, 3.0, 3.0], abs=1e-9)

    # the overload step keeps its absolute time
    points = mod_dc.input_points(0.5, True, 1)
    begin = (mod_dc.RESET_PERIODS + mod_dc.SETTLE + mod_dc.OVERLOAD_BEFORE) * mod_dc.CLOCK_PERIOD
    start = 10 * mod_dc.CLOCK_PERIOD
    text = mod_dc.shifted(points, start, 200 * mod_dc.CLOCK_PERIOD)
    before, during = pwl_levels(text, np.array([begin - start - 1e-9, begin - start + 10e-9]))
    assert before == pytest.approx(mod_dc.VCM_IN + 0.25, abs=1e-9)
    assert during == pytest.approx(mod_dc.VCM_IN + mod_dc.OVERLOAD_FS / 2, abs=1e-9)


def test_shifted_source_refuses_corners_out_of_order():
    with pytest.raises(measure.MeasureError):
        mod_dc.shifted([(0.0, 0.0), (2e-9, 1.0), (1e-9, 0.5)], 0.0, 5e-9)


def test_forced_points_cover_each_edge():
    period = mod_dc.CLOCK_PERIOD
    windows = mod_dc.edge_windows(period, 2 * period)
    assert (period, period + mod_dc.EDGE_WINDOW) in windows
    assert (1.5 * period, 1.5 * period + mod_dc.EDGE_WINDOW) in windows
    assert (2 * period - mod_dc.LEAD_WINDOW, 2 * period) in windows
    assert all(period <= a < b <= 2 * period for a, b in windows)
    points = mod_dc.forced_points([(0.0, 2e-9), (1e-9, 3e-9)], 0.5e-9)
    assert points == pytest.approx([k * 0.5e-9 for k in range(7)])


def raw_file(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}",
              "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode()
    path.write_bytes(blob + np.asarray(rows, dtype="<f8").tobytes())


def test_state_is_read_from_the_raw_file(tmp_path):
    names = ["time", "v(a)", "i(vdd)", "v(xdut.b)", "v(xdut.xm1.n1#dint)"]
    rows = [[0.0, 1.0, 5.0, 2.0, 9.0], [1e-9, 3.0, 5.0, 2.5, 9.0], [2e-9, 4.0, 5.0, 3.0, 9.0]]
    raw_file(tmp_path / "run.raw", names, rows)
    read, data = mod_dc.read_raw(tmp_path / "run.raw")
    assert read == names
    state = mod_dc.state_at(read, data, 0.5e-9)
    assert state == pytest.approx({"v(a)": 2.0, "v(xdut.b)": 2.25})
    with pytest.raises(measure.MeasureError):
        mod_dc.state_at(read, data, 3e-9)


def test_short_or_missing_raw_file_fails(tmp_path):
    raw_file(tmp_path / "short.raw", ["time", "v(a)"], [[0.0, 1.0]], points=2)
    with pytest.raises(measure.MeasureError, match="values"):
        mod_dc.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(measure.MeasureError, match="binary"):
        mod_dc.read_raw(tmp_path / "text.raw")
    with pytest.raises(measure.MeasureError):
        mod_dc.read_raw(tmp_path / "missing.raw")


def test_restart_writes_every_node_as_initial_condition(tmp_path):
    plan = mod_dc.Plan(0.3141, VDD, VDDD, 40)
    stretch = mod_dc.Stretch(12 * mod_dc.CLOCK_PERIOD, 40 * mod_dc.CLOCK_PERIOD,
                             {"v(xdut.b)": 1.25, "v(vcm)": 1.65}, (13 * mod_dc.CLOCK_PERIOD + 1e-9,))
    text = mod_dc.deck("h.spice", "n.spice", plan, stretch, tmp_path / "t.txt")
    assert ".ic v(xdut.b)=1.25" in text and ".ic v(vcm)=1.65" in text
    assert " uic" not in text and " klu" in text
    assert "vforce force 0 pwl(0 0 1.5725e-07 0)" in text
    first = mod_dc.deck("h.spice", "n.spice", plan, mod_dc.Stretch(0.0, 1e-6), tmp_path / "t.txt")
    assert " uic" in first and " klu" in first and ".ic" not in first


def test_restart_on_klu_leaves_the_bare_nodes_out():
    plan = mod_dc.Plan(0.3141, VDD, VDDD, 40)
    stretch = mod_dc.Stretch(12 * mod_dc.CLOCK_PERIOD, 40 * mod_dc.CLOCK_PERIOD,
                             {"v(xdut.b)": 1.25, "v(xdut.tap)": 1.5})
    bare = frozenset({"v(xdut.tap)"})
    text = mod_dc.deck("h.spice", "n.spice", plan, stretch, Path("t.txt"), bare=bare)
    assert ".ic v(xdut.b)=1.25" in text and "xdut.tap" not in text and " klu" in text
    sparse = mod_dc.deck("h.spice", "n.spice", plan, stretch, Path("t.txt"), bare=bare, klu=False)
    assert ".ic v(xdut.tap)=1.5" in sparse and " klu" not in sparse


def test_bare_nodes_are_those_only_rppd_pins_touch():
    # tests/cases/bare_nodes.spice: a ladder of rppd with one tap loaded by
    # a capacitor, a tap that a child passes to rppd alone, and a tap that a
    # child passes to a MOS gate
    cells = mod_dc.parse_cells([CASES / "bare_nodes.spice"])
    found = mod_dc.bare_nodes(cells, top="top", prefix="xdut")
    assert sorted(found) == ["v(xdut.a)", "v(xdut.d)", "v(xdut.xs1.m)"]
    assert "v(xdut.b)" not in found and "v(xdut.c)" not in found


def test_bare_nodes_fail_on_a_missing_top_or_an_unread_element(tmp_path):
    cells = mod_dc.parse_cells([CASES / "bare_nodes.spice"])
    with pytest.raises(measure.MeasureError):
        mod_dc.bare_nodes(cells, top="nothing")
    twice = tmp_path / "twice.spice"
    text = (CASES / "bare_nodes.spice").read_text()
    twice.write_text(text + text)
    assert mod_dc.parse_cells([twice]) == cells
    twice.write_text(text + text.replace("cb b 0 1f", "cb a 0 1f"))
    with pytest.raises(measure.MeasureError):
        mod_dc.parse_cells([twice])
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt top a b\nq1 a b 0 npn\n.ends\n")
    with pytest.raises(measure.MeasureError):
        mod_dc.parse_cells([garbled])


def test_stretches_join_where_the_next_one_starts():
    first = np.array([[0.0, 1.0], [1.0, 1.0], [2.0, 1.0], [3.0, 1.0]])
    second = np.array([[2.0, 2.0], [2.5, 2.0], [4.0, 2.0]])
    joined = mod_dc.join([first, second])
    assert joined[:, 0] == pytest.approx([0.0, 1.0, 2.0, 2.5, 4.0])
    assert joined[:, 1] == pytest.approx([1.0, 1.0, 2.0, 2.0, 2.0])
    with pytest.raises(measure.MeasureError):
        mod_dc.join([second, first])
    with pytest.raises(measure.MeasureError):
        mod_dc.join([first, first])


def test_a_point_just_before_the_next_stretch_is_dropped(tmp_path):
    # the CI runs of commit 44f09df: the stretch that stopped held a point
    # 2e-21 s before the start of the next, and the table written with 12
    # digits had two equal times
    start = 105 * mod_dc.CLOCK_PERIOD
    first = np.array([[start - 2e-9, 1.0], [start - 2e-21, 1.0]])
    second = np.array([[start, 2.0], [start + 1e-9, 2.0]])
    joined = mod_dc.join([first, second])
    assert len(joined) == 3 and joined[1, 1] == 2.0
    path = tmp_path / "table.txt"
    mod_dc.write_table(path, joined)
    assert np.all(np.diff(np.loadtxt(path)[:, 0]) > 0)


def restart_rows(bits, offset=0.0, flip_at=None):
    table = clock_table(bits, bits, samples_per_period=64)
    if flip_at is not None:
        late = table["time"] > flip_at
        table["y1"] = np.where(late, VDDD - table["y1"], table["y1"])
    levels = integrator_levels(table["time"])
    levels["x3p"] = levels["x3p"] + offset
    columns = [table["time"], table["clk"]] + [table[name] for name in measure.DECISIONS]
    columns += [np.zeros(len(table["time"]))] * 3 + list(levels.values())
    return np.column_stack(columns)


@pytest.mark.parametrize("offset", [0.05e-3, 0.2e-3])
def test_restart_comparison_reads_the_difference(ideal_record, offset):
    period = mod_dc.CLOCK_PERIOD
    begin, end = 16 * period, 24 * period
    reference = restart_rows(ideal_record[:30])
    values = mod_dc.compare_restart(reference, restart_rows(ideal_record[:30], offset),
                                    VDDD, begin, end)
    assert values["restart_error_mv"] == pytest.approx(offset * 1e3, rel=1e-6)
    assert values["restart_decision_errors"] == 0
    assert values["restart_periods"] == 8
    flipped = mod_dc.compare_restart(reference, restart_rows(ideal_record[:30], 0.0, 20 * period),
                                     VDDD, begin, end)
    assert flipped["restart_decision_errors"] == 4


def fake_ngspice(tmp_path, monkeypatch, log: str, code: int):
    """An ngspice on PATH that prints log and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "log.txt").write_text(log)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat {folder / 'log.txt'}\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_a_refused_ic_is_told_from_other_failures(tmp_path, monkeypatch):
    refused = ("Error: The needed element doesn't exist in the matrix, but KLU mode cannot "
               "create a new element.\nPlease specify an existing element for .ic\n")
    fake_ngspice(tmp_path, monkeypatch, refused, 1)
    with pytest.raises(mod_dc.KluRefused):
        mod_dc.run_ngspice("* deck\n", tmp_path / "a.sp", tmp_path / "a.txt", 1e-6)
    other = tmp_path / "other"
    other.mkdir()
    fake_ngspice(other, monkeypatch, "Error: unknown subckt\n", 1)
    with pytest.raises(measure.MeasureError) as caught:
        mod_dc.run_ngspice("* deck\n", tmp_path / "b.sp", tmp_path / "b.txt", 1e-6)
    assert not isinstance(caught.value, mod_dc.KluRefused)
