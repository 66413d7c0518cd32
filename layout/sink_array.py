"""Layout of sink_array: the I and Q unit sinks as one common-centroid 8 x 8 grid."""

import math
import sys

import gdstk

# kit layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

# Grid map, top row first. i0..q3 are the segments of cells/sink_array.spice,
# rf the reference units and dm the dummies.
MAP = """
dm q1 i1 q2 i1 q3 i2 dm
dm i2 q1 i3 q0 i0 q2 dm
dm q0 i2 q1 i0 q2 i1 dm
q2 i1 q3 rf rf i3 q1 i2
i1 q1 i3 rf rf q0 i0 q1
q3 i0 q2 i2 q1 i1 q0 i1
i2 q0 i0 q2 i3 q1 i1 q3
dm i1 q1 dm dm i2 q2 dm
"""
ROWS = [line.split() for line in MAP.strip().splitlines()][::-1]

# the tail net that each unit's cascode drain is strapped to
TAIL = {
    "i0": "tail_i0", "i1": "tail_i1", "i2": "tail_i2", "i3": "tail_i3",
    "q0": "tail_q0", "q1": "tail_q1", "q2": "tail_q2", "q3": "tail_q3",
    "rf": "tail_ref",
}
SEGMENTS = [segment for segment in TAIL if segment != "rf"]
UNITS = {"i0": 5, "i1": 9, "i2": 7, "i3": 4, "q0": 5, "q1": 9, "q2": 7, "q3": 4,
         "rf": 4, "dm": 10}

# Every tail net has its own Metal2 track position in every row, so a unit is
# assigned to a segment only by where its Via1 lands. The two tracks nearest the
# vbn line go to tails that never move on a code change: the reference's, and
# that of I segment 0, which is on in every state.
SLOT_Y = [2.38, 2.89, 3.40, 3.91, 4.98, 5.49, 6.00, 6.51, 7.02]
TRACK = {net: SLOT_Y[index] for index, net in enumerate(
    ["tail_ref", "tail_i0", "tail_i1", "tail_q1", "tail_q0",
     "tail_i2", "tail_q2", "tail_i3", "tail_q3"])}

# unit pitch and the placements of the kit devices in a unit
PITCH_X = 9.2
PITCH_Y = 7.6
SINK_Y = 0.65
CASCODE_Y = 2.25
SINK_LENGTH = 8.68
DRAIN_X = 4.15
VBN_Y = 1.87
VCAS_Y = 4.47
VBN_VIA_X = 2.195
VCAS_VIA_X = 7.095

GRID_WIDTH = 7 * PITCH_X + SINK_LENGTH
GRID_HEIGHT = 8 * PITCH_Y
BUS_PITCH = 0.6
LINE = 0.3


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.19)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.19)


def hline(cell, layer, x0, x1, y, width=LINE):
    box(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vline(cell, layer, x, y0, y1, width=LINE):
    box(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def gate_contacts(cell, x0, count, y):
    """A row of poly contacts from x0 at height y, with its poly and Metal1 pads."""
    for index in range(count):
        square(cell, CONT, x0 + 0.08 + 0.34 * index, y, 0.16)
    x1 = x0 + 0.34 * (count - 1) + 0.16
    box(cell, GATPOLY, x0 - 0.07, y - 0.15, x1 + 0.07, y + 0.15)
    return x1


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (round(x, 4), round(y, 4)), layer=PIN[layer][0],
                         texttype=PIN[layer][1]))


def pin(cell, layer, text, x0, y0, x1, y1):
    box(cell, PIN[layer], x0, y0, x1, y1)
    label(cell, layer, text, (x0 + x1) / 2, (y0 + y1) / 2)


def load_devices(path):
    kit = gdstk.read_gds(path)
    devices = {}
    for cell in kit.cells:
        cell.remove(*cell.labels)
        devices[cell.name] = cell
    for name in ("sink_nmos", "cascode_nmos", "switch_nmos"):
        if name not in devices:
            raise SystemExit(f"{path} has no cell {name}")
    return devices


def make_unit(devices):
    unit = gdstk.Cell("sink_unit")
    unit.add(gdstk.Reference(devices["sink_nmos"], (0, SINK_Y)))
    # The cascode is mirrored so that its source lies over the sink drain.
    unit.add(gdstk.Reference(devices["cascode_nmos"], (SINK_LENGTH, CASCODE_Y),
                             rotation=math.pi, x_reflection=True))

    # source to the row's ground rail, mid strap, cascode drain riser
    box(unit, METAL1, 0.07, 0.2, 0.23, SINK_Y)
    box(unit, METAL1, 8.45, SINK_Y + 1.0, 8.61, CASCODE_Y)
    box(unit, METAL1, DRAIN_X - 0.14, SLOT_Y[0] - 0.15, DRAIN_X + 0.14, SLOT_Y[-1] + 0.15)

    # sink gate pad (vbn) and cascode gate pad (vcas)
    gate_contacts(unit, 1.0, 3, VBN_Y)
    box(unit, METAL1, 0.95, VBN_Y - 0.13, 2.45, VBN_Y + 0.13)
    gate_contacts(unit, 5.7, 3, VCAS_Y)
    box(unit, METAL1, 5.65, VCAS_Y - 0.13, 7.4, VCAS_Y + 0.13)
    return unit


def make_dummy(unit):
    """A unit whose gates and drain are tied to its source, with the mid node left floating."""
    dummy = gdstk.Cell("sink_dummy")
    dummy.add(gdstk.Reference(unit))
    box(dummy, METAL1, 0.07, 0.2, 0.23, VCAS_Y + 0.13)
    box(dummy, METAL1, 0.07, VBN_Y - 0.13, 0.95, VBN_Y + 0.13)
    box(dummy, METAL1, 0.07, 2.9, DRAIN_X + 0.14, 3.2)
    box(dummy, METAL1, DRAIN_X - 0.14, VCAS_Y - 0.13, 5.65, VCAS_Y + 0.13)
    return dummy


def make_switch(devices, name, gate_above, drain_stub_y):
    """One steering switch on its own: left strip drain, right strip source."""
    switch = gdstk.Cell(name)
    switch.add(gdstk.Reference(devices["switch_nmos"], (0, -1.0)))
    # gate contact beyond the channel end, with room for a Via1 beside it
    sign = 1 if gate_above else -1
    gate_y = sign * 1.33
    square(switch, CONT, 0.405, gate_y, 0.16)
    box(switch, GATPOLY, 0.255, gate_y - 0.15, 0.555, gate_y + 0.15)
    box(switch, GATPOLY, 0.34, min(0, gate_y), 0.47, max(0, gate_y))
    box(switch, METAL1, 0.275, gate_y - 0.13, 0.94, gate_y + 0.13)
    via1(switch, 0.795, gate_y)
    # drain pad for the Via1 to its Metal2 stub
    box(switch, METAL1, 0.045, drain_stub_y - 0.145, 0.255, drain_stub_y + 0.145)
    via1(switch, 0.15, drain_stub_y)
    return switch


def centroid_offsets():
    """Print each segment's centroid offset in pitches and fail if one is off by more than 0.5/N."""
    failed = []
    for segment in SEGMENTS + ["rf"]:
        places = [(row, column) for row, cells in enumerate(ROWS)
                  for column, token in enumerate(cells) if token == segment]
        count = len(places)
        dx = sum(column for _, column in places) / count - 3.5
        dy = sum(row for row, _ in places) / count - 3.5
        limit = 0.5 / count
        ok = abs(dx) <= limit + 1e-9 and abs(dy) <= limit + 1e-9
        print(f"{segment}: {count} units, centroid offset x {dx:+.4f} y {dy:+.4f} pitch "
              f"(limit {limit:.4f}) {'ok' if ok else 'OUTSIDE'}")
        if not ok:
            failed.append(segment)
    if failed:
        raise SystemExit(f"centroid outside 0.5/N pitch for {', '.join(failed)}")


def check_map():
    if len(ROWS) != 8 or any(len(cells) != 8 for cells in ROWS):
        raise SystemExit("the map is not 8 x 8")
    tokens = [token for cells in ROWS for token in cells]
    counts = {token: tokens.count(token) for token in set(tokens)}
    if counts != UNITS:
        raise SystemExit(f"the map holds {counts}, not {UNITS}")
    centre = {ROWS[row][column] for row in (3, 4) for column in (3, 4)}
    if centre != {"rf"}:
        raise SystemExit("the reference units must fill the four centre places")
    for row, cells in enumerate(ROWS):
        for column, token in enumerate(cells):
            edge = row in (0, 7) or column in (0, 7)
            if token == "dm" and not edge:
                raise SystemExit(f"dummy at row {row} column {column} is not on the edge")
            # I and Q interleave, so no unit has a neighbour of its own channel in its row or column
            for other in (ROWS[row][column + 1] if column < 7 else "",
                          ROWS[row + 1][column] if row < 7 else ""):
                if token[0] in "iq" and other[:1] == token[0]:
                    raise SystemExit(f"row {row} column {column}: {token} beside {other}")


def build(devices_path, out_path):
    check_map()
    centroid_offsets()

    devices = load_devices(devices_path)
    unit = make_unit(devices)
    dummy = make_dummy(unit)
    top = gdstk.Cell("sink_array")

    # units, rails and their taps
    vias = {}
    for row, cells in enumerate(ROWS):
        base = row * PITCH_Y
        for column, token in enumerate(cells):
            x = column * PITCH_X
            if token == "dm":
                top.add(gdstk.Reference(dummy, (x, base)))
                continue
            top.add(gdstk.Reference(unit, (x, base)))
            via1(top, x + VBN_VIA_X, base + VBN_Y)
            via1(top, x + VCAS_VIA_X, base + VCAS_Y)
            net = TAIL[token]
            via1(top, x + DRAIN_X, base + TRACK[net])
            vias.setdefault((row, net), []).append(x + DRAIN_X)
        box(top, ACTIV, -1.0, base - 0.18, GRID_WIDTH, base + 0.18)
        box(top, PSD, -1.03, base - 0.21, GRID_WIDTH + 0.03, base + 0.21)
        box(top, METAL1, -1.1, base - 0.2, GRID_WIDTH, base + 0.2)
        x = -0.9
        while x + 0.16 <= GRID_WIDTH - 0.07:
            square(top, CONT, x + 0.08, base, 0.16)
            x += 0.5

    # ground bus on the left, joining the rails
    box(top, METAL1, -1.1, -0.2, -0.5, 7 * PITCH_Y + 0.2)
    pin(top, METAL1, "vss", -1.1, -0.2, -0.5, 0.2)

    # vbn and vcas: a Metal2 line along every row, Metal3 buses on the left
    vcas_x = -1.9
    vbn_x = -2.5
    ref_x = -3.1
    last_unit = max(column for cells in ROWS for column, token in enumerate(cells)
                    if token != "dm") * PITCH_X
    for row in range(8):
        base = row * PITCH_Y
        hline(top, METAL2, vbn_x - 0.15, last_unit + VBN_VIA_X + 0.2, base + VBN_Y)
        hline(top, METAL2, vcas_x - 0.15, last_unit + VCAS_VIA_X + 0.2, base + VCAS_Y)
        via2(top, vbn_x, base + VBN_Y)
        via2(top, vcas_x, base + VCAS_Y)
    vline(top, METAL3, vbn_x, VBN_Y - 0.15, 7 * PITCH_Y + VBN_Y + 0.15)
    vline(top, METAL3, vcas_x, VCAS_Y - 0.15, 7 * PITCH_Y + VCAS_Y + 0.15)
    pin(top, METAL3, "vbn", vbn_x - 0.15, VBN_Y - 0.15, vbn_x + 0.15, VBN_Y + 0.15)
    pin(top, METAL3, "vcas", vcas_x - 0.15, VCAS_Y - 0.15, vcas_x + 0.15, VCAS_Y + 0.15)

    # steering pairs on the right, one per row, each on its own tail's track
    pair_rows = {"tail_i0": 0, "tail_i1": 1, "tail_q1": 2, "tail_q0": 3,
                 "tail_i2": 4, "tail_q2": 5, "tail_i3": 6, "tail_q3": 7}
    steering = [f"tail_{segment}" for segment in SEGMENTS]
    bus_x = {net: GRID_WIDTH + 0.8 + BUS_PITCH * index for index, net in enumerate(steering)}
    pair_x = GRID_WIDTH + 0.8 + BUS_PITCH * len(steering) + 0.6
    output_x = {"iout_i": pair_x + 3.2, "iout_q": pair_x + 3.8, "vdd": pair_x + 4.4}
    edge_x = pair_x + 5.2
    on_switch = make_switch(devices, "switch_on", True, -0.6)
    off_switch = make_switch(devices, "switch_off", False, 0.6)

    pair_y = {}
    for net, row in pair_rows.items():
        y = row * PITCH_Y + TRACK[net]
        pair_y[net] = y
        segment = net[len("tail_"):]
        top.add(gdstk.Reference(on_switch, (pair_x, y)))
        # the off switch is turned round so that its source faces the on switch's
        top.add(gdstk.Reference(off_switch, (pair_x + 2.41, y), rotation=math.pi,
                                x_reflection=True))
        box(top, METAL1, pair_x + 0.58, y - 0.15, pair_x + 1.83, y + 0.15)
        via1(top, pair_x + 1.205, y)
        hline(top, METAL2, bus_x[net] - 0.15, pair_x + 1.35, y)
        via2(top, bus_x[net], y)

        output = "iout_i" if segment.startswith("i") else "iout_q"
        hline(top, METAL2, pair_x, output_x[output] + 0.15, y - 0.6)
        via2(top, output_x[output], y - 0.6)
        hline(top, METAL2, pair_x + 2.11, output_x["vdd"] + 0.15, y + 0.6)
        via2(top, output_x["vdd"], y + 0.6)

        hline(top, METAL2, pair_x + 0.65, edge_x, y + 1.33)
        pin(top, METAL2, f"on_{segment}", edge_x - 0.3, y + 1.18, edge_x, y + 1.48)
        hline(top, METAL2, pair_x + 1.47, edge_x, y - 1.33)
        pin(top, METAL2, f"off_{segment}", edge_x - 0.3, y - 1.48, edge_x, y - 1.18)

    # tail tracks and their buses
    for (row, net), xs in sorted(vias.items()):
        y = row * PITCH_Y + TRACK[net]
        if net == "tail_ref":
            hline(top, METAL2, ref_x - 0.15, max(xs) + 0.2, y)
            via2(top, ref_x, y)
            continue
        hline(top, METAL2, min(xs) - 0.2, bus_x[net] + 0.15, y)
        via2(top, bus_x[net], y)
    for net in steering:
        ys = [row * PITCH_Y + TRACK[net] for (row, name) in vias if name == net]
        ys.append(pair_y[net])
        vline(top, METAL3, bus_x[net], min(ys) - 0.15, max(ys) + 0.15)

    # outputs and supply
    low = min(pair_y.values()) - 0.75
    high = max(pair_y.values()) + 0.75
    for name in ("iout_i", "iout_q"):
        vline(top, METAL3, output_x[name], low, high)
        pin(top, METAL3, name, output_x[name] - 0.15, low, output_x[name] + 0.15, low + 0.3)

    # reference switch replica on the left, its gate at vdd over the top of the array
    ref_rows = sorted({row for (row, net) in vias if net == "tail_ref"})
    ref_ys = [row * PITCH_Y + TRACK["tail_ref"] for row in ref_rows]
    vline(top, METAL3, ref_x, min(ref_ys) - 0.15, max(ref_ys) + 0.15)
    replica_x = ref_x - 3.0
    replica_y = ref_ys[-1]
    # its drain joins the vbn line of the same row
    vbn_row_y = ref_rows[-1] * PITCH_Y + VBN_Y
    replica = make_switch(devices, "switch_replica", True, vbn_row_y - replica_y)
    top.add(gdstk.Reference(replica, (replica_x, replica_y)))
    box(top, METAL1, replica_x + 0.58, replica_y - 0.15, replica_x + 1.4, replica_y + 0.15)
    via1(top, replica_x + 1.205, replica_y)
    hline(top, METAL2, replica_x + 1.05, ref_x + 0.15, replica_y)
    hline(top, METAL2, replica_x, vbn_x, vbn_row_y)

    supply_y = max(max(pair_y.values()) + 2.0, GRID_HEIGHT + 0.5)
    left_supply_x = replica_x - 1.0
    hline(top, METAL2, left_supply_x - 0.15, replica_x + 0.94, replica_y + 1.33)
    via2(top, left_supply_x, replica_y + 1.33)
    vline(top, METAL3, left_supply_x, replica_y + 1.18, supply_y + 0.15)
    via2(top, left_supply_x, supply_y)
    hline(top, METAL2, left_supply_x - 0.15, output_x["vdd"] + 0.15, supply_y)
    via2(top, output_x["vdd"], supply_y)
    vline(top, METAL3, output_x["vdd"], low, supply_y + 0.15)
    pin(top, METAL3, "vdd", output_x["vdd"] - 0.15, low, output_x["vdd"] + 0.15, low + 0.3)

    library = gdstk.Library("sink_array", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out_path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {out_path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: sink_array.py DEVICES.gds OUT.gds")
    build(sys.argv[1], sys.argv[2])
