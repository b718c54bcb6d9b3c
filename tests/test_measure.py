import numpy as np
import pytest

from mbatspc.measure import (Edges, MeasureError, WaveError, crossings, edges, frequency_and_duty,
                             lock_error, lock_error_from_file, phase_errors, phase_trace_from_file)

VDD = 0.7
EDGE = 15e-12
PS = 1e-12


def clock(t, rises, high, edge=EDGE, vdd=VDD):
    """Trapezoid clock crossing vdd/2 upward at each of rises and downward high later."""
    starts = np.asarray(rises) - edge / 2
    k = np.searchsorted(starts, t, side="right") - 1
    phase = t - starts[np.clip(k, 0, None)]
    v = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    return vdd * np.where(k < 0, 0, v)


def simulator_grid(stop, marks, seed=7, near=12e-12):
    """Uneven time points, coarse between edges and fine around each mark, as a simulator steps."""
    rng = np.random.default_rng(seed)
    pieces = [np.array([0.0, stop]), np.cumsum(rng.uniform(3e-12, 12e-12, int(stop / 3e-12) + 2))]
    for mark in marks:
        pieces.append(mark - near + np.cumsum(rng.uniform(0.3e-12, 1.5e-12, int(2 * near / 0.3e-12))))
    t = np.unique(np.concatenate(pieces))
    return t[(t >= 0) & (t <= stop)]


def train(frequency, duty, cycles, delay=50e-12, stop=None):
    period = 1 / frequency
    rises = delay + period * np.arange(cycles)
    stop = stop if stop is not None else delay + cycles * period
    t = simulator_grid(stop, np.concatenate([rises, rises + duty * period]))
    return t, clock(t, rises, duty * period)


# frequency and duty

def test_edge_train_reads_frequency_and_duty():
    t, v = train(4.5e9, 0.4, 30)
    frequency, duty = frequency_and_duty(t, v, VDD)
    assert frequency == pytest.approx(4.5e9, rel=1e-3)
    assert duty == pytest.approx(0.40, abs=0.005)


def test_inverted_train_reads_complementary_duty():
    t, v = train(4.5e9, 0.4, 30)
    frequency, duty = frequency_and_duty(t, VDD - v, VDD)
    assert frequency == pytest.approx(4.5e9, rel=1e-3)
    assert duty == pytest.approx(0.60, abs=0.005)


def test_ringing_inside_band_adds_no_edge():
    # ramp through vdd/2, back down by 30 mV, then on up
    t = np.array([0, 10, 20, 30, 40, 50]) * PS
    v = np.array([0.0, 0.2, 0.38, 0.32, 0.5, 0.7])
    assert crossings(t, v, VDD / 2, "rise").size == 2
    found = crossings(t, v, VDD / 2, "rise", hysteresis=0.07)
    assert found.size == 1
    assert found[0] == pytest.approx(30 * PS + 0.03 / 0.18 * 10 * PS, abs=1e-3 * PS)


# swapped and missing edges

def test_swapped_edge_lists_raise():
    t, v = train(4.5e9, 0.4, 10)
    found = edges(t, v, VDD)
    assert found.start == "low"
    with pytest.raises(MeasureError, match="swapped"):
        Edges(rises=found.falls, falls=found.rises, start=found.start)


@pytest.mark.parametrize("rises, falls", [([0, 0.3, 1], [0.5, 1.5]), ([0, 1, 2], [0.4, 0.6, 1.4])])
def test_two_like_edges_in_a_row_raise(rises, falls):
    with pytest.raises(MeasureError, match="in a row"):
        Edges(np.array(rises) * 1e-9, np.array(falls) * 1e-9)


def test_clock_starting_high_fails_when_low_expected():
    t, v = train(4.5e9, 0.4, 10)
    assert edges(t, v, VDD, start="low").rises.size == 10
    with pytest.raises(MeasureError, match="starts high"):
        edges(t, VDD - v, VDD, start="low")


# truncated and broken records

def test_one_cycle_record_fails():
    t, v = train(4.5e9, 0.4, 2)
    with pytest.raises(MeasureError, match="1 whole cycles"):
        frequency_and_duty(t, v, VDD, min_cycles=2)


def test_clock_stopping_halfway_fails():
    t, v = train(4.5e9, 0.4, 15, stop=30 / 4.5e9)
    with pytest.raises(MeasureError, match="clock stops"):
        frequency_and_duty(t, v, VDD)


def test_record_with_nan_fails():
    t, v = train(4.5e9, 0.4, 10)
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        frequency_and_duty(t, v, VDD)


def test_flat_record_has_no_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError, match="no edge"):
        edges(t, np.full(t.size, 0.33), VDD)


# phase error

def reference_and_divided(offset, cycles=12):
    period = 4e-9
    rises = 1e-9 + period * np.arange(cycles)
    t = simulator_grid(rises[-1] + period / 2, np.concatenate([rises, rises + offset,
                                                                rises + period / 2, rises + offset + 0.3e-9]))
    return t, clock(t, rises, period / 2), clock(t, rises + offset, 0.3e-9)


@pytest.mark.parametrize("offset", [37 * PS, -37 * PS])
def test_known_phase_error_and_sign(offset):
    t, ref, div = reference_and_divided(offset)
    error = phase_errors(edges(t, ref, VDD), edges(t, div, VDD))
    assert error.size == 12
    assert np.abs(error - offset).max() < 0.05 * PS


def test_missing_divided_edge_fails():
    ref = 4e-9 * np.arange(12)
    with pytest.raises(MeasureError, match="missing divided edge"):
        phase_errors(ref, np.delete(ref + 37 * PS, 6))


def test_extra_divided_edge_fails():
    ref = 4e-9 * np.arange(12)
    with pytest.raises(MeasureError, match="extra divided edge"):
        phase_errors(ref, np.sort(np.append(ref + 37 * PS, ref[5] + 0.9e-9)))


@pytest.mark.parametrize("last", [[-30, 20], [20, -30]])
def test_lock_error_picks_largest_magnitude(last):
    ref = 4e-9 * np.arange(8)
    div = ref + np.array([80, 40, 10, -5, 3, 2] + last) * PS
    assert lock_error(ref, div, cycles=2) == pytest.approx(30 * PS, abs=1e-6 * PS)


def test_lock_error_needs_enough_cycles_and_a_running_divider():
    ref = 4e-9 * np.arange(12)
    with pytest.raises(MeasureError, match="need the last 20"):
        lock_error(ref, ref + 5 * PS, cycles=20)
    with pytest.raises(MeasureError, match="divided clock stops"):
        lock_error(ref, ref[:9] + 5 * PS, cycles=5)


# from a wrdata file

def test_lock_error_from_file(tmp_path):
    period = 4e-9
    rises = 2e-9 + period * np.arange(16)
    offsets = (60 * (-0.5) ** np.arange(16) + 3) * PS
    t = simulator_grid(rises[-1] + period / 2, np.concatenate([rises, rises + period / 2,
                                                                rises + offsets, rises + offsets + 0.3e-9]))
    columns = np.column_stack([t, clock(t, rises, period / 2), clock(t, rises + offsets, 0.3e-9)])
    path = tmp_path / "loop.txt"
    np.savetxt(path, columns, fmt=" %.8e", header=" time v(ref) v(div_out)", comments="")

    # last ten offsets are 3 ps plus 60 ps * (-0.5)^k for k = 6..15, worst at k = 6
    assert lock_error_from_file(path) == pytest.approx(3.9375 * PS, abs=0.05 * PS)
    trace = phase_trace_from_file(path)
    assert np.abs(trace.error - offsets).max() < 0.05 * PS
    assert np.abs(trace.reference - rises).max() < 0.05 * PS
    with pytest.raises(WaveError, match="no vector v\\(fb\\)"):
        lock_error_from_file(path, div="v(fb)")
