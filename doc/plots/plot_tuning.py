#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py    DCO tuning curve plot from a dco bench run
# ----------------------------------------------------------------------------
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"plot_tuning: {path} is missing")
    rows = []
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                rows.append((int(row["coarse"]), int(row["fine"]), float(row["vctrl"]),
                             float(row["f_ghz"])))
            except (KeyError, TypeError, ValueError):
                sys.exit(f"plot_tuning: {path} has a garbled row {row}")
    if not rows:
        sys.exit(f"plot_tuning: {path} has no rows")
    return rows


def main(folder, output):
    folder = Path(folder)
    rows = read(folder / "dco_codes.csv")
    vmid = 0.6
    bands = defaultdict(dict)
    for coarse, fine, vctrl, frequency in rows:
        if abs(vctrl - vmid) < 1e-6:
            bands[coarse].setdefault(fine, frequency)

    figure, (coarse_axis, fine_axis) = plt.subplots(1, 2, figsize=(8, 3.6))
    for coarse, fines in sorted(bands.items()):
        if 0 in fines and 127 in fines:
            coarse_axis.plot([coarse, coarse], [fines[0], fines[127]], color="C0", lw=2)
    coarse_axis.axhspan(7.35, 7.65, color="0.9", zorder=0)
    coarse_axis.set_xlabel("coarse code")
    coarse_axis.set_ylabel("frequency (GHz), fine 0 to 127")
    coarse_axis.grid(alpha=0.3)

    middle = max(bands, key=lambda coarse: len(bands[coarse]))
    fines = sorted(bands[middle])
    fine_axis.plot(fines, [bands[middle][fine] for fine in fines], ".-", ms=3, lw=0.8)
    fine_axis.set_xlabel(f"fine code (coarse {middle})")
    fine_axis.set_ylabel("frequency (GHz)")
    fine_axis.grid(alpha=0.3)

    figure.suptitle(f"ocotap DCO tuning, schematic, {folder.name} corner", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
