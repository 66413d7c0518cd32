"""Layout of ptat_core: the npn 3 x 3 array, the folded PTAT resistor and the branch PMOS row."""

import sys

import gdstk

from shapes import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, box, check_leg_body, contacts,
                    hline, kit_npn, load_devices, pin, via1, via2, vline, write)

DEVICES = ("npn", "leg", "finger")

# npn array: the kit cells share their substrate rings with their neighbours
NPN_MAP = """
8x 8x 8x
8x 1x 8x
8x 8x 8x
"""
NPN_ROWS = [line.split() for line in NPN_MAP.strip().splitlines()][::-1]
NPN_PITCH_X = 5.8
NPN_PITCH_Y = 6.21
NPN_ORIGIN = (3.35, 3.33)
STRAP_X = 0.73
RISER_Y = 2.0

# PTAT resistor: d is a dummy leg at vss, 1 to 8 the legs in series from ve to vb
LEGS = "d 1 2 3 4 5 6 7 8 d".split()
LEG_LENGTH = 16.69
LEG_WIDTH = 0.5
LEG_PITCH = 1.4
LEG_X = 19.3
HEAD = 0.28

# branch PMOS row: d is an end dummy, A the 1x branch (va), B the 8x branch (vb)
FINGERS = "d A B d".split()
DRAINS = {"A": "va", "B": "vb"}
FINGER_PITCH = 8.38
FINGER_WIDTH = 4.0
ROW_X = 0.5
ROW_Y = 21.3


def npn_centre(row, column):
    return NPN_ORIGIN[0] + column * NPN_PITCH_X, NPN_ORIGIN[1] + row * NPN_PITCH_Y


def check_npn():
    places = [(row, column) for row, cells in enumerate(NPN_ROWS)
              for column, token in enumerate(cells)]
    units = [place for place in places if NPN_ROWS[place[0]][place[1]] == "8x"]
    single = [place for place in places if NPN_ROWS[place[0]][place[1]] == "1x"]
    if len(units) != 8 or single != [(1, 1)]:
        raise SystemExit("the npn map must hold eight 8x units around one 1x unit")
    dx = sum(column for _, column in units) / 8 - 1
    dy = sum(row for row, _ in units) / 8 - 1
    print(f"npn: 8x centroid offset from the 1x unit x {dx:+.3f} y {dy:+.3f} pitch")
    if abs(dx) > 1e-9 or abs(dy) > 1e-9:
        raise SystemExit("the 8x units are not centred on the 1x unit")


def check_orientation(top, npn):
    placed = [reference for reference in top.references if reference.cell is npn]
    turned = [reference for reference in placed
              if reference.rotation or reference.x_reflection or reference.magnification != 1]
    if len(placed) != 9 or turned:
        raise SystemExit(f"{len(placed)} npn units placed, {len(turned)} of them turned")
    print("npn: all nine units in the kit cell's own orientation")


def check_fingers():
    if FINGERS[0] != "d" or FINGERS[-1] != "d":
        raise SystemExit("the PMOS row needs a dummy at each end")
    centre = (len(FINGERS) - 1) / 2
    offsets = {}
    for name in DRAINS:
        places = [index for index, token in enumerate(FINGERS) if token == name]
        offsets[name] = sum(places) / len(places) - centre
    print(f"pmos: finger order {' '.join(FINGERS)}, centroids A {offsets['A']:+.2f} "
          f"B {offsets['B']:+.2f} pitch from the row centre")
    if abs(offsets["A"] + offsets["B"]) > 1e-9:
        raise SystemExit("A and B are not placed symmetrically about the row centre")


def check_legs(leg):
    check_leg_body(leg, LEG_WIDTH, LEG_LENGTH)
    active = [token for token in LEGS if token != "d"]
    if active != [str(index) for index in range(1, 9)] or LEGS[0] != "d" or LEGS[-1] != "d":
        raise SystemExit("legs must run 1 to 8 with a dummy at each end")
    print(f"rppd: {len(active)} legs and 2 end dummies, every one the same cell, body "
          f"{LEG_WIDTH} x {LEG_LENGTH} um, {len(active) * LEG_LENGTH:.2f} um in series")


def draw_npn_array(top, npn):
    for row, cells in enumerate(NPN_ROWS):
        for column, _ in enumerate(cells):
            x, y = npn_centre(row, column)
            top.add(gdstk.Reference(npn, (x, y)))

            # base to collector, and up to the riser via
            box(top, METAL1, x + STRAP_X - 0.15, y - 1.26, x + STRAP_X + 0.15, y + RISER_Y + 0.16)
            via1(top, x + STRAP_X, y + RISER_Y)

    # emitter lines, one a row, with the substrate ring tapped where they cross it
    left = NPN_ORIGIN[0] - 2.9
    right = npn_centre(0, 2)[0] + 2.9
    for row in range(3):
        _, y = npn_centre(row, 0)
        hline(top, METAL2, left - 0.25, right + 0.25, y, 0.6)
        for column in range(4):
            x = left + column * NPN_PITCH_X
            box(top, METAL1, x - 0.18, y - 0.5, x + 0.18, y + 0.5)
            contacts(top, [x], y - 0.34)
            contacts(top, [x], y)
            contacts(top, [x], y + 0.34)
            via1(top, x, y)

    # ve: full lines in the outer rows, stubs in the middle row, joined by two Metal3 lines
    for row in (0, 2):
        _, y = npn_centre(row, 0)
        hline(top, METAL2, npn_centre(row, 0)[0] + STRAP_X - 0.15,
              npn_centre(row, 2)[0] + STRAP_X + 0.15, y + RISER_Y)
    for column in range(3):
        x, y = npn_centre(1, column)
        hline(top, METAL2, x + STRAP_X - 0.25, x + STRAP_X + 0.25, y + RISER_Y)
        via2(top, x + STRAP_X, y + RISER_Y)
    for column in (0, 2):
        x = npn_centre(0, column)[0] + STRAP_X
        for row in (0, 2):
            via2(top, x, npn_centre(row, column)[1] + RISER_Y)
        vline(top, METAL3, x, npn_centre(0, column)[1] + RISER_Y - 0.15,
              npn_centre(2, column)[1] + RISER_Y + 0.15)


def leg_x(index):
    return LEG_X + index * LEG_PITCH


def draw_resistor(top, leg, bottom_y, top_y):
    """Legs placed with their head centres at bottom_y and top_y; returns the ve and vb heads."""
    body_y = bottom_y + HEAD
    ends = {}
    for index, token in enumerate(LEGS):
        x = leg_x(index)
        top.add(gdstk.Reference(leg, (x, body_y)))
        if token == "d":
            # the dummy's heads joined over its own body, down to the vss line
            box(top, METAL1, x + 0.02, bottom_y - 0.15, x + 0.48, top_y + 0.15)
            via1(top, x + 0.25, bottom_y)

    # series links, bottom after odd legs and top after even ones
    for index, token in enumerate(LEGS[:-1]):
        if token == "d" or LEGS[index + 1] == "d":
            continue
        y = bottom_y if int(token) % 2 == 1 else top_y
        box(top, METAL1, leg_x(index) + 0.02, y - 0.15, leg_x(index + 1) + 0.48, y + 0.15)
    ends["ve"] = leg_x(LEGS.index("1")) + 0.25
    ends["vb"] = leg_x(LEGS.index("8")) + 0.25
    return ends


def draw_pmos_row(top, finger):
    """The row of fingers with shared diffusion; returns the x of each source and drain strip."""
    strips = []
    for index, token in enumerate(FINGERS):
        x = ROW_X + index * FINGER_PITCH
        top.add(gdstk.Reference(finger, (x, ROW_Y)))
        strips.append(x + 0.15)

        # gate pad, below the row for the branches and above it for the dummies
        if token == "d":
            pad_y = ROW_Y + FINGER_WIDTH + 0.15
            contact_y = pad_y + 0.3
        else:
            pad_y = ROW_Y - 0.6
            contact_y = pad_y + 0.15
        box(top, GATPOLY, x + 0.34, pad_y, x + 8.34, pad_y + 0.45)
        contacts(top, [x + 0.62 + step for step in range(8)], contact_y)
    strips.append(ROW_X + len(FINGERS) * FINGER_PITCH + 0.15)
    return strips


def build(devices_path, out_path):
    check_npn()
    check_fingers()
    devices = load_devices(devices_path, DEVICES)

    kit_npn(devices["npn"])
    check_legs(devices["leg"])
    top = gdstk.Cell("ptat_core")

    draw_npn_array(top, devices["npn"])
    check_orientation(top, devices["npn"])

    # the 1x unit's riser to Metal3, for va
    centre_x, centre_y = npn_centre(1, 1)
    va_x = centre_x + STRAP_X
    riser_y = centre_y + RISER_Y

    # resistor beside the array, its top heads on the top row's ve line
    ve_y = npn_centre(2, 0)[1] + RISER_Y
    bottom_y = ve_y - 2 * HEAD - LEG_LENGTH
    ends = draw_resistor(top, devices["leg"], bottom_y, ve_y)
    hline(top, METAL2, npn_centre(2, 2)[0] + STRAP_X, ends["ve"] + 0.15, ve_y)
    via1(top, ends["ve"], ve_y)
    vb_x = ends["vb"]
    via1(top, vb_x, ve_y)
    hline(top, METAL2, vb_x - 0.25, vb_x + 0.25, ve_y)
    via2(top, vb_x, ve_y)

    # vss: a Metal3 line down the middle column over the emitter lines, and a Metal2 line
    # under the bottom heads for the dummy legs
    vss_x = centre_x - STRAP_X
    for row in range(3):
        via2(top, vss_x, npn_centre(row, 1)[1])
    hline(top, METAL2, vss_x - 0.15, leg_x(len(LEGS) - 1) + 0.4, bottom_y)
    via2(top, vss_x, bottom_y)
    vline(top, METAL3, vss_x, bottom_y - 0.15, npn_centre(2, 1)[1] + 0.15)
    pin(top, METAL3, "vss", vss_x - 0.15, bottom_y - 0.15, vss_x + 0.15, bottom_y + 0.15)

    # PMOS row
    strips = draw_pmos_row(top, devices["finger"])
    row_top = ROW_Y + FINGER_WIDTH
    supply_y = row_top + 0.3
    tap_y = row_top + 1.05
    block_top = row_top + 1.55

    # sources and dummy drains up into the vdd band, which also holds the well tap
    for index, x in enumerate(strips):
        if index % 2 == 0:
            box(top, METAL1, x - 0.08, row_top - 0.1, x + 0.08, supply_y + 0.05)
    box(top, METAL1, strips[0] - 0.08, supply_y, strips[-1] + 0.08, row_top + 1.3)
    box(top, ACTIV, strips[0] - 0.15, tap_y - 0.2, strips[-1] + 0.15, tap_y + 0.2)
    tap = strips[0]
    while tap <= strips[-1] + 1e-6:
        contacts(top, [tap], tap_y)
        tap += 0.5
    box(top, NWELL, ROW_X - 0.31, ROW_Y - 0.31, strips[-1] + 0.46, block_top)
    pin(top, METAL1, "vdd", strips[0], supply_y + 0.2, strips[0] + 0.6, supply_y + 0.6)

    # vbp under the row, out to the left edge on Metal2
    vbp_y = ROW_Y - 0.45
    left_x = ROW_X - 0.2
    hline(top, METAL1, left_x - 0.15, ROW_X + 3 * FINGER_PITCH, vbp_y, 0.26)
    via1(top, left_x, vbp_y)
    box(top, METAL2, left_x - 0.15, vbp_y - 0.25, left_x + 0.15, vbp_y + 0.25)
    pin(top, METAL2, "vbp", left_x - 0.15, vbp_y - 0.25, left_x + 0.15, vbp_y + 0.25)

    # drains to their Metal3 lines
    drain_y = {"va": ROW_Y + 1.0, "vb": ROW_Y + 3.0}
    line_x = {"va": va_x, "vb": vb_x}
    line_y = {"va": riser_y, "vb": ve_y}
    for index, token in enumerate(FINGERS):
        if token not in DRAINS:
            continue
        net = DRAINS[token]
        x = strips[index] if token == "A" else strips[index + 1]
        y = drain_y[net]
        box(top, METAL1, x - 0.145, y - 0.195, x + 0.145, y + 0.195)
        via1(top, x, y)
        hline(top, METAL2, x - 0.15, line_x[net] + 0.15, y)
        via2(top, line_x[net], y)
    for net in ("va", "vb"):
        x = line_x[net]
        vline(top, METAL3, x, line_y[net] - 0.15, block_top)
        pin(top, METAL3, net, x - 0.15, block_top - 0.3, x + 0.15, block_top)

    write(top, out_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: ptat_core.py DEVICES.gds OUT.gds")
    build(sys.argv[1], sys.argv[2])
