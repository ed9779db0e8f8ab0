#!/usr/bin/env python3
# =============================================================================
# ovld_tones.py  Ideal loop with the stage-2 overload detector
# =============================================================================
# This script generated ovld_tones.txt beside it. Rerun it after a change of
# the loop coefficients or of the detector: python3 tests/cases/ovld_tones.py

import math
from pathlib import Path

import numpy as np

from ideal_stream import A1, A2_X1, A2_Y1, A3_X2, A3_Y1, A3_Y2, A3_X4, A4_X3, A4_Y2, FLASH_STEP

# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------

DETECT_LEVEL    = 1.0              # V differential on x4, VREFP against VCM


def detects(x4):
    """Either comparator past its threshold at the strobe."""
    return abs(x4) > DETECT_LEVEL


def simulate(u, detector=True):
    """Ideal loop of the drawn counts, one row a period.

    Returns x1 to x4 at each period end, the flash code (0 to 7) and whether
    the detector fired at that strobe. A firing holds INT3 and INT4 at zero
    through the next period, and the flash then decides on that zero.
    """
    x1 = x2 = x3 = x4 = 0.0
    y1, y2 = -1.0, -1.0 / 7
    held = False
    states, codes, fired = [], [], []
    for sample in u:
        x1, x2, x3, x4 = (
            x1 + A1 * (sample - y1),
            x2 + A2_X1 * x1 - A2_Y1 * y1,
            x3 + A3_X2 * x2 - A3_Y1 * y1 - A3_Y2 * y2 - A3_X4 * x4,
            x4 + A4_X3 * x3 - A4_Y2 * y2,
        )
        if held:
            x3 = x4 = 0.0

        y1 = 1.0 if x2 > 0 else -1.0
        code = sum(x4 > (k - 3) * FLASH_STEP for k in range(7))
        y2 = (2 * code - 7) / 7
        held = detector and detects(x4)

        states.append((x1, x2, x3, x4))
        codes.append(code)
        fired.append(held)
    return np.array(states), np.array(codes), np.array(fired)


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------

SAMPLE_RATE     = 6.4e6
PERIODS         = 4096
PHASE           = 0.5              # rad, every tone
TONES_KHZ       = (1, 10, 50, 100, 190)
LEVELS_DBFS     = (-6, -1)
OLD_RUN         = 4                # full-scale codes in a row that tripped the counter
CASES           = Path(__file__).with_name("ovld_tones.txt")
COLUMNS         = ("frequency_khz", "level_dbfs", "periods", "phase_rad",
                   "resets", "largest_x4_v", "old_rule_fires")


def tone(frequency_khz, level_dbfs, periods=PERIODS, phase=PHASE):
    n = np.arange(periods)
    amplitude = 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * math.pi * frequency_khz * 1e3 * n / SAMPLE_RATE + phase)


def old_rule_fires(codes):
    """Firings of the counter that took codes 0 and 7 together."""
    fires = run = 0
    for code in codes:
        run = run + 1 if code in (0, 7) else 0
        if run == OLD_RUN:
            fires += 1
            run = 0
    return fires


def tone_row(frequency_khz, level_dbfs):
    states, codes, fired = simulate(tone(frequency_khz, level_dbfs))
    return (frequency_khz, level_dbfs, PERIODS, PHASE, int(fired.sum()),
            float(np.max(np.abs(states[:, 3]))), old_rule_fires(codes))


# -----------------------------------------------------------------------------
# Case file
# -----------------------------------------------------------------------------

def read_cases(path=CASES):
    """Rows of the case file as dicts, every tone and level exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such case file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not finite")
        rows.append(dict(zip(COLUMNS, values)))

    found = sorted((row["frequency_khz"], row["level_dbfs"]) for row in rows)
    wanted = sorted((float(f), float(level)) for f in TONES_KHZ for level in LEVELS_DBFS)
    if found != wanted:
        raise ValueError(f"{path}: tones {found}, {wanted} expected")
    return rows


def main():
    lines = ["# " + " ".join(COLUMNS)]
    for frequency_khz in TONES_KHZ:
        for level_dbfs in LEVELS_DBFS:
            f, level, periods, phase, resets, largest, fires = tone_row(frequency_khz, level_dbfs)
            lines.append(f"{f:<4} {level:>3} {periods} {phase} {resets} {largest:.6f} {fires}")
    CASES.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
