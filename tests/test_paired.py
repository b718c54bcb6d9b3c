"""Known-answer tests of the paired-run measurements of the lockc and agree benches."""

import numpy as np
import pytest

from mbatspc.paired import (MeasureError, count_error, far_peak, net_charge, percent_error, residual, sign_ok,
                            step_error)

PS = 1e-12
PERIOD = 4e-9


def ring_and_divided(counts, ring_period=400 * PS, delay=150 * PS):
    """Ring rises at a fixed period and divided edges after each group of counts rises."""
    ring = np.arange(sum(counts) + 3) * ring_period + 1e-9
    ends = np.cumsum(counts)
    divided = ring[ends] + delay
    return ring, np.concatenate(([ring[0] + delay], divided))


def test_count_error_reads_the_worst_interval():
    ring, divided = ring_and_divided([10, 10, 10, 10])
    assert count_error(ring, divided, 10)[0] == 0
    ring, divided = ring_and_divided([10, 11, 10, 8])
    worst, counts = count_error(ring, divided, 10)
    assert worst == 2 and list(counts) == [10, 11, 10, 8]


def test_count_error_rejects_short_or_garbled_edges():
    ring, divided = ring_and_divided([10, 10])
    with pytest.raises(MeasureError):
        count_error(ring, divided[:1], 10)
    with pytest.raises(MeasureError):
        count_error(ring[3:], divided, 10)
    with pytest.raises(MeasureError):
        count_error(ring, divided[::-1], 10)
    with pytest.raises(MeasureError):
        count_error(np.where(ring > 3e-9, np.nan, ring), divided, 10)


def test_net_charge_from_the_two_capacitors():
    t = np.linspace(0, 40e-9, 401)
    c1_node = 0.35 + 1e-6 * (t > 10e-9)
    vctrl = 0.35 + 2e-3 * (t > 10e-9)
    charge = net_charge(t, c1_node, vctrl, 70e-12, 2.3e-12, 5e-9, 30e-9)
    assert charge == pytest.approx(70e-12 * 1e-6 + 2.3e-12 * 2e-3, rel=1e-9)
    assert net_charge(t, c1_node[::-1], vctrl[::-1], 70e-12, 2.3e-12, 5e-9, 30e-9) == pytest.approx(-charge)
    with pytest.raises(MeasureError):
        net_charge(t, c1_node, vctrl, 70e-12, 2.3e-12, 5e-9, 50e-9)
    with pytest.raises(MeasureError):
        net_charge(t, c1_node[:-1], vctrl, 70e-12, 2.3e-12, 5e-9, 30e-9)


def test_sign_opposes_the_offset_in_both_orders():
    # a late reference (+d) must take charge off vctrl
    assert sign_ok(-3e-15, 2e-15, 20 * PS) == 1
    assert sign_ok(2e-15, -3e-15, 20 * PS) == 0
    assert sign_ok(2e-15, -3e-15, -20 * PS) == 1
    with pytest.raises(MeasureError):
        sign_ok(1e-15, 1e-15, 20 * PS)
    with pytest.raises(MeasureError):
        sign_ok(float("nan"), 1e-15, 20 * PS)
    with pytest.raises(MeasureError):
        sign_ok(-1e-15, 1e-15, 0.0)


def paired_edges(response, step=20 * PS, before=3, offset=3 * PS):
    """Plain and stepped edges: the reference steps at edge before, the divided edges follow."""
    count = before + len(response)
    ref_plain = 1e-9 + np.arange(count) * PERIOD
    ref_step = ref_plain + step * (np.arange(count) >= before)
    div_plain = ref_plain + offset
    div_step = div_plain + np.concatenate((np.zeros(before), response))
    return ref_plain, div_plain, ref_step, div_step


def test_step_error_starts_at_minus_the_step_and_settles():
    k = np.arange(61)
    shift = 20 * PS * (1 - np.exp(-k / 12.0)) + 2 * PS * np.sin(np.pi * k / 80) ** 2
    errors = step_error(*paired_edges(shift))
    assert errors.size == 61
    assert errors[0] == pytest.approx(-20 * PS, abs=1e-16)
    assert np.allclose(errors, shift - 20 * PS, atol=1e-16)


def test_step_error_rejects_runs_that_differ_before_the_step():
    ref_plain, div_plain, ref_step, div_step = paired_edges(np.full(10, 5 * PS))
    div_step[1] += 0.2 * PS
    with pytest.raises(MeasureError):
        step_error(ref_plain, div_plain, ref_step, div_step)
    with pytest.raises(MeasureError):
        step_error(ref_plain, div_plain, ref_plain, div_step)
    with pytest.raises(MeasureError):
        step_error(ref_plain, div_plain, ref_step[:-1], div_step)


def test_far_peak_and_residual_known_answer():
    errors = np.concatenate((np.linspace(-20, 0, 20), [1.0, 2.5, 3.1, 2.0], np.full(40, 1.2))) * PS
    assert far_peak(errors, 60) == pytest.approx(3.1 * PS)
    assert residual(errors, 40) == pytest.approx(1.2 * PS)
    # a step the other way looks for the far side below zero
    assert far_peak(-errors, 60) == pytest.approx(-3.1 * PS)
    # no crossing gives zero
    assert far_peak(np.linspace(-20, -1, 61) * PS, 60) == 0.0
    with pytest.raises(MeasureError):
        far_peak(errors[:30], 60)
    with pytest.raises(MeasureError):
        residual(errors[:40], 40)


def test_percent_error_both_orders():
    assert percent_error(2.4, 2.0) == pytest.approx(20.0)
    assert percent_error(2.0, 2.4) == pytest.approx(16.6667, rel=1e-4)
    assert percent_error(-1.5, -3.0) == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        percent_error(1.0, 0.0)
    with pytest.raises(MeasureError):
        percent_error(float("nan"), 1.0)
