# =============================================================================
# test_ovld.py  Stage-2 overload detector in the ideal loop
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
sys.path.insert(0, str(REPO / "tests" / "cases"))

import measure  # noqa: E402
import ovld_tones  # noqa: E402

NORMAL_INPUT   = 0.5               # FS before and after the burst
BURST_INPUT    = 1.25
BURST_START    = 64
BURST_PERIODS  = 16
BURST_TOTAL    = 240
SWING_LIMIT    = 0.8               # V, stage 2 back in range
RECOVERY_MAX   = 40                # periods
SETTLED_TAIL   = 32


@pytest.fixture(scope="module")
def tone_runs():
    runs = []
    for row in ovld_tones.read_cases():
        u = ovld_tones.tone(row["frequency_khz"], row["level_dbfs"],
                            int(row["periods"]), row["phase_rad"])
        runs.append((row, ovld_tones.simulate(u)))
    return runs


def burst(sign):
    u = np.full(BURST_TOTAL, sign * NORMAL_INPUT)
    u[BURST_START:BURST_START + BURST_PERIODS] = sign * BURST_INPUT
    return u


def stage2_excursion(states):
    return np.max(np.abs(states[:, 2:]), axis=1)


# -----------------------------------------------------------------------------
# Normal operation
# -----------------------------------------------------------------------------

def test_no_reset_over_tones(tone_runs):
    assert len(tone_runs) == len(ovld_tones.TONES_KHZ) * len(ovld_tones.LEVELS_DBFS)
    resets = 0
    for row, (states, _, fired) in tone_runs:
        resets += int(fired.sum())
        assert row["resets"] == 0
        assert np.max(np.abs(states[:, 3])) == pytest.approx(row["largest_x4_v"], abs=1e-6)
    assert resets == 0


def test_x4_stays_below_the_quiet_level(tone_runs):
    largest = max(np.max(np.abs(states[:, 3])) for _, (states, _, _) in tone_runs)
    assert 0.3 < largest < SWING_LIMIT


def test_old_rule_fires_in_normal_operation(tone_runs):
    fires = [ovld_tones.old_rule_fires(codes) for _, (_, codes, _) in tone_runs]
    assert fires == [int(row["old_rule_fires"]) for row, _ in tone_runs]
    assert max(fires) > 0


# -----------------------------------------------------------------------------
# Overload
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_burst_fires_and_stage2_returns(sign):
    states, _, fired = ovld_tones.simulate(burst(sign))
    back = BURST_START + BURST_PERIODS
    assert not fired[:BURST_START].any()
    assert fired[BURST_START:].any()

    # every firing zeroes INT3 and INT4 at the next period end
    for period in np.nonzero(fired)[0]:
        assert np.all(states[period + 1, 2:] == 0.0)

    excursion = stage2_excursion(states)
    periods = measure.recovery_periods(excursion, SWING_LIMIT, back, SETTLED_TAIL)
    assert 0 < periods <= RECOVERY_MAX


def test_burst_without_detector_never_returns():
    states, _, _ = ovld_tones.simulate(burst(1), detector=False)
    back = BURST_START + BURST_PERIODS
    with pytest.raises(measure.MeasureError):
        measure.recovery_periods(stage2_excursion(states), SWING_LIMIT, back, SETTLED_TAIL)


@pytest.mark.parametrize("x4, fires", [
    (0.8, False), (-0.8, False), (0.99, False), (-0.99, False),
    (1.01, True), (-1.01, True), (1.2, True), (-1.2, True), (3.0, True), (-3.0, True),
])
def test_detector_level(x4, fires):
    assert ovld_tones.detects(x4) == fires


# -----------------------------------------------------------------------------
# Old rule on known codes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("codes, fires", [
    ([0, 7, 0, 7], 1),
    ([0, 7, 0], 0),
    ([7, 7, 7, 3, 0, 0, 0, 0], 1),
    ([7] * 8, 2),
    ([1, 6, 1, 6, 1, 6], 0),
])
def test_old_rule_counts(codes, fires):
    assert ovld_tones.old_rule_fires(codes) == fires


# -----------------------------------------------------------------------------
# Case file
# -----------------------------------------------------------------------------

def test_missing_case_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such case file"):
        ovld_tones.read_cases(tmp_path / "ovld_tones.txt")


@pytest.mark.parametrize("edit", ["number", "columns", "row", "nan"])
def test_garbled_case_file_fails(tmp_path, edit):
    lines = ovld_tones.CASES.read_text().splitlines()
    if edit == "number":
        lines[1] = lines[1].replace(" 0 ", " zero ", 1)
    elif edit == "columns":
        lines[2] = lines[2] + " 1"
    elif edit == "row":
        del lines[3]
    else:
        fields = lines[4].split()
        fields[5] = "nan"
        lines[4] = " ".join(fields)
    path = tmp_path / "ovld_tones.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        ovld_tones.read_cases(path)
