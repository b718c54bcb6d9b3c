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


CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def test_device_count_follows_nested_subcircuits():
    text = (CASES / "prescaler_count.sp").read_text()
    assert prescaler.device_count(text, "count_inv") == 2
    assert prescaler.device_count(text, "count_pair") == 4
    assert prescaler.device_count(text, "count_top") == 5


def test_device_count_of_both_prescalers():
    # by hand: 26 own devices and 4 inverters; 22 own, 3 inverters and 2 NAND2
    assert prescaler.device_count((ROOT / "spice" / "prescaler34.sp").read_text(), "prescaler34") == 34
    gated = (ROOT / "benches" / "prescaler_gated.sp").read_text()
    assert prescaler.device_count(gated, "prescaler34_gated") == 36


@pytest.mark.parametrize("cell", ["count_loop", "count_broken", "count_absent"])
def test_device_count_of_a_broken_netlist_fails(cell):
    with pytest.raises(MeasureError):
        prescaler.device_count((CASES / "prescaler_count.sp").read_text(), cell)


def test_the_deck_includes_the_extra_netlist_and_cell_only_when_asked():
    cells = ROOT / "spice" / "vco.sp"
    deck = prescaler.deck_text("h.spice", cells, 5e9, 4, "w.txt", 200, "count_top", "extra.sp")
    assert ".include extra.sp\n" in deck
    assert "xdut ck mc pout vddp 0 count_top\n" in deck
    deck = prescaler.deck_text("h.spice", cells, 5e9, 4, "w.txt", 200)
    assert deck.count(".include") == 2
    assert "xdut ck mc pout vddp 0 prescaler34\n" in deck


def test_the_comparison_table_names_its_command_and_keeps_every_figure():
    import prescaler_compare

    values = {"fmax_ghz": 15.25, "fmin_ghz": 0.5, "power_mw": 0.00712, "device_count": 34}
    text = prescaler_compare.table([(("merged", "ss"), values), (("gated", "ss"), dict(values, fmax_ghz=9.5))],
                                   "python3 benches/prescaler_compare.py --corners ss")
    lines = text.splitlines()
    assert lines[0].startswith("# made by python3 benches/prescaler_compare.py --corners ss on ")
    assert lines[1] == "design,corner,fmax_ghz,fmin_ghz,power_mw,device_count"
    assert lines[2:] == ["merged,ss,15.25,0.5,0.00712,34", "gated,ss,9.5,0.5,0.00712,34"]


def test_a_comparison_missing_a_figure_fails():
    import prescaler_compare
    from mbatspc import sim

    with pytest.raises(sim.SimulationError):
        sim.printed("fmax_ghz = 9.5\nfmin_ghz = 0.5\ndevice_count = 38\n", prescaler_compare.FIGURES)
