"""Known-answer tests of the prescaler bench's division check (no simulation)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import prescaler  # noqa: E402
from mbatspc.measure import MeasureError  # noqa: E402

VDD = 0.7
PERIOD = 1 / 5e9


def output(lengths, start=100e-12, step=1e-12, tail=None):
    """A square pout whose periods are the given lengths in input periods, sampled every step."""
    rises = start + PERIOD * np.concatenate([[0], np.cumsum(lengths)])
    end = rises[-1] + (tail if tail is not None else lengths[-1] * PERIOD)
    t = np.arange(0, end, step)
    v = np.zeros_like(t)
    for begin, stop in zip(rises[:-1], rises[1:]):
        v[(t >= begin) & (t < begin + 0.5 * (stop - begin))] = VDD
    v[t >= rises[-1]] = VDD
    return t, v


@pytest.mark.parametrize("modulus", [3, 4])
def test_exact_division_passes(modulus):
    t, v = output([modulus] * 12)
    assert prescaler.divides(t, v, VDD, PERIOD, modulus)


def test_the_wrong_modulus_fails():
    t, v = output([4] * 12)
    assert not prescaler.divides(t, v, VDD, PERIOD, 3)
    t, v = output([3] * 12)
    assert not prescaler.divides(t, v, VDD, PERIOD, 4)


@pytest.mark.parametrize("order", [(3.19, 2.81), (2.81, 3.19)])
def test_alternating_periods_fail_in_either_order(order):
    # the marginal case that passed a tolerance of 0.25 input periods
    t, v = output([3, 3] + list(order) * 5)
    assert not prescaler.divides(t, v, VDD, PERIOD, 3)


def test_a_small_error_inside_the_tolerance_passes():
    t, v = output([3, 3] + [3.01, 2.99] * 5)
    assert prescaler.divides(t, v, VDD, PERIOD, 3)


def test_errors_during_start_up_are_left_out():
    t, v = output([5, 2] + [3] * 10)
    assert prescaler.divides(t, v, VDD, PERIOD, 3)


def test_an_output_that_stops_fails():
    t, v = output([3] * 8, tail=20 * PERIOD)
    assert not prescaler.divides(t, v, VDD, PERIOD, 3)


def test_a_garbled_record_fails():
    t, v = output([3] * 8)
    v[40] = np.nan
    with pytest.raises(MeasureError):
        prescaler.divides(t, v, VDD, PERIOD, 3)
