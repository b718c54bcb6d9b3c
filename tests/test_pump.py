"""Known-answer tests of the pump bench's pulse currents and balance loop figures (no simulation)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump  # noqa: E402

STEP = 20e-12


def match_record(folder, code, up, dn, idle=-3e-6):
    """i(vvc) for one code: an idle current everywhere, up(index) and -dn(index) inside the pulses."""
    stop = len(pump.WINDOW) * pump.MATCH_POINT
    t = np.arange(0, stop, STEP)
    i = np.full_like(t, idle)
    for index in range(len(pump.WINDOW)):
        first, second = pump.match_starts(index)
        i[(t >= first) & (t < first + pump.MATCH_PULSE)] += up(index)
        i[(t >= second) & (t < second + pump.MATCH_PULSE)] -= dn(index)
    np.savetxt(folder / f"match_{code}.txt", np.column_stack([t, i]))


def test_match_reads_the_worst_mismatch(tmp_path):
    for code in pump.CODES:
        unit = (10 + code) * 1e-6
        # 4 % apart at code 15 and the top of the window, 1 % elsewhere
        worst = 1.04 if code == 15 else 1.01
        match_record(tmp_path, code, lambda k: unit * (worst if k == len(pump.WINDOW) - 1 else 1.01),
                     lambda k: unit)
    figures = pump.match_figures(tmp_path)
    assert figures["mismatch_max_pct"] == pytest.approx(100 * 0.04 / 1.02, rel=1e-3)
    assert figures["icp_up_ua"] == pytest.approx(15.15, rel=1e-3)
    assert figures["icp_dn_ua"] == pytest.approx(15.0, rel=1e-3)
    assert figures["icp_code15_ua"] == pytest.approx(25.125, rel=1e-3)


def test_match_worst_in_either_order(tmp_path):
    # down 3 % above up at the bottom of the window counts as much as up above down
    for code in pump.CODES:
        match_record(tmp_path, code, lambda k: 10e-6, lambda k: 10.3e-6 if k == 0 else 10e-6)
    assert pump.match_figures(tmp_path)["mismatch_max_pct"] == pytest.approx(100 * 0.3 / 10.15, rel=1e-3)


def test_match_swapped_current_fails(tmp_path):
    for code in pump.CODES:
        match_record(tmp_path, code, lambda k: -10e-6, lambda k: 10e-6)
    with pytest.raises(pump.BenchError):
        pump.match_figures(tmp_path)


def test_match_truncated_record_fails(tmp_path):
    for code in pump.CODES:
        match_record(tmp_path, code, lambda k: 10e-6, lambda k: 10e-6)
    data = np.loadtxt(tmp_path / "match_15.txt")
    np.savetxt(tmp_path / "match_15.txt", data[: len(data) // 2])
    with pytest.raises(pump.BenchError):
        pump.match_figures(tmp_path)


def loop_records(folder, gain, pole_hz, second_hz, hold=2e5):
    """Dump's impedance open (hold alone) and closed with T = gain / ((1 + s/p1)(1 + s/p2))."""
    f = np.logspace(3, 10, 71)
    s = 2j * np.pi * f
    loop = gain / ((1 + s / (2 * np.pi * pole_hz)) * (1 + s / (2 * np.pi * second_hz)))
    opened = hold * np.ones_like(s)
    closed = opened / (1 + loop)
    for name, z in (("open", opened), ("closed", closed)):
        np.savetxt(folder / f"loop_{name}.txt", np.column_stack([f, z.real, f, z.imag]))
    return f, loop


def test_loop_figures_known_answer(tmp_path):
    f, loop = loop_records(tmp_path, 1000.0, 10e3, 50e6)
    figures = pump.loop_figures(tmp_path)
    # unity gain and margin of the same T on a fine grid
    fine = np.logspace(3, 10, 200001)
    s = 2j * np.pi * fine
    t = 1000.0 / ((1 + s / (2 * np.pi * 10e3)) * (1 + s / (2 * np.pi * 50e6)))
    k = int(np.argmin(np.abs(np.abs(t) - 1)))
    assert figures["balance_gain_db"] == pytest.approx(20 * np.log10(abs(loop[0])), abs=0.01)
    assert figures["balance_ugf_mhz"] == pytest.approx(fine[k] / 1e6, rel=0.02)
    assert figures["balance_pm_deg"] == pytest.approx(180 + np.degrees(np.angle(t[k])), abs=1.0)


def test_loop_margin_falls_with_a_nearer_pole(tmp_path):
    loop_records(tmp_path, 1000.0, 10e3, 50e6)
    wide = pump.loop_figures(tmp_path)["balance_pm_deg"]
    loop_records(tmp_path, 1000.0, 10e3, 5e6)
    near = pump.loop_figures(tmp_path)["balance_pm_deg"]
    assert wide > 75 and near < 45


def test_loop_without_crossing_fails(tmp_path):
    loop_records(tmp_path, 0.5, 10e3, 50e6)
    with pytest.raises(pump.BenchError):
        pump.loop_figures(tmp_path)


def test_loop_garbled_record_fails(tmp_path):
    loop_records(tmp_path, 1000.0, 10e3, 50e6)
    (tmp_path / "loop_closed.txt").write_text("1e3 nope\n")
    with pytest.raises(pump.BenchError):
        pump.loop_figures(tmp_path)


def test_probe_ratio_sign():
    t = np.arange(0, 20e-9, STEP)
    i = np.zeros_like(t)
    start = 2e-9
    i[(t >= start) & (t < start + pump.MATCH_PULSE)] = 10.5e-6
    down = start + pump.MATCH_PULSE + pump.MATCH_GAP
    i[(t >= down) & (t < down + pump.MATCH_PULSE)] = -10e-6
    assert pump.probe_ratio(t, i, start) == pytest.approx(0.05, rel=1e-6)
