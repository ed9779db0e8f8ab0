#!/usr/bin/env python3
# =============================================================================
# loop_gain.py  Opamp loop gain inside its own integrators
# =============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# -----------------------------------------------------------------------------
# Sweep, levels and breaks
# -----------------------------------------------------------------------------

SWEEP        = "dec 20 1 1g"
GBW_AT       = 1e6                 # Hz, where |A| in MHz reads as the GBW
MAX_STEP_DEG = 90.0
VCM          = 1.65
REFP         = 2.15
REFN         = 1.15
DC_PATH      = "1g"                # charge-only nodes to their DC targets
OP_LIMIT     = 0.1                 # V, output and summing-node offsets allowed
ATTEMPTS     = 4                   # operating-point runs before giving up

# Nets cut between the opamp and its network. The summing nodes break the
# differential loop and the outputs the common-mode loop. VDDA is cut only to
# take the opamp's own supply current through an ammeter.
BREAKS       = ("sump", "sumn", "outp", "outn", "vdda")
BROUGHT_OUT  = ("cmfb", "cmref")
NODE_COUNTS  = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "q": 3, "m": 4}


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

class Element(NamedTuple):
    name:  str
    nodes: tuple                   # lower case
    rest:  tuple                   # cell or value, then parameters


class Subcircuit(NamedTuple):
    ports: tuple
    body:  tuple                   # statements between .subckt and .ends


def statements(text: str) -> list:
    """Logical lines, continuations joined, comments and blank lines dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"line {number}: a continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text: str) -> dict:
    """Every .subckt by lower-case name; the first definition wins, as in ngspice."""
    found, name, ports, body = {}, None, (), []
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MeasureError(f".subckt {name} has no .ends before .subckt {words[1:2]}")
            if len(words) < 2:
                raise MeasureError(".subckt without a name")
            name = words[1].lower()
            ports = tuple(word.lower() for word in words[2:] if "=" not in word)
            body = []
        elif keyword == ".ends":
            if name is None:
                raise MeasureError(".ends outside a subcircuit")
            found.setdefault(name, Subcircuit(ports, tuple(body)))
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise MeasureError(f".subckt {name} has no .ends")
    return found


def element(line: str) -> Element:
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        head = []
        for word in words[1:]:
            if "=" in word:
                break
            head.append(word)
        if len(head) < 2:
            raise MeasureError(f"{words[0]}: no nodes and cell")
        nodes, rest = head[:-1], words[len(head):]
    elif kind in NODE_COUNTS:
        count = NODE_COUNTS[kind]
        if len(words) < count + 2 or any("=" in word for word in words[1:count + 1]):
            raise MeasureError(f"{words[0]}: fewer than {count} nodes and a value")
        nodes, rest = words[1:count + 1], words[count + 1:]
    else:
        raise MeasureError(f"{words[0]}: element kind '{kind}' is not read here")
    return Element(words[0], tuple(node.lower() for node in nodes), tuple(rest))


def cell_of(item: Element) -> str:
    return item.rest[0].lower() if item.name[0].lower() == "x" else ""


# -----------------------------------------------------------------------------
# Opamp broken out of its integrator
# -----------------------------------------------------------------------------

class Copy(NamedTuple):
    name:  str
    text:  str
    ports: tuple
    added: tuple                   # ports that the integrator does not have


def opamp_elements(elements: list, integrator: str, opamp: str, instance: str) -> set:
    """Names of the elements that make up the opamp inside the integrator.

    A schematic holds the opamp as one instance. A flat extraction names the
    opamp's inner nets INSTANCE_NET, and every element on such a net belongs
    to the opamp.
    """
    hosts = [item.name for item in elements if cell_of(item) == opamp]
    if len(hosts) > 1:
        raise MeasureError(f"{integrator}: {len(hosts)} instances of {opamp} ({', '.join(hosts)})")
    if hosts:
        return set(hosts)
    prefix = instance.lower() + "_"
    owned = {item.name for item in elements if any(node.startswith(prefix) for node in item.nodes)}
    if not owned:
        raise MeasureError(f"{integrator}: no instance of {opamp} and no net of a flattened {instance}")
    return owned


def rewire(cells: dict, integrator: str, opamp: str, name: str, instance: str = "xamp") -> Copy:
    """The integrator as a new subcircuit with its opamp cut from the network.

    On each net of BREAKS the opamp's side becomes the new port amp_NET, and
    the network's side keeps NET, brought out as a port where it was inner,
    as are the nets of BROUGHT_OUT.
    """
    integrator, opamp = integrator.lower(), opamp.lower()
    if integrator not in cells:
        raise MeasureError(f"no subcircuit {integrator} in the netlist")
    ports, body = cells[integrator]
    elements = [element(line) for line in body if not line.startswith(".")]
    owned = opamp_elements(elements, integrator, opamp, instance)

    nets = {node for item in elements for node in item.nodes}
    for net in BREAKS:
        inside = any(net in item.nodes for item in elements if item.name in owned)
        outside = any(net in item.nodes for item in elements if item.name not in owned)
        if not (inside and outside):
            raise MeasureError(f"{integrator}: net {net} does not join {opamp} to its network")
        if "amp_" + net in nets:
            raise MeasureError(f"{integrator}: net amp_{net} exists already")
    for net in BROUGHT_OUT:
        if net not in nets:
            raise MeasureError(f"{integrator}: no net {net}")

    renamed = {net: "amp_" + net for net in BREAKS}
    lines = []
    for line in body:
        item = None if line.startswith(".") else element(line)
        if item is None or item.name not in owned:
            lines.append(line)
            continue
        nodes = [renamed.get(node, node) for node in item.nodes]
        lines.append(" ".join((item.name, *nodes, *item.rest)))

    added = tuple(renamed[net] for net in BREAKS)
    added += tuple(net for net in BREAKS + BROUGHT_OUT if net not in ports)
    text = "\n".join([wrap(f".subckt {name}", ports + added), *lines, f".ends {name}", ""])
    return Copy(name, text, ports + added, added)


def wrap(head: str, words, width: int = 100) -> str:
    lines, line = [], head
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def instance_line(name: str, cell: str, ports, nodes: dict) -> str:
    """An instance with each port on nodes[port], or on the net of its own name."""
    return wrap(name, [nodes.get(port, port) for port in ports] + [cell])


# -----------------------------------------------------------------------------
# Phase margin
# -----------------------------------------------------------------------------

class Loop(NamedTuple):
    margin_deg:   float
    crossover_hz: float


def phase_margin(frequency, gain) -> Loop:
    """Least phase margin over every unity crossing of a loop gain T.

    T is -return/forward, so a negative-feedback loop starts with a positive
    real part. The phase is unwrapped from the lowest frequency point by
    point, and the crossing is interpolated linearly in dB and phase against
    log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise MeasureError("loop gain and frequency are not two vectors of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("loop gain holds NaN or infinity")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequency is not positive and increasing")
    if np.any(gain == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency, "
                           "so the loop is no negative feedback")

    decibels = 20 * np.log10(np.abs(gain))
    if decibels[0] <= 0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    above = decibels > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise MeasureError("loop gain never falls to one")

    steps = np.angle(gain[1:] / gain[:-1], deg=True)
    if np.any(np.abs(steps[:crossings[-1] + 1]) > MAX_STEP_DEG):
        raise MeasureError(f"phase moves more than {MAX_STEP_DEG:g} deg between two points "
                           "below the last crossing, too fast to unwrap")
    phase = np.angle(gain[0], deg=True) + np.concatenate(([0.0], np.cumsum(steps)))

    loops = []
    for k in crossings:
        share = decibels[k] / (decibels[k] - decibels[k + 1])
        octave = np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k])
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        loops.append(Loop(180.0 + angle, 10.0 ** octave))
    return min(loops)


def worst(values: dict) -> float:
    if not values:
        raise MeasureError("no figure to take the worst of")
    return min(values.values())


def gain_at(frequency, gain, at: float) -> complex:
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return complex(np.interp(np.log10(at), np.log10(frequency), np.real(gain)),
                   np.interp(np.log10(at), np.log10(frequency), np.imag(gain)))


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

# Static levels of the lines that switch with the phase. on and on_b follow
# phi2, for the DAC lines that dacsel gates with P2D.
FIXED = {"vss": "0", "vcm": "vcm", "refp": "vrefp", "refn": "vrefn", "rst": "0", "rstb": "hi"}


def decisions() -> dict:
    """DAC lines at a static code: y1 = 1 and flash bits 0 to 3 set.

    In phi2 the P-side plates of a set bit go to REFP and the N-side ones to
    REFN, and the other way for a bit not set. In phi1 every DAC switch is off.
    """
    nodes = {"ypb": "on_b", "yp": "on", "ynb": "hi", "yn": "0"}
    for k in range(7):
        one = k < 4
        nodes[f"tpb{k}"] = "on_b" if one else "hi"
        nodes[f"tp{k}"] = "on" if one else "0"
        nodes[f"tnb{k}"] = "hi" if one else "on_b"
        nodes[f"tn{k}"] = "0" if one else "on"
    return nodes


def wiring(bias: str, inputs: str, outputs: str, **more) -> dict:
    return {**FIXED, **decisions(), "ib": bias, "inp": inputs + "p", "inn": inputs + "n",
            "outp": outputs + "p", "outn": outputs + "n", **more}


class Stage(NamedTuple):
    name:  str                     # instance, and prefix of its nets in the deck
    cell:  str
    nodes: dict                    # port to deck net, where not the same name
    opamp: str = ""                # set for an opamp under test


class Bench(NamedTuple):
    name:   str
    stages: tuple                  # integrators under test and as load
    extra:  str                    # the rest of the circuit

    @property
    def tested(self):
        return tuple(stage for stage in self.stages if stage.opamp)


IDLE = {name: f"xidle{name[-1]} vdda 0 {name} vcm vcm idle{name[-1]}p idle{name[-1]}n "
              f"cm{name[-1]} cm{name[-1]} {cell}\n"
        for name, cell in (("ib1", "ilosa_ota1"), ("ib2", "ilosa_ota2"),
                           ("ib3", "ilosa_ota3"), ("ib4", "ilosa_ota3"))}

BENCHES = {
    "ota1": Bench("ota1_ac", (
        Stage("int1", "ilosa_int1", wiring("ib1", "vin", "x1"), "ilosa_ota1"),
        Stage("int2", "ilosa_int2", wiring("ib2", "x1", "x2"))), """\
* x1 runs about 300 um from INT1 to INT2
xcw_x1p x1p 0 cparasitic C=30f
xcw_x1n x1n 0 cparasitic C=30f

* spare bias outputs loaded as in the macro
""" + IDLE["ib3"] + IDLE["ib4"]),

    "ota2": Bench("ota2_ac", (
        Stage("int2", "ilosa_int2", wiring("ib2", "vin", "x2"), "ilosa_ota2"),
        Stage("int3", "ilosa_int3", wiring("ib3", "x2", "x3", fbp="vcm", fbn="vcm"))), """\
* one-bit quantizer, its strobe low
xcmp1 vdda 0 x2p x2n 0 q1 q1b ilosa_cmp1
.nodeset v(q1)={vdd} v(q1b)=0

* spare bias outputs loaded as in the macro
""" + IDLE["ib1"] + IDLE["ib4"]),

    "ota3": Bench("ota3_ac", (
        Stage("int3", "ilosa_int3", wiring("ib3", "vin", "x3", fbp="x4p", fbn="x4n"), "ilosa_ota3"),
        Stage("int4", "ilosa_int4", wiring("ib4", "x3", "x4"), "ilosa_ota3")), """\
* x4 fans out to seven flash and two overload comparators and back to INT3.
* With the strobe low each comparator's output latch holds either state, and
* at fast_cold the operating point failed until the nodesets chose one.
xcw_x4p x4p 0 cparasitic C=70f
xcw_x4n x4n 0 cparasitic C=70f
xladder vrefp vrefn 0 n5 n6 n7 n8 n9 n10 n11 ilosa_ladder
xcmp0 vdda 0 x4p x4n n5  n11 0 q0 qb0 ilosa_cmp2
xcmp1 vdda 0 x4p x4n n6  n10 0 q1 qb1 ilosa_cmp2
xcmp2 vdda 0 x4p x4n n7  n9  0 q2 qb2 ilosa_cmp2
xcmp3 vdda 0 x4p x4n n8  n8  0 q3 qb3 ilosa_cmp2
xcmp4 vdda 0 x4p x4n n9  n7  0 q4 qb4 ilosa_cmp2
xcmp5 vdda 0 x4p x4n n10 n6  0 q5 qb5 ilosa_cmp2
xcmp6 vdda 0 x4p x4n n11 n5  0 q6 qb6 ilosa_cmp2
xover_p vdda 0 x4p x4n vrefp vrefn 0 over_p over_pb ilosa_cmpov
xover_n vdda 0 x4n x4p vrefp vrefn 0 over_n over_nb ilosa_cmpov
.nodeset v(q0)={vdd} v(qb0)=0 v(q1)={vdd} v(qb1)=0 v(q2)={vdd} v(qb2)=0 v(q3)={vdd} v(qb3)=0
.nodeset v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd}
.nodeset v(over_p)=0 v(over_pb)={vdd} v(over_n)=0 v(over_nb)={vdd}

* spare bias outputs loaded as in the macro
""" + IDLE["ib1"] + IDLE["ib2"]),
}


PATHS = (("sn", "sumn"), ("sp", "sump"), ("cm", "cmfb"))


def charge_nodes(stage: Stage) -> dict:
    """Deck names of the summing, CMFB and CMREF nodes of an integrator."""
    name = stage.name
    inner = (lambda net: f"{name}_{net}") if stage.opamp else (lambda net: f"x{name}.{net}")
    return {net: inner(net) for net in ("sump", "sumn", "cmfb", "cmref")}


def dc_paths(stage: Stage) -> str:
    """DC for the nodes that hold only charge in the integrator.

    Each summing node is led to VCM plus or minus half the differential
    output, which closes the differential loop at DC and leaves its common
    mode at VCM, and the CMFB node to the settled switched-capacitor value
    CMREF + VOCM - VCM. Resistors are used, since an inductor rings with the
    few pF on these nodes and the phase then moves too fast to unwrap.
    """
    name, outp, outn = stage.name, stage.nodes["outp"], stage.nodes["outn"]
    nodes = charge_nodes(stage)
    return f"""\
e{name}sn {name}_sn_dc 0 value={{v(vcm) + (v({outp}) - v({outn}))/2}}
e{name}sp {name}_sp_dc 0 value={{v(vcm) - (v({outp}) - v({outn}))/2}}
e{name}cm {name}_cm_dc 0 value={{v({nodes['cmref']}) + (v({outp}) + v({outn}))/2 - v(vcm)}}
r{name}sn {nodes['sumn']} {name}_sn_dc {DC_PATH}
r{name}sp {nodes['sump']} {name}_sp_dc {DC_PATH}
r{name}cm {nodes['cmfb']} {name}_cm_dc {DC_PATH}
"""


def volts(point: dict, node: str) -> float:
    if node.lower() not in point:
        raise MeasureError(f"no node {node} in the operating point")
    return point[node.lower()]


def check_point(stage: Stage, point: dict) -> None:
    """Refuse an operating point whose integrator sits off its working point."""
    outp, outn = (volts(point, stage.nodes[port]) for port in ("outp", "outn"))
    nodes = charge_nodes(stage)
    offsets = {"output common mode": (outp + outn) / 2 - VCM,
               "differential output": outp - outn,
               "summing-node common mode": (volts(point, nodes["sump"])
                                            + volts(point, nodes["sumn"])) / 2 - VCM}
    for what, offset in offsets.items():
        if abs(offset) > OP_LIMIT:
            raise MeasureError(f"{stage.cell} at its operating point: {what} {offset:+.3f} V "
                               f"off, more than {OP_LIMIT} V")


class Break(NamedTuple):
    """One loop of an opamp under test, cut by a pair of zero-volt sources.

    Each source runs from the forward side (+) to the return side (-), and
    the current injection enters the return side.
    """
    loop:    str                   # dm or cm
    sources: tuple                 # P and N
    forward: tuple                 # nets
    back:    tuple
    sign:    int                   # N-side weight: -1 differential, +1 common mode


def breaks(stage: Stage) -> tuple:
    """Differential loop cut at the opamp inputs, common-mode loop at its outputs.

    A cut at the CMFB gate alone would leave closed the common-mode path
    from the summing nodes through the integrating capacitors.
    """
    name, outp, outn = stage.name, stage.nodes["outp"], stage.nodes["outn"]
    return (Break("dm", (f"vdp_{name}", f"vdn_{name}"), (f"{name}_amp_sump", f"{name}_amp_sumn"),
                  (f"{name}_sump", f"{name}_sumn"), -1),
            Break("cm", (f"vcp_{name}", f"vcn_{name}"), (outp, outn),
                  (f"{name}_amp_outp", f"{name}_amp_outn"), 1))


def stage_lines(stage: Stage, cells: dict, copies: dict) -> str:
    outp, outn = stage.nodes["outp"], stage.nodes["outn"]
    name = stage.name
    if not stage.opamp:
        if stage.cell not in cells:
            raise MeasureError(f"no subcircuit {stage.cell} in the netlist")
        return (f"* {stage.cell} as load\n"
                + instance_line("x" + name, stage.cell, cells[stage.cell].ports, stage.nodes) + "\n"
                + dc_paths(stage))

    copy = copies[name]
    nodes = {**stage.nodes, **{port: f"{name}_{port}" for port in copy.added}}
    cuts = "".join(f"{source} {forward} {back} dc 0 ac 0\n"
                   f"i{source[1:]} 0 {back} dc 0 ac 0\n"
                   for cut in breaks(stage)
                   for source, forward, back in zip(cut.sources, cut.forward, cut.back))
    return f"""\
* {stage.cell} with its opamp cut out
{instance_line("x" + name, copy.name, copy.ports, nodes)}
{cuts}vidd_{name} vdda {name}_amp_vdda 0
{dc_paths(stage)}"""


def analyses(stage: Stage, stem: str) -> str:
    """A voltage and then a current injection into each loop."""
    lines = []
    for cut in breaks(stage):
        voltages = " ".join(f"v({net})" for net in cut.forward + cut.back)
        if cut.loop == "dm":
            voltages += f" v({stage.name}_amp_outp) v({stage.name}_amp_outn)"
        currents = " ".join(f"i({source})" for source in cut.sources)
        for kind, sources, columns in (("v", cut.sources, voltages),
                                       ("i", ["i" + source[1:] for source in cut.sources], currents)):
            positive, negative = sources
            lines += [f"alter {positive} ac = 1", f"alter {negative} ac = {cut.sign}",
                      f"ac {SWEEP}", f"wrdata {stem}_{stage.name}_{cut.loop}_{kind}.txt {columns}",
                      f"alter {positive} ac = 0", f"alter {negative} ac = 0"]
    return "\n".join(lines) + "\n"


def deck(bench: Bench, cells: dict, copies: dict, header: str, netlist: str, phase: int,
         stem: str, guess: dict = None, sweeps: bool = False) -> str:
    """The bench in one phase, from a guessed operating point where one is given.

    The run writes its operating point to STEM_start.txt, or with sweeps to
    STEM_op.txt before the sweeps.
    """
    high = {1: ("p1", "p1d", "p2b"), 2: ("p2", "p2d", "p1db")}[phase]
    levels = "\n".join(f"v{net:5} {net:5} 0 " + ("{vdd}" if net in high else "0")
                       for net in ("p1", "p1d", "p1db", "p2", "p2b", "p2d"))
    on, on_b = ("{vdd}", "0") if phase == 2 else ("0", "{vdd}")
    control = f"op\nprint all > {stem}_{'op' if sweeps else 'start'}.txt\n"
    if sweeps:
        control += "".join(analyses(stage, stem) for stage in bench.tested)
    nodeset = ""
    if guess:
        nodeset = ("* the operating point of the run before, so that each operating\n"
                   "* point of this run starts there\n"
                   + wrap(".nodeset", [f"v({node})={value:.12g}" for node, value in guess.items()
                                       if "#" not in node])
                   + "\n")
    return f"""\
* {bench.name}  opamp loop gain in its own integrator, phi{phase}
.include {header}
.include {netlist}

{"".join(copy.text for copy in copies.values())}
* supplies, references and the input
vvdda vdda 0 {{vdd}}
vrefp vrefp 0 {REFP}
vrefn vrefn 0 {REFN}
vvcm  vcm  0 {VCM}
vvin  vinp 0 {VCM}
vvinn vinn 0 {VCM}
vhi   hi   0 {{vdd}}

* phase levels, static, so every switch sits in its state of phi{phase}
{levels}
von   on   0 {on}
von_b on_b 0 {on_b}

* bias block
xbias vdda 0 ib1 ib2 ib3 ib4 ilosa_bias

{"".join(stage_lines(stage, cells, copies) + chr(10) for stage in bench.stages)}
{bench.extra}
{nodeset}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}.endc
.end
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_ngspice(path: Path) -> str:
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    lower = log.lower()
    if result.returncode != 0 or "error" in lower or "aborted" in lower:
        print(log[-3000:], file=sys.stderr)
        raise MeasureError(f"ngspice failed ({result.returncode}) in {path.name}")
    return log


def operating_point(path: Path) -> dict:
    """Node voltages and branch currents that 'print all' wrote after op."""
    if not path.is_file():
        raise MeasureError(f"{path.name}: no operating point written")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, _, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not 'name = value'") from None
        if not np.isfinite(values[name.strip()]):
            raise MeasureError(f"{path.name} line {number}: {name.strip()} is not finite")
    if not values:
        raise MeasureError(f"{path.name}: empty")
    return values


def complex_columns(path: Path, count: int) -> list:
    names = ["frequency"] + [f"c{k}{part}" for k in range(count) for part in "ri"]
    table = measure.load_table(path, names)
    return [table["frequency"]] + [table[f"c{k}r"] + 1j * table[f"c{k}i"] for k in range(count)]


def combined(voltage_gain, current_gain):
    """Loop gain from a voltage and a current injection at one cut (Middlebrook).

    1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), whatever the impedances on either
    side of the cut.
    """
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def cut_gain(stem: str, cut: Break, workdir: Path):
    """Loop gain of one cut, and the voltage run's columns."""
    columns = complex_columns(workdir / f"{stem}_{cut.loop}_v.txt", 6 if cut.loop == "dm" else 4)
    frequency, fp, fn, bp, bn = columns[:5]
    voltage_gain = -(bp + cut.sign * bn) / (fp + cut.sign * fn)

    current, ip, inn = complex_columns(workdir / f"{stem}_{cut.loop}_i.txt", 2)
    if not np.array_equal(current, frequency):
        raise MeasureError(f"{stem}_{cut.loop}: the two sweeps differ")
    # The zero-volt sources carry what goes on into the forward side, and the
    # rest of the injected current returns into the back side.
    injected = 1 + cut.sign * cut.sign
    onward = -(ip + cut.sign * inn)
    current_gain = (injected - onward) / onward
    return frequency, combined(voltage_gain, current_gain), columns


def stepped(log: str) -> bool:
    return "stepping" in log.lower()


def settled_point(bench: Bench, cells: dict, copies: dict, header: str, netlist: str,
                  phase: int, stem: str, workdir: Path, guess: dict = None) -> dict:
    """An operating point that Newton reached without stepping.

    After gmin stepping ngspice left 10 to 60 nS from every node to ground
    in the solution it reported, which moves a node held through 1 Gohm by
    tenths of a volt. Each run therefore starts again from the point of the
    one before, until a run needs no stepping.
    """
    for attempt in range(ATTEMPTS):
        path = workdir / f"{stem}_start{attempt}.sp"
        path.write_text(deck(bench, cells, copies, header, netlist, phase, stem, guess))
        log = run_ngspice(path)
        guess = operating_point(workdir / f"{stem}_start.txt")
        if not stepped(log):
            return guess
    raise MeasureError(f"{stem}: no operating point without stepping in {ATTEMPTS} runs")


def figures(bench: Bench, workdir: Path, header: str, netlist: str) -> dict:
    cells = subcircuits(Path(netlist).read_text())
    copies = {stage.name: rewire(cells, stage.cell, stage.opamp, f"{stage.cell}_loop")
              for stage in bench.tested}
    tagged = len(bench.tested) > 1
    values, margins, cm_margins = {}, {}, {}

    def key(base, name, phase=None, unit=""):
        words = [base, name if tagged else "", f"phi{phase}" if phase else "", unit]
        return "_".join(word for word in words if word)

    # phi2 starts from the phi1 point, since a cold start of phi2 found no
    # operating point at fast_cold with a larger steered tail in ota3
    guess = None
    for phase in (1, 2):
        stem = f"{bench.name}_phi{phase}"
        guess = settled_point(bench, cells, copies, header, netlist, phase, stem, workdir, guess)
        sweep = workdir / f"{stem}.sp"
        sweep.write_text(deck(bench, cells, copies, header, netlist, phase, stem, guess, True))
        if stepped(run_ngspice(sweep)):
            raise MeasureError(f"{sweep.name}: an operating point needed gmin or source "
                               "stepping, which leaves a shunt on every node")
        point = operating_point(workdir / f"{stem}_op.txt")
        for stage in bench.stages:
            check_point(stage, point)

        for stage in bench.tested:
            name = stage.name
            differential, common = breaks(stage)
            frequency, gain, columns = cut_gain(f"{stem}_{name}", differential, workdir)
            margin = phase_margin(frequency, gain)
            margins[name, phase] = values[key("pm", name, phase, "deg")] = margin.margin_deg
            values[key("fc", name, phase, "mhz")] = margin.crossover_hz / 1e6
            if phase == 2:
                amplifier = (columns[5] - columns[6]) / (columns[1] - columns[2])
                values[key("dc_gain", name, unit="db")] = 20 * np.log10(abs(amplifier[0]))
                values[key("gbw", name, unit="mhz")] = abs(gain_at(frequency, amplifier, GBW_AT))
                current = point.get(f"vidd_{name}#branch")
                if current is None:
                    raise MeasureError(f"{sweep.name}: no supply current of {name}")
                values[key("idd", name, unit="ma")] = current * 1e3

            frequency, gain, _ = cut_gain(f"{stem}_{name}", common, workdir)
            margin = phase_margin(frequency, gain)
            cm_margins[name, phase] = values[key("cm_pm", name, phase, "deg")] = margin.margin_deg

    values["pm_deg"] = worst(margins)
    values["cm_pm_deg"] = worst(cm_margins)
    return values


def environment(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Opamp loop gain in its own integrators")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)

    values = figures(BENCHES[arguments.bench], Path(environment("SIGNOFF_DIR")),
                     environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        sys.exit(1)
