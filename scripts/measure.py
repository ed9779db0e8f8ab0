# =============================================================================
# measure.py  Whole-modulator capture, NCF replay and DC figures
# =============================================================================

import math
import subprocess
import tempfile
from pathlib import Path
from typing import Mapping, NamedTuple, Sequence

import numpy as np

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

FULL_SCALE      = 2 ** 17          # DOUT LSB per full scale
PERIODS         = 256              # measured record
DECIMATION      = 16
SINC_ORDER      = 5
LOGIC_LOW       = 0.2              # fractions of VDDD
LOGIC_HIGH      = 0.8
EDGE_HOLD       = 2e-9             # s a clock level must last after its edge
DECISION_WINDOW = 20e-9            # s after a rising CLK edge in which decisions change
DECISIONS       = ("y1",) + tuple(f"y2t{k}" for k in range(7))
REPO            = Path(__file__).resolve().parent.parent
NCF_SOURCES     = (REPO / "tests" / "ncf_tb.sv", REPO / "rtl" / "ilosa_ncf.sv")


class MeasureError(RuntimeError):
    pass


class Capture(NamedTuple):
    bits:  np.ndarray              # periods x 8: y1, y2t0 .. y2t6
    times: np.ndarray              # falling CLK edges, s


# -----------------------------------------------------------------------------
# Simulator table
# -----------------------------------------------------------------------------

def load_table(path, columns: Sequence[str]) -> dict:
    """Read an ngspice wrdata file into {column name: values}.

    columns names every column of the file in order. Several columns may be
    named "time" (wrdata writes the scale before every vector unless
    wr_singlescale is set), and they must agree. A header line from
    wr_vecnames is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1 and not rows:
                    continue
                raise MeasureError(f"{path} line {number}: not numeric") from None
            if len(values) != len(columns):
                raise MeasureError(f"{path} line {number}: {len(values)} columns, "
                                   f"expected {len(columns)}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")

    data = np.array(rows)
    table = {}
    for index, name in enumerate(columns):
        if name in table:
            if name != "time":
                raise MeasureError(f"{path}: column {name} named twice")
            if not np.array_equal(table[name], data[:, index]):
                raise MeasureError(f"{path}: time columns disagree")
            continue
        table[name] = data[:, index]
    return table


def _column(table: Mapping, name: str) -> np.ndarray:
    if name not in table:
        raise MeasureError(f"column {name} missing from the table")
    values = np.asarray(table[name], dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"column {name} is not a waveform")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"column {name} holds NaN or infinity")
    return values


def _time(table: Mapping, time: str) -> np.ndarray:
    values = _column(table, time)
    if not np.all(np.diff(values) > 0):
        raise MeasureError("time axis is not strictly increasing")
    return values


# -----------------------------------------------------------------------------
# Decision capture
# -----------------------------------------------------------------------------

def falling_edges(table: Mapping, vddd: float, clock: str = "clk",
                  time: str = "time") -> np.ndarray:
    """Times at which CLK falls through VDDD/2 after a clean high level.

    A crossing counts only if CLK then stays below VDDD/2 for EDGE_HOLD.
    ngspice's repeating PWL source can put CLK at its high level for a
    single time point exactly at a period boundary, which would otherwise
    count as a rising and a falling edge there.
    """
    if not vddd > 0:
        raise MeasureError(f"VDDD {vddd} is not positive")
    t = _time(table, time)
    v = _column(table, clock)
    if len(v) != len(t):
        raise MeasureError(f"column {clock} and {time} differ in length")

    threshold = vddd / 2
    high = LOGIC_HIGH * vddd
    edges = []
    armed = False
    for i in range(1, len(v)):
        if v[i - 1] >= high:
            armed = True
        if armed and v[i - 1] >= threshold > v[i]:
            fraction = (v[i - 1] - threshold) / (v[i - 1] - v[i])
            edge = t[i - 1] + fraction * (t[i] - t[i - 1])
            j = i
            while j < len(v) and t[j] < edge + EDGE_HOLD and v[j] < threshold:
                j += 1
            if j < len(v) and t[j] < edge + EDGE_HOLD:
                continue          # back above the threshold at once: a glitch
            edges.append(edge)
            armed = False
    return np.array(edges)


def rising_edges(table: Mapping, vddd: float, clock: str = "clk",
                 time: str = "time") -> np.ndarray:
    """Times at which CLK rises through VDDD/2 after a clean low level."""
    if clock not in table:
        raise MeasureError(f"column {clock} missing from the table")
    inverted = dict(table)
    inverted[clock] = vddd - np.asarray(table[clock], dtype=float)
    return falling_edges(inverted, vddd, clock, time)


def sample(table: Mapping, name: str, times, time: str = "time") -> np.ndarray:
    """Column name at the given times, linearly interpolated."""
    t = _time(table, time)
    values = _column(table, name)
    if len(values) != len(t):
        raise MeasureError(f"column {name} and {time} differ in length")
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"sample times outside the table {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(times, t, values)


def capture(table: Mapping, vddd: float, min_edges: int,
            clock: str = "clk", time: str = "time",
            decisions: Sequence[str] = DECISIONS, start: float = 0.0) -> Capture:
    """Decision bits at every falling CLK edge after start.

    decisions names the columns of y1 and y2t0 to y2t6, in that order. A
    decision between 20% and 80% of VDDD at an edge raises, since the NCF
    register would then see an undefined level. Edges before start (power-up
    and reset) are neither kept nor checked.
    """
    if len(decisions) != len(DECISIONS):
        raise MeasureError(f"{len(DECISIONS)} decision columns needed, got {len(decisions)}")
    edges = falling_edges(table, vddd, clock, time)
    edges = edges[edges >= start]
    if len(edges) < min_edges:
        raise MeasureError(f"{len(edges)} falling CLK edges, at least {min_edges} needed")

    t = _time(table, time)
    bits = np.zeros((len(edges), len(decisions)), dtype=np.uint8)
    for j, name in enumerate(decisions):
        waveform = _column(table, name)
        if len(waveform) != len(t):
            raise MeasureError(f"column {name} and {time} differ in length")
        level = np.interp(edges, t, waveform)
        undefined = (level > LOGIC_LOW * vddd) & (level < LOGIC_HIGH * vddd)
        if np.any(undefined):
            first = int(np.argmax(undefined))
            raise MeasureError(f"{name} at {level[first]:.3f} V at the CLK edge "
                               f"{edges[first] * 1e9:.2f} ns")
        bits[:, j] = level > vddd / 2
    return Capture(bits, edges)


def stray_decisions(table: Mapping, vddd: float, start: float, stop: float,
                    clock: str = "clk", time: str = "time",
                    decisions: Sequence[str] = DECISIONS) -> int:
    """Decision changes between start and stop that no rising CLK edge explains.

    The comparators strobe at the rising CLK edge and their outputs settle
    within DECISION_WINDOW; a change anywhere else means a latch flipped on
    its own, which a false time point of the simulator can cause.
    """
    if not stop > start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty")
    edges = rising_edges(table, vddd, clock, time)
    if len(edges) == 0:
        raise MeasureError("no rising CLK edge in the table")
    t = _time(table, time)
    count = 0
    for name in decisions:
        level = _column(table, name)
        if len(level) != len(t):
            raise MeasureError(f"column {name} and {time} differ in length")
        high = level > vddd / 2
        changes = t[1:][high[1:] != high[:-1]]
        changes = changes[(changes >= start) & (changes <= stop)]
        index = np.searchsorted(edges, changes, side="right") - 1
        after = np.where(index >= 0, changes - edges[np.maximum(index, 0)], np.inf)
        count += int(np.sum((index < 0) | (after > DECISION_WINDOW)))
    return count


# -----------------------------------------------------------------------------
# Bit and DOUT files
# -----------------------------------------------------------------------------

def write_bits(path, bits: np.ndarray) -> None:
    """One line a period: y1, a space, then y2t6 down to y2t0."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != len(DECISIONS) or len(bits) == 0:
        raise MeasureError(f"bits of shape {bits.shape}, expected periods x {len(DECISIONS)}")
    if not np.isin(bits, (0, 1)).all():
        raise MeasureError("bits hold values other than 0 and 1")
    lines = [f"{row[0]} " + "".join(str(b) for b in row[:0:-1]) for row in bits.astype(int)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_bits(path) -> np.ndarray:
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if (len(fields) != 2 or fields[0] not in ("0", "1") or len(fields[1]) != 7
                or set(fields[1]) - {"0", "1"}):
            raise MeasureError(f"{path} line {number}: not '<y1> <y2t6..y2t0>'")
        rows.append([int(fields[0])] + [int(c) for c in reversed(fields[1])])
    if not rows:
        raise MeasureError(f"{path}: no decisions")
    return np.array(rows, dtype=np.uint8)


def read_dout(path, periods: int) -> np.ndarray:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no DOUT written")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            values.append(int(line))
        except ValueError:
            raise MeasureError(f"{path} line {number}: '{line}' is not an integer") from None
    if len(values) != periods:
        raise MeasureError(f"{path}: {len(values)} DOUT values for {periods} periods")
    return np.array(values, dtype=np.int64)


# -----------------------------------------------------------------------------
# NCF replay in Icarus
# -----------------------------------------------------------------------------

def run_ncf(bits: np.ndarray, trim_code: int, workdir=None,
            sources: Sequence = NCF_SOURCES) -> np.ndarray:
    """DOUT, one value a period, from the NCF RTL clocked on the given bits."""
    if not (isinstance(trim_code, (int, np.integer)) and 0 <= trim_code <= 127):
        raise MeasureError(f"trim code {trim_code!r} outside 0 to 127")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(workdir) if workdir is not None else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        bits_path = folder / "ncf_bits.txt"
        dout_path = folder / "ncf_dout.txt"
        image = folder / "ncf_tb.vvp"
        for stale in (dout_path, image):
            stale.unlink(missing_ok=True)
        write_bits(bits_path, bits)

        _run(["iverilog", "-g2012", "-Wall", "-s", "ncf_tb", "-o", str(image)]
             + [str(s) for s in sources], "iverilog")
        _run(["vvp", "-n", str(image), f"+bits={bits_path}", f"+dout={dout_path}",
              f"+trim={int(trim_code)}"], "vvp")
        return read_dout(dout_path, len(bits))


def _run(command, label):
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    # vvp exits 0 after some runtime errors, so the log is searched as well
    failed = any(line.startswith(("ERROR", "FATAL", "VVP error")) for line in output.splitlines())
    if result.returncode != 0 or failed:
        raise MeasureError(f"{label} failed ({result.returncode}):\n{output}")


# -----------------------------------------------------------------------------
# DC figures
# -----------------------------------------------------------------------------

def _record(dout, periods: int) -> np.ndarray:
    values = np.asarray(dout, dtype=float)
    if values.ndim != 1:
        raise MeasureError("DOUT is not one-dimensional")
    if len(values) != periods:
        raise MeasureError(f"{len(values)} DOUT values, exactly {periods} expected")
    if not np.all(np.isfinite(values)):
        raise MeasureError("DOUT holds NaN or infinity")
    return values


def hann_weights(periods: int = PERIODS) -> np.ndarray:
    """sin^2 window sampled at period centres, so no weight is zero; sums to one."""
    n = np.arange(periods)
    return 2.0 / periods * np.sin(math.pi * (n + 0.5) / periods) ** 2


def hann_mean(dout, periods: int = PERIODS, full_scale: float = FULL_SCALE) -> float:
    """Hann-weighted mean of the record, in full scale."""
    values = _record(dout, periods)
    # Weighting the deviation from the first sample keeps a constant exact
    reference = values[0]
    return (reference + float(np.dot(hann_weights(periods), values - reference))) / full_scale


def sinc_kernel(decimation: int = DECIMATION, order: int = SINC_ORDER) -> np.ndarray:
    boxcar = np.ones(decimation) / decimation
    kernel = np.ones(1)
    for _ in range(order):
        kernel = np.convolve(kernel, boxcar)
    return kernel


def decimate(dout, periods: int = PERIODS, full_scale: float = FULL_SCALE) -> np.ndarray:
    """sinc^5 by 16; output j spans periods 16 j to 16 j + 75 of the record.

    Only outputs whose 76 taps all lie inside the record are kept, which
    gives 12 outputs from 256 periods (the last four periods are unused).
    """
    values = _record(dout, periods) / full_scale
    kernel = sinc_kernel()
    filtered = np.convolve(values, kernel, mode="valid")
    outputs = filtered[::DECIMATION]
    if len(outputs) < 2:
        raise MeasureError(f"{periods} periods give fewer than two decimated outputs")
    return outputs


def residual(dout, periods: int = PERIODS, full_scale: float = FULL_SCALE) -> float:
    """rms of the decimated record about its mean, in % of full scale."""
    outputs = decimate(dout, periods, full_scale)
    return 100.0 * float(np.sqrt(np.mean((outputs - outputs.mean()) ** 2)))


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def power(table: Mapping, sources: Mapping[str, float], start: float, stop: float,
          time: str = "time") -> dict:
    """Average power each source delivers between start and stop, W.

    sources maps the current column of each voltage source, as ngspice names
    it (i(vdda) or vdda#branch), to the source voltage. ngspice counts a
    source current positive into its plus terminal, so a source that
    delivers power has a negative current.
    """
    if not sources:
        raise MeasureError("no sources given")
    t = _time(table, time)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the table "
                           f"{t[0]:.4g} to {t[-1]:.4g} s")

    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    result = {}
    for name, volts in sources.items():
        if not np.isfinite(volts):
            raise MeasureError(f"voltage of {name} is not a number")
        current = np.interp(grid, t, _column(table, name))
        charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid)))
        result[name] = -volts * charge / (stop - start)
    return result


# -----------------------------------------------------------------------------
# Overload recovery
# -----------------------------------------------------------------------------

def recovery_periods(excursion, limit: float, start: int, tail: int) -> int:
    """Periods from index start until |excursion| stays within limit.

    excursion holds one value a period (the largest integrator output of that
    period). The count is taken to the first period of the run that lasts to
    the end of the record, and that run must be at least tail periods long,
    so a record that ends while still overloaded raises.
    """
    values = np.abs(np.asarray(excursion, dtype=float))
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError("excursion is not a finite one-dimensional record")
    if not (limit > 0 and 0 <= start < len(values) and tail > 0):
        raise MeasureError(f"limit {limit}, start {start} or tail {tail} out of range "
                           f"for {len(values)} periods")
    outside = np.nonzero(values[start:] > limit)[0]
    settled = start + (int(outside[-1]) + 1 if outside.size else 0)
    if len(values) - settled < tail:
        raise MeasureError(f"within {limit} only for the last {len(values) - settled} "
                           f"periods, {tail} needed")
    return settled - start

