"""Known-answer tests of the noise budget's arithmetic, kick reading and parsing (no simulation)."""

import math
from pathlib import Path

import numpy as np
import pytest

from mbatspc import fit as fitting
from mbatspc import model, noise

CASES = Path(__file__).resolve().parent / "cases"
CARRIER = 4.5e9
GRID = np.logspace(3, 9, 61)


# integration

def test_flat_phase_noise_gives_the_closed_form():
    level = 1e-12
    expected = math.sqrt(level * (1e8 - 1e4)) / (2 * math.pi * CARRIER)
    assert noise.jitter(GRID, np.full_like(GRID, level), CARRIER) == pytest.approx(expected, rel=2e-3)


def test_falling_phase_noise_gives_the_closed_form():
    # S = b / f^2 integrates to b (1/f1 - 1/f2)
    b = 1e-2
    expected = math.sqrt(b * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * CARRIER)
    assert noise.jitter(GRID, b / GRID ** 2, CARRIER) == pytest.approx(expected, rel=2e-3)


def test_a_factor_of_two_is_caught():
    base = noise.jitter(GRID, np.full_like(GRID, 1e-12), CARRIER)
    assert noise.jitter(GRID, np.full_like(GRID, 4e-12), CARRIER) == pytest.approx(2 * base, rel=1e-9)
    assert noise.jitter(GRID, np.full_like(GRID, 2e-12), CARRIER) > 1.3 * base
    assert noise.jitter(GRID, np.full_like(GRID, 1e-12), 2 * CARRIER) == pytest.approx(base / 2, rel=1e-9)


@pytest.mark.parametrize("bad", ["empty", "nan", "negative", "falling", "short", "ragged"])
def test_bad_spectra_fail(bad):
    f, s = GRID.copy(), np.full_like(GRID, 1e-12)
    if bad == "empty":
        f, s = np.array([]), np.array([])
    elif bad == "nan":
        s[5] = np.nan
    elif bad == "negative":
        s[5] = -1e-12
    elif bad == "falling":
        f = f[::-1]
    elif bad == "short":
        f, s = f[20:], s[20:]
    else:
        s = s[:-1]
    with pytest.raises(noise.NoiseError):
        noise.jitter(f, s, CARRIER)


def test_spectra_read_back_and_garbled_files_fail(tmp_path):
    spectra = noise.read_spectra(CASES / "noise_1k.raw")
    assert spectra["onoise_spectrum"][0] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 298.15 * 1e3), rel=1e-3)
    text = (CASES / "noise_1k.raw").read_text()
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("4.057784401557086e-09", "nan-ish", 3))
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    for path in (garbled, empty, tmp_path / "missing.raw"):
        with pytest.raises(noise.NoiseError):
            noise.read_spectra(path)


def test_regrid_needs_the_whole_span():
    f = np.logspace(1, 9, 81)
    assert np.allclose(noise.regrid(f, 1 / f, GRID), 1 / GRID, rtol=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.regrid(f[:-5], 1 / f[:-5], GRID)


# loop

def test_loop_transfer_passes_low_and_rejects_the_ring():
    fit = model.example_fit()
    band = fitting.search_band(fit, 18)
    closed, point = noise.loop_transfer(fit, band, 18, 5, GRID)
    assert abs(closed[0]) == pytest.approx(1, abs=1e-3) and abs(1 - closed[0]) < 1e-3
    assert abs(closed[-1]) < 1e-3 and abs(1 - closed[-1]) == pytest.approx(1, abs=1e-3)
    magnitude, _ = fitting.closed_loop(fit, band, 18, 5, GRID)
    assert np.allclose(np.abs(closed), magnitude)
    # a type-II loop leaves the ring's noise with a slope of f^2 well inside the band
    low = np.abs(1 - closed[:3])
    assert low[2] / low[0] == pytest.approx((GRID[2] / GRID[0]) ** 2, rel=0.05)


def test_switched_noise_keeps_duty_of_white_and_its_square_of_flicker():
    assert noise.switched(1.0, 0.0, 0.02) == pytest.approx(0.02)
    assert noise.switched(0.0, 1.0, 0.02) == pytest.approx(4e-4)
    for duty in (0.0, -0.1, 1.5):
        with pytest.raises(noise.NoiseError):
            noise.switched(1.0, 1.0, duty)


def test_split_takes_the_flicker_part_out():
    white, flicker = noise.split([5.0, 2.0], [3.0, 2.0])
    assert list(white) == [16.0, 0.0] and list(flicker) == [9.0, 4.0]


# impulse sensitivity

def test_kick_plan_spreads_each_node_over_its_cycle():
    plan = noise.kick_plan(222e-12)
    nodes = [node for _, node, _ in plan]
    assert len(plan) == noise.KICKS and nodes.count("p1") == 24 and nodes.count("rail_p") == 12
    offsets = sorted(((t - noise.KICK_START) / 222e-12) % 1 for t, node, _ in plan if node == "p1")
    assert max(np.diff(offsets + [offsets[0] + 1])) < 0.1
    text = noise.kick_sources(plan)
    assert [line.split()[:3] for line in text.splitlines()] == [
        ["ikick_p1", "0", "p1"], ["ikick_rail_p", "0", "rail_p"], ["ikick_rail_n", "0", "rail_n"]]


def synthetic_edges(plan, period, response, count):
    """Clean and kicked edge times, each kick taking a cycle to settle to its full delay."""
    clean = 1e-9 + period * np.arange(count)
    lag = np.zeros(count)
    for centre, node, charge in plan:
        phase = ((centre - 1e-9) / period) % 1.0
        delay = response(node, phase) * charge
        after = clean > centre
        lag += np.where(after, delay, 0.0)
        # half of it shows on the first edge after the kick
        first = np.flatnonzero(after)[:1]
        lag[first] -= delay / 2
    return clean, clean + lag


def test_kick_response_reads_a_known_sensitivity():
    period = 222e-12
    plan = noise.kick_plan(period)

    def response(node, phase):
        scale = {"p1": 1.0, "rail_p": -0.3, "rail_n": 0.2}[node]
        return scale * 1e2 * math.sin(2 * math.pi * phase)

    count = int((plan[-1][0] - 1e-9) / period) + 10
    clean, kicked = synthetic_edges(plan, period, response, count)
    rows, spread = noise.kick_response(clean, kicked, plan, period, clean)
    assert len(rows) == len(plan) and spread < 1e-18
    for phase, node, value in rows:
        assert value == pytest.approx(response(node, phase), abs=1e-6 * 1e2)
    # the rails' opposite signs come through
    assert min(v for _, n, v in rows if n == "rail_p") < 0 < max(v for _, n, v in rows if n == "rail_p")


def test_kick_response_fails_without_edges():
    period = 222e-12
    plan = noise.kick_plan(period)
    clean = 1e-9 + period * np.arange(30)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(clean, clean, plan, period, clean)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(clean, clean[:10], plan[:2], period, clean)


def test_periodic_interpolation_wraps():
    phases = (np.arange(24) * noise.GOLDEN) % 1
    table = noise.periodic(phases, np.cos(2 * np.pi * phases))
    theta = np.linspace(-0.5, 1.5, 41)
    assert np.allclose(table(theta), np.cos(2 * np.pi * theta), atol=0.03)
    with pytest.raises(noise.NoiseError):
        noise.periodic([0.1, 0.1, 0.3, 0.5], [1, 2, 3, 4])


def test_device_noise_adds_white_as_power_and_flicker_as_amplitude():
    white = np.full((4, 3), 2.0)
    flicker = np.full((4, 3), 3.0)
    steady = noise.device_frequency_noise([5.0] * 4, white, flicker, 10.0)
    assert np.allclose(steady, 100 * (25 * 2 + 25 * 3))
    # a sensitivity of alternating sign cancels the flicker but not the white noise
    swapped = noise.device_frequency_noise([5.0, -5.0, 5.0, -5.0], white, flicker, 10.0)
    assert np.allclose(swapped, 100 * 25 * 2)
    with pytest.raises(noise.NoiseError):
        noise.device_frequency_noise([5.0] * 3, white, flicker, 10.0)


# edges

def trapezoid(rise, fall, vdd=0.7, period=200e-12, cycles=6, step=0.1e-12):
    t = np.arange(0, cycles * period, step)
    phase = t % period
    v = np.clip(np.minimum((phase - 20e-12) / rise, (period / 2 + 20e-12 - phase) / fall + 1), 0, 1)
    return t, vdd * v


def test_edge_rate_of_known_edges_in_both_orders():
    for rise, fall in ((10e-12, 25e-12), (25e-12, 10e-12)):
        t, v = trapezoid(rise, fall)
        assert noise.edge_rate(t, v, 0.7, "rise") == pytest.approx(0.7 / rise, rel=0.01)
        assert noise.edge_rate(t, v, 0.7, "fall") == pytest.approx(0.7 / fall, rel=0.01)


def test_edge_rate_fails_on_a_flat_record():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(noise.NoiseError):
        noise.edge_rate(t, np.full_like(t, 0.35), 0.7, "rise")


def test_chain_time_noise_of_one_stage():
    # 1 uA a fin, white 1e-24 A^2/Hz a fin, no flicker, 2 fins, 0.35 V at 1e10 V/s: t = 35 ps
    units = {"nmos_rvt": (1e-6, 1e-24, 0.0)}
    rates = {("a", "fall"): 1e10}
    found = noise.chain_time_noise([("a", "fall", "nmos_rvt", 2)], rates, units, 0.7, 250e6)
    variance = 2e-24 * 35e-12 / (2 * (2e-6) ** 2)
    assert found == pytest.approx(2 * variance / 250e6, rel=1e-9)
    units = {"nmos_rvt": (1e-6, 0.0, 1e-24)}
    found = noise.chain_time_noise([("a", "fall", "nmos_rvt", 2)], rates, units, 0.7, 250e6)
    assert found == pytest.approx(35e-12 ** 2 * 2e-24 / (2e-6) ** 2, rel=1e-9)


# decks

def test_ring_lines_are_the_stage_devices():
    text = (Path(noise.sim.ROOT) / "spice" / "vco.sp").read_text()
    lines = noise.ring_lines(text)
    names = {line.split()[0] for line in lines}
    assert "Nip1" in names and "Nkn4b" in names and "Nhead" not in names and "Nrp1" not in names
    assert all(line.split()[3] in ("rail_p", "rail_n") for line in lines)
    with pytest.raises(noise.NoiseError):
        noise.ring_lines(text.replace("Nkn4b n4 p4 rail_n", "Nkn4b n4 p4 pb"))


def test_ring_noise_deck_holds_every_node():
    points = [{node: 0.1 * k for k, node in enumerate(noise.RING_NODES + noise.RAILS)}] * 2
    deck = noise.ring_noise_deck("header.spice", ["Nip1 p1 n4 rail_p vdd pmos_slvt l=60n nfin=384"], points, 0.7)
    assert deck.count("noise v(fout)") == 2 and "write ring_noise_1.raw" in deck
    assert all(f"vs_{node} {node} 0" in deck for node in noise.RING_NODES + noise.RAILS)
    assert "setplot noise3" in deck
