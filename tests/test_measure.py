# =============================================================================
# test_measure.py  Known-answer tests of the mod_dc measurements
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES       = REPO / "tests" / "cases"
IDEAL       = CASES / "ideal_dc_0p3141.txt"
IDEAL_INPUT = 0.3141
FS          = 6.4e6
T           = 1 / FS
VDDD        = 1.2
COLUMNS     = ("time", "clk") + measure.DECISIONS

# NCF coefficients from the drawn counts, (Cy1/Cx2) and (DAC3/Cx2) over a1 a2
C1          = (47 / 125) / (3 / 40)
K           = (56 / 125) / (3 / 40)


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def reference_dout(bits, code):
    """Exact DOUT in LSB from the H1 and H2 equations, zero history at reset."""
    bits = np.asarray(bits, dtype=int)
    y1 = np.concatenate((np.zeros(4), 2 * bits[:, 0] - 1))
    level = np.concatenate((np.zeros(4), 2 * bits[:, 1:].sum(axis=1) - 7))
    out = []
    for n in range(4, len(y1)):
        h1 = C1 * y1[n - 2] + (2.5 - 2 * C1) * y1[n - 3] + (C1 - 1.5) * y1[n - 4]
        w = level[n] - 2 * level[n - 1] + level[n - 2]
        w2 = level[n - 2] - 2 * level[n - 3] + level[n - 4]
        h2 = K * (1 + (code - 64) / 3200) * (w + 0.0275 * w2) / 7
        out.append((h1 + h2) * measure.FULL_SCALE)
    return np.array(out)


def sinc5_gain(frequency):
    x = math.pi * frequency / FS
    return abs(math.sin(16 * x) / (16 * math.sin(x))) ** 5


def clock_table(falling_bits, rising_bits, samples_per_period=200):
    """CLK at 6.4 MHz with 1 ns edges, falling at mid-period.

    Each decision holds falling_bits around the falling edge and rising_bits
    around the following rising edge, switching 1 ns edges at the quarter
    points, so the two edges see different bits.
    """
    periods = len(falling_bits)
    t = np.arange(periods * samples_per_period + 1) * (T / samples_per_period)
    phase = (t % T) / T
    edge = 1e-9 / T
    clk = VDDD * np.clip(np.minimum(phase / edge, (0.5 - phase) / edge), 0, 1)

    table = {"time": t, "clk": clk}
    for j, name in enumerate(measure.DECISIONS):
        waypoints_t = []
        waypoints_v = []
        for k in range(periods):
            start = k * T
            for level, at in ((falling_bits[k][j], 0.25), (rising_bits[k][j], 0.75)):
                waypoints_t += [start + at * T, start + at * T + 1e-9]
                waypoints_v += [waypoints_v[-1] if waypoints_v else level * VDDD, level * VDDD]
        table[name] = np.interp(t, waypoints_t, waypoints_v)
    return table


def patched_sources(tmp_path, old, new):
    text = (REPO / "rtl" / "ilosa_ncf.sv").read_text()
    assert text.count(old) == 1
    copy = tmp_path / "ilosa_ncf.sv"
    copy.write_text(text.replace(old, new))
    return (REPO / "tests" / "ncf_tb.sv", copy)


@pytest.fixture(scope="module")
def ideal_bits():
    return measure.read_bits(IDEAL)


@pytest.fixture(scope="module")
def ideal_dout(ideal_bits):
    return measure.run_ncf(ideal_bits, 64)


# -----------------------------------------------------------------------------
# Hann mean
# -----------------------------------------------------------------------------

def test_hann_mean_of_constant_is_exact():
    for value in (12345, -98765, 0):
        assert measure.hann_mean(np.full(256, value)) == value / 2 ** 17


def test_hann_weights_sum_to_one_and_peak_at_centre():
    weights = measure.hann_weights()
    assert math.isclose(weights.sum(), 1.0, rel_tol=1e-12)
    impulse = np.zeros(256)
    impulse[128] = 2 ** 17
    # centre weight is twice the plain mean's 1/256
    assert math.isclose(measure.hann_mean(impulse), 2 / 256 * math.sin(math.pi * 128.5 / 256) ** 2)


def test_hann_mean_rejects_short_or_broken_record():
    with pytest.raises(MeasureError):
        measure.hann_mean(np.zeros(255))
    broken = np.zeros(256)
    broken[7] = np.nan
    with pytest.raises(MeasureError):
        measure.hann_mean(broken)


# -----------------------------------------------------------------------------
# In-band residual
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cycles", [1, 2])
def test_residual_of_in_band_tone(cycles):
    # whole cycles over the 12 decimated outputs, so their rms is exactly A|H|/sqrt(2)
    frequency = cycles * FS / 192
    amplitude = 0.01
    n = np.arange(256)
    dout = (0.3 + amplitude * np.sin(2 * math.pi * frequency * n / FS + 0.7)) * 2 ** 17
    expected = 100 * amplitude * sinc5_gain(frequency) / math.sqrt(2)
    assert math.isclose(measure.residual(dout), expected, rel_tol=1e-9)


def test_residual_window_and_out_of_band_null():
    assert len(measure.decimate(np.zeros(256))) == 12
    assert measure.residual(np.full(256, 40000)) == 0
    n = np.arange(256)
    quarter_rate = 2 ** 16 * np.cos(math.pi * n / 2)
    assert measure.residual(quarter_rate) < 1e-12


def test_residual_rejects_wrong_length():
    with pytest.raises(MeasureError):
        measure.residual(np.zeros(300))


# -----------------------------------------------------------------------------
# Capture
# -----------------------------------------------------------------------------

def random_bits(periods, seed):
    return np.random.default_rng(seed).integers(0, 2, size=(periods, 8))


def test_capture_samples_falling_edge():
    falling = random_bits(20, 1)
    rising = 1 - falling
    table = clock_table(falling, rising)
    result = measure.capture(table, VDDD, min_edges=20)
    assert np.array_equal(result.bits, falling)
    assert np.allclose(result.times, (np.arange(20) + 0.5) * T - 0.5e-9, atol=1e-13)

    # The inverted clock falls at the starts of periods, where edge k samples rising bits k - 1
    swapped = dict(table, clk=VDDD - table["clk"])
    result = measure.capture(swapped, VDDD, min_edges=20)
    assert np.array_equal(result.bits[1:], rising[:-1])
    assert not np.array_equal(result.bits[1:], falling[1:])


def test_capture_rejects_undefined_level():
    table = clock_table(random_bits(10, 2), random_bits(10, 3))
    table["y2t3"] = np.full(len(table["time"]), 0.5 * VDDD)
    with pytest.raises(MeasureError, match="y2t3"):
        measure.capture(table, VDDD, min_edges=10)
    table["y2t3"] = np.full(len(table["time"]), 0.85 * VDDD)
    assert measure.capture(table, VDDD, min_edges=10).bits[:, 4].all()


def test_capture_checks_only_edges_after_start():
    falling = random_bits(10, 6)
    table = clock_table(falling, 1 - falling)
    undefined = table["time"] < 2 * T
    table["y1"] = np.where(undefined, 0.5 * VDDD, table["y1"])
    with pytest.raises(MeasureError, match="y1"):
        measure.capture(table, VDDD, min_edges=10)

    result = measure.capture(table, VDDD, min_edges=8, start=2 * T)
    assert np.array_equal(result.bits, falling[2:])
    with pytest.raises(MeasureError, match="falling CLK edges"):
        measure.capture(table, VDDD, min_edges=9, start=2 * T)


def test_capture_rejects_broken_table():
    good = clock_table(random_bits(10, 4), random_bits(10, 5))

    missing = dict(good)
    del missing["y1"]
    with pytest.raises(MeasureError, match="y1"):
        measure.capture(missing, VDDD, min_edges=10)

    nan = dict(good, y2t0=good["y2t0"].copy())
    nan["y2t0"][333] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.capture(nan, VDDD, min_edges=10)

    backwards = dict(good, time=good["time"].copy())
    backwards["time"][50], backwards["time"][51] = backwards["time"][51], backwards["time"][50]
    with pytest.raises(MeasureError, match="increasing"):
        measure.capture(backwards, VDDD, min_edges=10)

    with pytest.raises(MeasureError, match="edges"):
        measure.capture(good, VDDD, min_edges=11)


def test_load_table_reads_wrdata_layout(tmp_path):
    table = clock_table(random_bits(4, 6), random_bits(4, 7), samples_per_period=20)
    names = []
    columns = []
    for name in COLUMNS[1:]:
        names += ["time", name]
        columns += [table["time"], table[name]]
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    loaded = measure.load_table(path, names)
    assert np.allclose(loaded["time"], table["time"], rtol=1e-11)
    assert np.allclose(loaded["y2t6"], table["y2t6"], rtol=1e-11)
    assert np.array_equal(measure.capture(loaded, VDDD, min_edges=4).bits,
                          measure.capture(table, VDDD, min_edges=4).bits)


def test_load_table_rejects_garbled_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0\n1e-9 1.2 0\n2e-9 1.2\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.load_table(path, ("time", "clk", "y1"))
    path.write_text("0 0 0\n1e-9 1.2 nonsense\n")
    with pytest.raises(MeasureError, match="numeric"):
        measure.load_table(path, ("time", "clk", "y1"))
    path.write_text("0 0 0 0\n1e-9 1.2 2e-9 0\n")
    with pytest.raises(MeasureError, match="disagree"):
        measure.load_table(path, ("time", "clk", "time", "y1"))
    with pytest.raises(MeasureError):
        measure.load_table(tmp_path / "absent.txt", ("time", "clk"))


# -----------------------------------------------------------------------------
# Bit files
# -----------------------------------------------------------------------------

def test_bits_round_trip_and_garbled_line(tmp_path):
    bits = random_bits(30, 8)
    path = tmp_path / "bits.txt"
    measure.write_bits(path, bits)
    assert path.read_text().splitlines()[0] == (
        f"{bits[0, 0]} " + "".join(str(b) for b in bits[0, 7:0:-1]))
    assert np.array_equal(measure.read_bits(path), bits)
    path.write_text("1 0011111\n0 001111\n")
    with pytest.raises(MeasureError, match="line 2"):
        measure.read_bits(path)
    with pytest.raises(MeasureError):
        measure.write_bits(path, np.full((3, 8), 2))


# -----------------------------------------------------------------------------
# NCF in Icarus
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 127])
def test_ncf_matches_exact_filter(code):
    bits = random_bits(400, 9)
    dout = measure.run_ncf(bits, code)
    assert np.max(np.abs(dout - reference_dout(bits, code))) <= 1.0


def test_ncf_cancels_stage1_error(ideal_bits, ideal_dout):
    assert np.max(np.abs(ideal_dout - reference_dout(ideal_bits, 64))) <= 1.0
    record = ideal_dout[-256:]
    assert abs(measure.hann_mean(record) - IDEAL_INPUT) < 1e-5
    assert measure.residual(record) < 0.003


def test_ncf_with_h2_sign_flipped_leaks(tmp_path, ideal_bits, ideal_dout):
    sources = patched_sources(tmp_path, "10000 * h1_sum + h2_sum;", "10000 * h1_sum - h2_sum;")
    flipped = measure.run_ncf(ideal_bits, 64, sources=sources)
    assert measure.residual(flipped[-256:]) > 0.05
    assert measure.residual(flipped[-256:]) > 30 * measure.residual(ideal_dout[-256:])


def test_ncf_with_stage2_stuck_leaks(ideal_bits):
    stuck = ideal_bits.copy()
    stuck[:, 1:] = [1, 1, 1, 1, 0, 0, 0]
    assert measure.residual(measure.run_ncf(stuck, 64)[-256:]) > 0.05


def test_ncf_rejects_bad_input(tmp_path):
    with pytest.raises(MeasureError):
        measure.run_ncf(random_bits(10, 10), 128)
    with pytest.raises(MeasureError):
        measure.run_ncf(np.full((10, 8), 3), 64)
    sources = (REPO / "tests" / "ncf_tb.sv", tmp_path / "absent.sv")
    with pytest.raises(MeasureError, match="iverilog"):
        measure.run_ncf(random_bits(10, 11), 64, sources=sources)


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def test_power_of_known_currents():
    t = np.linspace(0, 10 * T, 2001)
    table = {
        "time":    t,
        "i(vdda)": -1.5e-3 + 0.5e-3 * np.sin(2 * math.pi * t / T),
        "i(vrefn)": np.full(len(t), 50e-6),
    }
    result = measure.power(table, {"i(vdda)": 3.3, "i(vrefn)": 1.15}, 2 * T, 8 * T)
    assert math.isclose(result["i(vdda)"], 3.3 * 1.5e-3, rel_tol=1e-6)
    assert math.isclose(result["i(vrefn)"], -1.15 * 50e-6, rel_tol=1e-9)


def test_power_rejects_bad_window_or_column():
    t = np.linspace(0, 1e-6, 101)
    table = {"time": t, "i(vdda)": np.full(101, -1e-3)}
    with pytest.raises(MeasureError, match="window"):
        measure.power(table, {"i(vdda)": 3.3}, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError, match="i\\(vrefp\\)"):
        measure.power(table, {"i(vrefp)": 2.15}, 0, 1e-6)


def spiked_clock(spike: bool):
    """Two periods of a 1.2 V clock in 1 ns ramps, with or without a single
    point at the high level exactly at the second period's start, as
    ngspice's repeating PWL source wrote it in the CI runs of commit 44f09df."""
    t = [0.0, 1e-9, 78.125e-9, 79.125e-9, 156.25e-9 - 0.1e-12]
    v = [0.0, 1.2, 1.2, 0.0, 0.0]
    if spike:
        t += [156.25e-9]
        v += [1.2]
    t += [156.25e-9 + 3e-12, 157.25e-9, 234.375e-9, 235.375e-9, 312.5e-9]
    v += [0.004, 1.2, 1.2, 0.0, 0.0]
    return {"time": np.array(t), "clk": np.array(v)}


def test_a_one_point_clock_spike_is_no_edge():
    clean, spiked = spiked_clock(False), spiked_clock(True)
    for find in (measure.rising_edges, measure.falling_edges):
        assert find(spiked, 1.2) == pytest.approx(find(clean, 1.2), abs=1e-12)
    rises = measure.rising_edges(spiked, 1.2)
    falls = measure.falling_edges(spiked, 1.2)
    assert rises == pytest.approx([0.5e-9, 156.75e-9], abs=10e-12)
    assert falls == pytest.approx([78.625e-9, 234.875e-9], abs=10e-12)


def test_a_clock_high_for_three_nanoseconds_still_counts():
    t = np.array([0.0, 1e-9, 4e-9, 5e-9, 10e-9])
    v = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    table = {"time": t, "clk": v}
    assert measure.rising_edges(table, 1.2) == pytest.approx([0.5e-9])
    assert measure.falling_edges(table, 1.2) == pytest.approx([4.5e-9])


def strobed_table(stray_at=None):
    """Decisions that change 6 ns after the rising edges of periods 2, 4 and 6.

    stray_at, a time, adds one more change of y1 there and back 2 ns later.
    """
    bits = np.zeros((8, 8), dtype=np.uint8)
    table = clock_table(bits, bits, samples_per_period=400)
    t = table["time"]
    period = np.floor((t - 6e-9) / T).astype(int)
    for j, name in enumerate(measure.DECISIONS):
        level = ((period >= 2) & (period < 4)) | (period >= 6)
        if j % 2:
            level = ~level
        table[name] = np.where(level, VDDD, 0.0)
    if stray_at is not None:
        inside = (t >= stray_at) & (t < stray_at + 2e-9)
        table["y1"] = np.where(inside, VDDD - table["y1"], table["y1"])
    return table


def test_decisions_after_their_strobe_are_not_stray():
    table = strobed_table()
    assert measure.stray_decisions(table, VDDD, 0.0, 8 * T) == 0


@pytest.mark.parametrize("before_edge, strays", [(1e-9, 1), (30e-9, 2)])
def test_a_decision_ahead_of_its_strobe_is_stray(before_edge, strays):
    # y1 flips before the rising edge of period 5 and back 2 ns later, which
    # is after that edge (and so explained by it) only when the flip came 1 ns before
    table = strobed_table(stray_at=5 * T - before_edge)
    assert measure.stray_decisions(table, VDDD, 0.0, 8 * T) == strays
    # outside the window asked for it does not count
    assert measure.stray_decisions(table, VDDD, 6 * T, 8 * T) == 0


def test_stray_decisions_reject_broken_input():
    table = strobed_table()
    with pytest.raises(measure.MeasureError):
        measure.stray_decisions(table, VDDD, 2 * T, T)
    broken = dict(table)
    del broken["y2t3"]
    with pytest.raises(measure.MeasureError, match="y2t3"):
        measure.stray_decisions(broken, VDDD, 0.0, 8 * T)
    flat = dict(table, clk=np.zeros(len(table["time"])))
    with pytest.raises(measure.MeasureError, match="rising"):
        measure.stray_decisions(flat, VDDD, 0.0, 8 * T)
