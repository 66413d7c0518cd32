"""Layout of startup: the sense PMOS, hold and injector in one NWell band over the leaker chain,
with a substrate tie at each end of the leaker rows."""

import sys

import gdstk

from shapes import (ACTIV, CONT, GATPOLY, METAL1, METAL2, NWELL, PSD, box, contacts, load_devices,
                    pin, square, via1, write)

DEVICES = ("sense_pmos", "leaker_nmos", "hold_pmos", "injector_pmos")

# Drawn W and L of each kit device, as in cells/startup.spice. L runs along x in every one, as
# in the kit's unrotated PCell and the core's branch PMOS.
SIZES = {
    "sense_pmos": (4.0, 8.0),
    "leaker_nmos": (0.15, 30.0),
    "hold_pmos": (0.3, 0.13),
    "injector_pmos": (0.15, 10.0),
}

# Leaker rows, bottom first. The rows sit at the pitch where their gates' end caps meet, so the
# four gates are one poly sheet on pdb. Each row lists its left and right end nets.
LEAKER_PITCH = 0.51
LEAKER_ROWS = [("vss", "leak3"), ("leak2", "leak3"), ("leak2", "leak1"), ("sense", "leak1")]
LEAKER_LENGTH = 30.74
LEAKER_TOP = (len(LEAKER_ROWS) - 1) * LEAKER_PITCH

# NWell band over the leakers, 0.31 um from their diffusion and again from the PMOS diffusion
WELL_BOTTOM = LEAKER_TOP + 0.3 + 0.31
SENSE_X = 0.31
SENSE_Y = WELL_BOTTOM + 0.31
SENSE_TOP = SENSE_Y + 4.0
WELL_TOP = SENSE_TOP + 0.31
TAP_X = SENSE_X + 8.68 + 0.21
SIDE_X = TAP_X + 0.3 + 0.25
INJECTOR_Y = SENSE_Y + 0.95
WELL_RIGHT = SIDE_X + 10.74 + 0.31

# contact rows 0.14 um clear of diffusion: pdb over the top leaker row, vbp over the sense PMOS
PDB_CONTACT_Y = LEAKER_TOP + 0.225 + 0.14 + 0.085
GATE_CONTACT_Y = SENSE_TOP + 0.14 + 0.08

# hold above the injector, and the pdb contacts of the hold gate and the leaker sheet
HOLD_Y = SENSE_TOP - 1.05
HOLD_GATE_Y = HOLD_Y - 0.45
SHEET_X = TAP_X - 0.1
SHEET_VIA_Y = LEAKER_TOP - 0.13
PDB_X = SIDE_X + 2.25

# Substrate ties on vss at both ends of the leaker rows, whose 30.74 um of N+ Activ is more than
# one tie reaches under LU.b (20 um): one beside the NWell, near the rows' right ends, and one
# left of the rows, whose pSD keeps 0.22 um from their diffusion (pSD.d 0.18 um).
SUBSTRATE_TAP_X = WELL_RIGHT + 0.4
LEFT_TAP_X = -0.55


def gate_boxes(cell, origin):
    """Gate areas (poly over diffusion) of a kit device placed at origin, in top-cell units."""
    poly = gdstk.boolean([p for p in cell.polygons if (p.layer, p.datatype) == GATPOLY], [],
                         "or")
    active = gdstk.boolean([p for p in cell.polygons if (p.layer, p.datatype) == ACTIV], [],
                           "or")
    gates = []
    for gate in gdstk.boolean(poly, active, "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        gates.append((x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1]))
    return gates


def check_devices(devices, places):
    """Print each device's drawn W and L with its orientation, and fail on any other size."""
    failed = []
    for name, origin in places:
        cell = devices[name]
        gates = gate_boxes(cell, origin)
        cuts = sum(1 for p in cell.polygons if (p.layer, p.datatype) == CONT)
        width, length = SIZES[name]
        x0, y0, x1, y1 = gates[0]
        ok = (len(gates) == 1 and abs((x1 - x0) - length) < 1e-6
              and abs((y1 - y0) - width) < 1e-6 and cuts >= 2)
        print(f"{name} at ({origin[0]:.2f}, {origin[1]:.2f}): W {y1 - y0:.2f} um across, "
              f"L {x1 - x0:.2f} um along x, {cuts} contacts {'ok' if ok else 'WRONG'}")
        if not ok:
            failed.append(name)
    if failed:
        raise SystemExit(f"kit devices not drawn as the schematic has them: {', '.join(failed)}")


def check_leaker_chain():
    """Print the chain from sense to vss through the row ends, and fail if it breaks."""
    net = "sense"
    path = [net]
    for row in reversed(range(len(LEAKER_ROWS))):
        left, right = LEAKER_ROWS[row]
        if net not in (left, right):
            raise SystemExit(f"leaker row {row} does not continue the chain at {net}")
        net = right if net == left else left
        path.append(net)
    print("leaker chain, top row first: " + " - ".join(path))
    if net != "vss":
        raise SystemExit(f"the leaker chain ends at {net}, not vss")


def substrate_tap(cell, x, y0, y1):
    """A substrate tie 0.3 um wide from y0 to y1: diffusion under pSD, a contact every 0.5 um
    and Metal1 over it."""
    box(cell, ACTIV, x, y0, x + 0.3, y1)
    box(cell, PSD, x - 0.03, y0 - 0.03, x + 0.33, y1 + 0.03)
    y = y0 + 0.25
    while y + 0.08 <= y1 - 0.07:
        square(cell, CONT, x + 0.15, y, 0.16)
        y += 0.5
    box(cell, METAL1, x, y0 + 0.05, x + 0.3, y1 - 0.05)


def build(devices_path, out_path):
    check_leaker_chain()
    devices = load_devices(devices_path, DEVICES)
    top = gdstk.Cell("startup")

    places = [("sense_pmos", (SENSE_X, SENSE_Y)), ("hold_pmos", (SIDE_X, HOLD_Y)),
              ("injector_pmos", (SIDE_X, INJECTOR_Y))]
    places += [("leaker_nmos", (0, row * LEAKER_PITCH)) for row in range(len(LEAKER_ROWS))]
    check_devices(devices, places)
    for name, origin in places:
        top.add(gdstk.Reference(devices[name], origin))

    # leaker row ends: straps between rows that share a net
    lefts = [left for left, _ in LEAKER_ROWS]
    rights = [right for _, right in LEAKER_ROWS]
    for x, nets in ((0.15, lefts), (LEAKER_LENGTH - 0.15, rights)):
        for row in range(len(nets) - 1):
            if nets[row] == nets[row + 1]:
                y = row * LEAKER_PITCH
                box(top, METAL1, x - 0.08, y + 0.02, x + 0.08, y + LEAKER_PITCH + 0.28)

    # NWell band and its tap on vdd
    box(top, NWELL, 0, WELL_BOTTOM, WELL_RIGHT, WELL_TOP)
    box(top, ACTIV, TAP_X, SENSE_Y, TAP_X + 0.3, SENSE_TOP)
    tap_ys = [SENSE_Y + 0.25 + 0.5 * index for index in range(8)]
    for y in tap_ys:
        square(top, CONT, TAP_X + 0.15, y, 0.16)

    # vdd: sense source, tap, hold and injector sources
    sense_right = SENSE_X + 8.53
    side_left = SIDE_X + 0.15
    box(top, METAL1, sense_right - 0.08, SENSE_Y, TAP_X + 0.23, SENSE_TOP)
    for y in (INJECTOR_Y, HOLD_Y):
        box(top, METAL1, TAP_X + 0.23, y, side_left + 0.08, y + 0.3)
    via1(top, TAP_X - 0.05, SENSE_TOP - 0.25)
    box(top, METAL2, TAP_X - 0.2, SENSE_TOP - 0.55, TAP_X + 0.1, GATE_CONTACT_Y + 0.15)
    pin(top, METAL2, "vdd", TAP_X - 0.2, GATE_CONTACT_Y - 0.15, TAP_X + 0.1,
        GATE_CONTACT_Y + 0.15)

    # vbp: a contact row along the sense gate's top end
    box(top, GATPOLY, SENSE_X + 0.34, SENSE_TOP, SENSE_X + 8.34, GATE_CONTACT_Y + 0.15)
    contacts(top, [SENSE_X + 0.69 + 0.5 * index for index in range(15)], GATE_CONTACT_Y)
    box(top, METAL1, SENSE_X + 0.54, GATE_CONTACT_Y - 0.13, SENSE_X + 7.84,
        GATE_CONTACT_Y + 0.13)
    middle = SENSE_X + 4.34
    via1(top, middle, GATE_CONTACT_Y)
    box(top, METAL2, middle - 0.25, GATE_CONTACT_Y - 0.15, middle + 0.25, GATE_CONTACT_Y + 0.15)
    pin(top, METAL2, "vbp", middle - 0.25, GATE_CONTACT_Y - 0.15, middle + 0.25,
        GATE_CONTACT_Y + 0.15)

    # sense: the sense drain joins the top leaker row's left end, and a Metal2 line takes it
    # across to the hold drain and the injector gate
    sense_left = SENSE_X + 0.15
    box(top, METAL1, 0.07, LEAKER_TOP + 0.02, sense_left + 0.08, SENSE_Y + 0.05)
    hold_drain = SIDE_X + 0.66
    line_y = PDB_CONTACT_Y + 0.08
    via1(top, 0.305, line_y)
    via1(top, hold_drain, line_y)
    box(top, METAL2, 0.155, line_y - 0.15, hold_drain + 0.145, line_y + 0.15)
    box(top, METAL1, hold_drain - 0.145, line_y - 0.145, hold_drain + 0.145, line_y + 0.145)
    box(top, METAL1, hold_drain - 0.08, line_y, hold_drain + 0.08, HOLD_Y + 0.3)
    gate_x = SIDE_X + 1.25
    gate_y = INJECTOR_Y - 0.22
    box(top, METAL1, hold_drain - 0.08, gate_y - 0.13, gate_x + 0.13, gate_y + 0.13)
    box(top, GATPOLY, gate_x - 0.15, gate_y - 0.15, gate_x + 0.15, INJECTOR_Y)
    square(top, CONT, gate_x, gate_y, 0.16)

    # pdb: the hold gate's contact to its left, and the leaker sheet's below the tap, joined on
    # Metal2 and taken up to the top edge
    hold_gate = SIDE_X + 0.405
    box(top, GATPOLY, side_left - 0.15, HOLD_GATE_Y - 0.15, hold_gate + 0.065,
        HOLD_GATE_Y + 0.15)
    box(top, GATPOLY, hold_gate - 0.065, HOLD_GATE_Y, hold_gate + 0.065, HOLD_Y)
    square(top, CONT, side_left, HOLD_GATE_Y, 0.16)
    box(top, METAL1, side_left - 0.14, HOLD_GATE_Y - 0.165, side_left + 0.14,
        HOLD_GATE_Y + 0.165)
    via1(top, side_left, HOLD_GATE_Y)
    box(top, METAL2, side_left - 0.15, HOLD_GATE_Y - 0.15, PDB_X + 0.15, HOLD_GATE_Y + 0.15)

    box(top, GATPOLY, SHEET_X - 0.15, LEAKER_TOP + 0.37, SHEET_X + 0.15, PDB_CONTACT_Y + 0.15)
    square(top, CONT, SHEET_X, PDB_CONTACT_Y, 0.16)
    box(top, METAL1, SHEET_X - 0.15, SHEET_VIA_Y - 0.15, SHEET_X + 0.15, PDB_CONTACT_Y + 0.13)
    via1(top, SHEET_X, SHEET_VIA_Y)
    box(top, METAL2, SHEET_X - 0.15, SHEET_VIA_Y - 0.15, PDB_X + 0.15, SHEET_VIA_Y + 0.15)

    box(top, METAL2, PDB_X - 0.15, SHEET_VIA_Y - 0.15, PDB_X + 0.15, GATE_CONTACT_Y + 0.15)
    pin(top, METAL2, "pdb", PDB_X - 0.15, GATE_CONTACT_Y - 0.15, PDB_X + 0.15,
        GATE_CONTACT_Y + 0.15)

    # va: the injector drain up to the top edge
    drain_x = SIDE_X + 10.59
    drain_y = INJECTOR_Y + 0.15
    box(top, METAL1, drain_x - 0.15, drain_y - 0.15, drain_x + 0.15, drain_y + 0.15)
    via1(top, drain_x, drain_y)
    box(top, METAL2, drain_x - 0.15, drain_y - 0.15, drain_x + 0.15, GATE_CONTACT_Y + 0.15)
    pin(top, METAL2, "va", drain_x - 0.15, GATE_CONTACT_Y - 0.15, drain_x + 0.15,
        GATE_CONTACT_Y + 0.15)

    # substrate ties: one beside the NWell, one along the leaker rows' left ends joined to the
    # bottom row's left end on Metal1; vss from that end
    tap_x = SUBSTRATE_TAP_X
    substrate_tap(top, tap_x, SENSE_Y, SENSE_Y + 1.0)
    via1(top, tap_x + 0.15, SENSE_Y + 0.5)
    substrate_tap(top, LEFT_TAP_X, 0, LEAKER_TOP + 0.3)
    box(top, METAL1, LEFT_TAP_X + 0.3, 0.05, 0.005, 0.305)
    box(top, METAL1, 0.005, 0.005, 0.32, 0.305)
    via1(top, 0.15, 0.15)
    box(top, METAL2, 0.005, 0, tap_x + 0.3, 0.3)
    box(top, METAL2, tap_x, 0, tap_x + 0.3, SENSE_Y + 0.65)
    pin(top, METAL2, "vss", 0.005, 0, 0.5, 0.3)

    write(top, out_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: startup.py DEVICES.gds OUT.gds")
    build(sys.argv[1], sys.argv[2])
