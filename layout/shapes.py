"""What every block's floor plan shares: the kit's layers, boxes, vias, pins and the loading of
the kit devices that layout/kit_devices.py writes for the block."""

import gdstk

# kit layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

LINE = 0.3

# Latch-up (LU.b): every part of N+ Activ outside NWell lies within this distance of a substrate
# tie, P+ Activ outside NWell.
TIE_REACH = 20.0

# emitter window of the kit's npn13G2 cell with Nx=1
NPN_EMITTER = (0.07, 0.90)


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


def contacts(cell, xs, y):
    for x in xs:
        square(cell, CONT, x, y, 0.16)


def contact_rail(cell, x0, x1, y, substrate, active_width=0.36, metal_width=0.4):
    """A tap rail from x0 to x1 centred on y: diffusion, Metal1 and a contact every 0.5 um. A
    substrate tap takes pSD over it, a well tap none."""
    box(cell, ACTIV, x0, y - active_width / 2, x1, y + active_width / 2)
    if substrate:
        half = active_width / 2 + 0.03
        box(cell, PSD, x0 - 0.03, y - half, x1 + 0.03, y + half)
    box(cell, METAL1, x0, y - metal_width / 2, x1, y + metal_width / 2)
    x = x0 + 0.1
    while x + 0.16 <= x1 - 0.1:
        square(cell, CONT, x + 0.08, y, 0.16)
        x += 0.5


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (round(x, 4), round(y, 4)), layer=PIN[layer][0],
                         texttype=PIN[layer][1]))


def pin(cell, layer, text, x0, y0, x1, y1):
    box(cell, PIN[layer], x0, y0, x1, y1)
    label(cell, layer, text, (x0 + x1) / 2, (y0 + y1) / 2)


def load_devices(path, names):
    """The block's kit devices from the GDS of layout/kit_devices.py, without their labels."""
    kit = gdstk.read_gds(path)
    devices = {}
    for cell in kit.cells:
        cell.remove(*cell.labels)
        devices[cell.name] = cell
    missing = [name for name in names if name not in devices]
    if missing:
        raise SystemExit(f"{path} has no cell {', '.join(missing)}")
    return devices


def kit_npn(npn):
    """Ready a copied kit npn13G2 cell: give back the texts by which the rule deck knows the device
    and its emitter, which loading removed, and check that it holds one emitter window."""
    npn.add(gdstk.Label("npn13G2", (0.015, -2.31), layer=63, texttype=0),
            gdstk.Label("E", (0, -0.005), layer=63, texttype=0))

    # The kit cell repeats its window in a subcell, so count places, not polygons.
    windows = {tuple(round(value, 3) for corner in polygon.bounding_box() for value in corner)
               for polygon in npn.get_polygons(layer=33, datatype=0)}
    sizes = [tuple(sorted((round(x1 - x0, 3), round(y1 - y0, 3))))
             for x0, y0, x1, y1 in windows]
    if sizes != [NPN_EMITTER]:
        raise SystemExit(f"npn cell emitter windows {sizes}, not one of {NPN_EMITTER} um")
    print(f"npn: one emitter window of {NPN_EMITTER[0]} x {NPN_EMITTER[1]} um in every unit (Nx=1)")


def check_leg_body(leg, width, length):
    """A kit rppd leg cell must hold exactly one resistor body of the drawn width and length."""
    bodies = leg.get_polygons(layer=128, datatype=0)
    if len(bodies) != 1:
        raise SystemExit("the leg cell must hold one resistor body")
    (x0, y0), (x1, y1) = bodies[0].bounding_box()
    if abs(x1 - x0 - width) > 1e-6 or abs(y1 - y0 - length) > 1e-6:
        raise SystemExit(f"leg body {x1 - x0:.3f} x {y1 - y0:.3f} um, not {width} x {length} um")


def far_from_ties(top):
    """The parts of the block's N+ Activ outside NWell that lie farther than TIE_REACH from every
    substrate tie, as bounding boxes. The reach is an offset of the ties with round corners, whose
    edges keep within 1 nm of the true distance."""
    polygons = top.get_polygons()

    def layer(key):
        return [p for p in polygons if (p.layer, p.datatype) == key]

    n_active = gdstk.boolean(layer(ACTIV), layer(PSD) + layer(NSD_BLOCK) + layer(NWELL), "not")
    ties = gdstk.boolean(gdstk.boolean(layer(ACTIV), layer(PSD), "and"), layer(NWELL), "not")
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=0.005)
    return [p.bounding_box() for p in gdstk.boolean(n_active, reach, "not")]


def write(top, out_path):
    """Write the block and print its size and area, the figure its configuration judges. A block
    with N+ Activ beyond TIE_REACH of every substrate tie is not written."""
    far = far_from_ties(top)
    if far:
        places = ", ".join(f"({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})"
                           for (x0, y0), (x1, y1) in far)
        raise SystemExit(f"{top.name}: N+ Activ farther than {TIE_REACH} um from every substrate "
                         f"tie (LU.b): {places}")
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out_path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {out_path}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
