#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dco_start.py    DCO start-up from rest and small-signal gm margin
# ----------------------------------------------------------------------------
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CODE = (32, 64, 0.6)
STOP_NS = 56.0
AMPLITUDE_START_NS = 50.0

# The deck is symmetric but for this one capacitor, a wiring mismatch of
# about 0.15% of the open-end load. The enable edge moves the tank's common
# mode, and the mismatch turns a little of it into the differential start.
IMBALANCE = ["", "* wiring mismatch", "CIMB TP12 0 1f"]

AC_POINTS = 1001
AC_START_HZ = 5e9
AC_STOP_HZ = 10e9


# ----------------------------------------------------------------------------
# Small-signal margin
# ----------------------------------------------------------------------------

def resonance(frequency, impedance):
    """Frequency where the admittance's imaginary part rises through zero,
    taken nearest the largest |Z|."""
    frequency = np.asarray(frequency, float)
    with np.errstate(divide="ignore", invalid="ignore"):
        admittance = 1 / np.asarray(impedance, complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 3:
        raise measure.MeasurementError("frequency and impedance must be equal vectors")
    if not np.all(np.isfinite(admittance)) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("impedance sweep is garbled")
    imaginary = admittance.imag
    index = np.nonzero((imaginary[:-1] < 0) & (imaginary[1:] >= 0))[0]
    if index.size == 0:
        raise measure.MeasurementError("no resonance in the sweep")
    peak = int(np.argmax(np.abs(impedance)))
    i = index[np.argmin(np.abs(index - peak))]
    share = -imaginary[i] / (imaginary[i + 1] - imaginary[i])
    return frequency[i] + share * (frequency[i + 1] - frequency[i])


def gm_margin(frequency, enabled, disabled):
    """Core conductance over tank conductance at the enabled resonance.

    ENABLED and DISABLED are the tank's differential impedance with the core
    biased at its operating point and with the core off. The core's negative
    conductance is the drop of Re(Y) between the two.
    """
    f0 = resonance(frequency, enabled)
    on = np.interp(f0, frequency, (1 / np.asarray(enabled, complex)).real)
    off = np.interp(f0, frequency, (1 / np.asarray(disabled, complex)).real)
    if off <= 0:
        raise measure.MeasurementError("the tank alone shows no loss")
    return (off - on) / off, f0


def read_impedance(path):
    columns = spice.read_wrdata(path, ["real", "imag"])
    return columns["time"], columns["real"] + 1j * columns["imag"]


def margin_deck(folder):
    sources, _ = dco.code_steps([CODE], 0.0, 1.0)
    lines = ["dco small-signal margin"]
    lines += dco.circuit(folder, sources, "high")
    lines += [
        "* differential test current",
        "IAC TN12 TP12 DC 0 AC 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "op",
        f"ac lin {AC_POINTS} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        "let zr = real(v(TP12) - v(TN12))",
        "let zi = imag(v(TP12) - v(TN12))",
        "wrdata enabled.dat zr zi",
        "alter VEN dc = 0",
        "op",
        f"ac lin {AC_POINTS} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        "let zr = real(v(TP12) - v(TN12))",
        "let zi = imag(v(TP12) - v(TN12))",
        "wrdata disabled.dat zr zi",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    folder = spice.workdir("dco_start")
    began = clock.process_time() + dco.child_cpu_s()

    sources, _ = dco.code_steps([CODE], 0.0, STOP_NS)
    log = spice.run(dco.deck(folder, sources, STOP_NS, extra=IMBALANCE), folder, "dco_start")
    columns = dco.distinct_times(spice.read_wrdata(folder / "dco.dat", list(dco.PROBES)))
    results = dco.startup_figures(columns, (AMPLITUDE_START_NS * 1e-9, STOP_NS * 1e-9))
    results["power_mw"] = results["core_ma"] * spice.corner_value("vdd")
    results["f_ghz"] = dco.frequencies(columns, [(AMPLITUDE_START_NS * 1e-9,
                                                  STOP_NS * 1e-9)])[0] / 1e9
    results["step_ms"] = dco.step_ms(log)

    spice.run(margin_deck(folder), folder, "margin")
    frequency, enabled = read_impedance(folder / "enabled.dat")
    check, disabled = read_impedance(folder / "disabled.dat")
    if not np.array_equal(frequency, check):
        raise measure.MeasurementError("the two impedance sweeps differ in frequency")
    results["gm_margin"], f0 = gm_margin(frequency, enabled, disabled)
    results["f_small_signal_ghz"] = f0 / 1e9
    results["cpu_s"] = clock.process_time() + dco.child_cpu_s() - began

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    spice.bench_main(main, "dco_start", (measure.MeasurementError,))
