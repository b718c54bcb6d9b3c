"""Known-answer tests of the oscillator bench's figures (no simulation)."""

import math

import numpy as np
import pytest

from mbatspc import ring
from mbatspc.plot_tuning import read_curves

WINDOW = ring.WINDOW


def rows_for(base=1.5e9, ratio=1.09, tuning=0.20, bands=range(16), tweak=None):
    """Straight tuning curves: band k runs base*ratio**k at 0.20 V and rises by tuning over the window."""
    rows = []
    for band in bands:
        rise = tuning
        start = base * ratio ** band
        if tweak and band in tweak:
            start, rise = tweak[band](start, rise)
        for v in WINDOW:
            rows.append(dict(band=band, vctrl=v, frequency=start * (1 + rise * (v - 0.2) / 0.3)))
    return rows


def test_plan_of_equal_steps():
    plan = ring.band_plan(rows_for())
    assert plan["fmin"] == pytest.approx(1.5e9)
    assert plan["fmax"] == pytest.approx(1.5e9 * 1.09 ** 15 * 1.2)
    # overlap (1.20 - 1.09) of a span of 0.20, the lower band being the narrower
    assert min(plan["overlap_pct"].values()) == pytest.approx(55.0)
    assert min(plan["tuning_pct"].values()) == pytest.approx(20.0)
    assert plan["monotonic"]


@pytest.mark.parametrize("weak", [0, 7, 15])
def test_least_tuning_found_wherever_it_is(weak):
    rows = rows_for(tweak={weak: lambda start, rise: (start, 0.12)})
    plan = ring.band_plan(rows)
    assert min(plan["tuning_pct"].values()) == pytest.approx(12.0)
    assert min(plan["tuning_pct"], key=plan["tuning_pct"].get) == weak


@pytest.mark.parametrize("order", [(3, 11), (11, 3)])
def test_least_overlap_in_both_orders(order):
    # a band that starts high leaves less overlap below it; the larger shift wins
    first, second = order
    tweak = {first: lambda s, r: (s * 1.06, r), second: lambda s, r: (s * 1.03, r)}
    plan = ring.band_plan(rows_for(tweak=tweak))
    worst = min(plan["overlap_pct"], key=plan["overlap_pct"].get)
    assert worst == first - 1
    expected = 100 * (1.20 - 1.09 * 1.06) / 0.20
    assert min(plan["overlap_pct"].values()) == pytest.approx(expected)


def test_gap_reads_negative():
    # band 7 tunes 5 % against a 9 % step
    plan = ring.band_plan(rows_for(tweak={7: lambda s, r: (s, 0.05)}))
    assert plan["overlap_pct"][7] == pytest.approx(100 * (1.05 - 1.09) / 0.05)


def test_bands_in_the_wrong_order_are_caught():
    # code 15 slowest would read as a large overlap, so the order is checked first
    rows = rows_for()
    for row in rows:
        row["band"] = 15 - row["band"]
    with pytest.raises(ring.RingError, match="rise with the code"):
        ring.band_plan(rows)


def test_dip_inside_the_window_is_not_monotonic():
    rows = rows_for()
    for row in rows:
        if row["band"] == 4 and row["vctrl"] == 0.35:
            row["frequency"] *= 0.9
    assert not ring.band_plan(rows)["monotonic"]


def test_falling_band_fails():
    with pytest.raises(ring.RingError, match="does not rise"):
        ring.band_plan(rows_for(tweak={4: lambda s, r: (s, -0.05)}))


def test_missing_band_fails():
    with pytest.raises(ring.RingError, match="band"):
        ring.band_plan(rows_for(bands=[b for b in range(16) if b != 9]))


def test_missing_window_end_fails():
    rows = [row for row in rows_for() if not (row["band"] == 2 and row["vctrl"] == 0.5)]
    with pytest.raises(ring.RingError, match="band 2"):
        ring.band_plan(rows)


def test_bad_frequency_fails():
    rows = rows_for()
    rows[17]["frequency"] = math.nan
    with pytest.raises(ring.RingError):
        ring.band_plan(rows)


def test_gain_where_a_band_passes_nearest_mid():
    rows = rows_for()
    band, vctrl, gain = ring.gain_at(rows, 4.5e9)
    # 4.5 GHz is inside bands 11 to 13; band 12 passes nearest 0.35 V
    expected_v = {b: 0.2 + 0.3 * (4.5e9 / (1.5e9 * 1.09 ** b) - 1) / 0.2 for b in (11, 12, 13)}
    best = min((b for b in expected_v if 0.2 <= expected_v[b] <= 0.5), key=lambda b: abs(expected_v[b] - 0.35))
    assert band == best
    assert vctrl == pytest.approx(expected_v[best])
    assert gain == pytest.approx(1.5e9 * 1.09 ** best * 0.2 / 0.3)


def test_gain_outside_every_band_fails():
    with pytest.raises(ring.RingError):
        ring.gain_at(rows_for(), 20e9)


def test_crossing_and_its_checks():
    assert ring._crossing([0.2, 0.5], [1e9, 2e9], 1.5e9) == pytest.approx(0.35)
    assert ring._crossing([0.2, 0.5], [1e9, 2e9], 2.5e9) is None
    with pytest.raises(ring.RingError):
        ring._crossing([0.2, 0.35, 0.5], [1e9, 0.9e9, 2e9], 1.5e9)


def test_windows_hold_their_cycles():
    windows = ring.schedule(WINDOW, floor=1e9, cycles=5)
    assert windows[0][0] == pytest.approx(ring.START + ring.START_CYCLES / 1e9)
    for (begin, end), v in zip(windows, WINDOW):
        expected = 1e9 * (1 + ring.GAIN_PER_VOLT * (v - 0.2))
        assert (end - begin) * expected == pytest.approx(5)
    gaps = [b - a for (_, a), (b, _) in zip(windows[:-1], windows[1:])]
    assert np.allclose(gaps, ring.SETTLE)


def test_tuning_csv_reads_back(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,vctrl_v,frequency_hz,duty,power_mw\n1,0.5,2e9,0.5,1\n1,0.2,1e9,0.5,1\n0,0.2,0.9e9,0.5,1\n")
    curves = read_curves(path)
    assert list(curves) == [0, 1]
    assert curves[1] == ([0.2, 0.5], [1e9, 2e9])


def test_garbled_csv_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band;vctrl;f\n1;0.2;1e9\n")
    with pytest.raises(ValueError):
        read_curves(path)


def test_short_windows_found_in_both_orders():
    windows = [(0.0, 4e-9), (5e-9, 9e-9)]
    # 4 ns holds 4 periods at 1 GHz and 2 at 0.5 GHz
    assert ring.short_windows(windows, [1e9, 0.5e9], 3) == [1]
    assert ring.short_windows(windows, [0.5e9, 1e9], 3) == [0]
    assert ring.short_windows(windows, [1e9, 1e9], 3) == []
    assert ring.short_windows(windows, [None, 1e9], 3) == [0]


def test_floor_guess_follows_the_band_not_a_corner():
    assert ring.floor_guess(0) == pytest.approx(ring.FLOOR_GUESS)
    assert ring.floor_guess(15) == pytest.approx(ring.FLOOR_GUESS * ring.BAND_RATIO ** 15)
    assert not hasattr(ring, "SLOWEST_BAND0")


def test_output_stage_is_copied_from_the_vco():
    text = (ring.sim.ROOT / "spice" / "vco.sp").read_text()
    stage = ring.output_stage(text)
    assert stage.splitlines()[0] == ".subckt ring_out p4 ckp vdd vss"
    assert [line.split()[0] for line in stage.splitlines()[1:5]] == ring.OUTPUT_STAGE
    with pytest.raises(ring.RingError, match="Nckp1"):
        ring.output_stage(text.replace("Nckp1 ", "Nckq1 "))


def test_each_run_has_a_folder_of_its_own(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(ring.sim, "workdir", lambda name, corner: tmp_path / name / corner)
    first = ring.worker("osc", "tt", "osc_b00_0")[3]
    second = ring.worker("osc", "tt", "osc_b01_1")[3]
    assert first != second
    for folder in (first, second):
        assert (folder / "spiceinit" / ".spiceinit").read_text().startswith("set num_threads=1")
        assert (folder / "header.spice").exists() and (folder / "cells.spice").exists()


def test_filter_starts_at_the_diode_voltage(tmp_path):
    filtered = tmp_path / "filtered.spice"
    filtered.write_text(".subckt vco a\nRfix iosc fg {40Meg*rscale}\n.ends vco\n")
    plain = tmp_path / "plain.spice"
    plain.write_text(".subckt vco a\nNfix pb iosc vss vss nmos_slvt l=40n nfin=40\n.ends vco\n")
    nodes = {"iosc": 0.3793}
    assert ring.filter_ic(filtered, nodes) == ".ic v(xvco.fg)=3.793000e-01"
    assert ring.filter_ic(filtered, nodes, "xtop.xvco") == ".ic v(xtop.xvco.fg)=3.793000e-01"
    assert ring.filter_ic(plain, nodes) == ""
