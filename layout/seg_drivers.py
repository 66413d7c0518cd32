"""Layout of seg_drivers: one driver row beside each steering pair, outputs on the array's side."""

import sys

import gdstk

from shapes import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, box, contact_rail, hline,
                    load_devices, pin, square, via1, via2, vline, write)

DEVICES = ("weak_pmos", "fast_pmos", "pull_up_pmos", "stack_nmos")

# The steering pairs of layout/sink_array.py, bottom first, and the height of each pair's centre.
# Each driver row is centred on its pair, with on 1.83 um above the centre and off 1.83 um below.
ORDER = ["i0", "q0", "i1", "q1", "i2", "q2", "i3", "q3"]
GATE_OFFSET = 1.83


def pair_y(index):
    return (index // 2) * 8.7 + (5.0 if index % 2 == 0 else 9.35)


# Row heights, from the pair's centre: substrate rail, NMOS diffusion, gate contacts, PMOS
# diffusion, well rail. The upper part of the row is left to the on_b track.
VSS_Y = -1.9
N_Y = -1.4
GATE_Y = -0.775
P_Y = -0.45
VDD_Y = 0.75
WELL_BOTTOM = -0.78
WELL_TOP = 1.2
ON_B_Y = 1.45

# Device pitches of the kit cells: contacted diffusion 0.3 um and the gate, so that the next
# device shares the last one's diffusion strip.
NMOS_STEP = 0.57
WEAK_STEP = 2.44

# Stage origins, left to right: on, off, off_b, then on_b and seg_b on shared diffusion
JOG_X = 0.5
ON_X = 1.2
OFF_X = 3.14
OFF_B_X = 5.08
INPUT_X = 8.32
SEG_X = INPUT_X + 3.9
VSS_X = 12.9
VDD_X = 13.5
RIGHT_X = 13.8

TRACK = 0.2


def strip(x0, index):
    """Centre of diffusion strip index of an NMOS chain at x0."""
    return x0 + 0.15 + index * NMOS_STEP


def m2_via(cell, x, y):
    via1(cell, x, y)
    square(cell, METAL2, x, y, 0.29)


def pad_via(cell, x, y):
    """Via1 on a contact strip, with the Metal1 it needs beyond the strip's 0.16 um."""
    box(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    m2_via(cell, x, y)


def gate_contact(cell, x):
    square(cell, CONT, x, GATE_Y, 0.16)
    box(cell, METAL1, x - 0.17, GATE_Y - 0.14, x + 0.17, GATE_Y + 0.14)


def stack_node(cell, x):
    """Metal1 below the strip between two series NMOS, whose own 0.04 um2 is under the
    minimum area."""
    box(cell, METAL1, x - 0.12, N_Y - 0.12, x + 0.12, N_Y + 0.28)


def m2_path(cell, points):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == y1:
            hline(cell, METAL2, x0, x1, y0, TRACK)
        else:
            vline(cell, METAL2, x0, y0, y1, TRACK)
        square(cell, METAL2, x1, y1, TRACK)


def rail_strap(cell, x, y0, y1):
    box(cell, METAL1, x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))


def make_driver(devices):
    cell = gdstk.Cell("seg_driver")

    def place(name, x, y):
        cell.add(gdstk.Reference(devices[name], (x, y)))

    # output stages: a series pair under a W 0.6 um pull-up, the output strip on the left
    for x in (ON_X, OFF_X):
        place("stack_nmos", x, N_Y)
        place("stack_nmos", x + NMOS_STEP, N_Y)
        place("pull_up_pmos", x, P_Y)
        rail_strap(cell, strip(x, 0), N_Y + 0.02, P_Y + 0.58)
        rail_strap(cell, strip(x, 2), VSS_Y, N_Y + 0.28)
        rail_strap(cell, x + 0.93, P_Y + 0.58, VDD_Y)
        box(cell, GATPOLY, x + 0.34, -1.03, x + 1.07, -0.52)
        gate_contact(cell, strip(x, 1))
        stack_node(cell, strip(x, 1))

    # off_b inverter: a series pair under the weak PMOS
    place("stack_nmos", OFF_B_X, N_Y)
    place("stack_nmos", OFF_B_X + NMOS_STEP, N_Y)
    place("weak_pmos", OFF_B_X, P_Y)
    rail_strap(cell, strip(OFF_B_X, 0), N_Y + 0.02, P_Y + 0.28)
    rail_strap(cell, strip(OFF_B_X, 2), VSS_Y, N_Y + 0.28)
    rail_strap(cell, OFF_B_X + 2.59, P_Y + 0.28, VDD_Y)
    box(cell, GATPOLY, OFF_B_X + 0.37, -1.03, OFF_B_X + 2.37, -0.52)
    gate_contact(cell, strip(OFF_B_X, 1))
    stack_node(cell, strip(OFF_B_X, 1))

    # on_b and seg_b inverters on seg: two series pairs either side of one vss strip, and the
    # weak and the fast PMOS either side of one vdd strip
    for index in range(4):
        place("stack_nmos", INPUT_X + index * NMOS_STEP, N_Y)
    place("weak_pmos", INPUT_X, P_Y)
    place("fast_pmos", INPUT_X + WEAK_STEP, P_Y)
    rail_strap(cell, strip(INPUT_X, 0), N_Y + 0.02, P_Y + 0.28)
    rail_strap(cell, strip(INPUT_X, 2), VSS_Y, N_Y + 0.28)
    rail_strap(cell, INPUT_X + 2.59, P_Y + 0.28, VDD_Y)
    box(cell, GATPOLY, INPUT_X + 0.37, -1.03, SEG_X + 0.15, -0.52)
    gate_contact(cell, SEG_X)
    stack_node(cell, strip(INPUT_X, 1))
    stack_node(cell, strip(INPUT_X, 3))

    # One pSD over every PMOS of the row, so that the implants of neighbours leave no notch.
    box(cell, PSD, ON_X - 0.18, P_Y - 0.3, INPUT_X + 3.6, P_Y + 0.9)

    # well and its rail
    box(cell, NWELL, ON_X - 0.4, WELL_BOTTOM, INPUT_X + 3.82, WELL_TOP)
    contact_rail(cell, ON_X - 0.1, INPUT_X + 3.52, VDD_Y, substrate=False)

    # on: over the on stage to the jog, up to the pin's height
    pad_via(cell, strip(ON_X, 0), -0.15)
    m2_path(cell, [(strip(ON_X, 0), -0.15), (JOG_X, -0.15), (JOG_X, GATE_OFFSET),
                   (0, GATE_OFFSET)])

    # off: under the on stage's gate contact to the jog, down to the pin's height
    pad_via(cell, strip(OFF_X, 0), -1.25)
    m2_path(cell, [(strip(OFF_X, 0), -1.25), (JOG_X, -1.25), (JOG_X, -GATE_OFFSET),
                   (0, -GATE_OFFSET)])

    # on_b: above the row, from the on_b strip to the on stage's gate
    pad_via(cell, strip(INPUT_X, 0), P_Y + 0.15)
    m2_via(cell, strip(ON_X, 1), GATE_Y)
    m2_path(cell, [(strip(INPUT_X, 0), P_Y + 0.15), (strip(INPUT_X, 0), ON_B_Y),
                   (strip(ON_X, 1), ON_B_Y), (strip(ON_X, 1), GATE_Y)])

    # off_b: from its strip to the off stage's gate
    pad_via(cell, strip(OFF_B_X, 0), GATE_Y)
    m2_via(cell, strip(OFF_X, 1), GATE_Y)
    m2_path(cell, [(strip(OFF_X, 1), GATE_Y), (strip(OFF_B_X, 0), GATE_Y)])

    # seg_b: both drains of its inverter, then the off_b inverter's gate
    seg_b_n = strip(INPUT_X, 4)
    seg_b_p = INPUT_X + WEAK_STEP + 0.83
    pad_via(cell, seg_b_n, N_Y + 0.15)
    pad_via(cell, seg_b_p, P_Y + 0.15)
    stack_node(cell, seg_b_n)
    box(cell, METAL1, seg_b_p - 0.12, P_Y + 0.005, seg_b_p + 0.12, P_Y + 0.45)
    m2_via(cell, strip(OFF_B_X, 1), GATE_Y)
    m2_path(cell, [(seg_b_p, P_Y + 0.15), (seg_b_n, P_Y + 0.15), (seg_b_n, N_Y + 0.15)])
    m2_path(cell, [(seg_b_n, GATE_Y), (strip(OFF_B_X, 1), GATE_Y)])

    m2_via(cell, SEG_X, GATE_Y)
    return cell


def build(devices_path, out_path):
    devices = load_devices(devices_path, DEVICES)
    driver = make_driver(devices)
    top = gdstk.Cell("seg_drivers")

    centres = [pair_y(index) for index in range(len(ORDER))]
    for segment, y in zip(ORDER, centres):
        top.add(gdstk.Reference(driver, (0, y)))

        # substrate rail under the row, both rails out to their trunks
        contact_rail(top, ON_X - 0.2, VSS_X + 0.2, y + VSS_Y, substrate=True)
        hline(top, METAL1, INPUT_X + 3.5, VDD_X + 0.2, y + VDD_Y, 0.4)
        for x, rail in ((VSS_X, VSS_Y), (VDD_X, VDD_Y)):
            via1(top, x, y + rail)
            square(top, METAL2, x, y + rail, 0.4)
            via2(top, x, y + rail)

        # outputs at the pair's gate heights on the left edge
        pin(top, METAL2, f"on_{segment}", 0, y + GATE_OFFSET - 0.1, 0.3, y + GATE_OFFSET + 0.1)
        pin(top, METAL2, f"off_{segment}", 0, y - GATE_OFFSET - 0.1, 0.3,
            y - GATE_OFFSET + 0.1)

        # seg: from the row's gate contact to the right edge
        m2_path(top, [(SEG_X, y + GATE_Y), (RIGHT_X, y + GATE_Y)])
        pin(top, METAL2, f"seg_{segment}", RIGHT_X - 0.3, y + GATE_Y - 0.1, RIGHT_X,
            y + GATE_Y + 0.1)

    # supply trunks
    for x, rail, name in ((VSS_X, VSS_Y, "vss"), (VDD_X, VDD_Y, "vdd")):
        low = centres[0] + rail
        vline(top, METAL3, x, low - 0.2, centres[-1] + rail + 0.2)
        pin(top, METAL3, name, x - 0.15, low - 0.15, x + 0.15, low + 0.15)

    write(top, out_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: seg_drivers.py DEVICES.gds OUT.gds")
    build(sys.argv[1], sys.argv[2])
