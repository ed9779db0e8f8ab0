#!/usr/bin/env python3
# =============================================================================
# ideal_stream.py  Ideal-loop decisions for the NCF tests
# =============================================================================
# This script generated ideal_dc_0p3141.txt beside it. Rerun it after a
# change of the loop coefficients: python3 tests/cases/ideal_stream.py

from pathlib import Path

import numpy as np

# -----------------------------------------------------------------------------
# Loop coefficients
# -----------------------------------------------------------------------------

INPUT           = 0.3141
PERIODS         = 288

# drawn unit counts: Cs1/Ci1, Cs2/Ci2 and Cb2/Ci2, INT3 on 32 fF units
# against Ci3 = 150 units, Cg 113 fF on 4.8 pF, and INT4
A1              = 1 / 5
A2_X1, A2_Y1    = 3 / 8, 3 / 16
A3_X2, A3_Y1    = 125 / 150, 47 / 150
A3_Y2, A3_X4    = 56 / 150, 113 / 4800
A4_X3, A4_Y2    = 7 / 6, 7 / 8
FLASH_STEP      = 0.125


def simulate(u):
    """Delaying integrators, both quantizers strobed at the end of phi2."""
    x1 = x2 = x3 = x4 = 0.0
    y1, y2 = -1.0, -1.0 / 7
    decisions = []
    for sample in u:
        x1, x2, x3, x4 = (
            x1 + A1 * (sample - y1),
            x2 + A2_X1 * x1 - A2_Y1 * y1,
            x3 + A3_X2 * x2 - A3_Y1 * y1 - A3_Y2 * y2 - A3_X4 * x4,
            x4 + A4_X3 * x3 - A4_Y2 * y2,
        )

        y1 = 1.0 if x2 > 0 else -1.0
        thermometer = [int(x4 > (k - 3) * FLASH_STEP) for k in range(7)]
        y2 = (2 * sum(thermometer) - 7) / 7
        decisions.append((int(y1 > 0), thermometer))
    return decisions


def main():
    path = Path(__file__).with_name("ideal_dc_0p3141.txt")
    lines = []
    for y1, thermometer in simulate(np.full(PERIODS, INPUT)):
        lines.append(f"{y1} " + "".join(str(bit) for bit in reversed(thermometer)))
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
