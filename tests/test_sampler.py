# ----------------------------------------------------------------------------
# test_sampler.py    Known answers for the sampler bench's measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import sampler
import spice


# flip offset

def test_flip_lies_midway_between_last_one_and_first_zero():
    offsets = np.array([-3e-12, -1e-12, 2e-12, 4e-12])
    bits = np.array([1, 1, 0, 0])
    assert sampler.flip_offset(offsets, bits, 0, 4) == pytest.approx(0.5e-12)


def test_flip_does_not_depend_on_sweep_order():
    offsets = np.array([4e-12, -1e-12, 2e-12, -3e-12])
    bits = np.array([0, 1, 0, 1])
    assert sampler.flip_offset(offsets, bits, 0, 4) == pytest.approx(0.5e-12)


def test_flip_of_a_late_sampler_is_positive():
    offsets = np.array([-10e-12, 10e-12, 20e-12, 30e-12])
    bits = np.array([1, 1, 0, 0])
    assert sampler.flip_offset(offsets, bits, 0, 4) == pytest.approx(15e-12)


def test_swapped_sign_is_refused():
    offsets = np.array([-3e-12, -1e-12, 2e-12, 4e-12])
    with pytest.raises(spice.SimulationError):
        sampler.flip_offset(offsets, np.array([0, 0, 1, 1]), 0, 4)


def test_sweep_without_a_flip_is_refused():
    offsets = np.array([-3e-12, -1e-12, 2e-12])
    with pytest.raises(spice.SimulationError):
        sampler.flip_offset(offsets, np.array([1, 1, 1]), 0, 3)


def test_missing_bit_is_refused():
    offsets = np.array([-3e-12, -1e-12, 2e-12])
    with pytest.raises(spice.SimulationError):
        sampler.flip_offset(offsets, np.array([1, -1, 0]), 0, 3)


# edge-to-bit mapping

def synthetic(decided, clock_delay=0.3e-9, step=5e-12):
    """Waveforms of an ideal sampler that follows the stated bit mapping."""
    vdd = spice.corner_value("vdd")
    count = len(decided)
    t = np.arange(0.0, sampler.FIRST_EDGE + count * sampler.PERIOD, step)
    edges = sampler.FIRST_EDGE + sampler.PERIOD * np.arange(count)
    phase = (t - sampler.FIRST_EDGE) % sampler.PERIOD
    ref = np.where((t >= sampler.FIRST_EDGE - sampler.PERIOD / 2) & (phase < sampler.PERIOD / 2), vdd, 0.0)
    div = np.where(phase < sampler.PERIOD / 2, vdd, 0.0)
    div[t < sampler.FIRST_EDGE] = 0.0
    clock = np.zeros_like(t)
    early0 = np.zeros_like(t)
    early1 = np.zeros_like(t)
    for n, edge in enumerate(edges):
        after = t >= edge + clock_delay
        clock[after] = vdd if n % 2 == 0 else 0.0
        if n % 2 == 0:
            early1[after] = vdd * decided[n]
            if n >= 1:
                early0[after] = vdd * decided[n - 1]
    # the pair for the next clock rise settles 1 ns after this one
    shift = int(1e-9 / step)
    early0 = np.concatenate([np.zeros(shift), early0[:-shift]])
    early1 = np.concatenate([np.zeros(shift), early1[:-shift]])
    waves = {"time": t, "ref": ref, "div": div, "divb": vdd - div,
             "clk125": clock, "early0": early0, "early1": early1}
    return waves


def test_bits_land_on_the_ref_edges_of_the_stated_mapping():
    decided = [1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 0]
    waves = synthetic(decided)
    _, _, bits, _ = sampler.decisions([0.0] * len(decided), waves)
    known = bits >= 0
    assert known.sum() >= 6
    assert np.array_equal(bits[known], np.array(decided)[known])


def test_wrong_ref_edge_count_is_refused():
    waves = synthetic([1, 0, 1, 0, 1, 0])
    with pytest.raises(spice.SimulationError):
        sampler.decisions([0.0] * 5, waves)
