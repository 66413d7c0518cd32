"""Net coupling onto vbn and vcas from every net that moves on a change of phase word."""

import os
import re
import sys
from pathlib import Path

from nenbias.model import segment_on, word_code

CELL = "sink_array"
LINES = ("vbn", "vcas")
CHANNELS = ("i", "q")
SEGMENTS = 4
GATES = tuple(f"{side}_{channel}{segment}" for channel in CHANNELS
              for segment in range(SEGMENTS) for side in ("on", "off"))
TAILS = tuple(f"tail_{channel}{segment}" for channel in CHANNELS for segment in range(SEGMENTS))
OUTPUTS = tuple(f"iout_{channel}" for channel in CHANNELS)
MOVING = GATES + TAILS + OUTPUTS

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(ValueError):
    """Raised on a missing or unreadable netlist."""


def spice_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net(name):
    """Net of a node name, with the pieces that an RC extraction splits off (NET__n) folded back."""
    return name.lower().split("__")[0]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Subcircuit name -> (ports, body lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {fields[1]} opens inside {current}")
            current = fields[1].lower()
            ports = []
            for field in fields[2:]:
                if "=" in field or field.lower() == "params:":
                    break
                ports.append(net(field))
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no open subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(fields)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is never closed")
    return found


def capacitors(body):
    """(net, net, farads) of every capacitor in a subcircuit body."""
    found = []
    for fields in body:
        if fields[0][0].lower() != "c":
            continue
        if len(fields) != 4:
            raise NetlistError(f"capacitor line {' '.join(fields)!r} is not 'Cname node node value'")
        found.append((net(fields[1]), net(fields[2]), spice_value(fields[3])))
    return found


def instance_model(fields):
    names = [field for field in fields[1:] if "=" not in field]
    return names[-1].lower() if names else ""


def check_flat(cell, found, seen=()):
    """Fail on capacitors hidden inside a subcircuit that the cell instantiates."""
    for fields in found[cell][1]:
        if fields[0][0].lower() != "x":
            continue
        model = instance_model(fields)
        if model not in found or model in seen:
            continue
        if capacitors(found[model][1]):
            raise NetlistError(f"{cell} holds capacitors inside subcircuit {model}, which are not read")
        check_flat(model, found, seen + (cell,))


def couplings(text, cell=CELL):
    """Bias line -> {moving net -> capacitance in farads}, from the cell's own capacitors."""
    found = subcircuits(text)
    if cell not in found:
        raise NetlistError(f"no subcircuit {cell}")
    ports, body = found[cell]
    check_flat(cell, found)

    nodes = set(ports)
    for fields in body:
        nodes.update(net(field) for field in fields[1:] if "=" not in field)
    absent = [name for name in LINES + MOVING if name not in nodes]
    if absent:
        raise NetlistError(f"{cell} has no net {', '.join(absent)}")

    result = {line: dict.fromkeys(MOVING, 0.0) for line in LINES}
    for first, second, farads in capacitors(body):
        for line, other in ((first, second), (second, first)):
            if line in result and other in result[line]:
                result[line][other] += farads
    return result


def levels(k):
    """Gate net -> 1 (high) or 0 (low) for phase word k."""
    level_i, level_q, _, _ = word_code(k)
    level = {"i": level_i, "q": level_q}
    gates = {}
    for channel in CHANNELS:
        for segment in range(SEGMENTS):
            on = segment_on(level[channel], segment)
            gates[f"on_{channel}{segment}"] = int(on)
            gates[f"off_{channel}{segment}"] = int(not on)
    return gates


def change_coupling(coupling, start, end):
    """Charge-equivalent capacitance onto one bias line for a change from word start to word end.

    A gate that rises by vdd counts +C(gate, line) and one that falls -C, so a steering pair's
    two edges cancel as far as they match. The tail of a segment that changes side, and the output
    of a channel whose level changes, move by less than vdd in a direction that depends on the
    load. Each counts at a full vdd swing with the sign that adds to the gates' sum.
    """
    before, after = levels(start), levels(end)
    gates = sum((after[gate] - before[gate]) * coupling[gate] for gate in GATES)
    others = 0.0
    for channel in CHANNELS:
        moved = [segment for segment in range(SEGMENTS)
                 if before[f"on_{channel}{segment}"] != after[f"on_{channel}{segment}"]]
        others += sum(coupling[f"tail_{channel}{segment}"] for segment in moved)
        if moved:
            others += coupling[f"iout_{channel}"]
    return gates + others if gates >= 0 else gates - others


def worst_change(coupling):
    """(start, end, signed value) of the change with the largest magnitude."""
    changes = [(start, end, change_coupling(coupling, start, end))
               for start in range(16) for end in range(16) if start != end]
    return max(changes, key=lambda change: abs(change[2]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m nenbias.coupling (reads $SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    try:
        name = os.environ.get("SIGNOFF_NETLIST")
        if not name:
            raise NetlistError("SIGNOFF_NETLIST is not set")
        path = Path(name)
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
        coupling = couplings(path.read_text())
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    for line in LINES:
        start, end, worst = worst_change(coupling[line])
        print(f"onto {line}, worst change: word {start} to word {end}")
        for name in MOVING:
            print(f"  {name:7s} {coupling[line][name] * 1e15:8.4f} fF")
        print(f"{line}_coupling_ff = {abs(worst) * 1e15:.6g}")
        print(f"{line}_moving_total_ff = {sum(coupling[line].values()) * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
