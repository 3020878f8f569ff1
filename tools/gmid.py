#!/usr/bin/env python3
"""Write gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from the kit's models.

Usage: gmid.py OUTDIR [--corner tt]
"""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

LENGTHS_UM = [0.13, 0.18, 0.25, 0.3, 0.5, 1.0, 2.0]
WIDTH_UM = 10.0
FINGERS = 10
VDS = 0.6
COLUMNS = ["vgs", "id", "gm", "gds", "cgg", "fug", "vth", "vdsat"]


def deck(kind, length, corner, folder):
    device = f"sg13_lv_{kind}"
    sign = 1 if kind == "nmos" else -1
    probe = f"@n.xm.n{device}"
    return f"""* gm/ID sweep {kind} {length}u
.lib cornerMOSlv.lib mos_{corner}
xm d g s s {device} w={WIDTH_UM}u l={length}u ng={FINGERS}
vd d 0 {sign * VDS}
vg g 0 0
vs s 0 0
.control
save {probe}[ids] {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[fug] {probe}[vth] {probe}[vdss]
dc vg 0 {sign * 1.2} {sign * 0.01}
wrdata {folder}/{kind}_{length}.dat {probe}[ids] {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[fug] {probe}[vth] {probe}[vdss]
.endc
.end
"""


def sweep(kind, length, corner, folder):
    path = Path(folder, f"{kind}_{length}.sp")
    path.write_text(deck(kind, length, corner, folder))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    data_file = Path(folder, f"{kind}_{length}.dat")
    if done.returncode != 0 or not data_file.exists():
        sys.exit(f"gmid: ngspice failed for {kind} l={length}u:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    raw = np.loadtxt(data_file)
    vgs = np.abs(raw[:, 0])
    values = np.abs(raw[:, 1::2])
    return np.column_stack([vgs, values])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("outdir")
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("gmid: PDK_ROOT is not set")
    spiceinit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    out = Path(args.outdir)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(spiceinit.read_text())
        os.environ["PDK"] = "ihp-sg13g2"
        for kind in ("nmos", "pmos"):
            for length in LENGTHS_UM:
                table = sweep(kind, length, args.corner, folder)
                header = ",".join(COLUMNS) + ",gm_id,id_w,ft_ghz"
                gm_id = table[:, 2] / np.maximum(table[:, 1], 1e-15)
                id_w = table[:, 1] / WIDTH_UM
                ft = table[:, 5] / 1e9
                rows = np.column_stack([table, gm_id, id_w, ft])
                name = out / f"{kind}_l{length:g}_{args.corner}.csv"
                np.savetxt(name, rows, delimiter=",", header=header, comments="", fmt="%.6g")
    print(f"gmid: wrote {len(LENGTHS_UM) * 2} tables to {out}")


if __name__ == "__main__":
    main()
