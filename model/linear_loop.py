# ----------------------------------------------------------------------------
# linear_loop.py    Linearised loop transfer from the fitted gains
# ----------------------------------------------------------------------------
import math

import numpy as np

REF_PERIOD  = 4e-9
SAMPLE_RATE = 250e6          # one bang-bang sample a reference cycle
DIVIDE      = 30
GRID        = np.logspace(5, 8, 301)
ITERATIONS  = 200


class LinearLoopError(ValueError):
    pass


def parameters(kv, icp, resistor, capacitance, ki_hz, proportional_delay, integral_delay,
               divide=DIVIDE):
    """Kv (Hz/V), Icp (A), R (ohm), C at VCTRL (F), the DCO step of one
    integral sample (Hz) and the delays of both paths (s)."""
    found = {"kv": kv, "icp": icp, "resistor": resistor, "capacitance": capacitance,
             "ki_hz": ki_hz, "proportional_delay": proportional_delay,
             "integral_delay": integral_delay, "divide": divide}
    for name, value in found.items():
        if isinstance(value, bool) or not np.isfinite(value) or value < 0:
            raise LinearLoopError(f"loop parameter {name} = {value!r} is not usable")
    for name in ("kv", "icp", "resistor", "divide"):
        if found[name] == 0:
            raise LinearLoopError(f"loop parameter {name} is zero")
    return found


def sampler_gain(amplitude, sigma):
    """Describing-function gain (1/s) of the bang-bang sampler for a sine of
    AMPLITUDE (s) at its input on top of Gaussian timing noise of SIGMA (s).
    It is 4 / (pi A) without noise and sqrt(2 / pi) / sigma without a sine."""
    if not np.isfinite(amplitude) or not np.isfinite(sigma) or amplitude < 0 or sigma < 0:
        raise LinearLoopError(f"sampler input {amplitude}, {sigma} is not usable")
    if amplitude == 0 and sigma == 0:
        raise LinearLoopError("the sampler gain needs a sine or noise at its input")
    if sigma == 0:
        return float(4 / (np.pi * amplitude))
    if amplitude < 1e-6 * sigma:
        return float(np.sqrt(2 / np.pi) / sigma)
    angle = (np.arange(128) + 0.5) * 2 * np.pi / 128
    mean = np.array([math.erf(value) for value in amplitude * np.sin(angle) / (sigma * np.sqrt(2))])
    return float(2 * np.mean(mean * np.sin(angle)) / amplitude)


def open_loop(frequency, loop, gain):
    """Loop gain at the divided phase: the pump's mean current through R
    parallel to C, and the integral path's DCO ramp through the sampler's
    GAIN, each with its delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = loop["resistor"] / (1 + s * loop["resistor"] * loop["capacitance"])
    proportional = loop["kv"] * loop["icp"] * impedance * np.exp(-s * loop["proportional_delay"])
    integral = (loop["ki_hz"] * SAMPLE_RATE * gain * REF_PERIOD
                * np.exp(-s * loop["integral_delay"]) / s)
    return (proportional + integral) / (loop["divide"] * s)


def reference_transfer(frequency, loop, amplitude=0.0, sigma=0.0):
    """Output over reference phase at each frequency. With a tone of
    AMPLITUDE (s) the sampler's gain is solved at each frequency for the
    error that the tone itself leaves at the sampler."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if np.any(frequency <= 0) or not np.all(np.isfinite(frequency)):
        raise LinearLoopError("the frequencies must be positive")
    if loop["ki_hz"] == 0:
        gain = open_loop(frequency, loop, 0.0)
        return gain / (1 + gain)
    found = np.empty(frequency.shape, dtype=complex)
    for index, value in enumerate(frequency):
        error = 1.0
        for _ in range(ITERATIONS):
            gain = open_loop(value, loop, sampler_gain(amplitude * error, sigma))
            update = abs(1 / (1 + gain))
            if abs(update - error) <= 1e-9:
                break
            error = 0.5 * (error + update)
        else:
            raise LinearLoopError(f"the sampler gain did not settle at {value / 1e6:g} MHz")
        found[index] = gain / (1 + gain)
    return found


def bandwidth(loop, amplitude=0.0, sigma=0.0, grid=GRID):
    """First -3 dB frequency of the reference transfer on the way up."""
    gains = 20 * np.log10(np.abs(reference_transfer(grid, loop, amplitude, sigma)))
    below = np.nonzero(gains < -3)[0]
    if below.size == 0 or below[0] == 0:
        raise LinearLoopError("the transfer does not cross -3 dB inside the grid")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(40):
        middle = np.sqrt(low * high)
        level = 20 * np.log10(abs(reference_transfer(middle, loop, amplitude, sigma)[0]))
        low, high = (middle, high) if level >= -3 else (low, middle)
    return float(np.sqrt(low * high))


def peaking(loop, amplitude=0.0, sigma=0.0, grid=GRID):
    """Largest gain above 0 dB of the reference transfer."""
    gains = 20 * np.log10(np.abs(reference_transfer(grid, loop, amplitude, sigma)))
    top = int(np.argmax(gains))
    if 0 < top < grid.size - 1:
        finer = np.logspace(np.log10(grid[top - 1]), np.log10(grid[top + 1]), 41)
        gains = 20 * np.log10(np.abs(reference_transfer(finer, loop, amplitude, sigma)))
    return max(0.0, float(np.max(gains)))
