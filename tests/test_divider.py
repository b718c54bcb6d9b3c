"""Known-answer tests of the divider bench's per-ratio check (no simulation)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402
from mbatspc.measure import MeasureError  # noqa: E402

VDD = 0.7
PERIOD = 1 / 2e9


def dout(lengths, step=5e-12):
    """dout rising at the first load and then after each of the given lengths (input periods)."""
    starts, stop = divider.schedule(PERIOD)
    first = divider.RELEASE + 2 * PERIOD
    rises = first + PERIOD * np.concatenate([[0], np.cumsum(lengths)])
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + 2 * PERIOD)] = VDD
    return t, v, starts, stop


def test_every_ratio_divided():
    t, v, starts, stop = dout(divider.RATIOS)
    results, high = divider.judge(t, v, VDD, PERIOD, starts, stop)
    assert results == [True] * len(divider.RATIOS)
    assert high == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("wrong", [0, 12])
def test_one_period_off_by_one_is_caught(wrong):
    lengths = list(divider.RATIOS)
    lengths[wrong] += 1
    t, v, starts, stop = dout(lengths)
    results, _ = divider.judge(t, v, VDD, PERIOD, starts, stop)
    assert not results[wrong]
    assert sum(results) < len(divider.RATIOS)


def test_a_divider_that_never_ran_fails():
    t, v, starts, stop = dout(divider.RATIOS)
    with pytest.raises(MeasureError):
        divider.judge(t, np.zeros_like(v), VDD, PERIOD, starts, stop)
