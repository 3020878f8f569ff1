#!/usr/bin/env python3
"""Weigh M1's finger length: replica mismatch against transit frequency at M1's current density.

Usage: finger_length.py GMID_DIR [--width-um 128] [--current-ma 8]
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

# kit mismatch, sg13_lv_nmos
AVT_MV_UM = 3.9
MOBILITY_PCT_UM = 0.5
LENGTH_SIGMA_NM = 2.0
REPLICA_UNITS = 4
RATIO = 16


def operating_point(table, current_density):
    """Interpolate the table at one drain current per um of width."""
    id_w = table[:, 9]
    order = np.argsort(id_w)
    at = lambda column: float(np.interp(current_density, id_w[order], table[order, column]))
    return {"vgs": at(0), "gm_id": at(8), "ft_ghz": at(10)}


def replica_sigma_pct(length_um, width_um, gm_id):
    """One-sigma error of the 1:16 replica against M1, in percent of the current."""
    replica_width = width_um / RATIO
    area = replica_width * length_um
    threshold = AVT_MV_UM / math.sqrt(area) * 1e-3 * gm_id * 100
    mobility = MOBILITY_PCT_UM / math.sqrt(area)
    length = LENGTH_SIGMA_NM * 1e-3 / length_um * 100 / math.sqrt(REPLICA_UNITS)
    replica = math.sqrt(threshold ** 2 + mobility ** 2 + length ** 2)
    # m1's own share, sixteen times the area
    return replica * math.sqrt(1 + 1 / RATIO)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gmid_dir")
    parser.add_argument("--width-um", type=float, default=128.0)
    parser.add_argument("--current-ma", type=float, default=8.0)
    args = parser.parse_args()
    density = args.current_ma * 1e-3 / args.width_um
    print(f"m1 at {args.current_ma:g} mA in {args.width_um:g} um ({density * 1e6:.1f} uA/um)")
    print("l_um  vgs_v  gm_id  ft_ghz  replica_sigma_pct  three_sigma_pct")
    for length in (0.13, 0.18, 0.25, 0.3, 0.5):
        path = Path(args.gmid_dir, f"nmos_l{length:g}_tt.csv")
        if not path.is_file():
            sys.exit(f"finger_length: {path} is missing; run make gmid first")
        point = operating_point(np.loadtxt(path, delimiter=",", skiprows=1), density)
        sigma = replica_sigma_pct(length, args.width_um, point["gm_id"])
        print(f"{length:4.2f}  {point['vgs']:5.3f}  {point['gm_id']:5.2f}  {point['ft_ghz']:6.1f}  "
              f"{sigma:17.2f}  {3 * sigma:15.2f}")


if __name__ == "__main__":
    main()
