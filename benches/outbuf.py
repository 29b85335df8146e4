#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# outbuf.py    Output buffer swing, duty, power and tank load
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice    # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and load
# ----------------------------------------------------------------------------
FREQUENCY   = 7.5e9
AMPLITUDE   = 0.5         # peak a side at the tank's open end
COMMON      = 0.6
SOURCE_OHM  = 400         # half the tank's differential parallel resistance
LOAD_FF     = 20
WIRE_FF     = 5           # estimate, tank tap to the coupling capacitors
STEPS_NS    = 375

SETTLE      = 2.0e-9
MEASURE     = 2.0e-9      # 15 periods
OFF_AT      = 4.2e-9
OFF_SETTLE  = 8.0e-9     # bias and coupling nodes settle through 21 kohm
STOP        = 12.7e-9


def deck(folder):
    period = 1 / FREQUENCY
    return f"""* outbuf bench
.include {spice.header(folder)}
.include {spice.netlist(folder, cells=["outbuf"])}

* ----------------------------------------------------------------------------
* Supply and tank
* ----------------------------------------------------------------------------
VDD   VDD   0  {{vdd}}
VEN   EN    0  PWL(0 {{vdd}} {OFF_AT * 1e9}n {{vdd}} {OFF_AT * 1e9 + 0.05}n 0)

VTP   TP    0  SIN({COMMON} {AMPLITUDE} {FREQUENCY} 0 0 0)
VTN   TN    0  SIN({COMMON} {AMPLITUDE} {FREQUENCY} 0 0 180)
RTP   TP    SP   {SOURCE_OHM}
RTN   TN    SN   {SOURCE_OHM}
CWP   SP    0    {WIRE_FF}f
CWN   SN    0    {WIRE_FF}f

* current probes into the buffer's pins
VIP   SP    INP  0
VIN   SN    INN  0

* ----------------------------------------------------------------------------
* Buffer and load
* ----------------------------------------------------------------------------
XDUT  VDD 0 INP INN CLKP CLKN EN outbuf
CLP   CLKP  0  {LOAD_FF}f
CLN   CLKN  0  {LOAD_FF}f

.options method=trap
.tran {1 / STEPS_NS}n {STOP * 1e9}n 0 {1 / STEPS_NS}n
.control
set wr_singlescale
run
wrdata waves.txt v(INP) v(INN) v(CLKP) v(CLKN) i(VIP) i(VIN) i(VDD)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def fundamental(t, v, start, stop):
    """Complex amplitude of the FREQUENCY component over whole periods."""
    keep = (t >= start) & (t <= stop)
    t, v = t[keep], v[keep]
    if t.size < 20:
        raise measure.MeasurementError("too few samples for a fundamental")
    phasor = np.exp(-2j * np.pi * FREQUENCY * t)
    return 2 * np.trapezoid(v * phasor, t) / (t[-1] - t[0])


def swing(t, v, start, stop):
    """Smallest peak-to-peak of any period in the window."""
    period = 1 / FREQUENCY
    smallest = np.inf
    for begin in np.arange(start, stop - period / 2, period):
        keep = (t >= begin) & (t < begin + period)
        if np.count_nonzero(keep) < 4:
            raise measure.MeasurementError("a period in the window holds too few samples")
        smallest = min(smallest, v[keep].max() - v[keep].min())
    return smallest


def main():
    folder = spice.workdir("outbuf")
    vdd = spice.corner_value("vdd")
    spice.run(deck(folder), folder, "outbuf")
    waves = spice.read_wrdata(folder / "waves.txt",
                              ["inp", "inn", "clkp", "clkn", "iinp", "iinn", "idd"])
    keep = np.concatenate([[True], np.diff(waves["time"]) > 0])
    waves = {name: values[keep] for name, values in waves.items()}
    t = waves["time"]
    start, stop = SETTLE, SETTLE + MEASURE
    keep = (t >= start) & (t <= stop)

    swings = [swing(t, waves[side], start, stop) for side in ("clkp", "clkn")]
    print(f"swing_pct_vdd = {100 * min(swings) / vdd:.2f}")

    duties = [100 * measure.duty(t, waves[side], vdd / 2, start, stop) for side in ("clkp", "clkn")]
    print(f"duty_pct_clkp = {duties[0]:.2f}")
    print(f"duty_pct_clkn = {duties[1]:.2f}")
    print(f"duty_pct = {measure.worst(np.array(duties) - 50) + 50:.2f}")

    rises_p = measure.crossings(t[keep], waves["clkp"][keep], vdd / 2, "rise")
    falls_n = measure.crossings(t[keep], waves["clkn"][keep], vdd / 2, "fall")
    count = min(rises_p.size, falls_n.size)
    skew = np.mean(rises_p[:count] - falls_n[:count])
    print(f"skew_ps = {skew * 1e12:.2f}")

    power = measure.supply_power(t, waves["idd"], vdd, keep)
    print(f"power_mw = {power * 1e3:.3f}")
    late = t >= OFF_AT + OFF_SETTLE
    off = measure.supply_power(t, waves["idd"], vdd, late)
    print(f"power_off_uw = {off * 1e6:.3f}")

    omega = 2 * np.pi * FREQUENCY
    for side in ("p", "n"):
        admittance = (fundamental(t, waves[f"iin{side}"], start, stop)
                      / fundamental(t, waves[f"in{side}"], start, stop))
        print(f"input_cap_ff_in{side} = {admittance.imag / omega * 1e15:.2f}")
        print(f"input_res_kohm_in{side} = {1 / admittance.real / 1e3:.2f}")


if __name__ == "__main__":
    spice.bench_main(main, "outbuf")
