"""Known-answer tests of the mismatch measurements (no simulation)."""

from pathlib import Path

import numpy as np
import pytest

from mbatspc import mismatch
from mbatspc.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
T = mismatch.PERIOD


# spur

def test_sideband_known_answer():
    # 1 GHz/V and 1 uV at 250 MHz: beta = 4e-6, each sideband beta / 2 = 2e-6
    assert mismatch.sideband_dbc(1e9, 1e-6) == pytest.approx(-113.979, abs=0.01)


def test_sideband_follows_twenty_log():
    assert mismatch.sideband_dbc(2e9, 1e-6) - mismatch.sideband_dbc(1e9, 1e-6) == pytest.approx(6.0206, abs=1e-3)
    assert mismatch.sideband_dbc(1e9, 1e-6, fref=125e6) == pytest.approx(-107.959, abs=0.01)


@pytest.mark.parametrize("kvco, volts", [(0.0, 1e-6), (1e9, -1e-6), (np.nan, 1e-6), (1e9, np.inf)])
def test_sideband_rejects_bad_input(kvco, volts):
    with pytest.raises(MeasureError):
        mismatch.sideband_dbc(kvco, volts)


def test_filter_impedance_at_both_ends():
    low = mismatch.filter_impedance(1e3, 8.7e3, 70e-12, 2.3e-12)
    assert abs(low) == pytest.approx(1 / (2 * np.pi * 1e3 * 72.3e-12), rel=1e-3)
    high = mismatch.filter_impedance(250e6, 8.7e3, 70e-12, 2.3e-12)
    wrc = 2 * np.pi * 250e6 * 8.7e3 * 2.3e-12
    assert abs(high) == pytest.approx(8.7e3 / np.sqrt(1 + wrc ** 2), rel=0.01)


# fundamental and charge

def uneven_time(start, stop, count=4001, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return start + (stop - start) * t / t[-1]


def test_fundamental_of_a_cosine_on_an_uneven_grid():
    t = uneven_time(-1e-9, 2 * T)
    wave = 3e-6 * np.cos(2 * np.pi * t / T + 0.4) + 1e-6
    found = mismatch.fundamental(t, wave, 0.0)
    assert abs(found) == pytest.approx(3e-6, rel=1e-3)
    assert np.angle(found) == pytest.approx(0.4, abs=2e-3)


def test_fundamental_of_a_short_charge_pulse_is_twice_q_fref():
    # 1 fC in 10 ps once a cycle: the line at fref is 2 q fref = 0.5 uA
    t = np.linspace(-1e-9, T + 1e-9, 20001)
    current = np.where((t >= 0.5e-9) & (t < 0.51e-9), 1e-15 / 10e-12, 0.0)
    q = np.trapezoid(current, t)
    assert q == pytest.approx(1e-15, rel=0.02)
    assert abs(mismatch.fundamental(t, current, 0.0)) == pytest.approx(2 * q * 250e6, rel=1e-3)


def test_fundamental_of_a_balanced_pulse_pair_is_small():
    t = np.linspace(-1e-9, T + 1e-9, 40001)
    up = (t >= 0.5e-9) & (t < 0.56e-9)
    dn = (t >= 0.5e-9) & (t < 0.56e-9)
    current = np.where(up, 15e-6, 0.0) - np.where(dn, 15e-6, 0.0)
    assert abs(mismatch.fundamental(t, current, 0.0)) < 1e-12


@pytest.mark.parametrize("cut", ["short", "nan", "backwards", "uncovered"])
def test_fundamental_rejects_a_garbled_or_short_record(cut):
    t = np.linspace(-1e-9, T + 1e-9, 2001)
    wave = np.sin(2 * np.pi * t / T)
    if cut == "short":
        t, wave = t[:5], wave[:5]
    elif cut == "nan":
        wave[100] = np.nan
    elif cut == "backwards":
        t[100] = t[98]
    else:
        t, wave = t[:1000], wave[:1000]
    with pytest.raises(MeasureError):
        mismatch.fundamental(t, wave, 0.0)


def test_charge_of_a_pulse():
    t = np.linspace(0, 4e-9, 4001)
    current = np.where((t >= 1e-9) & (t < 1.1e-9), 15e-6, 0.0)
    assert mismatch.charge(t, current, 0.5e-9, 3e-9) == pytest.approx(1.5e-15, rel=0.02)


# zero-charge offset

def kinked(advances, zero=7e-12, up=16e-6, down=12e-6):
    """Net charge of a pump whose up and down currents differ, zero at the given advance.

    The slope changes where ref and div meet (advance 0), not at the zero."""
    advances = np.asarray(advances)
    slope = up if zero >= 0 else down
    offset = -slope * zero
    return np.where(advances >= 0, up * advances, down * advances) + offset


ADVANCES = np.array([-80, -40, -20, -10, 0, 10, 20, 40, 80]) * 1e-12


def test_zero_lead_known_answer():
    advance, k = mismatch.zero_advance(ADVANCES, kinked(ADVANCES))
    assert advance == pytest.approx(7e-12, abs=1e-16)
    assert ADVANCES[k] == pytest.approx(0.0) and ADVANCES[k + 1] == pytest.approx(10e-12)


def test_zero_lead_negative_answer_in_any_order():
    order = np.random.default_rng(1).permutation(ADVANCES.size)
    advance, _ = mismatch.zero_advance(ADVANCES[order], kinked(ADVANCES[order], zero=-23e-12))
    assert advance == pytest.approx(-23e-12, abs=1e-16)


def test_zero_lead_catches_a_swapped_sign():
    with pytest.raises(MeasureError):
        mismatch.zero_advance(ADVANCES, -kinked(ADVANCES))


def test_zero_lead_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        mismatch.zero_advance(ADVANCES, kinked(ADVANCES, zero=95e-12))
    with pytest.raises(MeasureError):
        mismatch.zero_advance(ADVANCES, kinked(ADVANCES, zero=-95e-12))


@pytest.mark.parametrize("advances, charges", [([0.0], [1.0]), ([0.0, 1e-12], [np.nan, 1e-18]),
                                            ([0.0, 0.0], [-1e-18, 1e-18]), ([0.0, 1e-12, 2e-12], [-1e-18, 1e-18])])
def test_zero_lead_rejects_garbled_input(advances, charges):
    with pytest.raises(MeasureError):
        mismatch.zero_advance(advances, charges)


# worst seed

def test_worst_spur_in_both_orders():
    rows = [dict(seed=1, spur=-62.0), dict(seed=2, spur=-48.5)]
    assert mismatch.worst(rows, "spur")["seed"] == 2
    assert mismatch.worst(rows[::-1], "spur")["seed"] == 2


def test_worst_static_phase_by_magnitude_in_both_orders():
    rows = [dict(seed=1, static=4e-12), dict(seed=2, static=-9e-12), dict(seed=3, static=6e-12)]
    assert mismatch.worst(rows, "static", magnitude=True)["seed"] == 2
    assert mismatch.worst(rows[::-1], "static", magnitude=True)["seed"] == 2
    assert mismatch.worst(rows, "static")["seed"] == 3


@pytest.mark.parametrize("rows", [[], [dict(seed=1, spur=np.nan)]])
def test_worst_rejects_empty_or_garbled_rows(rows):
    with pytest.raises(MeasureError):
        mismatch.worst(rows, "spur")


# draws

def test_every_device_of_every_instance_draws_once():
    text = (CASES / "mismatch_cells.sp").read_text()
    netlist, names, draws = mismatch.with_mismatch(text, {"pair": "xdut"}, seed=5)
    paths = [path for path, _ in draws]
    assert sorted(paths) == sorted(["xdut.ntail", "xdut.xfirst.np", "xdut.xfirst.nn",
                                    "xdut.xsecond.np", "xdut.xsecond.nn"])
    values = [value for _, value in draws]
    assert len(set(values)) == 5 and max(abs(v) for v in values) < 0.1

    # each instance calls a copy of its own, every device line carries its draw once
    cells = mismatch.subcircuits(netlist)
    assert names["pair"] in cells and len(cells) == 3
    devices = [line for _, body in cells.values() for line in body if line.lower().startswith("n")]
    assert len(devices) == 5 and all(line.count("delvtrand=") == 1 for line in devices)
    assert "delvtrand=0.5" not in netlist and "nfin={fins}" in netlist


def test_draws_repeat_for_a_seed_and_differ_between_seeds():
    text = (CASES / "mismatch_cells.sp").read_text()
    first = mismatch.with_mismatch(text, {"pair": "xdut"}, seed=5)[2]
    assert mismatch.with_mismatch(text, {"pair": "xdut"}, seed=5)[2] == first
    assert mismatch.with_mismatch(text, {"pair": "xdut"}, seed=6)[2] != first


def test_draws_have_the_stated_sigma():
    body = "\n".join(f"N{k} d g s s nmos_lvt l=20n nfin=1" for k in range(4000))
    draws = mismatch.with_mismatch(f".subckt many d g s\n{body}\n.ends\n", {"many": "x1"}, seed=11)[2]
    values = np.array([value for _, value in draws])
    assert np.std(values) == pytest.approx(10e-3, rel=0.05)
    assert abs(np.mean(values)) < 1e-3


@pytest.mark.parametrize("text", [".subckt a x\nN1 x x 0 0 nmos_lvt\n",
                                  ".subckt a x\nX1 x b_missing\n.ends\n",
                                  ".subckt a x\n.ends\n"])
def test_draws_fail_on_a_garbled_netlist(text):
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(text, {"a": "x1"}, seed=1)


def test_a_missing_cell_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch((CASES / "mismatch_cells.sp").read_text(), {"cp": "xcp"}, seed=1)


def test_ring_input_is_copied_from_the_vco():
    text = (ROOT / "spice" / "vco.sp").read_text()
    stage = mismatch.ring_input(text)
    assert stage.startswith(".subckt mm_ring_in vctrl en vdd vss")
    assert all(f"\n{name} " in stage for name in mismatch.RING_INPUT)
    broken = text.replace("\nNpb ", "\n* Npb ")
    with pytest.raises(mismatch.MismatchError):
        mismatch.ring_input(broken)


# cycles of a run

def run_waves(advances, vdd=0.7, pulse=60e-12, up=15e-6, dn=12e-6):
    """ref and div pins with the given advances, and the pump's up and down pulses as currents."""
    start = mismatch.START
    t = np.arange(0, start + len(advances) * T + 0.5e-9, 1e-12)
    ref = np.zeros_like(t)
    div = np.zeros_like(t)
    current = np.zeros_like(t)
    for k, advance in enumerate(advances):
        rise = start + k * T
        ref[(t >= rise) & (t < rise + T / 2)] = vdd
        div[(t >= rise + advance) & (t < rise + advance + T / 2)] = vdd
        first, last = min(rise, rise + advance), max(rise, rise + advance)
        current += np.where((t >= rise) & (t < last + pulse), up, 0.0)
        current -= np.where((t >= rise + advance) & (t < last + pulse), dn, 0.0)
    return {"time": t, "v(refpin)": ref, "v(divpin)": div, "i(vsense)": current, "v(vctrl)": 0.35 + 0 * t,
            "@c.xlpf.c1[i]": 0.5 * current, "@c.xlpf.c2[i]": 0.5 * current}


def test_cycles_read_lead_and_charge():
    advances = [0.0, 20e-12, -20e-12]
    rows = mismatch.cycles(run_waves(advances), 0.7, len(advances))
    assert [row["advance"] for row in rows] == pytest.approx(advances, abs=1e-14)
    expected = [15e-6 * 60e-12 - 12e-6 * 60e-12, 15e-6 * 80e-12 - 12e-6 * 60e-12, 15e-6 * 60e-12 - 12e-6 * 80e-12]
    assert [row["charge"] for row in rows] == pytest.approx(expected, rel=0.02)


def test_cycles_fail_on_a_missing_edge():
    with pytest.raises(MeasureError):
        mismatch.cycles(run_waves([0.0, 0.0]), 0.7, 3)
