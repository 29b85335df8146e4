#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py    Lock transient plot from a loop bench run
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read(path, columns):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"plot_lock: {path} is missing")
    data = np.genfromtxt(path, delimiter=",", names=True)
    missing = [name for name in columns if name not in data.dtype.names]
    if missing or data.size < 2:
        sys.exit(f"plot_lock: {path} lacks {missing or 'rows'}")
    return data


def tail_mean(folder):
    """The settling run's mean error over its judged window, from which the
    transistor cycles are stepped, from the bench's printed figures."""
    path = Path(folder) / "command.log"
    found = re.search(r"^tail_error_mean_ps = (\S+)$", path.read_text(), re.M) if path.is_file() else None
    if not found:
        sys.exit(f"plot_lock: {path} holds no tail_error_mean_ps")
    return float(found.group(1))


def main(folder, output):
    folder = Path(folder)
    settle = read(folder / "settle_cycles.csv", ["time_ns", "error_ps", "line_code", "vctrl_v"])
    transistor = read(folder / "transistor_cycles.csv",
                      ["time_ns", "error_ps", "model_error_ps", "vctrl_v"])

    figure, (phase, cycles, control) = plt.subplots(3, 1, figsize=(6.4, 6.6))
    phase.plot(settle["time_ns"], settle["error_ps"], ".-", lw=0.8, ms=3)
    phase.axhspan(-10, 10, color="0.9", zorder=0)
    phase.set_ylabel("error (ps)")
    phase.set_xlabel("time (ns), settling run (behavioural DCO and divider)")
    phase.grid(alpha=0.3)

    # the model is started and compared above the settling run's mean error
    count = np.arange(1, transistor.size + 1)
    cycles.plot(count, transistor["error_ps"] - tail_mean(folder), "o-", ms=4, mfc="none", lw=0.8,
                label="every block on transistors")
    cycles.plot(count, transistor["model_error_ps"], "s--", ms=3, lw=0.8,
                label="model from the same state")
    cycles.axhspan(-10, 10, color="0.9", zorder=0)
    cycles.set_ylabel("error above the mean (ps)")
    cycles.set_xlabel("compared reference cycle, started from the settling run's end")
    cycles.legend(fontsize=8)
    cycles.grid(alpha=0.3)

    control.plot(settle["time_ns"], settle["vctrl_v"], lw=0.8)
    control.set_ylabel("VCTRL (V)")
    control.set_xlabel("time (ns), settling run")
    control.grid(alpha=0.3)
    code = control.twinx()
    code.step(settle["time_ns"], settle["line_code"], where="post", color="C2", lw=0.8)
    code.set_ylabel("fine line code", color="C2")

    figure.suptitle(f"ocotap lock transient, {folder.name} corner", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
