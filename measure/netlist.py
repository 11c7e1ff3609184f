"""Reading a cell out of the netlist that sign-off simulates."""

import re

from .response import MeasurementError


def subcircuit(text, name):
    """The lines of one .subckt block, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise MeasurementError(f"the netlist holds no complete subcircuit {name}")


def input_diffusion_nets(lines):
    """The drain and source nets of the input pair, found by the pair's gates.

    Magic lists a finger's drain or its source first, as the finger happens to face,
    so both diffusion nets of every input device are taken.
    """
    found = {}
    for line in lines:
        words = line.split()
        if len(words) > 4 and words[0][0] in "xX" and "sky130_fd_pr__nfet_01v8" in words \
                and words[2] in ("inp", "inn"):
            found.setdefault(words[2], set()).update((words[1], words[3]))
    if set(found) != {"inp", "inn"}:
        raise MeasurementError("no input device with its gate on inp or inn")
    return found["inp"] | found["inn"]


def compensation_devices(lines):
    """Indices of the nfet capacitors across R.

    Those are the nfets whose drain, gate and source all sit on the input pair's
    drain and source nets. Only the capacitors join two of those nets by a gate.
    """
    sources = input_diffusion_nets(lines)
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 4 and words[0][0] in "xX" and "sky130_fd_pr__nfet_01v8" in words \
                and set(words[1:4]) <= sources:
            found.append(index)
    if not found:
        raise MeasurementError("no compensation capacitor found across R")
    return found


def renamed(lines, name):
    """The subcircuit's lines with its .subckt line naming it NAME."""
    header, count = re.subn(r"^(\.subckt\s+)\S+", rf"\g<1>{name}", lines[0], flags=re.I)
    if count != 1:
        raise MeasurementError(f"{lines[0]!r} is not a .subckt line")
    return [header, *lines[1:]]


def without_compensation(lines):
    """The cell as a subcircuit transconductor_bare, less the nfet capacitors across R."""
    dropped = set(compensation_devices(lines))
    kept = [line for index, line in enumerate(lines) if index not in dropped]
    return renamed(kept, "transconductor_bare"), len(dropped)


JUNCTION_TERMS = ("ad", "as", "pd", "ps")


def device_terms(line, names=JUNCTION_TERMS + ("w", "l")):
    """The named parameters of one device line, as numbers; each must appear exactly once."""
    pairs = [word.split("=", 1) for word in line.split()[1:] if "=" in word]
    terms = {}
    for name in names:
        values = [value for key, value in pairs if key.lower() == name]
        if len(values) != 1:
            raise MeasurementError(f"{len(values)} values of {name} in {line!r}")
        terms[name] = spice_number(values[0])
    return terms


def drawn_junctions(schematic_lines):
    """The junction terms of the schematic's capacitors across R, which are drawn as single fingers."""
    terms = [device_terms(schematic_lines[index]) for index in compensation_devices(schematic_lines)]
    if any(term != terms[0] for term in terms):
        raise MeasurementError("the compensation capacitors differ in size or junctions")
    return terms[0]


def with_junctions(lines, drawn, name):
    """The cell as subcircuit NAME, with its capacitors across R given the drawn ad, as, pd and ps.

    Every capacitor must have the drawn W and L, so the terms belong to it.
    """
    changed = compensation_devices(lines)
    result = list(lines)
    for index in changed:
        terms = device_terms(lines[index])
        if any(abs(terms[size] - drawn[size]) > 1e-3 * drawn[size] for size in ("w", "l")):
            raise MeasurementError(f"{lines[index]!r} is not the drawn W={drawn['w']:g} L={drawn['l']:g}")
        words = []
        for word in lines[index].split():
            key = word.split("=", 1)[0].lower()
            words.append(f"{key}={drawn[key]:g}" if "=" in word and key in JUNCTION_TERMS else word)
        result[index] = " ".join(words)
    return renamed(result, name), len(changed)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE number with its scale suffix (30f, 1p, 2.2meg); trailing unit letters are ignored."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not found:
        raise MeasurementError(f"{word!r} is not a SPICE number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def element_value(text, name):
    """The value of a two-terminal element (a capacitor, say), found by its name."""
    matches = [line.split() for line in text.splitlines()
               if line.split() and line.split()[0].lower() == name.lower()]
    if len(matches) != 1:
        raise MeasurementError(f"{len(matches)} elements named {name}")
    if len(matches[0]) < 4:
        raise MeasurementError(f"{name} has no value")
    return spice_number(matches[0][3])
