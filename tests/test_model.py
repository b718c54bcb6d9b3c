"""Known-answer tests of the behavioural loop deck and its readers."""

import numpy as np
import pytest

from mbatspc import model


@pytest.mark.parametrize("ratio", [10, 18])
def test_divided_edges_at_exact_times(ratio):
    # constant vctrl, detector off: the ring's crossings are (k - phase0) / f
    fit = model.example_fit()
    band, phase0 = 8, 0.3
    result = model.run(fit, model.Fixed(band=band, icp=5, ratio=ratio, pfd_on=None), 300e-9,
                       phase0=phase0, name=f"known_{ratio}")
    frequency = model.ring_frequency(fit["ring"][band], fit["pump"]["taps"][1])
    cycles = np.round((result.div - model.DIVIDER_DELAY) * frequency + phase0)
    exact = (cycles - phase0) / frequency + model.DIVIDER_DELAY
    assert result.div.size >= 300e-9 * frequency / ratio - 20
    assert np.all(np.diff(cycles) == ratio)
    assert np.max(np.abs(result.div - exact)) < 0.1e-12


def test_reference_changes_stops_and_steps():
    edges = model.Reference(start=2e-9, changes=[(100e-9, 2.0)]).transitions(200e-9)
    rises = np.array([t for t, level in edges if level == 1])
    assert np.allclose(np.diff(rises[rises < 99e-9]), 4e-9)
    assert np.allclose(np.diff(rises[rises > 104e-9]), 4e-9 / 1.02)

    stopped = model.Reference(stops=[(41e-9, 1, 81e-9)]).transitions(120e-9)
    assert not [t for t, _ in stopped if 41e-9 < t < 81e-9]
    level_at = [level for t, level in stopped if t <= 41e-9][-1]
    assert level_at == 1
    low = model.Reference(stops=[(41e-9, 0, None)]).transitions(120e-9)
    assert low[-1][1] == 0 and low[-1][0] <= 41e-9

    late = model.Reference(phase_steps=[(50e-9, 20e-12)]).transitions(100e-9)
    early = model.Reference(phase_steps=[(50e-9, -20e-12)]).transitions(100e-9)
    shift = np.array([a[0] - b[0] for a, b in zip(late, early)])
    assert np.allclose(shift[:12], 0) and np.allclose(shift[-5:], 40e-12)


def test_write_lands_on_next_reference_cycle():
    rows = model.stimulus_rows(model.Reference(), 100e-9, 20e-9, [(30e-9, 0, 14)])
    write = model.STIMULUS.index("write")
    on = [t for t, states in rows if states[write] == 1]
    off = [t for t, states in rows if states[write] == 0 and t > on[0]]
    assert on[0] == pytest.approx(32e-9) and off[0] == pytest.approx(36e-9)
    with pytest.raises(model.ModelError):
        model.stimulus_rows(model.Reference(), 100e-9, 20e-9, [(30e-9, 16, 1)])


def test_events_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("Time or Step\na\nb\n\n0.0 0s 1s\n1.5e-9 1s 1s\n2.5e-9 0s Uu\n")
    events = model.read_events(good, ["a", "b"])
    assert list(events["a"][1]) == [0, 1, 0] and list(events["b"][1]) == [1, 1, -1]
    assert events["a"][0][1] == pytest.approx(1.5e-9)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("Time or Step\na\nb\n\n0.0 0s\n")
    with pytest.raises(model.ModelError):
        model.read_events(garbled, ["a", "b"])
    with pytest.raises(model.ModelError):
        model.read_events(good, ["a", "c"])
    with pytest.raises(model.ModelError):
        model.read_events(tmp_path / "missing.txt", ["a"])


def test_fit_check():
    fit = model.example_fit()
    model.check_fit(fit)
    broken = dict(fit, pump=dict(fit["pump"]))
    del broken["pump"]["taps"]
    with pytest.raises(model.ModelError):
        model.check_fit(broken)
    falling = dict(fit, ring=dict(fit["ring"]))
    falling["ring"][3] = [2e9, -0.2e9, 0.0, 0.0]
    with pytest.raises(model.ModelError):
        model.check_fit(falling)


def test_ring_curve_is_straight_beyond_the_window():
    coefficients = [3e9, 0.3e9, 0.02e9, -0.04e9]
    inside = model.ring_frequency(coefficients, [0.35, 0.5])
    assert inside[0] == pytest.approx(3e9) and inside[1] == pytest.approx(3.28e9)
    slope = model.ring_gain(coefficients, 0.5)
    assert model.ring_frequency(coefficients, 0.55) == pytest.approx(inside[1] + 0.05 * slope)
