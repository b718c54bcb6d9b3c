"""Known-answer tests of the sizing-table and step-cost derivations."""

import math
from pathlib import Path

import numpy as np
import pytest

from mbatspc import sim, step_cost, tables

THERMAL = 0.0257


def exponential(vgs, slope=1.3, scale=1e-9):
    return scale * np.exp(vgs / (slope * THERMAL))


# gm/ID

def test_gm_over_id_exponential():
    vgs = np.arange(0, 0.3, tables.SWEEP_STEP)
    ratio = tables.gm_over_id(vgs, exponential(vgs))
    expected = 1 / (1.3 * THERMAL)
    assert np.allclose(ratio[1:-1], expected, rtol=0.01)


def test_gm_over_id_square_law():
    vgs = np.arange(0.35, 0.7, tables.SWEEP_STEP)
    current = 50e-6 * (vgs - 0.25) ** 2
    ratio = tables.gm_over_id(vgs, current)
    assert np.allclose(ratio[1:-1], 2 / (vgs[1:-1] - 0.25), rtol=0.01)


def test_gm_over_id_rejects_bad_input():
    with pytest.raises(tables.TableError):
        tables.gm_over_id([0.1, 0.2], [1e-6, 2e-6])
    with pytest.raises(tables.TableError):
        tables.gm_over_id([0.1, 0.2, 0.3], [0.0, 1e-6, 2e-6])


def test_sample_gmid_reads_current_density():
    vgs = np.arange(0, 0.4, tables.SWEEP_STEP)
    current = exponential(vgs)
    cgg = np.full_like(vgs, 50e-18)
    rows = tables.sample_gmid(vgs, current, cgg, densities=[1e-8, 1e-7, 1e-6])
    assert [row[0] for row in rows] == [1e-8, 1e-7, 1e-6]
    for density, ratio, gate, ft in rows:
        assert ratio == pytest.approx(1 / (1.3 * THERMAL), rel=0.01)
        assert gate == pytest.approx(1.3 * THERMAL * math.log(density / 1e-9), abs=1e-3)
        assert ft == pytest.approx(ratio * density / (2 * math.pi * 50e-18), rel=1e-6)


def test_sample_gmid_skips_leakage_and_range():
    vgs = np.arange(0, 0.4, tables.SWEEP_STEP)
    current = exponential(vgs)
    current[:4] = [-2e-10, -1e-10, 5e-10, 4e-10]
    rows = tables.sample_gmid(vgs, current, np.full_like(vgs, 50e-18),
                              densities=[1e-12, 1e-7, 1.0])
    assert [row[0] for row in rows] == [1e-7]
    assert tables.rising_part(current) == 3


# Delays

def edge(time, start, duration, rising, vdd=0.7):
    ramp = np.clip((time - start) / duration, 0, 1)
    return vdd * (ramp if rising else 1 - ramp)


def test_propagation_fall_and_rise_in_both_orders():
    time = np.arange(0, 300e-12, 0.5e-12)
    node_in = np.where(time < 150e-12, edge(time, 20e-12, 10e-12, True),
                       edge(time, 170e-12, 10e-12, False))
    for fall, rise in ((8e-12, 13e-12), (13e-12, 8e-12)):
        node_out = np.where(time < 150e-12, edge(time, 20e-12 + fall, 10e-12, False),
                            edge(time, 170e-12 + rise, 10e-12, True))
        measured = tables.propagation(time, node_in, node_out, 0.35)
        assert measured == pytest.approx((fall, rise), abs=0.05e-12)


def test_propagation_without_output_edge_fails():
    time = np.arange(0, 300e-12, 0.5e-12)
    node_in = edge(time, 20e-12, 10e-12, True)
    with pytest.raises(tables.TableError):
        tables.propagation(time, node_in, np.full_like(time, 0.7), 0.35)


# ngspice output files

def write_wrdata(path, names, rows):
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.7e}" for value in row)
                                              for row in rows) + "\n"
    path.write_text(text)


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = [[0.01 * k, -1e-6 * k, 5e-17] for k in range(20)]
    write_wrdata(path, ["v-sweep", "i(vd_n1)", "@n1[cgg]"], rows)
    columns = tables.read_wrdata(path, ["i(vd_n1)", "@n1[cgg]"])
    assert columns["scale"][5] == pytest.approx(0.05)
    assert columns["i(vd_n1)"][19] == pytest.approx(-19e-6)


@pytest.mark.parametrize("text", [
    "",
    "v-sweep i(vd_n1)\n",
    "v-sweep i(vd_n1)\n" + "0.1 1e-6\n" * 3,
    "v-sweep i(vd_n1)\n" + "0.1 1e-6\n" * 12 + "0.2 nan-ish\n",
    "v-sweep i(vd_n2)\n" + "0.1 1e-6\n" * 12,
    "v-sweep i(vd_n1)\n" + "0.1 1e-6\n" * 12 + "0.2\n",
    "v-sweep i(vd_n1)\n" + "0.1 1e-6\n" * 12 + "0.2 nan\n",
])
def test_read_wrdata_rejects_bad_files(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.read_wrdata(path, ["i(vd_n1)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_wrdata(tmp_path / "absent.txt", ["i(vd_n1)"])


def test_write_table(tmp_path):
    path = tmp_path / "table.csv"
    tables.write_table(path, ("a", "b"), [(1, 2)])
    assert path.read_text().splitlines() == [tables.BANNER, "a,b", "1,2"]
    with pytest.raises(tables.TableError):
        tables.write_table(path, ("a", "b"), [])


def test_dc_deck_places_every_device_twice(tmp_path):
    text, _, vectors = tables.dc_deck(Path("header.spice"), 0.7, tmp_path)
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == len(set(devices)) == 2 * len(tables.devices())
    assert len(vectors) == 2 * len(devices)


# Step cost

RUSAGE = """
Total iterations = 6567
Transient iterations = 6000
Circuit Equations = 258
Transient timepoints = 2000
Accepted timepoints = 2000
Rejected timepoints = 0
Transient analysis time = 2.04
Transient load time = 1.9
period_ps = 457.5
"""


def test_step_cost_counts():
    counts = step_cost.parse_rusage(RUSAGE)
    assert counts["iterations"] == 6000
    assert counts["timepoints"] == 2000
    figures = step_cost.derive(counts, devices=102, stop=2e-9, loop_devices=400)
    assert figures["us_per_device_step"] == pytest.approx(10.0)
    assert figures["us_per_device_iteration"] == pytest.approx(10.0 / 3)
    assert figures["mean_step_ps"] == pytest.approx(1.0)
    assert figures["loop_s_per_us_1ps"] == pytest.approx(4000.0)
    assert figures["loop_s_per_us_taken"] == pytest.approx(4000.0)


def test_step_cost_rejects_truncated_log():
    with pytest.raises(sim.SimulationError):
        step_cost.parse_rusage(RUSAGE.replace("Transient timepoints = 2000\n", ""))
    with pytest.raises(sim.SimulationError):
        step_cost.parse_rusage(RUSAGE.replace("period_ps = 457.5\n", ""))
    with pytest.raises(sim.SimulationError):
        step_cost.parse_rusage(RUSAGE.replace("= 2.04", "= 0"))
