#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sampler.py    Bang-bang sampler decision and retiming bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice    # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
PERIOD      = 4e-9        # REF, 250 MHz
FIRST_EDGE  = 2e-9        # first REF rising edge
REF_EDGE    = 40e-12      # 0 to 100% ramp
DIV_EDGE    = 40e-12
SOURCE_OHM  = 200         # driver estimate for REF, DIV and DIVB
WIRE_FF     = 5           # wire estimate on every port net
STEPS_NS    = 200         # no 7.5 GHz signal in this deck

COARSE      = [-20e-12, -5e-12, -1e-12, 1e-12, 5e-12, 20e-12]
SPAN        = (-40e-12, 40e-12)
SPAN_STEP   = 10e-12
MEDIUM_SPAN = 12e-12
MEDIUM_STEP = 2e-12
FINE_SPAN   = 1.5e-12
FINE_STEP   = 0.25e-12
EDGE_SWEEP  = [20e-12, 40e-12, 80e-12]

# Padding cycles alternate, so that a shifted bit mapping shows.
WARMUP      = [20e-12, -20e-12]
FLUSH       = [20e-12, -20e-12, 20e-12]


def pwl(times, values):
    return " ".join(f"{t * 1e12:.4f}p {v}" for t, v in zip(times, values))


def divided_wave(offsets, vdd, edge, invert):
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    times, values = [0.0], [low]
    for index, offset in enumerate(offsets):
        rise = FIRST_EDGE + index * PERIOD + offset - edge / 2
        fall = rise + PERIOD / 2
        times += [rise, rise + edge, fall, fall + edge]
        values += [low, high, high, low]
    return pwl(times, values)


def deck(folder, offsets, div_edge):
    vdd = spice.corner_value("vdd")
    stop = FIRST_EDGE + (len(offsets) - 0.5) * PERIOD
    ref_delay = FIRST_EDGE - REF_EDGE / 2
    return f"""* sampler bench
.include {spice.header(folder)}
.include {spice.STDCELL}
.include {spice.netlist(folder, cells=["sampler"])}

* ----------------------------------------------------------------------------
* Supply and sources
* ----------------------------------------------------------------------------
VDD   VDD   0  {{vdd}}
VDUT  VDDS  0  {{vdd}}

VREF  REFS  0  PULSE(0 {{vdd}} {ref_delay} {REF_EDGE} {REF_EDGE} {PERIOD / 2 - REF_EDGE} {PERIOD})
VDIV  DIVS  0  PWL({divided_wave(offsets, vdd, div_edge, False)})
VDIVB DIVBS 0  PWL({divided_wave(offsets, vdd, div_edge, True)})
RREF  REFS  REF   {SOURCE_OHM}
RDIV  DIVS  DIV   {SOURCE_OHM}
RDIVB DIVBS DIVB  {SOURCE_OHM}

* ----------------------------------------------------------------------------
* Logic estimate: REF/2 toggle and the two capture flip-flops
* ----------------------------------------------------------------------------
VRST  RSTB  0  PULSE(0 {{vdd}} 1n 50p 50p 1 2)
XDIV2 CLK125 HALFB REF HALFB RSTB VDD 0 sg13g2_dfrbp_1
XCAP1 SEEN1 SEEN1B CLK125 EARLY1 RSTB VDD 0 sg13g2_dfrbp_1
XCAP0 SEEN0 SEEN0B CLK125 EARLY0 RSTB VDD 0 sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Sampler and wire estimates
* ----------------------------------------------------------------------------
XDUT  VDDS 0 REF DIV DIVB CLK125 EARLY0 EARLY1 sampler
CW1   REF     0  {WIRE_FF}f
CW2   DIV     0  {WIRE_FF}f
CW3   DIVB    0  {WIRE_FF}f
CW4   CLK125  0  {WIRE_FF}f
CW5   EARLY0  0  {WIRE_FF}f
CW6   EARLY1  0  {WIRE_FF}f

.options method=trap
.tran {1 / STEPS_NS}n {stop * 1e9:.3f}n 0 {1 / STEPS_NS}n
.control
set wr_singlescale
run
wrdata waves.txt v(REF) v(DIV) v(DIVB) v(CLK125) v(EARLY0) v(EARLY1) v(XDUT.DECIDE) i(VDUT)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def simulate(folder, name, offsets, div_edge=DIV_EDGE):
    offsets = WARMUP + list(offsets) + FLUSH
    spice.run(deck(folder, offsets, div_edge), folder, name)
    (folder / "waves.txt").replace(folder / f"{name}.txt")
    waves = spice.read_wrdata(folder / f"{name}.txt",
                              ["ref", "div", "divb", "clk125", "early0", "early1", "decide", "idd"])
    return offsets, distinct(waves)


def distinct(waves):
    """Drop the repeated time points that ngspice writes at breakpoints."""
    keep = np.concatenate([[True], np.diff(waves["time"]) > 0])
    return {name: values[keep] for name, values in waves.items()}


def decisions(offsets, waves):
    """Offsets at the pins and the bits the retiming pair delivered for them."""
    vdd = spice.corner_value("vdd")
    t = waves["time"]
    refs = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    divs = measure.crossings(t, waves["div"] - waves["divb"], 0.0, "rise")
    clocks = measure.crossings(t, waves["clk125"], vdd / 2, "rise")
    if refs.size != len(offsets):
        raise spice.SimulationError(f"{refs.size} REF edges, expected {len(offsets)}")

    pin_offset = np.full(len(offsets), np.nan)
    for k, edge in enumerate(refs):
        nearest = divs[np.argmin(np.abs(divs - edge))]
        pin_offset[k] = nearest - edge

    bits = np.full(len(offsets), -1)
    setup = []
    for clock in clocks:
        launched = np.nonzero(refs < clock)[0]
        if launched.size == 0:
            continue
        n = launched[-1]
        before = t < clock
        for name, back in (("early1", 2), ("early0", 3)):
            if n - back < 0:
                continue
            level = np.interp(clock, t, waves[name])
            bits[n - back] = int(level > vdd / 2)
            changes = np.concatenate([measure.crossings(t[before], waves[name][before], vdd / 2, e)
                                      for e in ("rise", "fall")])
            if changes.size:
                setup.append(clock - changes.max())
    return refs, pin_offset, bits, np.array(setup)


def flip_offset(pin_offset, bits, first, last):
    """Mid-point between the last 1 and the first 0 of a monotonic sweep."""
    offset, bit = pin_offset[first:last], bits[first:last]
    if np.any(bit < 0):
        raise spice.SimulationError("a swept edge delivered no bit")
    order = np.argsort(offset)
    offset, bit = offset[order], bit[order]
    ones, zeros = offset[bit == 1], offset[bit == 0]
    if ones.size == 0 or zeros.size == 0:
        raise spice.SimulationError("the sweep holds no decision flip")
    if ones.max() > zeros.min():
        raise spice.SimulationError("decisions are not monotonic in the offset")
    return 0.5 * (ones.max() + zeros.min())


def sweep(start, stop, step):
    up = list(np.arange(start, stop + step / 2, step))
    return up + up[::-1]


def locate(folder, edge, guess):
    """Flip offset and hysteresis at one DIV edge rate, in two sweeps.

    The 2 ps sweep finds the flip near the guess. The 0.25 ps sweep runs up
    and then down across it, so that a decision that follows the previous
    one shows as hysteresis.
    """
    warm = len(WARMUP)
    tag = f"{edge * 1e12:.0f}ps"
    medium = list(np.arange(guess - MEDIUM_SPAN, guess + MEDIUM_SPAN + MEDIUM_STEP / 2, MEDIUM_STEP))
    offsets, waves = simulate(folder, f"medium_{tag}", medium, edge)
    _, pin_offset, bits, _ = decisions(offsets, waves)
    flip = flip_offset(pin_offset, bits, warm, warm + len(medium))
    # source offsets run ahead of the pin offsets by the source impedance's delay
    shift = np.mean(np.array(offsets[warm:warm + len(medium)]) - pin_offset[warm:warm + len(medium)])

    centre = round((flip + shift) / FINE_STEP) * FINE_STEP
    fine = sweep(centre - FINE_SPAN, centre + FINE_SPAN, FINE_STEP)
    half = len(fine) // 2
    offsets, waves = simulate(folder, f"fine_{tag}", fine, edge)
    _, pin_offset, bits, _ = decisions(offsets, waves)
    rising = flip_offset(pin_offset, bits, warm, warm + half)
    falling = flip_offset(pin_offset, bits, warm + half, warm + len(fine))
    return 0.5 * (rising + falling), falling - rising, waves


def main():
    folder = spice.workdir("sampler")
    warm = len(WARMUP)
    vdd = spice.corner_value("vdd")

    # coarse offsets and the wide sweep
    wide = list(np.arange(SPAN[0], SPAN[1] + SPAN_STEP / 2, SPAN_STEP))
    coarse = COARSE + COARSE[::-1] + wide
    offsets, waves = simulate(folder, "coarse", coarse)
    refs, pin_offset, bits, setup = decisions(offsets, waves)
    for k in range(warm, warm + len(COARSE)):
        print(f"decision_{offsets[k] * 1e12:+.0f}ps = {bits[k]}")

    # Each delivered bit must equal the latch state of the REF edge that the
    # stated mapping gives it.
    latched = np.array([np.interp(edge + PERIOD / 2, waves["time"], waves["decide"]) > vdd / 2
                        for edge in refs], dtype=int)
    mapped = np.nonzero(bits >= 0)[0]
    print(f"mapping_errors = {int(np.sum(bits[mapped] != latched[mapped]))}")
    print(f"mapped_bits = {mapped.size}")
    print(f"early_setup_min_ns = {setup.min() * 1e9:.3f}")
    start = warm + 2 * len(COARSE)
    rough = flip_offset(pin_offset, bits, start, start + len(wide))

    # flip at three DIV edge rates
    # Faster and slower edges are taken after the nominal one, and each guess
    # extrapolates the trend, because the flip moves several ps with the edge.
    flips = {}
    for edge in sorted(EDGE_SWEEP, key=lambda edge: abs(edge - DIV_EDGE)):
        known = sorted(flips)
        guess = rough
        if len(known) >= 2:
            trend = (flips[known[-1]] - flips[known[0]]) / (known[-1] - known[0])
            guess = flips[DIV_EDGE] + trend * (edge - DIV_EDGE)
        flips[edge], hysteresis, waves = locate(folder, edge, guess)
        tag = f"{edge * 1e12:.0f}ps"
        print(f"flip_offset_ps_edge_{tag} = {flips[edge] * 1e12:.2f}")
        print(f"flip_hysteresis_ps_edge_{tag} = {hysteresis * 1e12:.2f}")
    print(f"flip_offset_ps = {flips[DIV_EDGE] * 1e12:.2f}")
    slope = (flips[EDGE_SWEEP[-1]] - flips[EDGE_SWEEP[0]]) / (EDGE_SWEEP[-1] - EDGE_SWEEP[0])
    print(f"flip_edge_sensitivity_ps_per_ps = {slope:.4f}")

    t = waves["time"]
    window = t > FIRST_EDGE
    power = measure.supply_power(t, waves["idd"], vdd, window)
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    spice.bench_main(main, "sampler")
