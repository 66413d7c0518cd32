"""Layout of array_bias: the vbp copies in one row over the interleaved vr divider, the vr diode and
cascode replicas at the left end, the level shift, holds and pd inverters at the right end."""

import sys

import gdstk

from shapes import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, box, check_leg_body,
                    contact_rail, contacts, hline, kit_npn, load_devices, pin, square, via1, via2,
                    vline, write)

DEVICES = ("npn", "leg", "finger", "cascode_nmos", "shift_nmos", "pull_nmos", "hold_nmos",
           "inverter_nmos", "inverter_pmos")

# vbp copies, left to right: d a dummy, Q into the vr diode, R into iref, C into the vcas branch
COPIES = "d Q R C R Q d".split()
COPY_DRAINS = {"Q": "vq", "R": "iref", "C": "vcas"}

# Each copy has diffusion of its own, 0.21 um from the next, so that every copy has the same
# orientation and the row can be symmetric with five copies.
COPY_PITCH = 8.89
COPY_LENGTH = 8.0
COPY_WIDTH = 4.0

# vr divider, bottom leg first: d a dummy at vss, 1 a leg of R1, 2 a leg of R2. The legs run
# along x with their heads at both ends.
LEGS = "d 2 2 2 1 2 2 2 2 2 1 2 2 2 2 2 1 2 2 2 d".split()
LEG_LENGTH = 85.9
LEG_WIDTH = 0.5
LEG_PITCH = 0.7
LEG_X = 2.0
LEG_Y = 0.2
HEAD = 0.28

# vertical tracks beside the divider: vq and vr on the left, the R1 link and vss on the right
VQ_X = 0.35
VR_X = 0.97
LEFT_HEAD_X = LEG_X - HEAD
RIGHT_HEAD_X = LEG_X + LEG_LENGTH + HEAD
RIGHT_X = RIGHT_HEAD_X + 0.75

# substrate rail between the divider and the devices, tied to the bottom of the npn's ring
RAIL_Y = 15.64
NPN_AT = (3.4, 18.55)
STRAP_X = 0.73
RISER_Y = 2.0

# cascode replicas, side by side on a shared vcas drain
CASCODE_X = 7.1
CASCODE_Y = 16.35
CASCODE_PITCH = 3.38

# row of copies, its supply band and well tap above
ROW_X = CASCODE_X + 2 * CASCODE_PITCH + 0.3 + 0.62
ROW_Y = 16.7
ROW_TOP = ROW_Y + COPY_WIDTH
SUPPLY_Y = ROW_TOP + 0.3
TAP_Y = ROW_TOP + 1.05
WELL_TOP = ROW_TOP + 1.55

# Metal2 tracks over the row
VR_TRACK = 16.9
IREF_TRACK = 18.3
VCAS_TRACK = 18.95
VQ_TRACK = NPN_AT[1] + RISER_Y

# right end: the pull, holds and inverter NMOS on the rail, the shift above them, the inverter
# PMOS in the row's well
RIGHT_END_X = ROW_X + 6 * COPY_PITCH + 8.68 + 0.7
LOW_Y = 16.35
SHIFT_Y = 18.15
INVERTER_P_Y = 19.1
WELL_STEP_Y = 18.76
PDH_TRACK = 17.05
VBN_TRACK = 17.65
PULL_X = RIGHT_END_X
HOLD_VBN_X = PULL_X + 7.1
HOLD_VCAS_X = HOLD_VBN_X + 2.1
INVERTER_X = {"pdb": HOLD_VCAS_X + 2.1, "pdh": HOLD_VCAS_X + 3.6}


def strip(x, length, side):
    """Centre of the left (0) or right (1) contact strip of a kit MOS placed at x."""
    return x + 0.15 + side * (length + 0.38)


def via1_pad(cell, x, y):
    """Via1 on a contact strip, with the Metal1 and Metal2 it needs."""
    box(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via1(cell, x, y)
    square(cell, METAL2, x, y, 0.4)


def via_stack(cell, x, y):
    """Metal1 to Metal3 at one point."""
    square(cell, METAL1, x, y, 0.3)
    via1(cell, x, y)
    square(cell, METAL2, x, y, 0.4)
    via2(cell, x, y)
    square(cell, METAL3, x, y, 0.4)


def gate_pad(cell, x0, x1, edge, y):
    """A contacted poly pad from a gate's end at the diffusion edge up to a contact at y."""
    box(cell, GATPOLY, x0, edge, x1, y + 0.15)
    x = (x0 + x1) / 2
    contacts(cell, [x], y)
    box(cell, METAL1, x - 0.15, y - 0.2, x + 0.15, y + 0.2)


def chain(kind, top_down):
    """Legs of one resistor in series order."""
    legs = [index for index, token in enumerate(LEGS) if token == kind]
    return legs[::-1] if top_down else legs


def leg_y(index):
    """Centre line of a leg."""
    return LEG_Y + index * LEG_PITCH + LEG_WIDTH / 2


def check_legs(leg):
    check_leg_body(leg, LEG_WIDTH, LEG_LENGTH)
    if LEGS[0] != "d" or LEGS[-1] != "d" or "d" in LEGS[1:-1]:
        raise SystemExit("the divider needs one dummy leg at each end and none inside")
    active = LEGS[1:-1]
    centre = (len(active) - 1) / 2
    offsets = {}
    for kind in ("1", "2"):
        places = [index for index, token in enumerate(active) if token == kind]
        offsets[kind] = sum(places) / len(places) - centre
    print(f"rppd: R1 {active.count('1')} legs, R2 {active.count('2')} legs and 2 end dummies, every "
          f"one the same cell, body {LEG_WIDTH} x {LEG_LENGTH} um; centroids R1 "
          f"{offsets['1']:+.2f} R2 {offsets['2']:+.2f} pitch from the row centre")
    if any(abs(offset) > 1e-9 for offset in offsets.values()):
        raise SystemExit("R1 and R2 are not centred on the row")


def check_copies():
    if COPIES[0] != "d" or COPIES[-1] != "d" or "d" in COPIES[1:-1]:
        raise SystemExit("the row of copies needs one dummy at each end and none inside")
    centre = (len(COPIES) - 1) / 2
    text = []
    for name in COPY_DRAINS:
        places = [index for index, token in enumerate(COPIES) if token == name]
        offset = sum(places) / len(places) - centre
        text.append(f"{COPY_DRAINS[name]} {len(places)} at {offset:+.2f}")
        if abs(offset) > 1e-9:
            raise SystemExit(f"the copies into {COPY_DRAINS[name]} are off the row's centre")
    print(f"pmos: copy order {' '.join(COPIES)}; centroids {', '.join(text)} pitch from the centre")


def check_orientation(top, devices):
    """Every copy and the npn in the kit cell's own orientation."""
    for name in ("finger", "npn"):
        placed = [reference for reference in top.references if reference.cell is devices[name]]
        turned = [reference for reference in placed
                  if reference.rotation or reference.x_reflection or reference.magnification != 1]
        if turned:
            raise SystemExit(f"{len(turned)} of the {name} cells are turned")
    print("pmos and npn: every cell in the kit's own orientation")


def draw_divider(top, leg):
    """The legs, their series links and the dummies; returns the y of the vq, vr and vss ends."""
    quarter = -1.5707963267948966
    for index in range(len(LEGS)):
        top.add(gdstk.Reference(leg, (LEG_X, LEG_Y + index * LEG_PITCH + LEG_WIDTH),
                                rotation=quarter))

    head_x = {0: LEFT_HEAD_X, 1: RIGHT_HEAD_X}

    def stub(index, side, x):
        """Metal1 from a head out to a vertical track at x."""
        y = leg_y(index)
        inner = head_x[side] + (0.15 if side == 0 else -0.15)
        hline(top, METAL1, inner, x + (-0.15 if side == 0 else 0.15), y)

    def link(first, second, side):
        y0, y1 = leg_y(first), leg_y(second)
        x = head_x[side]
        if abs(first - second) == 1:
            vline(top, METAL1, x, y0, y1)
        else:
            # over a leg of the other resistor, on Metal2
            for y in (y0, y1):
                via1(top, x, y)
            vline(top, METAL2, x, min(y0, y1) - 0.15, max(y0, y1) + 0.15)

    def series(legs, first_side):
        """The links of a chain that enters its first leg on first_side, with the side of each."""
        side = 1 - first_side
        for first, second in zip(legs, legs[1:]):
            yield first, second, side
            side = 1 - side

    # R2 from vq at the top, down to vr
    r2 = chain("2", top_down=True)
    sides = list(series(r2, 0))
    for first, second, side in sides:
        link(first, second, side)
    r2_exit = 1 - sides[-1][2]

    # R1 from vr up to vss, its links on the outer tracks
    r1 = chain("1", top_down=False)
    r1_sides = list(series(r1, 0))
    for first, second, side in r1_sides:
        x = VR_X if side == 0 else RIGHT_X
        for index in (first, second):
            stub(index, side, x)
            via1(top, x, leg_y(index))
        vline(top, METAL2, x, leg_y(first) - 0.15, leg_y(second) + 0.15)
    r1_exit = 1 - r1_sides[-1][2]
    if r2_exit != 0 or r1_exit != 1:
        raise SystemExit("the divider's ends are not on the sides the tracks expect")

    # vr: the end of R2 and the start of R1, joined on the left track
    vr_ends = [r2[-1], r1[0]]
    for index in vr_ends:
        stub(index, 0, VR_X)
        via1(top, VR_X, leg_y(index))
    vline(top, METAL2, VR_X, min(map(leg_y, vr_ends)) - 0.15, max(map(leg_y, vr_ends)) + 0.15)

    # vq at the top leg of R2
    stub(r2[0], 0, VQ_X)
    via1(top, VQ_X, leg_y(r2[0]))

    # dummies: heads joined over the body, the lower one out to the vss track
    for index in (0, len(LEGS) - 1):
        y = LEG_Y + index * LEG_PITCH
        box(top, METAL1, LEFT_HEAD_X - 0.15, y + 0.02, RIGHT_HEAD_X + 0.15, y + 0.48)
    stub(0, 1, RIGHT_X)
    via_stack(top, RIGHT_X, leg_y(0))
    stub(r1[-1], 1, RIGHT_X)
    via_stack(top, RIGHT_X, leg_y(r1[-1]))

    return {"vq": leg_y(r2[0]), "vr": min(map(leg_y, vr_ends)), "vss": leg_y(0),
            "dummy_top": LEG_Y + (len(LEGS) - 1) * LEG_PITCH}


def draw_copies(top, finger):
    """The row of vbp copies; returns the x of each copy's left and right strip."""
    strips = []
    for index, token in enumerate(COPIES):
        x = ROW_X + index * COPY_PITCH
        top.add(gdstk.Reference(finger, (x, ROW_Y)))
        left, right = strip(x, COPY_LENGTH, 0), strip(x, COPY_LENGTH, 1)
        strips.append((left, right))

        # sources up into the supply band, and a dummy's drain and gate too
        vline(top, METAL1, left, ROW_TOP - 0.1, SUPPLY_Y + 0.05, 0.16)
        if token == "d":
            vline(top, METAL1, right, ROW_TOP - 0.1, SUPPLY_Y + 0.05, 0.16)
            pad_y = ROW_TOP + 0.15
            box(top, GATPOLY, x + 0.34, pad_y, x + 8.34, pad_y + 0.45)
            contacts(top, [x + 0.62 + step for step in range(8)], pad_y + 0.3)
        else:
            pad_y = ROW_Y - 0.6
            box(top, GATPOLY, x + 0.34, pad_y, x + 8.34, pad_y + 0.45)
            contacts(top, [x + 0.62 + step for step in range(8)], pad_y + 0.15)
    return strips


def build(devices_path, out_path):
    check_copies()
    devices = load_devices(devices_path, DEVICES)
    kit_npn(devices["npn"])
    check_legs(devices["leg"])
    top = gdstk.Cell("array_bias")

    def place(name, x, y):
        top.add(gdstk.Reference(devices[name], (x, y)))

    # divider
    ends = draw_divider(top, devices["leg"])

    # substrate rail, tied to the npn's ring and to the dummy leg below it
    rail_left = NPN_AT[0] + 3.35 + 0.35
    rail_right = INVERTER_X["pdh"] + 1.1
    contact_rail(top, rail_left, rail_right, RAIL_Y, substrate=True)
    ring_x = NPN_AT[0] + 2.9
    box(top, METAL1, ring_x - 0.6, RAIL_Y - 0.2, rail_left + 0.1, RAIL_Y + 0.2)
    contacts(top, [ring_x - 0.4, ring_x], RAIL_Y)
    for x in (30.0, 60.0):
        box(top, METAL1, x, ends["dummy_top"] + 0.02, x + 0.5, RAIL_Y)
    via_stack(top, RIGHT_X, RAIL_Y)
    vline(top, METAL3, RIGHT_X, ends["vss"] - 0.2, RAIL_Y + 0.2)

    # vr diode: base and collector strapped up to the vq track, the emitter line to the ring
    npn_x, npn_y = NPN_AT
    place("npn", npn_x, npn_y)
    box(top, METAL1, npn_x + STRAP_X - 0.15, npn_y - 1.26, npn_x + STRAP_X + 0.15,
        npn_y + RISER_Y + 0.16)
    via1(top, npn_x + STRAP_X, VQ_TRACK)
    hline(top, METAL2, npn_x - 0.9, ring_x + 0.25, npn_y, 0.6)
    box(top, METAL1, ring_x - 0.18, npn_y - 0.5, ring_x + 0.18, npn_y + 0.5)
    contacts(top, [ring_x], npn_y - 0.34)
    contacts(top, [ring_x], npn_y)
    contacts(top, [ring_x], npn_y + 0.34)
    via1(top, ring_x, npn_y)

    # vq: up the outer left track from the divider to the track over the row
    vline(top, METAL2, VQ_X, ends["vq"] - 0.15, VQ_TRACK + 0.15)
    hline(top, METAL2, VQ_X - 0.15, ROW_X + 5 * COPY_PITCH + 8.68, VQ_TRACK)

    # vr: up the inner left track on Metal3, then to the cascode sources
    via2(top, VR_X, ends["vr"])
    vline(top, METAL3, VR_X, ends["vr"] - 0.2, VR_TRACK + 0.2)
    via2(top, VR_X, VR_TRACK)
    square(top, METAL2, VR_X, VR_TRACK, 0.4)

    # cascode replicas: vr on the outer strips, vcas on the shared one and the gates
    for index in range(2):
        place("cascode_nmos", CASCODE_X + index * CASCODE_PITCH, CASCODE_Y)
    outer = [strip(CASCODE_X, 3.0, 0), strip(CASCODE_X + CASCODE_PITCH, 3.0, 1)]
    shared = strip(CASCODE_X, 3.0, 1)
    for x in outer:
        via1_pad(top, x, VR_TRACK)
    hline(top, METAL2, VR_X, outer[1], VR_TRACK)
    cascode_top = CASCODE_Y + 4.5
    bar_y = cascode_top + 0.3
    box(top, GATPOLY, CASCODE_X + 0.34, cascode_top + 0.08, CASCODE_X + CASCODE_PITCH + 3.34,
        cascode_top + 0.52)
    contacts(top, [shared], bar_y)
    box(top, METAL1, shared - 0.14, cascode_top - 0.1, shared + 0.14, bar_y + 0.14)
    via1_pad(top, shared, VCAS_TRACK)

    # row of copies
    strips = draw_copies(top, devices["finger"])
    active = [index for index, token in enumerate(COPIES) if token != "d"]
    gate_left = ROW_X + active[0] * COPY_PITCH + 0.34
    gate_right = ROW_X + active[-1] * COPY_PITCH + 8.34
    vbp_y = ROW_Y - 0.45
    hline(top, METAL1, gate_left, gate_right, vbp_y, 0.26)
    track = {"vq": VQ_TRACK, "iref": IREF_TRACK, "vcas": VCAS_TRACK}
    for index in active:
        via1_pad(top, strips[index][1], track[COPY_DRAINS[COPIES[index]]])

    # supply band and well tap, over the row and the right end
    band_right = INVERTER_X["pdh"] + 1.1
    box(top, METAL1, strips[0][0] - 0.08, SUPPLY_Y, band_right, ROW_TOP + 1.3)
    box(top, ACTIV, strips[0][0] - 0.15, TAP_Y - 0.2, band_right - 0.1, TAP_Y + 0.2)
    x = strips[0][0]
    while x <= band_right - 0.3:
        contacts(top, [x], TAP_Y)
        x += 0.5
    box(top, NWELL, ROW_X - 0.31, ROW_Y - 0.31, ROW_X + 6 * COPY_PITCH + 8.68 + 0.31, WELL_TOP)
    box(top, NWELL, ROW_X + 6 * COPY_PITCH + 8.68, WELL_STEP_Y, band_right + 0.21, WELL_TOP)

    # iref and vcas tracks out to the right end
    shift_left = strip(PULL_X, 10.0, 0)
    hline(top, METAL2, strips[active[1]][1] - 0.15, shift_left + 0.15, IREF_TRACK)
    vcas_drop = strip(HOLD_VCAS_X, 1.0, 1)
    hline(top, METAL2, shared - 0.15, vcas_drop + 0.15, VCAS_TRACK)

    # pull: vss on the left strip, vbn on the right strip and the gate
    place("pull_nmos", PULL_X, LOW_Y)
    pull_right = strip(PULL_X, 6.0, 1)
    pull_gate_y = LOW_Y + 1.25
    gate_pad(top, PULL_X + 5.6, PULL_X + 6.34, LOW_Y + 1.0, pull_gate_y)
    box(top, METAL1, PULL_X + 5.83, pull_gate_y - 0.14, pull_right + 0.08, pull_gate_y + 0.14)
    vline(top, METAL1, pull_right, LOW_Y, VBN_TRACK + 0.15, 0.16)
    via1_pad(top, pull_right, VBN_TRACK)

    # holds, both gates on pdh
    place("hold_nmos", HOLD_VBN_X, LOW_Y)
    place("hold_nmos", HOLD_VCAS_X, LOW_Y)
    hold_vbn_drain = strip(HOLD_VBN_X, 1.0, 1)
    vline(top, METAL1, hold_vbn_drain, LOW_Y, VBN_TRACK + 0.15, 0.16)
    via1_pad(top, hold_vbn_drain, VBN_TRACK)
    pdh_gates = [x + 0.84 for x in (HOLD_VBN_X, HOLD_VCAS_X)]
    for x in pdh_gates:
        gate_pad(top, x - 0.2, x + 0.2, LOW_Y + 0.3, PDH_TRACK)
        via1(top, x, PDH_TRACK)
        square(top, METAL2, x, PDH_TRACK, 0.4)

    # vcas down to the hold's drain on Metal3, its Metal2 pad kept low to clear the pdh track
    box(top, METAL1, vcas_drop - 0.105, LOW_Y - 0.25, vcas_drop + 0.105, LOW_Y + 0.295)
    via1(top, vcas_drop, LOW_Y + 0.15)
    box(top, METAL2, vcas_drop - 0.25, LOW_Y + 0.005, vcas_drop + 0.25, LOW_Y + 0.295)
    via2(top, vcas_drop, LOW_Y + 0.15)
    via2(top, vcas_drop, VCAS_TRACK)
    vline(top, METAL3, vcas_drop, LOW_Y - 0.05, VCAS_TRACK + 0.2)

    # level shift: iref on the left strip and the gate, vbn on the right strip
    place("shift_nmos", PULL_X, SHIFT_Y)
    shift_right = strip(PULL_X, 10.0, 1)
    shift_gate_y = SHIFT_Y + 0.6
    gate_pad(top, PULL_X + 0.34, PULL_X + 0.9, SHIFT_Y + 0.3, shift_gate_y)
    box(top, METAL1, shift_left - 0.08, SHIFT_Y, PULL_X + 0.76, shift_gate_y + 0.14)
    via1_pad(top, shift_left, IREF_TRACK)
    vline(top, METAL1, shift_right, VBN_TRACK - 0.15, SHIFT_Y + 0.3, 0.16)
    via1_pad(top, shift_right, VBN_TRACK)
    hline(top, METAL2, pull_right, shift_right, VBN_TRACK)

    # sources of the right end down to the rail
    for x, length in ((PULL_X, 6.0), (HOLD_VBN_X, 1.0), (HOLD_VCAS_X, 1.0),
                      (INVERTER_X["pdb"], 0.13), (INVERTER_X["pdh"], 0.13)):
        vline(top, METAL1, strip(x, length, 0), RAIL_Y, LOW_Y + 0.3, 0.16)

    # pd inverters, NMOS on the rail and PMOS in the well above, gates joined by poly
    inputs = {}
    for name, x in INVERTER_X.items():
        place("inverter_nmos", x, LOW_Y)
        place("inverter_pmos", x, INVERTER_P_Y)
        gate_x = x + 0.405
        box(top, GATPOLY, x + 0.34, LOW_Y + 0.48, x + 0.47, INVERTER_P_Y - 0.18)
        inputs[name] = (x + 0.15, INVERTER_P_Y - 1.0 if name == "pdb" else INVERTER_P_Y - 0.7)
        input_x, input_y = inputs[name]
        box(top, GATPOLY, input_x - 0.15, input_y - 0.18, gate_x + 0.065, input_y + 0.18)
        contacts(top, [input_x], input_y)
        box(top, METAL1, input_x - 0.14, input_y - 0.2, input_x + 0.14, input_y + 0.2)
        drain = strip(x, 0.13, 1)
        vline(top, METAL1, drain, LOW_Y, INVERTER_P_Y + 0.6, 0.16)
        vline(top, METAL1, strip(x, 0.13, 0), INVERTER_P_Y, SUPPLY_Y + 0.05, 0.16)

    # pdb into the second inverter, pdh out to the hold gates
    pdb_drain = strip(INVERTER_X["pdb"], 0.13, 1)
    hline(top, METAL1, pdb_drain - 0.08, inputs["pdh"][0] + 0.1, inputs["pdh"][1], 0.28)
    pdh_drain = strip(INVERTER_X["pdh"], 0.13, 1)
    via1_pad(top, pdh_drain, PDH_TRACK)
    hline(top, METAL2, pdh_gates[0] - 0.15, pdh_drain + 0.15, PDH_TRACK)

    # ports
    def port(layer, name, x, y):
        pin(top, layer, name, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    port(METAL1, "vss", rail_left + 1.0, RAIL_Y)
    port(METAL1, "vdd", ROW_X + 1.0, SUPPLY_Y + 0.5)
    port(METAL1, "vbp", gate_left + 1.0, vbp_y)
    port(METAL2, "iref", shift_left, IREF_TRACK)
    port(METAL2, "vcas", shared, VCAS_TRACK)
    port(METAL2, "vbn", (pull_right + shift_right) / 2, VBN_TRACK)
    port(METAL2, "pdh", pdh_drain, PDH_TRACK)
    via1(top, *inputs["pdb"])
    square(top, METAL2, *inputs["pdb"], 0.4)
    port(METAL2, "pd", *inputs["pdb"])
    pdb_x = pdb_drain + 0.5
    via1(top, pdb_x, inputs["pdh"][1])
    square(top, METAL2, pdb_x, inputs["pdh"][1], 0.4)
    port(METAL2, "pdb", pdb_x, inputs["pdh"][1])

    check_orientation(top, devices)
    write(top, out_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: array_bias.py DEVICES.gds OUT.gds")
    build(sys.argv[1], sys.argv[2])
