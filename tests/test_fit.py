"""Known-answer tests of the model fit and the loop figures read from it."""

import numpy as np
import pytest

from mbatspc import fit as fitting
from mbatspc import model


def test_cubic_band_fit_recovers_its_curve():
    truth = [3e9, 0.3e9, 0.02e9, -0.04e9]
    v = np.linspace(0.2, 0.5, 7)
    coefficients, residual = fitting.fit_band(v, model.ring_frequency(truth, v))
    assert np.allclose(coefficients, truth, rtol=1e-6, atol=1e3) and residual < 1e-9
    with pytest.raises(fitting.FitError):
        fitting.fit_band(v[:4], model.ring_frequency(truth, v[:4]))
    with pytest.raises(fitting.FitError):
        fitting.fit_band(v, np.where(v > 0.4, np.nan, 3e9))


def test_lock_point_and_band_choice():
    fit = model.example_fit()
    band = fitting.search_band(fit, 14)
    vmid = fit["pump"]["taps"][1]
    others = [abs(model.ring_frequency(fit["ring"][b], vmid) - 3.5e9) for b in model.BANDS]
    assert others[band] == min(others)
    point = fitting.lock_point(fit, band, 14)
    assert model.ring_frequency(fit["ring"][band], point) == pytest.approx(3.5e9, rel=1e-9)
    assert fitting.lock_point(fit, 0, 18) is None


def test_trim_rule_on_a_known_gain():
    # straight band with D = 69.6 at N = 10: (10 + 5) x 69.6 = 1044, so code 5
    fit = model.example_fit()
    vlo, _, vhi = fit["pump"]["taps"]
    span = 69.6 * 10 * 250e6 / 512
    slope = span / (vhi - vlo)
    fit["ring"][4] = [2.5e9, slope * model.VSPAN, 0.0, 0.0]
    code, difference = fitting.trim_code(fit, 4, 10)
    assert difference == pytest.approx(69.6, rel=1e-6) and code == 5
    # twice the gain wants half the current, below the trim's reach
    fit["ring"][4] = [2.5e9, 2 * slope * model.VSPAN, 0.0, 0.0]
    assert fitting.trim_code(fit, 4, 10)[0] == 0
    # two thirds of the gain: (10 + code) x 46.4 nearest 1044 is code 12
    fit["ring"][4] = [2.5e9, slope * model.VSPAN * 2 / 3, 0.0, 0.0]
    assert fitting.trim_code(fit, 4, 10)[0] == 12


def test_bandwidth_and_peaking_of_known_responses():
    f = np.logspace(5, np.log10(20e6), 400)
    first = 1 / np.sqrt(1 + (f / 5e6) ** 2)
    bandwidth, peaking = fitting.bandwidth_and_peak(f, first)
    assert bandwidth == pytest.approx(5e6, rel=0.01) and peaking == 0.0
    # second order with zeta = 0.3: peak 1 / (2 zeta sqrt(1 - zeta^2)) = 4.85 dB
    s = 2j * np.pi * f
    wn = 2 * np.pi * 2e6
    second = np.abs(wn ** 2 / (s ** 2 + 2 * 0.3 * wn * s + wn ** 2))
    bandwidth, peaking = fitting.bandwidth_and_peak(f, second)
    assert peaking == pytest.approx(4.85, abs=0.05)
    assert bandwidth == pytest.approx(2e6 * 1.4537, rel=0.01)
    with pytest.raises(fitting.FitError):
        fitting.bandwidth_and_peak(f[::-1], first[::-1])
    with pytest.raises(fitting.FitError):
        fitting.bandwidth_and_peak(f[:100], first[:100])


def test_s_domain_loop_at_nominal_values():
    # Kvco / N = 1.7e8 Hz/V and 15 uA give about 5 MHz and 0.6 dB
    fit = model.example_fit()
    fit["ring"][4] = [2.5e9, 1.7e9 * model.VSPAN, 0.0, 0.0]
    fit["pump"]["up"] = [10e-6, 1e-6]
    fit["pump"]["dn"] = [10e-6, 1e-6]
    f = np.logspace(5, np.log10(20e6), 400)
    magnitude, point = fitting.closed_loop(fit, 4, 10, 5, f)
    bandwidth, peaking = fitting.bandwidth_and_peak(f, magnitude)
    assert point["icp"] == pytest.approx(15e-6) and point["kvco"] == pytest.approx(1.7e9)
    assert 4.5e6 < bandwidth < 6e6 and 0.3 < peaking < 1.0


def test_transfer_of_a_first_order_step():
    tau = 40e-9
    times = np.arange(0, 3e-6, 4e-9)
    shift = 20e-12 * (1 - np.exp(-(times + 4e-9) / tau))
    corner = 1 / (2 * np.pi * tau)
    h = fitting.transfer(times, shift, 20e-12, [0.1e6, corner])
    assert h[0] == pytest.approx(1.0, abs=0.01) and h[1] == pytest.approx(0.707, abs=0.03)
    # the sign of the step does not matter, its size does
    assert fitting.transfer(times, -shift, -20e-12, [corner])[0] == pytest.approx(h[1])
    assert fitting.transfer(times, shift, 40e-12, [corner])[0] == pytest.approx(h[1] / 2)
    with pytest.raises(fitting.FitError):
        fitting.transfer(times[:5], shift[:5], 20e-12, [corner])


def test_nearest_errors_and_settling():
    ref = np.arange(20) * 4e-9
    div = ref[2:] + np.array([50, -30, 25, 10, 5, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]) * 1e-12
    times, errors = fitting.nearest_errors(ref, div, 0.0)
    assert errors[0] == pytest.approx(50e-12) and errors[1] == pytest.approx(-30e-12)
    assert fitting.settled_from(times, errors, 20e-12) == pytest.approx(times[3])
    assert fitting.settled_from(times[::-1], errors[::-1], 20e-12) is None
    with pytest.raises(fitting.FitError):
        fitting.nearest_errors(ref[:1], div, 0.0)


def test_filter_values_read_the_lpf_subcircuit():
    text = (".subckt other a b\nC1 a b {5p*cscale}\n.ends other\n"
            ".subckt lpf vctrl cal calb vmid vdd vss\nR1 vctrl nr {8.7k*rscale}\nC2 vctrl vss {2.3p*cscale}\n"
            "C1 nc1 vss {70p*cscale}\n.ends lpf\n")
    values = fitting.filter_values(text)
    assert values["r"] == pytest.approx(8.7e3)
    assert values["c1"] == pytest.approx(70e-12)
    assert values["c2"] == pytest.approx(2.3e-12)
    slipped = fitting.filter_caps(dict(filter=fitting.filter_values(text.replace("{70p", "{7p")), cscale=1.2))
    assert slipped == pytest.approx((8.4e-12, 2.76e-12))


def test_filter_values_without_lpf_or_value_fail():
    with pytest.raises(fitting.FitError):
        fitting.filter_values(".subckt cp a b\n.ends cp\n")
    with pytest.raises(fitting.FitError):
        fitting.filter_values(".subckt lpf a b\nR1 a b {8.7k*rscale}\nC1 a b {c1value}\nC2 a b 2p\n.ends lpf\n")
