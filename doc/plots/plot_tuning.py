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


def bands_of(rows, vmid=0.6):
    bands = defaultdict(dict)
    for coarse, fine, vctrl, frequency in rows:
        if abs(vctrl - vmid) < 1e-6:
            bands[coarse].setdefault(fine, frequency)
    return bands


def main(folders, output):
    figure, (coarse_axis, fine_axis) = plt.subplots(1, 2, figsize=(8.4, 3.8))
    for index, folder in enumerate(Path(f) for f in folders):
        bands = bands_of(read(folder / "dco_codes.csv"))
        colour = f"C{index}"
        shift = 0.25 * (index - (len(folders) - 1) / 2)
        for coarse, fines in sorted(bands.items()):
            if 0 in fines and 127 in fines:
                coarse_axis.plot([coarse + shift] * 2, [fines[0], fines[127]], color=colour,
                                 lw=1.2, label=folder.name if coarse == min(bands) else None)
        middle = max(bands, key=lambda coarse: len(bands[coarse]))
        fines = sorted(bands[middle])
        fine_axis.plot(fines, [bands[middle][fine] for fine in fines], ".-", color=colour,
                       ms=2, lw=0.8, label=f"{folder.name}, coarse {middle}")

    coarse_axis.axhspan(7.35, 7.65, color="0.9", zorder=0)
    coarse_axis.set_xlabel("coarse code")
    coarse_axis.set_ylabel("frequency (GHz), fine 0 to 127")
    coarse_axis.legend(fontsize=7)
    coarse_axis.grid(alpha=0.3)
    fine_axis.set_xlabel("fine code")
    fine_axis.set_ylabel("frequency (GHz)")
    fine_axis.legend(fontsize=7)
    fine_axis.grid(alpha=0.3)

    figure.suptitle("ocotap DCO tuning, extracted bank, dco bench", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_tuning.py RUN_FOLDER [RUN_FOLDER ...] OUTPUT.png")
    main(sys.argv[1:-1], sys.argv[-1])
