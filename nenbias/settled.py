"""A bench whose DC analyses start from the settled start-up, in two ngspice passes.

    python3 -m nenbias.settled benches/tempco.sp
"""

import os
import re
import sys
from pathlib import Path

from nenbias import spice

# Where Newton and stepping fail, the supplies ramp over 20 us and the circuit runs to 200 us, as
# the generator starts in silicon. At ss, 1.32 V and -40 C that start-up stopped on "timestep too
# small" with 100 ns steps, so a second try takes 20 ns steps and a 50 us ramp.
STARTUPS = ("optran 1 1 1 100n 200u 20u", "optran 1 1 1 20n 200u 50u")
SETTLE = [".control", "{startup}", "op", "set filetype=ascii", "write settled.raw", ".endc", ".end"]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def settle(template, folder, includes):
    """Run the deck's circuit through the ramped start-up and write its node voltages as a
    .nodeset file, whose path is returned."""
    lines = spice.deck_lines(template)
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    circuit = lines[:starts[0]] if starts else [line for line in lines if line.strip().lower() != ".end"]
    title = template.read_text().splitlines()[0]
    failures = []
    for startup in STARTUPS:
        control = [line.format(startup=startup) for line in SETTLE]
        spice.write_deck(folder, "settle", title, includes, circuit + control)
        try:
            spice.ngspice(folder, "settle")
            break
        except RuntimeError as error:
            failures.append(f"{startup}: {error}")
    else:
        raise RuntimeError("no start-up settled: " + "; ".join(failures))
    path = folder / "nodeset.spice"
    path.write_text(nodesets(folder / "settled.raw"))
    return path


def nodesets(raw):
    """.nodeset of every circuit node in an ASCII rawfile of one point. Nodes inside a device
    (named with #) cannot be set and are left out."""
    lines = raw.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + index].split()[1] for index in range(count)]
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise RuntimeError(f"{raw} is not an ASCII rawfile") from None
    values = [float(line.split()[-1]) for line in lines[start:start + count] if line.strip()]
    if len(values) != count:
        raise RuntimeError(f"{raw} holds {len(values)} values for {count} vectors")
    settings = [f"+ {name}={value:.9g}" for name, value in zip(names, values)
                if name.startswith("v(") and "#" not in name]
    if not settings:
        raise RuntimeError(f"{raw} holds no node voltage")
    return "* node voltages of the settled start-up, written at run time\n.nodeset\n" + "\n".join(settings) + "\n"


def figures(log):
    """Every 'name = value' line the deck printed, the last of each name."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m nenbias.settled DECK", file=sys.stderr)
        return 2
    template = spice.ROOT / argv[1]
    folder = Path(os.environ["SIGNOFF_DIR"])
    includes = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    try:
        spice.prepare(folder)
        nodeset = settle(template, folder, includes)
        log = spice.run_deck(template, folder, "bench", includes + (nodeset,))
    except (RuntimeError, OSError, KeyError) as error:
        print(f"settled: {error}", file=sys.stderr)
        return 1
    values = figures(log)
    if not values:
        print(f"settled: {template.name} printed no figure", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
