# Kit PCells for the sink array, written as plain cells. Run with:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kit_devices.py -rd out=FILE
import pya

# cell name: kit PCell and its parameters, the sizes of cells/sink_array.spice
DEVICES = {
    "sink_nmos": ("nmos", {"w": "7u", "l": "6u", "ng": "1"}),
    "cascode_nmos": ("nmos", {"w": "4.5u", "l": "3u", "ng": "1"}),
    "stripe_sink_nmos": ("nmos", {"w": "1u", "l": "6u", "ng": "1"}),
    "stripe_cascode_nmos": ("nmos", {"w": "1u", "l": "3u", "ng": "1"}),
    "switch_nmos": ("nmos", {"w": "3u", "l": "0.13u", "ng": "1"}),
}

kit = pya.Layout()
kit.technology_name = "sg13g2"
plain = pya.Layout()
plain.dbu = kit.dbu

# The kit's PCells are made one at a time, each copied out as a static cell.
for name, (pcell, params) in DEVICES.items():
    variant = kit.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"kit PCell {pcell} not found (is KLAYOUT_PATH set?)")
    if variant.bbox().empty():
        raise SystemExit(f"kit PCell {pcell} {params} drew nothing")
    target = plain.create_cell(name)
    target.copy_tree(variant)

options = pya.SaveLayoutOptions()
options.write_context_info = False
plain.write(out, options)
print(f"{len(DEVICES)} kit devices written to {out}")
