"""gm/ID tables of sg13_lv NMOS and PMOS, built from ngspice DC sweeps.

    python3 -m nenbias.gmid build [--corner tt] [--temp 27]
    python3 -m nenbias.gmid query nmos --l 8 --gmid 13.5 [--vds 0.3]
"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH_UM = 1.0
VDS = [0.1, 0.2, 0.3, 0.6]
DVDS = 0.01
STEP = 0.005
OUT = Path("build/gmid")

DECK = """* gm/ID sweep
.lib {models}/models/cornerMOSlv.lib mos_{corner}
.temp {temp}
XM1 d g 0 0 sg13_lv_{kind} w={w}u l={l}u ng=1
Vd d 0 {vd}
Vg g 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc Vg 0 {sign}1.2 {sign}{step}
wrdata {out} {sign}i(Vd)
.endc
.end
"""

SPICEINIT = "set ng_nomodcheck\nosdi {models}/osdi/psp103.osdi\n"


def models():
    """The kit's ngspice folder, from PDK_ROOT alone."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("nenbias.gmid: PDK_ROOT is not set; point it at the folder that holds " + KIT)
    folder = Path(root) / KIT / "libs.tech/ngspice"
    if not folder.is_dir():
        raise SystemExit(f"nenbias.gmid: {folder} is missing")
    return folder


def sweep(kit_models, kind, length, vds, corner, temp, work):
    """Drain current against |VGS| at one |VDS|."""
    sign = "-" if kind == "pmos" else ""
    out = work / f"{kind}_{length}_{vds}.dat"
    deck = work / "sweep.sp"
    deck.write_text(DECK.format(models=kit_models, corner=corner, temp=temp, kind=kind,
                                w=WIDTH_UM, l=length, vd=f"{sign}{vds}", sign=sign,
                                step=STEP, out=out))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0 or not out.exists():
        raise RuntimeError(f"ngspice failed on {kind} L={length}u VDS={vds}:\n{result.stdout[-2000:]}")
    data = np.loadtxt(out, skiprows=1)
    vgs = np.abs(data[:, 0])
    current = data[:, 1] if kind == "nmos" else -data[:, 1]
    # the sign of i(Vd) flips between the two kinds: current into the drain is positive
    return vgs, np.abs(current)


def build(corner, temp):
    kit_models = models()
    OUT.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as tmp:
        work = Path(tmp)
        (work / ".spiceinit").write_text(SPICEINIT.format(models=kit_models))
        for kind in ("nmos", "pmos"):
            rows = []
            for length in LENGTHS_UM:
                for vds in VDS:
                    vgs, current = sweep(kit_models, kind, length, vds, corner, temp, work)
                    _, current_up = sweep(kit_models, kind, length, vds + DVDS, corner, temp, work)
                    gm = np.gradient(current, vgs)
                    gds = (current_up - current) / DVDS
                    for i in range(1, len(vgs)):
                        if current[i] <= 1e-13:
                            continue
                        rows.append((length, vds, vgs[i], current[i] / WIDTH_UM,
                                     gm[i] / current[i], gm[i] / max(gds[i], 1e-15)))
            path = OUT / f"{kind}_{corner}_{temp}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["l_um", "vds", "vgs", "id_per_um", "gm_id", "gm_gds"])
                writer.writerows(rows)
            print(f"wrote {path} ({len(rows)} points)")


def load(kind, corner="tt", temp=27):
    path = OUT / f"{kind}_{corner}_{temp}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run `make gmid` first")
    return np.genfromtxt(path, delimiter=",", names=True)


def query(kind, length, gm_id, vds, corner="tt", temp=27):
    """VGS, current per um of width and intrinsic gain at a gm/ID, by interpolation."""
    table = load(kind, corner, temp)
    pick = (np.isclose(table["l_um"], length)) & (np.isclose(table["vds"], vds))
    if not pick.any():
        raise ValueError(f"no {kind} sweep at L={length} um and VDS={vds} V")
    rows = table[pick]
    # gm/ID falls monotonically with VGS above weak inversion; interpolate on that branch
    peak = int(np.argmax(rows["gm_id"]))
    branch = rows[peak:]
    if not branch["gm_id"].min() <= gm_id <= branch["gm_id"].max():
        raise ValueError(f"gm/ID {gm_id} is outside {branch['gm_id'].min():.1f} to {branch['gm_id'].max():.1f}")
    order = np.argsort(branch["gm_id"])
    interp = {name: float(np.interp(gm_id, branch["gm_id"][order], branch[name][order]))
              for name in ("vgs", "id_per_um", "gm_gds")}
    return interp


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nenbias.gmid")
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build")
    make.add_argument("--corner", default="tt")
    make.add_argument("--temp", type=int, default=27)
    ask = sub.add_parser("query")
    ask.add_argument("kind", choices=("nmos", "pmos"))
    ask.add_argument("--l", type=float, required=True, help="channel length, um")
    ask.add_argument("--gmid", type=float, required=True)
    ask.add_argument("--vds", type=float, default=0.3)
    ask.add_argument("--corner", default="tt")
    ask.add_argument("--temp", type=int, default=27)
    args = parser.parse_args(argv)
    if args.command == "build":
        build(args.corner, args.temp)
        return 0
    point = query(args.kind, args.l, args.gmid, args.vds, args.corner, args.temp)
    print(f"{args.kind} L={args.l}u gm/ID={args.gmid}: VGS={point['vgs']:.3f} V, "
          f"ID/W={point['id_per_um'] * 1e6:.4g} uA/um, gm/gds={point['gm_gds']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
