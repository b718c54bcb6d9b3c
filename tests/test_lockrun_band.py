"""The lock-point band search walks to a band far off the nominal one, several bands at a time."""

import numpy as np
import pytest

from mbatspc import lockrun, ring, sim


def fake_ring(scale):
    """run_band on a ring whose bands step by 9 % and whose band 0 runs at scale x 1.85 GHz at vmid."""
    calls = []

    def run_band(band, vctrls, corner_name=None, name="ring", **_):
        calls.append(band)
        return [dict(band=band, vctrl=v, frequency=scale * 1.85e9 * ring.BAND_RATIO ** band * (1 + 0.6 * (v - 0.35)))
                for v in vctrls]

    return run_band, calls


@pytest.mark.parametrize("scale, expected", [(1.0, 4), (0.7, 8), (1.25, 1)])
def test_band_search_finds_the_band_nearest_vmid(monkeypatch, scale, expected):
    run_band, calls = fake_ring(scale)
    monkeypatch.setattr(ring, "run_band", run_band)
    found = lockrun.ring_band("tt", 3, "test", log=lambda line: None)
    frequency = scale * 1.85e9 * ring.BAND_RATIO ** np.arange(16)
    # each band passes 2.5 GHz this far from vmid; the search takes the nearest
    assert found.band == int(np.argmin(np.abs((2.5e9 / frequency - 1) / 0.6)))
    assert found.band == expected
    assert len(calls) == len(set(calls))
    assert {found.band - 1, found.band + 1} & set(ring.BANDS) <= set(calls)


def test_shared_runs_once_a_key_under_signoff(monkeypatch, tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return {"value": len(calls)}

    # by hand, every bench computes its own
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sim.shared("probe", "tt", (1,), ("x",), compute, log=lambda line: None) == {"value": 1}
    assert sim.shared("probe", "tt", (1,), ("x",), compute, log=lambda line: None) == {"value": 2}
    # under signoff, a second bench with the same key reads the first one's result
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "lockc" / "tt"))
    calls.clear()
    first = sim.shared("probe", "tt", (1,), ("* bench lockc\nx",), compute, log=lambda line: None)
    second = sim.shared("probe", "tt", (1,), ("* bench agree\nx",), compute, log=lambda line: None)
    assert first == second == {"value": 1}
    assert (tmp_path / "spec" / "shared").is_dir()
    # another argument or another netlist is another key
    assert sim.shared("probe", "tt", (2,), ("x",), compute, log=lambda line: None) == {"value": 2}
    assert sim.shared("probe", "tt", (1,), ("y",), compute, log=lambda line: None) == {"value": 3}


def test_subckt_closure_keeps_what_the_roots_reach():
    text = """* cells of one bench
.subckt leaf a b
Nn a b 0 0 nmos_rvt l=20n nfin=1
.ends leaf
.subckt mid a b
xl a b
+ leaf
.ends mid
.subckt top a b
xm a b mid w=2
.ends top
.subckt other a b
xl a b leaf
.ends other
"""
    kept = sim.subckt_closure(text, ["top"])
    assert [line.split()[1] for line in kept.splitlines() if line.startswith(".subckt")] == ["leaf", "mid", "top"]
    # a netlist with more cells gives the same text for the same roots
    assert sim.subckt_closure(text + ".subckt extra a\n.ends extra\n", ["top"]) == kept
    assert "* no subcircuit absent" in sim.subckt_closure(text, ["absent"])
