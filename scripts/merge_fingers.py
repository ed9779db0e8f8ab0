# =============================================================================
# merge_fingers.py  Parallel MOS fingers of an extraction as one device
# =============================================================================

import re
import sys
from pathlib import Path

MOS       = re.compile(r"sg13_(hv|lv)_[np]mos", re.I)
CAPACITOR = re.compile(r"cap_\w+", re.I)
NUMBER    = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.I)
SCALE     = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SUMMED    = ("w", "ng", "ad", "as", "pd", "ps")
JUNCTION  = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class Unreadable(Exception):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise Unreadable(f"'{text}' is not a number")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def show(value, unit):
    scale = {"u": 1e-6, "p": 1e-12, "": 1}[unit]
    return f"{value / scale:.8g}{unit}"


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def statements(lines):
    """(first line number, physical lines) of each statement, continuations joined."""
    found = []
    for position, line in enumerate(lines, 1):
        if line.startswith("+"):
            last = next((one for one in reversed(found) if not one[1][0].startswith("*")), None)
            if last is None or last[1][0].startswith("."):
                raise Unreadable(f"line {position}: a continuation with no element before it")
            last[1].append(line)
        else:
            found.append((position, [line]))
    return found


def element(text):
    words = text.split()
    named = [word for word in words if "=" in word]
    if named and words[-len(named):] != named:
        raise Unreadable("a word without '=' among the parameters")
    values = {}
    for word in named:
        key, _, value = word.partition("=")
        if not key or not value:
            raise Unreadable(f"'{word}' is no parameter")
        values[key.lower()] = value
    return words[:len(words) - len(named)], values


def mos(positional, values):
    if len(positional) != 6:
        raise Unreadable("a MOS needs drain, gate, source and body")
    missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in values]
    if missing:
        raise Unreadable(f"a MOS without {', '.join(missing)}")
    if number(values.get("m", "1")) != 1:
        raise Unreadable("a MOS with m other than 1")
    sizes = {key: number(values[key]) for key in SUMMED if key != "ng"}
    sizes["ng"] = number(values.get("ng", "1"))
    name, drain, gate, source, body, model = positional
    rest = tuple((key, value) for key, value in values.items() if key not in (*SUMMED, "l", "m"))
    return dict(name=name, drain=drain, gate=gate, source=source, body=body, model=model,
                l=values["l"], length=number(values["l"]), sizes=sizes, rest=rest)


def read(path):
    """(subcircuit name, [(kind, physical lines, MOS or None)])."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Unreadable(f"cannot read it ({error.strerror})") from None
    items, name, ended = [], None, False
    for first, physical in statements(lines):
        text = " ".join([physical[0], *(line[1:] for line in physical[1:])]).strip()
        try:
            if not text or text.startswith("*"):
                items.append(("comment", physical, None))
                continue
            if ended:
                raise Unreadable("text after .ends")
            word = text.split()[0].lower()
            if word == ".subckt":
                if name or len(text.split()) < 2:
                    raise Unreadable("one flat .subckt with a name is expected")
                name = text.split()[1]
                items.append(("subckt", physical, None))
            elif word == ".ends":
                ended = bool(name)
                items.append(("ends", physical, None))
            elif word == ".global":
                items.append(("card", physical, None))
            elif not name:
                raise Unreadable("an element outside the .subckt")
            elif word[0] == "x":
                positional, values = element(text)
                if len(positional) < 3:
                    raise Unreadable("an instance needs nodes and a subcircuit")
                if MOS.fullmatch(positional[-1]):
                    items.append(("mos", physical, mos(positional, values)))
                else:
                    kind = "capacitor" if CAPACITOR.fullmatch(positional[-1]) else "other"
                    items.append((kind, physical, None))
            elif word[0] in "cr":
                positional, _ = element(text)
                if len(positional) != 4:
                    raise Unreadable("a capacitor or resistor needs two nodes and a value")
                number(positional[3])
                items.append(("capacitor" if word[0] == "c" else "other", physical, None))
            else:
                raise Unreadable("no element of this format")
        except Unreadable as error:
            raise Unreadable(f"line {first}: {error}: '{text[:80]}'") from None
    if not ended:
        raise Unreadable("no complete .subckt ... .ends")
    return name, items


# -----------------------------------------------------------------------------
# Merging
# -----------------------------------------------------------------------------

def is_dummy(device, rails):
    if device["drain"] != device["source"]:
        return False
    return device["gate"] == device["drain"] or device["gate"] in rails


def group_key(device):
    return (device["model"].lower(), device["gate"], device["body"],
            frozenset((device["drain"], device["source"])),
            round(device["sizes"]["w"] * 1e9), round(device["length"] * 1e9), device["rest"])


def add(into, device):
    """Junctions follow their net: a finger written source first adds its drain to the source."""
    swapped = device["drain"] != into["drain"]
    for key, value in device["sizes"].items():
        into["sizes"][JUNCTION[key] if swapped and key in JUNCTION else key] += value


def line_of(device):
    sizes = device["sizes"]
    words = [device["name"], device["drain"], device["gate"], device["source"], device["body"],
             device["model"], f"w={show(sizes['w'], 'u')}", f"l={device['l']}", f"ng={sizes['ng']:.0f}",
             *(f"{key}={show(sizes[key], 'p' if key[0] == 'a' else 'u')}" for key in JUNCTION),
             *(f"{key}={value}" for key, value in device["rest"])]
    return " ".join(words)


def merge(items):
    """The lines written, and (MOS read, MOS written, dummies dropped, capacitors)."""
    devices = [device for kind, _, device in items if kind == "mos"]
    rails = {device["body"] for device in devices}  # the body nets
    groups, dummies = {}, 0
    for device in devices:
        if is_dummy(device, rails):
            device["dropped"], dummies = True, dummies + 1
            continue
        kept = groups.setdefault(group_key(device), device | {"sizes": dict(device["sizes"]), "fingers": 0})
        if kept["fingers"]:
            add(kept, device)
            device["dropped"] = True
        kept["fingers"] += 1
        device["merged"] = kept
    lines = []
    for kind, physical, device in items:
        if kind != "mos":
            lines += physical
        elif not device.get("dropped"):
            lines.append(line_of(device["merged"]))
    capacitors = sum(kind == "capacitor" for kind, _, _ in items)
    return lines, (len(devices), len(groups), dummies, capacitors)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = argv[1:]
    try:
        name, items = read(source)
    except Unreadable as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    lines, (read_count, written, dummies, capacitors) = merge(items)
    header = f"* {name}, parallel fingers merged and shorted dummies dropped from {Path(source).name}"
    try:
        Path(target).write_text("\n".join([header, *lines, ""]))
    except OSError as error:
        sys.exit(f"merge_fingers: {target}: cannot write it ({error.strerror})")
    print(f"{name}: {read_count} MOS to {written}, {dummies} shorted dummies dropped, "
          f"{capacitors} capacitors kept")


if __name__ == "__main__":
    main(sys.argv)
