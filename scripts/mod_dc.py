#!/usr/bin/env python3
# =============================================================================
# mod_dc.py  Whole modulator on transistors at a DC input
# =============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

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
# the step grew to 0.4 ns while the input gates switched, and runs stopped
# there with 'timestep too small'.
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

# restart check: eight periods after the reset run twice
CHECK_RESET   = RESET_PERIODS
CHECK_FROM    = 32
CHECK_SPAN    = 8

# -----------------------------------------------------------------------------
# Step control
# -----------------------------------------------------------------------------
# gear at reltol 1e-3 with a relaxed truncation tolerance. A run that stops
# with 'timestep too small' is restarted from every circuit node voltage at
# the last period start before the stop. The restart alone changes the
# numerics enough to pass most stops. A stretch that stops again before it
# gets past its start is run again with forced time points through its
# clock edges, each time twice as dense.
#
# KLU fixes its matrix before the .ic lines are applied, and refuses an .ic
# on a node that has no diagonal element. The kit's rppd (an r3_cmc device)
# stamps none on its terminals, so a node that only rppd terminals touch
# (a tap between two ladder resistors) is left out of the .ic; the
# operating point of the restart sets it from its neighbours. Should KLU
# still refuse, the stretch runs on the sparse solver.

OPTIONS        = "reltol=1e-3 trtol=20 vntol=1e-4 abstol=1e-9"
REFERENCE      = "reltol=1e-3"     # the first build's step settings
MAX_STEP       = 2e-9
EDGE_WINDOW    = 14e-9             # after each CLK edge
LEAD_WINDOW    = 2e-9              # before each rising CLK edge
RESCUE_STEP    = 0.5e-9            # forced step of the first dense retry
RESCUE_PERIODS = 1
RESCUE_LEVELS  = 4                 # a plain restart, then three dense retries
GUARD          = 10e-9             # least time between a restart and the stop
MAX_RESTARTS   = 24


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
# Sources
# -----------------------------------------------------------------------------
# Every source is a list of (time, volts) corners on the absolute time of
# the run, so that a stretch restarted at t0 takes the same waveform from t0.

def input_points(vin_fs: float, overload: bool, sign: int) -> list[tuple[float, float]]:
    """One input pin, ramped up with the supplies.

    With overload, the input leaves full scale for OVERLOAD_PERIODS and
    then returns to vin_fs.
    """
    points = [(0.0, 0.0), (RAMP, vin_fs)]
    if overload:
        begin = (RESET_PERIODS + SETTLE + OVERLOAD_BEFORE) * CLOCK_PERIOD
        end = begin + OVERLOAD_PERIODS * CLOCK_PERIOD
        points += [(begin, vin_fs), (begin + 2e-9, OVERLOAD_FS),
                   (end, OVERLOAD_FS), (end + 2e-9, vin_fs)]
    return [(t, (VCM_IN + sign * v / 2) * min(t / RAMP, 1.0)) for t, v in points]


def ramp_points(volts: float) -> list[tuple[float, float]]:
    return [(0.0, 0.0), (RAMP, volts)]


def edge_points(start: float, rising: bool, vddd: float) -> list[tuple[float, float]]:
    """One 1 ns logic edge in EDGE_PIECES straight pieces."""
    points = []
    for k in range(EDGE_PIECES + 1):
        level = k if rising else EDGE_PIECES - k
        points.append((start + k * EDGE / EDGE_PIECES, vddd * level / EDGE_PIECES))
    return points


def clock_points(vddd: float, periods: int) -> list[tuple[float, float]]:
    """CLK for the whole run, high first in each period.

    Written out period by period: ngspice's repeating PWL (r=0) put CLK at
    its high level for single time points on the period boundaries.
    """
    points = []
    for k in range(periods):
        start = k * CLOCK_PERIOD
        points += edge_points(start, True, vddd) + edge_points(start + CLOCK_PERIOD / 2, False, vddd)
    return points + [(periods * CLOCK_PERIOD, 0.0)]


def reset_points(vddd: float, release: float = RELEASE) -> list[tuple[float, float]]:
    """RST_N, low through the reset, then one edge to VDDD."""
    return [(0.0, 0.0)] + edge_points(release, True, vddd)


def shifted(points: list[tuple[float, float]], start: float, stop: float) -> str:
    """PWL text of the corners from start on, with start as time zero."""
    times = np.array([t for t, _ in points])
    volts = np.array([v for _, v in points])
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError("PWL corners out of order")
    local = [(0.0, float(np.interp(start, times, volts)))]
    local += [(t - start, v) for t, v in points if start < t < stop]
    local.append((stop - start, float(np.interp(stop, times, volts))))
    pairs = [f"{t:.12g} {v:.9g}" for t, v in local]
    return "\n+ ".join(" ".join(group) for group in chunks(pairs, 8))


def forced_points(windows: list[tuple[float, float]], step: float) -> list[float]:
    """Forced time points every step through each window."""
    points = set()
    for begin, end in windows:
        count = int(round((end - begin) / step))
        points.update(round(begin + k * step, 15) for k in range(count + 1))
    return sorted(points)


def edge_windows(begin: float, end: float) -> list[tuple[float, float]]:
    """The stretches around the CLK edges between begin and end."""
    windows = []
    first = int(math.floor(begin / CLOCK_PERIOD))
    last = int(math.ceil(end / CLOCK_PERIOD))
    for period in range(first, last + 1):
        rise = period * CLOCK_PERIOD
        fall = rise + CLOCK_PERIOD / 2
        for a, b in ((rise - LEAD_WINDOW, rise), (rise, rise + EDGE_WINDOW),
                     (fall, fall + EDGE_WINDOW)):
            a, b = max(a, begin), min(b, end)
            if b > a:
                windows.append((a, b))
    return windows


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

class Plan(NamedTuple):
    vin_fs:   float
    vdd:      float
    vddd:     float
    periods:  int
    overload: bool = False
    release:  float = RELEASE
    options:  str = OPTIONS


class Stretch(NamedTuple):
    start:  float                     # absolute time of the stretch's time zero
    stop:   float
    state:  dict | None = None        # circuit node voltages at start
    forced: tuple = ()                # absolute forced time points


def measured_vectors(probe: bool) -> list[str]:
    vectors = ["v(clk)"] + [f"v({node})" for node in DECISION_NODES] + list(SUPPLIES)
    vectors += [f"v({net})" for net in INTEGRATORS.values()] + ["v(vcm)"]
    if probe:
        vectors += [f"v({net})" for net in PROBES.values()]
    return vectors


def chunks(items: list[str], size: int = 40):
    for k in range(0, len(items), size):
        yield items[k:k + size]


def deck(header: str, netlist: str, plan: Plan, stretch: Stretch, table: Path,
         raw: Path | None = None, nodes: list[str] = (), probe: bool = False,
         keep_raw: bool = False, bare: frozenset = frozenset(), klu: bool = True) -> str:
    """One ngspice run over a stretch of the whole-modulator transient.

    The run writes the measured vectors to table. With nodes it also saves
    every circuit node, and writes them to raw when it stops early (or
    always, with keep_raw). A stretch from a saved state leaves the bare
    nodes out of its .ic, and runs on KLU unless klu is false.
    """
    t0, stop = stretch.start, stretch.stop
    duration = stop - t0
    vdd, vddd = plan.vdd, plan.vddd
    measured = measured_vectors(probe)
    saved = measured + [node for node in nodes if node not in measured]
    save_lines = "\n".join("save " + " ".join(group) for group in chunks(saved))

    options = plan.options
    initial = ""
    start = "uic"
    if klu or stretch.state is None:
        options += " klu"
    if stretch.state is not None:
        start = ""
        initial = "\n".join(f".ic {node}={volts:.12g}" for node, volts in stretch.state.items()
                             if not (klu and node in bare))
    forced = ""
    times = [t - t0 for t in stretch.forced if t0 < t < stop]
    if times:
        corners = " ".join(f"{t:.12g} {1e-3 * (k % 2):g}" for k, t in enumerate(times))
        forced = ("* forced time points, a breakpoint at each corner\n"
                  f"vforce force 0 pwl(0 0 {corners})\nrforce force 0 1meg\n")
    written = ""
    if raw is not None:
        if keep_raw:
            written = f"write {raw}\n"
        else:
            written = (f"let tend = time[length(time) - 1]\n"
                       f"if tend < {duration - 1e-12:.12g}\n  write {raw}\nend\n")

    return f"""* mod_dc  Ilosa macro at a DC input of {plan.vin_fs} FS, from {t0 * 1e6:.6g} us
.include {header}
.include {netlist}
.include {MACRO}

.option {options}

* Supplies ramped from 0 V by their regulators at the pins. With 0.5 ohm
* and 1 nF between the regulators and the pins, runs at reltol 1e-3 stopped
* in the power-up with 'timestep too small' on the supply node.
vdda_src  VDDA    0 pwl({shifted(ramp_points(vdd), t0, stop)})
vddd_src  VDDD    0 pwl({shifted(ramp_points(vddd), t0, stop)})

* references ramped with them, through their board impedance
vrefp_src vrefp_s 0 pwl({shifted(ramp_points(REFP), t0, stop)})
rrefp     vrefp_s VREFP 1
crefp     VREFP   0 1n
vrefn_src vrefn_s 0 pwl({shifted(ramp_points(REFN), t0, stop)})
rrefn     vrefn_s VREFN 1
crefn     VREFN   0 1n

* input driver, 50 ohm with its filter capacitor
vinp_src  vinp_s  0 pwl({shifted(input_points(plan.vin_fs, plan.overload, 1), t0, stop)})
rinp      vinp_s  VINP 50
cinp      VINP    0 10p
vinn_src  vinn_s  0 pwl({shifted(input_points(plan.vin_fs, plan.overload, -1), t0, stop)})
rinn      vinn_s  VINN 50
cinn      VINN    0 10p

* clock, high first so that phi1 opens the run, and reset. ngspice folds
* node names to lower case, so the source node must not be named clk.
vclk_src  clk_s   0 pwl({shifted(clock_points(vddd, plan.periods + 1), t0, stop)})
rclk      clk_s   CLK 50
vrst_src  rst_s   0 pwl({shifted(reset_points(vddd, plan.release), t0, stop)})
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

{forced}{initial}

.control
set num_threads=1
set wr_singlescale
set filetype=binary
{save_lines}
tran 1n {duration:.12g} 0 {MAX_STEP:g} {start}
rusage all
wrdata {table} {" ".join(measured)}
{written}print length(time)
.endc

.end
"""


def names_deck(header: str, netlist: str) -> str:
    """A few picoseconds of the macro, only to list its circuit nodes."""
    return f"""* mod_dc  Ilosa macro, node list
.include {header}
.include {netlist}
.include {MACRO}
vdda_src VDDA 0 0
vddd_src VDDD 0 0
xdut VDDA VDDD 0 VINP VINN VREFP VREFN VCM CLK RST_N
+ y1 y2t0 y2t1 y2t2 y2t3 y2t4 y2t5 y2t6 ilosa
vinp VINP 0 0
vinn VINN 0 0
vrefp VREFP 0 0
vrefn VREFN 0 0
vclk CLK 0 0
vrst RST_N 0 0
.control
set num_threads=1
set filetype=binary
save all
tran 1p 2p 0 1p uic
write names.raw
.endc
.end
"""


# -----------------------------------------------------------------------------
# Nodes without a diagonal element
# -----------------------------------------------------------------------------

BARE_CELLS = {"rppd"}              # kit cells that stamp no diagonal on their pins


def spice_lines(path: Path, seen: set) -> list[str]:
    """The lines of a netlist and its includes, continuations joined, lower case."""
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for raw in path.read_text().lower().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    joined = []
    for line in lines:
        if line.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            joined += spice_lines(path.parent / name, seen)
        else:
            joined.append(line)
    return joined


def parse_cells(paths: list[Path]) -> dict:
    """Each subcircuit: its ports, and its elements as (name, subcircuit or None, nodes).

    signoff writes a cell once for each cell that uses it; a second
    definition must be the same as the first.
    """
    cells, current, name, seen = {}, None, None, set()
    for path in paths:
        for line in spice_lines(path, seen):
            words = line.split()
            if words[0] == ".subckt":
                name = words[1]
                current = {"ports": [w for w in words[2:] if "=" not in w], "elements": []}
            elif words[0] == ".ends":
                if current is not None and cells.setdefault(name, current) != current:
                    raise measure.MeasureError(f"two different definitions of {name}")
                current = None
            elif current is None or words[0].startswith("."):
                continue
            elif words[0][0] == "x":
                plain = [w for w in words[1:] if "=" not in w]
                current["elements"].append((words[0], plain[-1], plain[:-1]))
            elif words[0][0] in "rc":
                current["elements"].append((words[0], None, words[1:3]))
            elif words[0][0] == "m":
                current["elements"].append((words[0], None, words[1:5]))
            else:
                raise measure.MeasureError(f"unread element '{words[0]}' in the macro netlist")
    return cells


def bare_nodes(cells: dict, top: str = "ilosa", prefix: str = "xdut") -> list[str]:
    """Circuit nodes below the top instance that only pins of BARE_CELLS touch."""
    inside = {}

    def bare_inside(name: str) -> set:
        """The nodes of a subcircuit that nothing inside it gives a diagonal."""
        if name not in inside:
            touched, given = set(cells[name]["ports"]), set()
            for _, cell, nodes in cells[name]["elements"]:
                for k, node in enumerate(nodes):
                    touched.add(node)
                    if cell in BARE_CELLS:
                        continue
                    if cell in cells and cells[cell]["ports"][k] in bare_inside(cell):
                        continue
                    given.add(node)
            inside[name] = touched - given - {"0"}
        return inside[name]

    found = []

    def walk(name: str, path: str):
        ports = set(cells[name]["ports"])
        found.extend(f"v({path}.{node})" for node in sorted(bare_inside(name) - ports))
        for instance, cell, _ in cells[name]["elements"]:
            if cell in cells:
                walk(cell, f"{path}.{instance}")

    if top not in cells:
        raise measure.MeasureError(f"no subcircuit {top} in the macro netlist")
    walk(top, prefix)
    return found


# -----------------------------------------------------------------------------
# Raw files and node states
# -----------------------------------------------------------------------------

def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """Names and data of an ngspice binary raw file of real vectors."""
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no raw file written")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise measure.MeasureError(f"{path}: complex data")
    names = [line.split("\t")[2] for line in header if line.startswith("\t")]
    if len(names) != count:
        raise measure.MeasureError(f"{path}: {len(names)} names for {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise measure.MeasureError(f"{path}: {data.size} values for {points} points "
                                   f"of {count} variables")
    return names, data.reshape(points, count)


def circuit_nodes(names: list[str]) -> list[str]:
    """Node voltages, without branch currents and device-internal nodes."""
    return [name for name in names if name.startswith("v(") and "#" not in name]


def state_at(names: list[str], data: np.ndarray, local: float) -> dict:
    """Every circuit node voltage at local time, from a raw file's data."""
    if names[0] != "time":
        raise measure.MeasureError("raw file does not start with time")
    t = data[:, 0]
    if not t[0] <= local <= t[-1]:
        raise measure.MeasureError(f"state at {local:.6g} s outside the raw file")
    index = {name: k for k, name in enumerate(names)}
    return {node: float(np.interp(local, t, data[:, index[node]]))
            for node in circuit_nodes(names)}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

class KluRefused(measure.MeasureError):
    """KLU refused an .ic line."""


class Result(NamedTuple):
    end:        float             # last time reached, local
    completed:  bool
    accepted:   int
    rejected:   int
    iterations: int


# rusage counts the transient lines twice, so the totals are read
RUSAGE = {"accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
          "iterations": "Total iterations"}


def run_ngspice(text: str, path: Path, table: Path, duration: float) -> Result:
    path.write_text(text)
    table.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    lower = log.lower()
    # a stopped transient ends ngspice with exit code 1 and an error line
    stopped = "timestep too small" in lower and "simulation(s) aborted" in lower
    failed = not stopped and (result.returncode != 0 or "fatal" in lower or "error" in lower)
    if "klu mode cannot create a new element" in lower:
        raise KluRefused(f"KLU refused an .ic line in {path.name}")
    if failed or not table.is_file():
        print(result.stdout[-3000:] + result.stderr[-3000:], file=sys.stderr)
        raise measure.MeasureError(f"ngspice failed ({result.returncode}) in {path.name}")

    counts = {}
    for key, label in RUSAGE.items():
        found = re.findall(rf"^{label}\s*=\s*(\d+)", log, re.MULTILINE)
        if not found:
            raise measure.MeasureError(f"{path.name}: no '{label}' in the log")
        counts[key] = int(found[-1])
    times = np.loadtxt(table, usecols=0, ndmin=1)
    end = float(times[-1])
    completed = not stopped and end >= duration - 1e-12
    if not completed and not stopped:
        raise measure.MeasureError(f"{path.name}: ended at {end:.6g} s of {duration:.6g} s "
                                   "without a stop")
    return Result(end, completed, **counts)


def list_nodes(header: str, netlist: str, workdir: Path) -> list[str]:
    path = workdir / "names.sp"
    path.write_text(names_deck(header, netlist))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True)
    path.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed ({result.returncode}) listing the nodes")
    names, _ = read_raw(workdir / "names.raw")
    (workdir / "names.raw").unlink()
    nodes = circuit_nodes(names)
    if len(nodes) < 100:
        raise measure.MeasureError(f"only {len(nodes)} circuit nodes listed")
    return nodes


class Transient(NamedTuple):
    table:      np.ndarray        # rows of the measured vectors, absolute time
    restarts:   list
    accepted:   int
    rejected:   int
    iterations: int


def transient(header: str, netlist: str, plan: Plan, workdir: Path, probe: bool = False,
              forced: tuple = ()) -> Transient:
    """The whole transient, restarted from the saved state after each stop."""
    nodes = list_nodes(header, netlist, workdir)
    bare = frozenset(bare_nodes(parse_cells([Path(netlist), MACRO])))
    klu = True
    stop = plan.periods * CLOCK_PERIOD
    stretch = Stretch(0.0, stop, None, forced)
    pieces, restarts = [], []
    level = 0
    totals = np.zeros(3, dtype=int)
    while True:
        name = f"stretch{len(restarts)}"
        table, raw = workdir / f"{name}.txt", workdir / f"{name}.raw"
        raw.unlink(missing_ok=True)
        text = deck(header, netlist, plan, stretch, table, raw, nodes, probe, bare=bare, klu=klu)
        try:
            result = run_ngspice(text, workdir / f"{name}.sp", table, stretch.stop - stretch.start)
        except KluRefused:
            print(f"{name}: KLU refused the saved state, the sparse solver takes the run")
            klu = False
            continue
        totals += (result.accepted, result.rejected, result.iterations)
        rows = np.loadtxt(table, ndmin=2)
        rows[:, 0] += stretch.start
        pieces.append(rows)
        if result.completed:
            break

        failed = stretch.start + result.end
        if len(restarts) == MAX_RESTARTS:
            raise measure.MeasureError(f"stopped again at {failed * 1e6:.6g} us after "
                                       f"{MAX_RESTARTS} restarts")
        resume = math.floor((failed - GUARD) / CLOCK_PERIOD + 1e-9) * CLOCK_PERIOD
        if resume > stretch.start + GUARD:
            names, data = read_raw(raw)
            state = state_at(names, data, resume - stretch.start)
            level = 1
        else:
            # the retry from the same state replaces the stretch that failed
            resume, state = stretch.start, stretch.state
            pieces.pop()
            level += 1
        if level > RESCUE_LEVELS:
            raise measure.MeasureError(f"stopped at {failed * 1e6:.6g} us at every "
                                       "forced step tried")
        raw.unlink(missing_ok=True)

        # forced points through the clock edges of a stretch that failed twice
        step, rescue = 0.0, []
        reach = min(stop, max(failed, resume) + RESCUE_PERIODS * CLOCK_PERIOD)
        if level > 1:
            step = RESCUE_STEP / 2 ** (level - 2)
            windows = edge_windows(resume, reach) + [(max(resume, failed - LEAD_WINDOW),
                                                      min(stop, failed + LEAD_WINDOW))]
            rescue = forced_points(windows, step)
        kept = tuple(t for t in forced if t > reach or not rescue)
        restarts.append((failed, resume, step))
        density = f"forced points every {step * 1e9:g} ns to {reach * 1e6:.4f} us" if rescue \
            else "the same settings"
        print(f"restart {len(restarts)}: stopped at {failed * 1e6:.6f} us (period "
              f"{int(failed / CLOCK_PERIOD)}), resumed from period "
              f"{int(round(resume / CLOCK_PERIOD))} with {density}")
        stretch = Stretch(resume, stop, state, tuple(sorted(set(rescue) | set(kept))))

    return Transient(join(pieces), restarts, *totals)


# A stretch that stopped can hold a point a few zeptoseconds before the
# start of the next one, which the written table could not tell apart.
JOIN_GAP = 1e-15


def join(pieces: list[np.ndarray]) -> np.ndarray:
    """One table from the stretches, each cut JOIN_GAP before the next one starts."""
    kept = []
    for k, rows in enumerate(pieces):
        if k + 1 < len(pieces):
            if pieces[k + 1][0, 0] <= rows[0, 0]:
                raise measure.MeasureError("a stretch starts before the one it follows")
            rows = rows[rows[:, 0] < pieces[k + 1][0, 0] - JOIN_GAP]
        kept.append(rows)
    table = np.vstack(kept)
    if not np.all(np.diff(table[:, 0]) > 0):
        raise measure.MeasureError("stretches overlap or run backwards")
    return table


def write_table(path: Path, rows: np.ndarray) -> None:
    np.savetxt(path, rows, fmt="%.15e")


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


def table_columns(probe: bool = False) -> list[str]:
    columns = (["time", "clk"] + list(DECISION_NODES) + list(SUPPLIES)
               + list(INTEGRATORS) + ["vcm"])
    return columns + (list(PROBES) if probe else [])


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

    # integrator outputs and VCM at the end of each phi2, common mode at reset release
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
        "vcm_error_mv":      abs(float(np.mean(vcm)) - (REFP + REFN) / 2) * 1e3,
        "stray_decisions":   measure.stray_decisions(table, vddd, first, stop),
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


def run_figures(run: Transient, periods: int) -> dict:
    return {
        "restarts":          len(run.restarts),
        "points_per_period": run.accepted / periods,
        "rejected_share":    run.rejected / max(run.accepted + run.rejected, 1),
        "newton_per_point":  run.iterations / max(run.accepted, 1),
    }


# -----------------------------------------------------------------------------
# Restart check
# -----------------------------------------------------------------------------

def period_ends(rows: np.ndarray, vddd: float, begin: float, end: float):
    """Integrator outputs at each rising CLK edge, and the decisions at each falling one."""
    table = {name: rows[:, k] for k, name in enumerate(table_columns())}
    rises = measure.rising_edges(table, vddd)
    rises = rises[(rises > begin) & (rises < end)]
    differential, _, _ = integrator_outputs(table, rises)
    captured = measure.capture(table, vddd, min_edges=1, start=begin)
    return differential, captured.bits[captured.times < end]


def compare_restart(unbroken: np.ndarray, restarted: np.ndarray, vddd: float,
                    begin: float, end: float) -> dict:
    """Largest x1 to x4 difference and decision mismatches after a restart."""
    reference, bits = period_ends(unbroken, vddd, begin, end)
    again, bits_again = period_ends(restarted, vddd, begin, end)
    if reference.shape != again.shape or reference.shape[1] == 0:
        raise measure.MeasureError(f"period ends {reference.shape} against {again.shape}")
    if bits.shape != bits_again.shape:
        raise measure.MeasureError(f"decisions {bits.shape} against {bits_again.shape}")
    return {"restart_error_mv": float(np.max(np.abs(again - reference))) * 1e3,
            "restart_decision_errors": int(np.sum(np.any(bits != bits_again, axis=1))),
            "restart_periods": reference.shape[1]}


def restart_check(header: str, netlist: str, plan: Plan, workdir: Path) -> dict:
    """Eight periods run unbroken and again from the saved state at their start."""
    nodes = list_nodes(header, netlist, workdir)
    bare = frozenset(bare_nodes(parse_cells([Path(netlist), MACRO])))
    begin, end = CHECK_FROM * CLOCK_PERIOD, (CHECK_FROM + CHECK_SPAN) * CLOCK_PERIOD
    table, raw = workdir / "unbroken.txt", workdir / "unbroken.raw"
    text = deck(header, netlist, plan, Stretch(0.0, end), table, raw, nodes, keep_raw=True)
    if not run_ngspice(text, workdir / "unbroken.sp", table, end).completed:
        raise measure.MeasureError("the unbroken run stopped")
    unbroken = np.loadtxt(table, ndmin=2)
    names, data = read_raw(raw)
    state = state_at(names, data, begin)
    raw.unlink()

    table = workdir / "restarted.txt"
    text = deck(header, netlist, plan, Stretch(begin, end, state), table, bare=bare)
    if not run_ngspice(text, workdir / "restarted.sp", table, end - begin).completed:
        raise measure.MeasureError("the restarted run stopped")
    restarted = np.loadtxt(table, ndmin=2)
    restarted[:, 0] += begin
    return compare_restart(unbroken, restarted, plan.vddd, begin, end - CLOCK_PERIOD / 4)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Ilosa macro at a DC input")
    parser.add_argument("--probe", action="store_true",
                        help="also write the phases and CMFB node to probe.txt")
    parser.add_argument("--overload", action="store_true",
                        help="take the input past full scale and report the recovery")
    parser.add_argument("--restart-check", action="store_true",
                        help="run eight periods unbroken and restarted, and compare")
    parser.add_argument("--reference", action="store_true",
                        help="run at the first build's step settings")
    parser.add_argument("--forced", type=float, default=0.0, metavar="NS",
                        help="forced time points every NS ns through every clock edge")
    parser.add_argument("--options", default="", metavar="TEXT",
                        help="ngspice options in place of the run's, for profiles")
    arguments = parser.parse_args(argv)

    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    workdir = Path(environment("SIGNOFF_DIR"))
    vin_fs = number("SIGNOFF_VIN_FS")
    vdd = number("SIGNOFF_VDD")
    vddd = number("SIGNOFF_VDDD")
    began = time.process_time()

    options = REFERENCE if arguments.reference else OPTIONS
    if arguments.options:
        options = arguments.options
    if arguments.restart_check:
        release = (CHECK_RESET + 0.25) * CLOCK_PERIOD
        plan = Plan(vin_fs, vdd, vddd, CHECK_FROM + CHECK_SPAN, release=release, options=options)
        values = restart_check(header, netlist, plan, workdir)
    else:
        periods = OVERLOAD_TOTAL if arguments.overload else TOTAL
        plan = Plan(vin_fs, vdd, vddd, periods, arguments.overload, options=options)
        forced = ()
        if arguments.forced > 0:
            windows = edge_windows(0.0, periods * CLOCK_PERIOD)
            forced = tuple(forced_points(windows, arguments.forced * 1e-9))
        run = transient(header, netlist, plan, workdir, arguments.probe, forced)
        table = workdir / "mod_dc.txt"
        columns = len(table_columns())
        write_table(table, run.table[:, :columns])
        if arguments.probe:
            write_table(workdir / "probe.txt", run.table[:, [0] + list(range(columns, run.table.shape[1]))])
        if arguments.overload:
            values = overload_figures(table, vddd)
        else:
            values = figures(table, vin_fs, vdd, vddd, workdir)
        values.update(run_figures(run, periods))

    children = os.times()
    values["cpu_min"] = (children.children_user + children.children_system
                         + time.process_time() - began) / 60.0
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"mod_dc: {error}", file=sys.stderr)
        sys.exit(1)
