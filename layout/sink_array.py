"""Layout of sink_array: the I and Q unit sinks in a common-centroid 6 x 9 grid in a dummy ring."""

import math
import sys

import gdstk

from shapes import (CONT, GATPOLY, METAL1, METAL2, METAL3, box, contact_rail, contacts, hline,
                    load_devices, pin, square, via1, via2, vline, write)

# Grid map, top row first. i0..q3 are the segments of cells/sink_array.spice and rf the
# reference units. A 9-wide checkerboard has no 2 x 2 centre whose colours leave every segment
# a balanced centroid, so the reference sits point-symmetric around the centre.
MAP = """
q2 i1 q3 i2 q0 i1 q1 i2 q1
i0 q1 i0 q1 i1 rf i2 q2 i1
q3 i3 q0 i3 q2 rf q0 i3 q2
i1 q2 i2 rf i0 q0 i0 q1 i2
q1 i1 q1 rf q1 i3 q3 i1 q3
i2 q2 i2 q0 i1 q1 i1 q2 i0
"""
ROWS = [line.split() for line in MAP.strip().splitlines()][::-1]
ROW_COUNT = len(ROWS)
COLUMN_COUNT = len(ROWS[0])

# the tail net that each unit's cascode drain is strapped to
TAIL = {
    "i0": "tail_i0", "i1": "tail_i1", "i2": "tail_i2", "i3": "tail_i3",
    "q0": "tail_q0", "q1": "tail_q1", "q2": "tail_q2", "q3": "tail_q3",
    "rf": "tail_ref",
}
SEGMENTS = [segment for segment in TAIL if segment != "rf"]
UNITS = {"i0": 5, "i1": 9, "i2": 7, "i3": 4, "q0": 5, "q1": 9, "q2": 7, "q3": 4, "rf": 4}

# Every tail has its own Metal2 track position in every row, within the reach of the cascode
# drain, so a unit is assigned to a segment only by where its Via1 lands. The tails that move on
# a code change take the lower tracks. The static ones (segments 0 and the reference) lie next
# to a vss shield line, and the vcas line runs beyond that shield.
TRACK = {
    "tail_i1": 0.85, "tail_q1": 1.35, "tail_i2": 1.85, "tail_q2": 2.35,
    "tail_i3": 2.85, "tail_q3": 3.35,
    "tail_q0": 3.85, "tail_i0": 4.35, "tail_ref": 4.85,
}
SHIELD_Y = 5.49
VCAS_Y = 6.2
VBN_Y = 8.1

# Under every row the unit sources share a vsrc rail, and just below it a narrow substrate tap
# keeps the bodies at vss. Both fit between the row's devices and the vbn line of the row below.
TAP_Y = -0.16
TAP_ACTIVE = 0.3
TAP_METAL = 0.22
VSRC_Y = 0.32
VSRC_WIDTH = 0.22

# unit pitch and the kit devices in a unit
PITCH_X = 11.0
PITCH_Y = 8.7
DEVICE_Y = 0.65
SINK_WIDTH = 7.0
CASCODE_X = 6.98
CASCODE_WIDTH = 4.5
DRAIN_X = CASCODE_X + 3.595
RISER_TOP = max(max(TRACK.values()) + 0.15, DEVICE_Y + CASCODE_WIDTH)
STRIPE_WIDTH = 1.0

# steering switch: channel width, and the gate contact's offset beyond the channel's middle
SWITCH_WIDTH = 3.0
GATE_OFFSET = SWITCH_WIDTH / 2 + 0.33

TRACK_WIDTH = 0.28
BUS_PITCH = 0.6
DEVICES = ("sink_nmos", "cascode_nmos", "stripe_sink_nmos", "stripe_cascode_nmos", "switch_nmos",
           "footer_nmos")

# footer, in the free corner left of the buses below the reference's switch replica
FOOTER_X = -9.6
FOOTER_ROW = 3
FOOTER_TAP_Y = 4.2


def sink_gate_contacts(cell, top):
    """Poly pad and contact row over the whole length of a sink gate whose poly ends at top."""
    box(cell, GATPOLY, 0.34, top - 0.03, 6.34, top + 0.42)
    contacts(cell, [0.62 + index for index in range(6)], top + 0.27)


def cascode_gate_neck(cell):
    """Poly neck from the cascode gate up to a contact pad under the vcas line; returns its x."""
    neck_x = CASCODE_X + 1.34
    box(cell, GATPOLY, neck_x, DEVICE_Y + CASCODE_WIDTH + 0.15, neck_x + 1.0, VCAS_Y - 0.3)
    contacts(cell, [neck_x + 0.25, neck_x + 0.75], VCAS_Y - 0.45)
    return neck_x


def make_unit(devices):
    unit = gdstk.Cell("sink_unit")
    unit.add(gdstk.Reference(devices["sink_nmos"], (0, DEVICE_Y)))
    unit.add(gdstk.Reference(devices["cascode_nmos"], (CASCODE_X, DEVICE_Y)))
    sink_top = DEVICE_Y + SINK_WIDTH
    cascode_top = DEVICE_Y + CASCODE_WIDTH

    # Metal1 plates on the vsrc rail cover both gates, so that no track above sees vbn or vcas
    # poly. The sink's plate is its own source strip widened. They keep 0.22 um from the strips
    # (wide Metal1 spacing).
    plate_bottom = VSRC_Y - VSRC_WIDTH / 2
    box(unit, METAL1, 0.07, plate_bottom, 6.23, sink_top)
    box(unit, METAL1, CASCODE_X + 0.45, plate_bottom, CASCODE_X + 3.23, cascode_top)

    # mid strap and cascode drain riser
    box(unit, METAL1, 6.45, DEVICE_Y, CASCODE_X + 0.23, cascode_top)
    box(unit, METAL1, CASCODE_X + 3.45, DEVICE_Y, CASCODE_X + 3.74, RISER_TOP)

    # sink gate contacts, under the row's vbn line
    sink_gate_contacts(unit, sink_top + 0.18)

    # cascode gate: a poly neck up to its pad and the Via1 to the vcas line
    neck_x = cascode_gate_neck(unit)
    box(unit, METAL1, neck_x + 0.05, VCAS_Y - 0.58, neck_x + 0.95, VCAS_Y + 0.15)
    via1(unit, neck_x + 0.5, VCAS_Y)
    return unit


def shield_drop(cell, strip_x):
    """Via1 from the vss shield line down to a dummy's source strip at strip_x."""
    box(cell, METAL1, strip_x - 0.125, SHIELD_Y - 0.15, strip_x + 0.125, SHIELD_Y + 0.15)
    via1(cell, strip_x, SHIELD_Y)


def make_left_dummy(devices):
    """A cascode with gate and source at vss and a floating drain, where a unit's would be.
    The vsrc rail passes under it, so it takes vss from the shield line above."""
    dummy = gdstk.Cell("dummy_left")
    x = CASCODE_X
    dummy.add(gdstk.Reference(devices["cascode_nmos"], (x, DEVICE_Y)))
    box(dummy, METAL1, x + 0.07, DEVICE_Y, x + 0.23, VCAS_Y - 0.32)
    shield_drop(dummy, x + 0.15)
    neck_x = cascode_gate_neck(dummy)
    box(dummy, METAL1, x + 0.07, VCAS_Y - 0.58, neck_x + 0.95, VCAS_Y - 0.32)
    return dummy


def make_right_dummy(devices):
    """A sink with gate and source at vss and a floating drain, where a unit's would be. Its
    source strip ties the row's tap rail to the shield line's end."""
    dummy = gdstk.Cell("dummy_right")
    top = DEVICE_Y + SINK_WIDTH
    dummy.add(gdstk.Reference(devices["sink_nmos"], (0, DEVICE_Y)))
    box(dummy, METAL1, 0.07, TAP_Y, 0.23, VBN_Y + 0.13)
    shield_drop(dummy, 0.15)
    sink_gate_contacts(dummy, top + 0.18)
    box(dummy, METAL1, 0.07, VBN_Y - 0.13, 5.96, VBN_Y + 0.13)
    return dummy


def make_stripe(devices):
    """A short sink and cascode in series over a rail at y 0, all but their middle node at vss."""
    stripe = gdstk.Cell("dummy_stripe")
    top = DEVICE_Y + STRIPE_WIDTH
    stripe.add(gdstk.Reference(devices["stripe_sink_nmos"], (0, DEVICE_Y)))
    stripe.add(gdstk.Reference(devices["stripe_cascode_nmos"], (CASCODE_X, DEVICE_Y)))
    box(stripe, METAL1, 6.45, DEVICE_Y, CASCODE_X + 0.23, top)

    # sink source and gate to the rail
    sink_gate_contacts(stripe, top + 0.18)
    box(stripe, METAL1, 0.07, 0, 0.23, top + 0.58)
    box(stripe, METAL1, 0.07, top + 0.32, 5.96, top + 0.58)

    # cascode drain and gate to the rail
    box(stripe, GATPOLY, CASCODE_X + 0.34, top + 0.15, CASCODE_X + 3.34, top + 0.6)
    contacts(stripe, [CASCODE_X + 0.74 + index for index in range(3)], top + 0.45)
    box(stripe, METAL1, CASCODE_X + 3.45, 0, CASCODE_X + 3.61, top + 0.58)
    box(stripe, METAL1, CASCODE_X + 0.57, top + 0.32, CASCODE_X + 3.61, top + 0.58)
    return stripe


def make_switch(devices, name, gate_above, drain_stub_y):
    """One steering switch on its own: left strip drain, right strip source."""
    switch = gdstk.Cell(name)
    switch.add(gdstk.Reference(devices["switch_nmos"], (0, -SWITCH_WIDTH / 2)))
    # gate contact beyond the channel end, with room for a Via1 beside it
    sign = 1 if gate_above else -1
    gate_y = sign * GATE_OFFSET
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
    centre_row = (ROW_COUNT - 1) / 2
    centre_column = (COLUMN_COUNT - 1) / 2
    failed = []
    for segment in SEGMENTS + ["rf"]:
        places = [(row, column) for row, cells in enumerate(ROWS)
                  for column, token in enumerate(cells) if token == segment]
        count = len(places)
        dx = sum(column for _, column in places) / count - centre_column
        dy = sum(row for row, _ in places) / count - centre_row
        limit = 0.5 / count
        ok = abs(dx) <= limit + 1e-9 and abs(dy) <= limit + 1e-9
        print(f"{segment}: {count} units, centroid offset x {dx:+.4f} y {dy:+.4f} pitch "
              f"(limit {limit:.4f}) {'ok' if ok else 'OUTSIDE'}")
        if not ok:
            failed.append(segment)
    if failed:
        raise SystemExit(f"centroid outside 0.5/N pitch for {', '.join(failed)}")


def check_map():
    if any(len(cells) != COLUMN_COUNT for cells in ROWS):
        raise SystemExit("the map's rows differ in length")
    tokens = [token for cells in ROWS for token in cells]
    counts = {token: tokens.count(token) for token in set(tokens)}
    if counts != UNITS:
        raise SystemExit(f"the map holds {counts}, not {UNITS}")
    for row, cells in enumerate(ROWS):
        for column, token in enumerate(cells):
            distance = math.hypot(row - (ROW_COUNT - 1) / 2, column - (COLUMN_COUNT - 1) / 2)
            if token == "rf" and distance > 2:
                raise SystemExit(f"reference unit at row {row} column {column} is off the centre")
            # I and Q interleave, so no unit has a neighbour of its own channel in its row or column
            for other in (ROWS[row][column + 1] if column < COLUMN_COUNT - 1 else "",
                          ROWS[row + 1][column] if row < ROW_COUNT - 1 else ""):
                if token[0] in "iq" and other[:1] == token[0]:
                    raise SystemExit(f"row {row} column {column}: {token} beside {other}")


def ring_places():
    """Grid place -> dummy kind, for the stripes around the grid."""
    ring = {}
    for row in range(ROW_COUNT):
        ring[(row, -1)] = "left"
        ring[(row, COLUMN_COUNT)] = "right"
    for column in range(COLUMN_COUNT):
        ring[(-1, column)] = "bottom"
        ring[(ROW_COUNT, column)] = "top"
    return ring


def check_ring(ring):
    """Fail unless every active place has a unit or a dummy drawn on all four sides."""
    active = {(row, column) for row in range(ROW_COUNT) for column in range(COLUMN_COUNT)}
    drawn = set(ring) | active
    bare = []
    for row, column in sorted(active):
        for side in ((row - 1, column), (row + 1, column), (row, column - 1), (row, column + 1)):
            if side not in drawn:
                bare.append(f"row {row} column {column} toward {side}")
    if bare:
        raise SystemExit("active places with no device beside them: " + "; ".join(bare))
    kinds = {kind: list(ring.values()).count(kind) for kind in ("left", "right", "bottom", "top")}
    print(f"ring: all {ROW_COUNT * COLUMN_COUNT} active places have devices on four sides "
          f"({', '.join(f'{count} {kind}' for kind, count in kinds.items())} dummies)")


def build(devices_path, out_path):
    check_map()
    centroid_offsets()
    ring = ring_places()
    check_ring(ring)

    devices = load_devices(devices_path, DEVICES)
    unit = make_unit(devices)
    dummies = {"left": make_left_dummy(devices), "right": make_right_dummy(devices)}
    stripe = make_stripe(devices)
    top = gdstk.Cell("sink_array")

    grid_width = COLUMN_COUNT * PITCH_X
    grid_height = ROW_COUNT * PITCH_Y
    last_unit = (COLUMN_COUNT - 1) * PITCH_X

    # left buses: vss nearest the grid, then vcas, vbn and the reference tail
    vss_x = -4.6
    vcas_x = -5.2
    vbn_x = -5.8
    ref_x = -6.4
    rail_right = grid_width + 6.68

    # units and their tail vias
    vias = {}
    for row, cells in enumerate(ROWS):
        base = row * PITCH_Y
        for column, token in enumerate(cells):
            x = column * PITCH_X
            top.add(gdstk.Reference(unit, (x, base)))
            net = TAIL[token]
            via1(top, x + DRAIN_X, base + TRACK[net])
            vias.setdefault((row, net), []).append(x + DRAIN_X)

    # dummy ring
    for (row, column), kind in ring.items():
        if kind in dummies:
            top.add(gdstk.Reference(dummies[kind], (column * PITCH_X, row * PITCH_Y)))
        elif kind == "top":
            top.add(gdstk.Reference(stripe, (column * PITCH_X, grid_height)))
        else:
            top.add(gdstk.Reference(stripe, (column * PITCH_X, 0), x_reflection=True))

    # substrate rails, one under every row and one over the top, joined by the vss bus
    # The top rail has no vsrc rail beside it and keeps the full width.
    tap_ys = [row * PITCH_Y + TAP_Y for row in range(ROW_COUNT)] + [grid_height]
    for row, y in enumerate(tap_ys):
        if row < ROW_COUNT:
            contact_rail(top, vss_x - 0.2, rail_right, y, substrate=True,
                         active_width=TAP_ACTIVE, metal_width=TAP_METAL)
        else:
            contact_rail(top, vss_x - 0.2, rail_right, y, substrate=True)
        via1(top, vss_x, y)
        box(top, METAL2, vss_x - 0.15, y - 0.25, vss_x + 0.15, y + 0.25)
        via2(top, vss_x, y)
    vline(top, METAL3, vss_x, tap_ys[0] - 0.25, grid_height + 0.15)
    pin(top, METAL3, "vss", vss_x - 0.15, tap_ys[0] - 0.25, vss_x + 0.15, tap_ys[0] + 0.05)

    # vsrc rails under the unit sources, joined by the vsrc bus left of the other buses
    # The rail stops short of the right dummies, whose sources are at vss.
    vsrc_x = ref_x - 0.6
    vsrc_right = last_unit + CASCODE_X + 3.23
    vsrc_ys = [row * PITCH_Y + VSRC_Y for row in range(ROW_COUNT)]
    for y in vsrc_ys:
        hline(top, METAL1, vsrc_x - 0.2, vsrc_right, y, VSRC_WIDTH)
        via1(top, vsrc_x, y)
        box(top, METAL2, vsrc_x - 0.15, y - 0.25, vsrc_x + 0.15, y + 0.25)
        via2(top, vsrc_x, y)
    vline(top, METAL3, vsrc_x, vsrc_ys[0] - 0.25, vsrc_ys[-1] + 0.25)
    pin(top, METAL3, "vsrc", vsrc_x - 0.15, vsrc_ys[0] - 0.25, vsrc_x + 0.15, vsrc_ys[0] + 0.05)

    # per row: vbn on Metal1 over the sinks, vcas and the vss shield on Metal2
    for row in range(ROW_COUNT):
        base = row * PITCH_Y
        hline(top, METAL1, vbn_x - 0.15, last_unit + 5.96, base + VBN_Y, 0.26)
        via1(top, vbn_x, base + VBN_Y)
        hline(top, METAL2, vbn_x - 0.25, vbn_x + 0.25, base + VBN_Y)
        via2(top, vbn_x, base + VBN_Y)
        hline(top, METAL2, vcas_x - 0.15, last_unit + CASCODE_X + 2.04, base + VCAS_Y)
        via2(top, vcas_x, base + VCAS_Y)
        hline(top, METAL2, vss_x - 0.15, grid_width + 0.3, base + SHIELD_Y, TRACK_WIDTH)
        via2(top, vss_x, base + SHIELD_Y)

        # A vss cover over the vbn line and the next rail keeps the next row's lowest track
        # from seeing vcas and vbn.
        cover = base + PITCH_Y
        box(top, METAL2, vss_x - 0.15, cover - 0.95, last_unit + CASCODE_X + 3.74, cover + 0.14)
        for column in range(COLUMN_COUNT):
            via1(top, column * PITCH_X + 3.0, tap_ys[row + 1])
    vline(top, METAL3, vbn_x, VBN_Y - 0.15, (ROW_COUNT - 1) * PITCH_Y + VBN_Y + 0.15)
    vline(top, METAL3, vcas_x, VCAS_Y - 0.15, (ROW_COUNT - 1) * PITCH_Y + VCAS_Y + 0.15)
    pin(top, METAL3, "vbn", vbn_x - 0.15, VBN_Y - 0.15, vbn_x + 0.15, VBN_Y + 0.15)
    pin(top, METAL3, "vcas", vcas_x - 0.15, VCAS_Y - 0.15, vcas_x + 0.15, VCAS_Y + 0.15)

    # steering pairs on the right, two in the gap above each of the lower rows
    steering = [f"tail_{segment}" for segment in SEGMENTS]
    bus_x = {net: grid_width + 7.6 + BUS_PITCH * index for index, net in enumerate(steering)}
    pair_x = grid_width + 7.6 + BUS_PITCH * len(steering) + 0.6
    output_x = {"iout_i": pair_x + 3.2, "iout_q": pair_x + 3.8, "vdd": pair_x + 4.4}
    edge_x = pair_x + 5.2
    on_switch = make_switch(devices, "switch_on", True, -0.6)
    off_switch = make_switch(devices, "switch_off", False, 0.6)

    pair_y = {}
    for index, net in enumerate(["tail_i0", "tail_q0", "tail_i1", "tail_q1",
                                 "tail_i2", "tail_q2", "tail_i3", "tail_q3"]):
        y = (index // 2) * PITCH_Y + (5.0 if index % 2 == 0 else 9.35)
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

        hline(top, METAL2, pair_x + 0.65, edge_x, y + GATE_OFFSET)
        pin(top, METAL2, f"on_{segment}", edge_x - 0.3, y + GATE_OFFSET - 0.15, edge_x,
            y + GATE_OFFSET + 0.15)
        hline(top, METAL2, pair_x + 1.47, edge_x, y - GATE_OFFSET)
        pin(top, METAL2, f"off_{segment}", edge_x - 0.3, y - GATE_OFFSET - 0.15, edge_x,
            y - GATE_OFFSET + 0.15)

    # tail tracks and their buses
    for (row, net), xs in sorted(vias.items()):
        y = row * PITCH_Y + TRACK[net]
        if net == "tail_ref":
            hline(top, METAL2, ref_x - 0.15, max(xs) + 0.2, y, TRACK_WIDTH)
            via2(top, ref_x, y)
            continue
        hline(top, METAL2, min(xs) - 0.2, bus_x[net] + 0.15, y, TRACK_WIDTH)
        via2(top, bus_x[net], y)
    for net in steering:
        ys = [row * PITCH_Y + TRACK[net] for (row, name) in vias if name == net]
        ys.append(pair_y[net])
        vline(top, METAL3, bus_x[net], min(ys) - 0.15, max(ys) + 0.15)

    # outputs
    low = min(pair_y.values()) - 0.75
    high = max(pair_y.values()) + 0.75
    for name in ("iout_i", "iout_q"):
        vline(top, METAL3, output_x[name], low, high)
        pin(top, METAL3, name, output_x[name] - 0.15, low, output_x[name] + 0.15, low + 0.3)

    # reference switch replica on the left, its drain the iref pin
    ref_ys = sorted(row * PITCH_Y + TRACK["tail_ref"] for (row, net) in vias if net == "tail_ref")
    vline(top, METAL3, ref_x, ref_ys[0] - 0.15, ref_ys[-1] + 0.15)
    replica_x = ref_x - 3.0
    replica_y = ref_ys[-1]
    replica = make_switch(devices, "switch_replica", True, -0.6)
    top.add(gdstk.Reference(replica, (replica_x, replica_y)))
    box(top, METAL1, replica_x + 0.58, replica_y - 0.15, replica_x + 1.4, replica_y + 0.15)
    via1(top, replica_x + 1.205, replica_y)
    hline(top, METAL2, replica_x + 1.05, ref_x + 0.15, replica_y)
    left_supply_x = replica_x - 1.0
    hline(top, METAL2, left_supply_x - 0.6, replica_x + 0.3, replica_y - 0.6)
    pin(top, METAL2, "iref", left_supply_x - 0.6, replica_y - 0.75, left_supply_x - 0.3,
        replica_y - 0.45)

    # vdd to the off switches
    vline(top, METAL3, output_x["vdd"], low, high)
    pin(top, METAL3, "vdd", output_x["vdd"] - 0.15, low, output_x["vdd"] + 0.15, low + 0.3)

    # footer, two fingers with the drain in the middle, straight onto its row's vsrc rail
    footer_base = FOOTER_ROW * PITCH_Y
    top.add(gdstk.Reference(devices["footer_nmos"], (FOOTER_X, footer_base + DEVICE_Y)))
    footer_top = footer_base + DEVICE_Y + 3.0
    hline(top, METAL1, FOOTER_X + 0.5, vsrc_x, footer_base + VSRC_Y, VSRC_WIDTH)
    box(top, METAL1, FOOTER_X + 0.58, footer_base + VSRC_Y, FOOTER_X + 0.74,
        footer_base + DEVICE_Y)

    # footer sources to a tap of their own, which runs to the vss bus
    tap_y = footer_base + FOOTER_TAP_Y
    contact_rail(top, FOOTER_X - 0.3, vss_x + 0.2, tap_y, substrate=True)
    for strip_x in (FOOTER_X + 0.07, FOOTER_X + 1.09):
        box(top, METAL1, strip_x, footer_top, strip_x + 0.16, tap_y)
    via1(top, vss_x, tap_y)
    box(top, METAL2, vss_x - 0.15, tap_y - 0.25, vss_x + 0.15, tap_y + 0.25)
    via2(top, vss_x, tap_y)

    # pdb: the footer's gates joined under the device, then the replica's gate and the pin
    gate_y = footer_base + 0.33
    pdb_x = left_supply_x
    contact_x = pdb_x + 0.4
    box(top, GATPOLY, contact_x - 0.15, gate_y - 0.15, FOOTER_X + 0.98,
        footer_base + DEVICE_Y - 0.15)
    square(top, CONT, contact_x, gate_y, 0.16)
    box(top, METAL1, pdb_x - 0.15, gate_y - 0.15, contact_x + 0.15, gate_y + 0.15)
    via1(top, pdb_x, gate_y)
    hline(top, METAL2, left_supply_x - 0.6, pdb_x + 0.15, gate_y)
    via2(top, pdb_x, gate_y)
    vline(top, METAL3, pdb_x, gate_y - 0.15, replica_y + GATE_OFFSET + 0.15)
    hline(top, METAL2, pdb_x - 0.15, replica_x + 0.94, replica_y + GATE_OFFSET)
    via2(top, pdb_x, replica_y + GATE_OFFSET)
    pin(top, METAL2, "pdb", left_supply_x - 0.6, gate_y - 0.15, left_supply_x - 0.3,
        gate_y + 0.15)

    write(top, out_path)

if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: sink_array.py DEVICES.gds OUT.gds")
    build(sys.argv[1], sys.argv[2])
