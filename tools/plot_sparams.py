#!/usr/bin/env python3
"""Plot S21, S11 and S22 of one sparam run and the noise figure of one noise run.

Usage: plot_sparams.py SPARAM_RUN_DIR NOISE_RUN_DIR OUTPUT.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from haltrim import wrdata
from haltrim.noise import noise_factor
from haltrim.sparams import db, read_sparams


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip())
    sparam_dir, noise_dir, output = map(Path, sys.argv[1:])
    frequency, s = read_sparams(sparam_dir / "sp.dat")
    noise = wrdata.read(noise_dir / "noise.dat", scale="frequency")
    nf = 10 * np.log10(noise_factor(noise.real("inoise_spectrum"), source_included=False))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    ghz = frequency / 1e9
    upper.plot(ghz, db(s["s_2_1"]), label="S21")
    upper.plot(ghz, db(s["s_1_1"]), label="S11")
    upper.plot(ghz, db(s["s_2_2"]), label="S22")
    upper.set_ylabel("dB")
    upper.set_ylim(-40, 20)
    upper.legend(loc="lower right")
    lower.plot(noise.scale / 1e9, nf, color="C3", label="NF")
    lower.set_ylabel("NF (dB)")
    lower.set_ylim(0, 10)
    lower.set_xlabel("frequency (GHz)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        for band in (2.44, 5.2):
            axes.axvline(band, color="grey", linewidth=0.8, linestyle=":")
    upper.set_xlim(0, 9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main()
