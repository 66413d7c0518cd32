"""Layout of ota: matched rows of shared diffusion, the resistors below, both MIMs on top."""

import sys

import gdstk

from shapes import (GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL1,
                    TOPVIA1, VIA3, VIA4, box, contact_rail, contacts, hline, load_devices, pin,
                    square, via1, via2, vline, write)

DEVICES = ("input_row", "mirror_row", "output_row_long", "output_row_short", "diode_row",
           "tail_row", "sink_row", "cut_pmos", "foot_nmos", "hold_nmos", "hold_pmos",
           "bias_rppd", "zero_rppd", "miller_cmim", "kick_cmim")

# Finger order of the matched rows, left to right. A and B are xminp and xminn, M and L are
# xmmir and xmload, D a dummy.
INPUT_ORDER = "DABBAD"
MIRROR_ORDER = "DMLLMD"

# finger pitch of the kit devices: gate length plus 0.38 um of contacted diffusion
PITCH_L8 = 8.38
PITCH_L4 = 4.38
PITCH_CUT = 0.68
PITCH_FOOT = 0.58

# resistors, turned a quarter so that their legs run along the rows
RESISTOR_X = 51.0
ZERO_Y = 0.2
BIAS_Y = 4.27

# row origins (bottom of each row's diffusion)
LOW_RAIL_Y = 11.67
DIODE_Y = 12.2
TAIL_Y = 14.84
SINK_Y = 17.48
NWELL_BOTTOM = 19.79
OUTPUT_SHORT_Y = 20.1
OUTPUT_LONG_Y = 21.74
MIRROR_Y = 23.57
NTAP_Y = 25.25
NWELL_TOP = 25.67
INPUT_Y = 26.15
HIGH_RAIL_Y = 31.1

# small devices beside the rows
FOOT_X = 44.6
HOLD_N_X = 48.9
HOLD_N_Y = 18.0
CUT_X = 49.6
HOLD_P_X = 46.8
HOLD_P_Y = 24.15

# Metal3 trunks
VSS_X = 0.35
TAIL_X = 1.0
MIR_X = 24.0
INN_X = 29.0
OUT_X = 42.6
VDD_X = 43.4
PDB_X = 47.64
X_X = 52.2
RTOP_X = 52.8
PDH_X = 53.4

# Metal2 tracks
FOOT_TRACK = SINK_Y + 0.5
OUT_TRACK = SINK_Y + 1.5
VDD_TRACK = OUTPUT_SHORT_Y + 0.5
GATE_X_TRACK = OUTPUT_SHORT_Y + 1.32
OUT_PMOS_TRACK = OUTPUT_LONG_Y + 0.5
MIR_TRACK = MIRROR_Y + 0.3
X_TRACK_MIRROR = MIRROR_Y + 0.75
X_TRACK_INPUT = INPUT_Y + 0.4
TAIL_TRACK = INPUT_Y + 1.4
MIR_TRACK_INPUT = INPUT_Y + 2.4
TAIL_TAP_Y = TAIL_Y + 1.0

# capacitors: MIM corners, and the top-plate islands beside them
MILLER_AT = (0.6, 0.6)
KICK_AT = (28.6, 0.6)
MILLER_SIDE = 25.0
KICK_WIDTH = 30.0
NZ_ISLAND = (26.72, 3.17)
NBIAS_ISLAND = (59.72, TAIL_Y + 1.0)
MILLER_TAP = (25.9, OUT_TRACK)
KICK_TAP = (58.9, SINK_Y + 2.36)


def strip(x0, pitch, index):
    """Centre of diffusion strip index of a row at x0."""
    return x0 + 0.15 + index * pitch


def gate(x0, pitch, length, index):
    left = x0 + 0.34 + index * pitch
    return left, left + length


def via1_pad(cell, x, y):
    """Via1 on a contact strip, with the Metal1 it needs beyond the strip's 0.16 um."""
    box(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via1(cell, x, y)


def via12(cell, x, y):
    via1(cell, x, y)
    box(cell, METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    via2(cell, x, y)


def via_to_metal5(cell, x, y):
    """Metal3 to Metal5 at one point."""
    square(cell, METAL3, x, y, 0.4)
    square(cell, VIA3, x, y, 0.19)
    square(cell, METAL4, x, y, 0.4)
    square(cell, VIA4, x, y, 0.19)


def m2_track(cell, x0, x1, y):
    hline(cell, METAL2, min(x0, x1) - 0.15, max(x0, x1) + 0.15, y, 0.2)


def trunk(cell, x, y0, y1):
    vline(cell, METAL3, x, min(y0, y1) - 0.15, max(y0, y1) + 0.15)


def strip_m1(cell, x, y0, y1):
    box(cell, METAL1, x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))


def gate_contacts(cell, left, right, y, count):
    """A row of contacts on a poly bar between left and right, centred on y."""
    step = (right - left) / count
    contacts(cell, [round(left + step * (index + 0.5), 2) for index in range(count)], y)


def top_plate_exit(cell, plate_edge, island):
    """TopMetal1 from a MIM's top plate out to a Metal5 island, and the stack down to Metal3."""
    x, y = island
    box(cell, TOPMETAL1, plate_edge - 0.6, y - 0.82, x + 0.63, y + 0.82)
    square(cell, TOPVIA1, x, y, 0.42)
    square(cell, METAL5, x, y, 0.62)
    via_to_metal5(cell, x, y)


def check_order(name, order, first, second):
    """Print the centroids of a dummy-ended row and fail unless both sides share one."""
    places = {side: [index for index, token in enumerate(order) if token == side]
              for side in (first, second)}
    centre = (len(order) - 1) / 2
    if order[0] != "D" or order[-1] != "D":
        raise SystemExit(f"{name}: {order} does not end in dummies")
    for side, indices in places.items():
        offset = sum(indices) / len(indices) - centre
        print(f"{name} {side}: fingers {indices}, centroid offset {offset:+.2f} pitch")
        if abs(offset) > 1e-9:
            raise SystemExit(f"{name}: {side} is off the row's centre")
    print(f"{name}: order {' '.join(order)}")


def build(devices_path, out_path):
    check_order("input pair", INPUT_ORDER, "A", "B")
    check_order("mirror", MIRROR_ORDER, "M", "L")

    devices = load_devices(devices_path, DEVICES)
    top = gdstk.Cell("ota")

    def place(name, x, y, rotation=0):
        top.add(gdstk.Reference(devices[name], (x, y), rotation=rotation))

    # resistors, terminals at the right end
    quarter = 1.5707963267948966
    place("zero_rppd", RESISTOR_X, ZERO_Y, quarter)
    place("bias_rppd", RESISTOR_X, BIAS_Y, quarter)
    zero_x_end = (51.28, ZERO_Y + 0.25)
    zero_nz_end = (2.02, ZERO_Y + 2.97)
    bias_rtop_end = (51.28, BIAS_Y + 0.25)
    bias_nbias_end = (51.33, BIAS_Y + 6.37)

    # substrate and well rails
    contact_rail(top, -0.2, 51.7, LOW_RAIL_Y, substrate=True)
    contact_rail(top, -0.2, 51.7, HIGH_RAIL_Y, substrate=True)
    contact_rail(top, 0.0, 51.3, NTAP_Y, substrate=False)
    box(top, NWELL, -0.35, NWELL_BOTTOM, 51.9, NWELL_TOP)

    # one pSD over the output and mirror rows, so that their implants leave no notch
    box(top, PSD, -0.18, OUTPUT_SHORT_Y - 0.3, 48.66, MIRROR_Y + 1.3)

    # bias diode, tail and sinks: three rows of one finger, W 2 um L 8 um
    place("diode_row", 0, DIODE_Y)
    place("tail_row", 0, TAIL_Y)
    place("sink_row", 0, SINK_Y)
    diode_top = DIODE_Y + 2.0
    tail_top = TAIL_Y + 2.0
    sink_top = SINK_Y + 2.0

    # The lower poly bar joins the gates of the diode and tail rows and carries nbias. The
    # upper bar reaches the sink gates through the tail row's gates.
    box(top, GATPOLY, 0.0, diode_top + 0.07, 50.6, TAIL_Y - 0.07)
    box(top, GATPOLY, 0.34, tail_top + 0.07, 41.86, SINK_Y - 0.07)
    bar_y = (diode_top + TAIL_Y) / 2
    nbias_columns = [strip(0, PITCH_L8, index) for index in (0, 2, 4, 6)]
    contacts(top, nbias_columns, bar_y)

    # vss columns from the rail through both lower rows, nbias columns through the bar
    for index in (1, 3, 5):
        strip_m1(top, strip(0, PITCH_L8, index), LOW_RAIL_Y, tail_top)
    for index in (2, 4):
        strip_m1(top, strip(0, PITCH_L8, index), DIODE_Y, tail_top)
    strip_m1(top, strip(0, PITCH_L8, 0), DIODE_Y, bar_y + 0.13)
    nbias_column = strip(0, PITCH_L8, 6)
    strip_m1(top, nbias_column, bar_y - 0.13, HOLD_N_Y + 0.3)

    # tail tap
    tail_column = strip(0, PITCH_L8, 0)
    via1_pad(top, tail_column, TAIL_TAP_Y)
    m2_track(top, tail_column, TAIL_X, TAIL_TAP_Y)
    via2(top, TAIL_X, TAIL_TAP_Y)

    # sinks: foot and out tracks
    for index in range(6):
        x = strip(0, PITCH_L8, index)
        via1_pad(top, x, FOOT_TRACK if index % 2 == 0 else OUT_TRACK)
    m2_track(top, strip(0, PITCH_L8, 0), FOOT_X + 0.73, FOOT_TRACK)
    m2_track(top, strip(0, PITCH_L8, 1), OUT_X, OUT_TRACK)
    via2(top, OUT_X, OUT_TRACK)

    # footer, two fingers, drain in the middle
    place("foot_nmos", FOOT_X, SINK_Y)
    foot_drain = strip(FOOT_X, PITCH_FOOT, 1)
    via1_pad(top, foot_drain, FOOT_TRACK)
    foot_gates = (gate(FOOT_X, PITCH_FOOT, 0.2, 0)[0], gate(FOOT_X, PITCH_FOOT, 0.2, 1)[1])
    foot_gate_y = sink_top + 0.36
    box(top, GATPOLY, foot_gates[0], sink_top + 0.08, foot_gates[1], foot_gate_y + 0.15)
    contacts(top, [foot_drain], foot_gate_y)
    box(top, METAL1, foot_drain - 0.16, foot_gate_y - 0.145, foot_drain + 0.16,
        foot_gate_y + 0.145)
    via1(top, foot_drain, foot_gate_y)

    # footer and hold sources to vss, through a jumper above the tail row
    jumper_y = tail_top + 0.29
    vss_column = strip(0, PITCH_L8, 5)
    strip_m1(top, vss_column, tail_top, jumper_y + 0.08)
    for index in (0, 2):
        strip_m1(top, strip(FOOT_X, PITCH_FOOT, index), jumper_y - 0.08, SINK_Y)
    hold_source = strip(HOLD_N_X, 1.38, 0)
    strip_m1(top, hold_source, jumper_y - 0.08, HOLD_N_Y)
    hline(top, METAL1, vss_column - 0.08, hold_source + 0.08, jumper_y, 0.16)

    # nbias hold, its drain on the nbias column
    place("hold_nmos", HOLD_N_X, HOLD_N_Y)
    hold_gate_y = HOLD_N_Y + 0.58
    hold_gate = gate(HOLD_N_X, 1.38, 1.0, 0)
    box(top, GATPOLY, hold_gate[0], HOLD_N_Y + 0.3, hold_gate[1], hold_gate_y + 0.15)
    pdh_x = (hold_gate[0] + hold_gate[1]) / 2
    contacts(top, [pdh_x], hold_gate_y)

    # output PMOS, 10 and 11 fingers of W 1 um L 4 um, vdd and out columns shared
    place("output_row_short", 0, OUTPUT_SHORT_Y)
    place("output_row_long", 0, OUTPUT_LONG_Y)
    short_top = OUTPUT_SHORT_Y + 1.0
    long_top = OUTPUT_LONG_Y + 1.0
    for index in range(11):
        strip_m1(top, strip(0, PITCH_L4, index), short_top, OUTPUT_LONG_Y)
    box(top, GATPOLY, 0.34, short_top + 0.07, gate(0, PITCH_L4, 4.0, 10)[1], OUTPUT_LONG_Y - 0.07)
    for index in range(11):
        centre = sum(gate(0, PITCH_L4, 4.0, index)) / 2
        contacts(top, [centre], GATE_X_TRACK)
        box(top, METAL1, centre - 0.13, GATE_X_TRACK - 0.145, centre + 0.55,
            GATE_X_TRACK + 0.145)
        via1(top, centre + 0.4, GATE_X_TRACK)
    m2_track(top, sum(gate(0, PITCH_L4, 4.0, 0)) / 2 + 0.4, X_X, GATE_X_TRACK)
    via2(top, X_X, GATE_X_TRACK)
    for index in range(0, 11, 2):
        via1_pad(top, strip(0, PITCH_L4, index), VDD_TRACK)
    m2_track(top, strip(0, PITCH_L4, 0), strip(0, PITCH_L4, 10), VDD_TRACK)
    via2(top, VDD_X, VDD_TRACK)
    for index in range(1, 12, 2):
        via1_pad(top, strip(0, PITCH_L4, index), OUT_PMOS_TRACK)
    m2_track(top, strip(0, PITCH_L4, 1), strip(0, PITCH_L4, 11), OUT_PMOS_TRACK)
    via2(top, OUT_X, OUT_PMOS_TRACK)

    # cut switch, two fingers, drain in the middle to rtop
    place("cut_pmos", CUT_X, OUTPUT_SHORT_Y)
    cut_top = OUTPUT_SHORT_Y + 1.5
    cut_drain = strip(CUT_X, PITCH_CUT, 1)
    cut_gate_y = OUTPUT_SHORT_Y - 0.4
    box(top, GATPOLY, gate(CUT_X, PITCH_CUT, 0.3, 0)[0], cut_gate_y - 0.15,
        gate(CUT_X, PITCH_CUT, 0.3, 1)[1], OUTPUT_SHORT_Y - 0.08)
    contacts(top, [cut_drain], cut_gate_y)
    box(top, METAL1, pdh_x - 0.08, hold_gate_y - 0.13, pdh_x + 0.08, cut_gate_y + 0.08)
    box(top, METAL1, pdh_x - 0.08, cut_gate_y - 0.08, cut_drain + 0.15, cut_gate_y + 0.08)
    pdh_y = (hold_gate_y + cut_gate_y) / 2
    box(top, METAL1, pdh_x - 0.105, pdh_y - 0.145, pdh_x + 0.105, pdh_y + 0.145)
    via1(top, pdh_x, pdh_y)
    m2_track(top, pdh_x, PDH_X, pdh_y)
    via2(top, PDH_X, pdh_y)
    rtop_y = OUTPUT_SHORT_Y + 0.75
    via1_pad(top, cut_drain, rtop_y)
    m2_track(top, cut_drain, RTOP_X, rtop_y)
    via2(top, RTOP_X, rtop_y)
    cut_sources = [strip(CUT_X, PITCH_CUT, index) for index in (0, 2)]
    for x in cut_sources:
        strip_m1(top, x, cut_top, cut_top + 0.38)
    hline(top, METAL1, cut_sources[0] - 0.08, cut_sources[1] + 0.08, cut_top + 0.3, 0.16)
    strip_m1(top, cut_sources[0], cut_top, NTAP_Y)

    # mirror row; the mir bar below joins the four active gates, the dummies go to vdd
    place("mirror_row", 0, MIRROR_Y)
    mirror_bar_y = MIRROR_Y - 0.27
    first, last = gate(0, PITCH_L4, 4.0, 1)[0], gate(0, PITCH_L4, 4.0, 4)[1]
    box(top, GATPOLY, first, mirror_bar_y - 0.15, last, MIRROR_Y - 0.08)
    contacts(top, [sum(gate(0, PITCH_L4, 4.0, index)) / 2 for index in range(1, 5)], mirror_bar_y)
    box(top, METAL1, strip(0, PITCH_L4, 1) - 0.08, mirror_bar_y - 0.08,
        strip(0, PITCH_L4, 5) + 0.08, mirror_bar_y + 0.08)
    for index in (1, 5):
        strip_m1(top, strip(0, PITCH_L4, index), mirror_bar_y, MIRROR_Y)
    for index, column in ((0, 0), (5, 6)):
        left, right = gate(0, PITCH_L4, 4.0, index)
        box(top, GATPOLY, left, mirror_bar_y - 0.15, right, MIRROR_Y)
        centre = (left + right) / 2
        contacts(top, [centre], mirror_bar_y)
        x = strip(0, PITCH_L4, column)
        box(top, METAL1, min(x, centre) - 0.13, mirror_bar_y - 0.08, max(x, centre) + 0.13,
            mirror_bar_y + 0.08)
        strip_m1(top, x, long_top, MIRROR_Y)
    for index in (0, 2, 4, 6):
        strip_m1(top, strip(0, PITCH_L4, index), MIRROR_Y + 1.0, NTAP_Y)
    for index in (1, 5):
        via1_pad(top, strip(0, PITCH_L4, index), MIR_TRACK)
    m2_track(top, strip(0, PITCH_L4, 1), MIR_X, MIR_TRACK)
    via2(top, MIR_X, MIR_TRACK)
    via1_pad(top, strip(0, PITCH_L4, 3), X_TRACK_MIRROR)
    m2_track(top, strip(0, PITCH_L4, 3), X_X, X_TRACK_MIRROR)
    via2(top, X_X, X_TRACK_MIRROR)

    # out hold, drain on the long output row's last out column
    place("hold_pmos", HOLD_P_X, HOLD_P_Y)
    hold_drain = strip(HOLD_P_X, 1.38, 1)
    strip_m1(top, hold_drain, long_top, HOLD_P_Y)
    strip_m1(top, strip(HOLD_P_X, 1.38, 0), HOLD_P_Y + 0.3, NTAP_Y)
    hold_p_gate = gate(HOLD_P_X, 1.38, 1.0, 0)
    hold_p_gate_y = HOLD_P_Y - 0.4
    box(top, GATPOLY, hold_p_gate[0], hold_p_gate_y - 0.15, hold_p_gate[1], HOLD_P_Y)
    contacts(top, [PDB_X], hold_p_gate_y)
    box(top, METAL1, PDB_X - 0.16, hold_p_gate_y - 0.145, PDB_X + 0.16, hold_p_gate_y + 0.145)
    via12(top, PDB_X, hold_p_gate_y)

    # pdb: footer gate, out hold gate and the kick's bottom plate
    m2_track(top, foot_drain, KICK_TAP[0], foot_gate_y)
    via2(top, PDB_X, foot_gate_y)
    trunk(top, PDB_X, foot_gate_y, hold_p_gate_y)
    via2(top, KICK_TAP[0], KICK_TAP[1])
    via_to_metal5(top, *KICK_TAP)

    # input row; B gates (inn) joined below, A gates (inp) and the dummies above
    place("input_row", 0, INPUT_Y)
    input_top = INPUT_Y + 4.0
    inn_y = INPUT_Y - 0.32
    left, right = gate(0, PITCH_L8, 8.0, 2)[0], gate(0, PITCH_L8, 8.0, 3)[1]
    box(top, GATPOLY, left, inn_y - 0.15, right, INPUT_Y - 0.08)
    gate_contacts(top, left, right, inn_y, 12)
    box(top, METAL1, left + 0.4, inn_y - 0.08, right - 0.4, inn_y + 0.08)
    inn_tap = sum(gate(0, PITCH_L8, 8.0, 3)) / 2
    box(top, METAL1, inn_tap - 0.105, inn_y - 0.075, inn_tap + 0.105, inn_y + 0.215)
    via1(top, inn_tap, inn_y + 0.07)
    m2_track(top, inn_tap, INN_X, inn_y + 0.07)
    via2(top, INN_X, inn_y + 0.07)

    inp_y = input_top + 0.32
    for index in (1, 4):
        left, right = gate(0, PITCH_L8, 8.0, index)
        box(top, GATPOLY, left, input_top, right, inp_y + 0.15)
        gate_contacts(top, left, right, inp_y, 6)
    left, right = gate(0, PITCH_L8, 8.0, 1)[0], gate(0, PITCH_L8, 8.0, 4)[1]
    box(top, METAL1, left + 0.4, inp_y - 0.08, right - 0.4, inp_y + 0.08)
    inp_tap = strip(0, PITCH_L8, 3)
    box(top, METAL1, inp_tap - 0.105, inp_y - 0.075, inp_tap + 0.105, inp_y + 0.215)
    via1(top, inp_tap, inp_y + 0.07)

    # Dummy gates go to the vss rail above, but their outer diffusion is x like their inner one.
    # With a source at vss they leaked 30 nA from x at fast_hot 85 C, 5 mV of input offset.
    for index in (0, 5):
        left, right = gate(0, PITCH_L8, 8.0, index)
        box(top, GATPOLY, left, input_top, right, inp_y + 0.15)
        gate_contacts(top, left, right, inp_y, 6)
        box(top, METAL1, left + 0.4, inp_y - 0.08, right - 0.4, inp_y + 0.08)
        strip_m1(top, (left + right) / 2, inp_y, HIGH_RAIL_Y)

    for index in (0, 1, 5, 6):
        via1_pad(top, strip(0, PITCH_L8, index), X_TRACK_INPUT)
    m2_track(top, strip(0, PITCH_L8, 0), X_X, X_TRACK_INPUT)
    via2(top, X_X, X_TRACK_INPUT)
    for index in (2, 4):
        via1_pad(top, strip(0, PITCH_L8, index), TAIL_TRACK)
    m2_track(top, TAIL_X, strip(0, PITCH_L8, 4), TAIL_TRACK)
    via2(top, TAIL_X, TAIL_TRACK)
    via1_pad(top, strip(0, PITCH_L8, 3), MIR_TRACK_INPUT)
    m2_track(top, MIR_X, strip(0, PITCH_L8, 3), MIR_TRACK_INPUT)
    via2(top, MIR_X, MIR_TRACK_INPUT)

    # resistor ends
    via1(top, *zero_x_end)
    m2_track(top, zero_x_end[0], X_X, zero_x_end[1])
    via2(top, X_X, zero_x_end[1])
    via1(top, *bias_rtop_end)
    m2_track(top, bias_rtop_end[0], RTOP_X, bias_rtop_end[1])
    via2(top, RTOP_X, bias_rtop_end[1])
    via1(top, *bias_nbias_end)
    vline(top, METAL2, bias_nbias_end[0], bias_nbias_end[1] - 0.15, TAIL_Y + 0.31, 0.2)
    hline(top, METAL2, nbias_column - 0.15, bias_nbias_end[0] + 0.1, TAIL_Y + 0.21, 0.2)
    via1_pad(top, nbias_column, TAIL_Y + 0.21)
    via1(top, *zero_nz_end)
    m2_track(top, zero_nz_end[0], NZ_ISLAND[0], NZ_ISLAND[1])
    via2(top, *NZ_ISLAND)

    # capacitors over the block, top plates out to their islands
    place("miller_cmim", *MILLER_AT)
    place("kick_cmim", *KICK_AT)
    top_plate_exit(top, MILLER_AT[0] + MILLER_SIDE, NZ_ISLAND)
    top_plate_exit(top, KICK_AT[0] + KICK_WIDTH, NBIAS_ISLAND)
    via2(top, *NBIAS_ISLAND)
    m2_track(top, NBIAS_ISLAND[0], nbias_column, NBIAS_ISLAND[1])
    via1_pad(top, nbias_column, NBIAS_ISLAND[1])
    via2(top, *MILLER_TAP)
    via_to_metal5(top, *MILLER_TAP)

    # vdd and vss
    via12(top, VSS_X, LOW_RAIL_Y)
    via12(top, VSS_X, HIGH_RAIL_Y)
    via12(top, VDD_X, NTAP_Y)

    # Metal3 trunks
    trunk(top, VSS_X, LOW_RAIL_Y, HIGH_RAIL_Y)
    trunk(top, TAIL_X, TAIL_TAP_Y, TAIL_TRACK)
    trunk(top, MIR_X, MIR_TRACK, MIR_TRACK_INPUT)
    trunk(top, OUT_X, OUT_TRACK, OUT_PMOS_TRACK)
    trunk(top, VDD_X, VDD_TRACK, NTAP_Y)
    trunk(top, X_X, zero_x_end[1], X_TRACK_INPUT)
    trunk(top, RTOP_X, bias_rtop_end[1], rtop_y)
    trunk(top, INN_X, inn_y + 0.07, HIGH_RAIL_Y)
    trunk(top, PDH_X, pdh_y, pdh_y + 1.0)

    # ports
    def port(layer, name, x, y):
        pin(top, layer, name, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    port(METAL3, "vss", VSS_X, HIGH_RAIL_Y)
    port(METAL3, "vdd", VDD_X, NTAP_Y)
    port(METAL3, "out", OUT_X, OUT_PMOS_TRACK)
    port(METAL3, "inn", INN_X, HIGH_RAIL_Y)
    box(top, METAL2, inp_tap - 0.15, inp_y - 0.08, inp_tap + 0.15, HIGH_RAIL_Y + 0.15)
    port(METAL2, "inp", inp_tap, HIGH_RAIL_Y)
    port(METAL3, "pdh", PDH_X, pdh_y + 1.0)
    port(METAL3, "pdb", PDB_X, hold_p_gate_y)

    write(top, out_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: ota.py DEVICES.gds OUT.gds")
    build(sys.argv[1], sys.argv[2])
