# The kit devices of one block, written as plain cells. Run with:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kit_devices.py \
#     -rd block=BLOCK -rd out=FILE
import os

import pya

# block: {cell name: kit PCell and its parameters}, the sizes of the block's cells/BLOCK.spice.
# A PCell named "gds" is a cell copied from the kit's sg13g2_pr.gds, for npn13G2, whose
# generator draws GDS that the rule deck refuses.
DEVICES = {
    "sink_array": {
        "sink_nmos": ("nmos", {"w": "7u", "l": "6u", "ng": "1"}),
        "cascode_nmos": ("nmos", {"w": "4.5u", "l": "3u", "ng": "1"}),
        "stripe_sink_nmos": ("nmos", {"w": "1u", "l": "6u", "ng": "1"}),
        "stripe_cascode_nmos": ("nmos", {"w": "1u", "l": "3u", "ng": "1"}),
        "switch_nmos": ("nmos", {"w": "3u", "l": "0.13u", "ng": "1"}),
        "footer_nmos": ("nmos", {"w": "6u", "l": "0.13u", "ng": "2"}),
    },
    "ptat_core": {
        "npn": ("gds", {"cell": "npn13G2"}),
        "leg": ("rppd", {"w": "0.5u", "l": "16.69u", "b": "0"}),
        "finger": ("pmos", {"w": "4u", "l": "8u", "ng": "1"}),
    },
    "startup": {
        "sense_pmos": ("pmos", {"w": "4u", "l": "8u", "ng": "1"}),
        "leaker_nmos": ("nmos", {"w": "0.15u", "l": "30u", "ng": "1"}),
        "hold_pmos": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
        "injector_pmos": ("pmos", {"w": "0.15u", "l": "10u", "ng": "1"}),
    },
    "array_bias": {
        "npn": ("gds", {"cell": "npn13G2"}),
        "leg": ("rppd", {"w": "0.5u", "l": "85.9u", "b": "0"}),
        "finger": ("pmos", {"w": "4u", "l": "8u", "ng": "1"}),
        "cascode_nmos": ("nmos", {"w": "4.5u", "l": "3u", "ng": "1"}),
        "shift_nmos": ("nmos", {"w": "0.3u", "l": "10u", "ng": "1"}),
        "pull_nmos": ("nmos", {"w": "1u", "l": "6u", "ng": "1"}),
        "hold_nmos": ("nmos", {"w": "0.3u", "l": "1u", "ng": "1"}),
        "inverter_nmos": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
        "inverter_pmos": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    },
    "seg_drivers": {
        "weak_pmos": ("pmos", {"w": "0.15u", "l": "2u", "ng": "1"}),
        "fast_pmos": ("pmos", {"w": "0.3u", "l": "0.3u", "ng": "1"}),
        "pull_up_pmos": ("pmos", {"w": "0.6u", "l": "0.4u", "ng": "1"}),
        "stack_nmos": ("nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}),
    },
    "ota": {
        "input_row": ("nmos", {"w": "24u", "l": "8u", "ng": "6"}),
        "mirror_row": ("pmos", {"w": "6u", "l": "4u", "ng": "6"}),
        "output_row_long": ("pmos", {"w": "11u", "l": "4u", "ng": "11"}),
        "output_row_short": ("pmos", {"w": "10u", "l": "4u", "ng": "10"}),
        "diode_row": ("nmos", {"w": "10u", "l": "8u", "ng": "5"}),
        "tail_row": ("nmos", {"w": "12u", "l": "8u", "ng": "6"}),
        "sink_row": ("nmos", {"w": "10u", "l": "8u", "ng": "5"}),
        "cut_pmos": ("pmos", {"w": "3u", "l": "0.3u", "ng": "2"}),
        "foot_nmos": ("nmos", {"w": "4u", "l": "0.2u", "ng": "2"}),
        "hold_nmos": ("nmos", {"w": "0.3u", "l": "1u", "ng": "1"}),
        "hold_pmos": ("pmos", {"w": "0.3u", "l": "1u", "ng": "1"}),
        "bias_rppd": ("rppd", {"w": "0.5u", "l": "49.7u", "b": "9"}),
        "zero_rppd": ("rppd", {"w": "0.5u", "l": "47.56u", "b": "4"}),
        "miller_cmim": ("cmim", {"w": "25u", "l": "25u"}),
        "kick_cmim": ("cmim", {"w": "30u", "l": "25u"}),
    },
}
KIT_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds",
                       "sg13g2_pr.gds")

if block not in DEVICES:
    raise SystemExit(f"no kit devices are listed for block {block}")

kit = pya.Layout()
kit.technology_name = "sg13g2"
plain = pya.Layout()
plain.dbu = kit.dbu
cells = pya.Layout()

# The kit's PCells are made one at a time, each copied out as a static cell.
for name, (pcell, params) in DEVICES[block].items():
    if pcell == "gds":
        if cells.cells() == 0:
            cells.read(KIT_GDS)
        variant = cells.cell(params["cell"])
    else:
        variant = kit.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"kit device {pcell} {params} not found (is KLAYOUT_PATH set?)")
    if variant.bbox().empty():
        raise SystemExit(f"kit device {pcell} {params} drew nothing")
    target = plain.create_cell(name)
    target.copy_tree(variant)

options = pya.SaveLayoutOptions()
options.write_context_info = False
plain.write(out, options)
print(f"{len(DEVICES[block])} kit devices of {block} written to {out}")
