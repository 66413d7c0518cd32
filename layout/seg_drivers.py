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
FAST_STEP = 0.68

# Stage origins, left to right: on, off, off_b, then the on_b and seg_b NANDs
JOG_X = 0.5
ON_X = 1.2
OFF_X = 3.14
OFF_B_X = 5.08

# NAND PMOS row on shared diffusion: seg's weak PMOS on off_b's vdd strip, then pdb's weak and
# fast PMOS, then seg's fast PMOS. seg's two gates are joined above the row, pdb's below it.
WEAK_X = OFF_B_X + WEAK_STEP
WEAK_PD_X = WEAK_X + WEAK_STEP
FAST_PD_X = WEAK_PD_X + WEAK_STEP
FAST_X = FAST_PD_X + FAST_STEP
P_END = FAST_X + 0.98

# NAND NMOS pairs, each seg gate under its seg PMOS gate and each pdb gate under a pdb one
ON_B_CHAIN = WEAK_PD_X - NMOS_STEP
SEG_B_CHAIN = FAST_X - 0.6
PDB_X = (ON_B_CHAIN + 2 * NMOS_STEP + 0.3 + SEG_B_CHAIN) / 2
PDB_Y = -1.3
SEG_X = P_END + 0.24
VSS_X = SEG_X + 0.68
VDD_X = VSS_X + 0.6
RIGHT_X = VDD_X + 0.3

# seg's poly above the PMOS row, and on_b's Metal1 jog between the rows
SEG_BAR_Y = (0.22, 0.35)
JOG_Y = -0.8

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

    # on_b and seg_b NANDs: seg's PMOS at both ends of the row, pdb's between them
    place("weak_pmos", WEAK_X, P_Y)
    place("weak_pmos", WEAK_PD_X, P_Y)
    place("fast_pmos", FAST_PD_X, P_Y)
    place("fast_pmos", FAST_X, P_Y)
    rail_strap(cell, FAST_PD_X + 0.15, P_Y + 0.28, VDD_Y)
    rail_strap(cell, FAST_X + 0.83, P_Y + 0.28, VDD_Y)

    # series pairs, seg next to the output and pdb at the vss strip
    for chain in (ON_B_CHAIN, SEG_B_CHAIN):
        place("stack_nmos", chain, N_Y)
        place("stack_nmos", chain + NMOS_STEP, N_Y)
    rail_strap(cell, strip(ON_B_CHAIN, 2), VSS_Y, N_Y + 0.28)
    rail_strap(cell, strip(SEG_B_CHAIN, 0), VSS_Y, N_Y + 0.28)
    stack_node(cell, strip(ON_B_CHAIN, 1))
    stack_node(cell, strip(SEG_B_CHAIN, 1))

    # seg: each NMOS gate up into its PMOS gate, both PMOS gates joined over the row, and the
    # contact beyond the seg_b pair
    seg_left = ON_B_CHAIN + 0.37
    seg_right = SEG_B_CHAIN + NMOS_STEP + 0.37
    box(cell, GATPOLY, seg_left, -1.03, seg_left + 0.13, -0.52)
    box(cell, GATPOLY, seg_right, -1.03, seg_right + 0.13, -0.52)
    box(cell, GATPOLY, seg_right, GATE_Y - 0.15, SEG_X + 0.15, GATE_Y + 0.15)
    box(cell, GATPOLY, WEAK_X + 0.37, -0.1, WEAK_X + 0.67, SEG_BAR_Y[1])
    box(cell, GATPOLY, FAST_X + 0.34, -0.03, FAST_X + 0.64, SEG_BAR_Y[1])
    box(cell, GATPOLY, WEAK_X + 0.37, SEG_BAR_Y[0], FAST_X + 0.64, SEG_BAR_Y[1])
    gate_contact(cell, SEG_X)

    # pdb: one poly plate between the rows under both pdb PMOS gates and over both pdb NMOS
    # gates, taken down to Metal2 between the pairs
    box(cell, GATPOLY, WEAK_PD_X + 0.37, -1.03, FAST_PD_X + 0.64, -0.52)
    gate_contact(cell, PDB_X)
    box(cell, METAL1, PDB_X - 0.105, PDB_Y - 0.145, PDB_X + 0.105, GATE_Y)
    via1(cell, PDB_X, PDB_Y)
    square(cell, METAL2, PDB_X, PDB_Y, 0.4)

    # One pSD over every PMOS of the row, so that the implants of neighbours leave no notch.
    box(cell, PSD, ON_X - 0.18, P_Y - 0.3, P_END + 0.18, P_Y + 0.9)

    # well and its rail
    box(cell, NWELL, ON_X - 0.4, WELL_BOTTOM, P_END + 0.4, WELL_TOP)
    contact_rail(cell, ON_X - 0.1, P_END + 0.1, VDD_Y, substrate=False)

    # on: over the on stage to the jog, up to the pin's height
    pad_via(cell, strip(ON_X, 0), -0.15)
    m2_path(cell, [(strip(ON_X, 0), -0.15), (JOG_X, -0.15), (JOG_X, GATE_OFFSET),
                   (0, GATE_OFFSET)])

    # off: under the on stage's gate contact to the jog, down to the pin's height
    pad_via(cell, strip(OFF_X, 0), -1.25)
    m2_path(cell, [(strip(OFF_X, 0), -1.25), (JOG_X, -1.25), (JOG_X, -GATE_OFFSET),
                   (0, -GATE_OFFSET)])

    # on_b: the NMOS drain jogs on Metal1 to the PMOS strip, then above the row to the on
    # stage's gate
    on_b_n = strip(ON_B_CHAIN, 0)
    on_b_p = WEAK_PD_X + 0.15
    rail_strap(cell, on_b_n, N_Y + 0.02, JOG_Y + 0.08)
    box(cell, METAL1, on_b_n - 0.08, JOG_Y - 0.08, on_b_p + 0.08, JOG_Y + 0.08)
    rail_strap(cell, on_b_p, JOG_Y - 0.08, P_Y + 0.28)
    pad_via(cell, on_b_p, P_Y + 0.15)
    m2_via(cell, strip(ON_X, 1), GATE_Y)
    m2_path(cell, [(on_b_p, P_Y + 0.15), (on_b_p, ON_B_Y), (strip(ON_X, 1), ON_B_Y),
                   (strip(ON_X, 1), GATE_Y)])

    # off_b: from its strip to the off stage's gate
    pad_via(cell, strip(OFF_B_X, 0), GATE_Y)
    m2_via(cell, strip(OFF_X, 1), GATE_Y)
    m2_path(cell, [(strip(OFF_X, 1), GATE_Y), (strip(OFF_B_X, 0), GATE_Y)])

    # seg_b: both drains of its NAND, then the off_b inverter's gate
    seg_b_n = strip(SEG_B_CHAIN, 2)
    seg_b_p = FAST_X + 0.15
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
        hline(top, METAL1, P_END, VDD_X + 0.2, y + VDD_Y, 0.4)
        via2(top, PDB_X, y + PDB_Y)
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

    # pdb trunk through every row, out to the array's edge at the lowest row's vdd rail
    vline(top, METAL3, PDB_X, centres[0] + PDB_Y - 0.2, centres[-1] + PDB_Y + 0.2)
    pdb_y = centres[0] + VDD_Y
    hline(top, METAL3, 0, PDB_X, pdb_y)
    pin(top, METAL3, "pdb", 0, pdb_y - 0.15, 0.3, pdb_y + 0.15)

    write(top, out_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: seg_drivers.py DEVICES.gds OUT.gds")
    build(sys.argv[1], sys.argv[2])
