# =============================================================================
# noise_budget.py  Input-referred noise of the noise bench by source
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path
from typing import Dict, Iterable, List, Mapping, Tuple

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

OSR        = 16
PHASES     = ("phi1", "phi2")
QUANTITIES = ("n1", "n2", "n3")
GROUPS     = ("ota1", "ota2", "ota3", "passive")
OPAMPS     = {"xint1": "ota1", "xint2": "ota2", "xint3": "ota3"}
TOLERANCE  = 1e-6              # relative, sources against onoise_total

# INT2's sampled noise reaches the input through 1/a1^2 = (Ci1/Cs1)^2 with
# first-order shaping, INT3's through 1/(a1*a2*Cx2/Ci3) = 16 with
# second-order shaping.
INT2_GAIN = 25.0
INT3_GAIN = 16.0 ** 2


class NoiseError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Shaping weights
# -----------------------------------------------------------------------------

def shaping_weights(osr: int = OSR) -> Tuple[float, float]:
    """In-band means of |1 - z^-1|^2 and |1 - z^-1|^4 over 0 to fs/(2 OSR)."""
    x = math.pi / osr
    first = 2 - 2 * math.sin(x) / x
    second = 6 - 8 * math.sin(x) / x + math.sin(2 * x) / x
    return first, second


def referral(osr: int = OSR) -> Dict[str, float]:
    """Weight of each sampled quantity in the input-referred in-band power."""
    first, second = shaping_weights(osr)
    return {"n1": 1.0 / osr, "n2": INT2_GAIN * first / osr, "n3": INT3_GAIN * second / osr}


# -----------------------------------------------------------------------------
# ngspice files
# -----------------------------------------------------------------------------

def read_integrated(path) -> Dict[str, List[float]]:
    """Vectors of an ASCII rawfile holding one integrated-noise point.

    A name can repeat (the kit's MOS model lists two flicker sources under
    one name), so every name maps to the list of its values.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII rawfile") from None
    if points != 1:
        raise NoiseError(f"{path}: {points} points, expected one integrated value")

    # Fields are tab-separated, and a source name can hold spaces.
    names = []
    for line in lines[start:start + count]:
        fields = [field for field in line.split("\t") if field.strip()]
        if len(fields) < 2:
            raise NoiseError(f"{path}: unreadable variable line '{line}'")
        name = fields[1].strip()
        match = re.fullmatch(r"v\((.*)\)", name)
        names.append((match.group(1) if match else name).lower())

    values = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise NoiseError(f"{path}: value '{line.strip()}' is not numeric") from None
    if len(values) != count:
        raise NoiseError(f"{path}: {len(values)} values for {count} variables")

    vectors: Dict[str, List[float]] = {}
    for name, value in zip(names, values):
        if not math.isfinite(value):
            raise NoiseError(f"{path}: {name} is not finite")
        vectors.setdefault(name, []).append(value)
    return vectors


def source_powers(vectors: Mapping[str, List[float]]) -> Dict[str, float]:
    """Mean-square output noise of each device, from its own sources.

    ngspice gives every device a total and one entry for each source. The
    device totals are not used, because for the kit's OSDI MOS that entry
    does not hold the device's noise; the sources square-add to
    onoise_total, and that is checked.
    """
    if "onoise_total" not in vectors:
        raise NoiseError("no onoise_total")
    total = vectors["onoise_total"][0] ** 2
    prefix = "onoise_total_"
    names = sorted(name[len(prefix):] for name in vectors if name.startswith(prefix))
    if not names:
        raise NoiseError("no noise sources; run noise with a summary")
    parents = {name for name in names if any(other.startswith(name + "_") for other in names)}

    devices: Dict[str, float] = {}
    for name in names:
        if name in parents:
            continue
        owners = [parent for parent in parents if name.startswith(parent + "_")]
        device = max(owners, key=len) if owners else name
        power = sum(value ** 2 for value in vectors[prefix + name])
        devices[device] = devices.get(device, 0.0) + power

    summed = sum(devices.values())
    if not math.isclose(summed, total, rel_tol=TOLERANCE, abs_tol=0.0):
        raise NoiseError(f"sources add to {summed:.6e} V^2, onoise_total is {total:.6e} V^2")
    return devices


def read_listing(path) -> Dict[str, List[str]]:
    """Nodes of every device in an expanded ngspice listing (listing e)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    nodes: Dict[str, List[str]] = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*\d+\s*:\s*([nr][.\w\[\]]*)\s+(.*)$", line)
        if not match:
            continue
        name, rest = match.group(1).lower(), match.group(2).lower().split()
        terminals = []
        for field in rest:
            if ":" in field or "=" in field:
                break
            terminals.append(field)
        if name.startswith("r") and len(terminals) > 2:
            terminals = terminals[:2]
        nodes[name] = terminals
    if not nodes:
        raise NoiseError(f"{path}: no devices listed")
    return nodes


# -----------------------------------------------------------------------------
# Grouping and referral
# -----------------------------------------------------------------------------

def group_of(device: str, nodes: Iterable[str]) -> str:
    """Opamp whose noise a device is, or passive.

    A schematic integrator holds its opamp as instance xamp. A drawn one is
    flat, and its opamp's own nets keep the prefix xamp_. Bias diodes of a
    drawn opamp touch no such net and count as passive; they carry common
    mode only.
    """
    parts = device.split(".")
    path = parts[1:] if len(parts) > 1 and parts[0] in ("n", "r") else parts
    for instance, opamp in OPAMPS.items():
        if len(path) > 2 and path[0] == instance and path[1] == "xamp":
            return opamp
        if any(node.startswith(instance + ".xamp_") for node in nodes):
            return opamp
    return "passive"


def group_powers(devices: Mapping[str, float], listing: Mapping[str, List[str]]) -> Dict[str, float]:
    groups = {group: 0.0 for group in GROUPS}
    for device, power in devices.items():
        if device not in listing:
            raise NoiseError(f"device {device} is not in the listing")
        groups[group_of(device, listing[device])] += power
    return groups


def input_referred(sampled: Mapping[Tuple[str, str], Mapping[str, float]],
                   osr: int = OSR) -> Dict[str, float]:
    """In-band input-referred power of each group over both phases."""
    weights = referral(osr)
    result = {group: 0.0 for group in GROUPS}
    for quantity in QUANTITIES:
        for phase in PHASES:
            if (quantity, phase) not in sampled:
                raise NoiseError(f"no {quantity} in {phase}")
            for group in GROUPS:
                result[group] += weights[quantity] * sampled[(quantity, phase)][group]
    return result


def figure_from_log(path, name: str) -> float:
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise NoiseError(f"{path}: {len(found)} lines give {name}")
    try:
        return float(found[0])
    except ValueError:
        raise NoiseError(f"{path}: {name} = {found[0]} is not numeric") from None


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(folder) -> Dict[str, float]:
    folder = Path(folder)
    listing = read_listing(folder / "listing.txt")
    sampled = {}
    for quantity in QUANTITIES:
        for phase in PHASES:
            vectors = read_integrated(folder / f"noise_{quantity}_{phase}.raw")
            sampled[(quantity, phase)] = group_powers(source_powers(vectors), listing)
    referred = input_referred(sampled)
    total = sum(referred.values())
    opamp = referred["ota1"] + referred["ota2"] + referred["ota3"]
    ktc_uv = figure_from_log(folder / "run.log", "ktc_uv")
    if not ktc_uv > 0:
        raise NoiseError(f"ktc_uv = {ktc_uv} is not positive")

    uv = lambda power: 1e6 * math.sqrt(power)
    return {
        "vn_in_uv":          uv(total),
        "passive_uv":        uv(referred["passive"]),
        "opamp_uv":          uv(opamp),
        "ota1_uv":           uv(referred["ota1"]),
        "ota2_int2_uv":      uv(referred["ota2"]),
        "ota3_int3_uv":      uv(referred["ota3"]),
        "passive_ktc_ratio": referred["passive"] / (1e-6 * ktc_uv) ** 2,
    }


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except NoiseError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
