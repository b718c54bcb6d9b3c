import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402
from logic import BandPlan, LogicError  # noqa: E402


def flat_plan(centres, swing=0.10):
    return BandPlan(list(centres), [swing] * len(centres))


# band plans

def test_plan_reads_its_centre_and_window_ends():
    plan = flat_plan([2.0e9] * 16)
    assert plan.frequency(3, 0.35) == pytest.approx(2.0e9)
    assert plan.frequency(3, 0.50) == pytest.approx(2.2e9)
    assert plan.frequency(3, 0.20) == pytest.approx(1.8e9)


def test_search_band_picks_the_nearest_centre():
    plan = logic.graded_plan()
    assert search_centre(plan, 3) == pytest.approx(2.49071e9, rel=1e-5)
    assert logic.search_band(plan, 10) == 3
    assert logic.search_band(plan, 18) == 10


def search_centre(plan, band):
    return plan.frequency(band, 0.35)


def test_search_tie_goes_to_the_faster_band_in_either_order():
    below_first = flat_plan([2.4e9, 2.6e9] + [9e9] * 14)
    assert logic.search_band(below_first, 10) == 1
    above_first = flat_plan([1e9] * 14 + [2.4e9, 2.6e9])
    assert logic.search_band(above_first, 10) == 15
    unequal = flat_plan([2.45e9, 2.6e9] + [9e9] * 14)
    assert logic.search_band(unequal, 10) == 0


def test_gain_count_at_nominal_kvco():
    # a straight 1.7 GHz/V over the taps at N = 10 reads D = 69.6
    plan = flat_plan([2.5e9] * 16, swing=0.0)
    plan.frequency = lambda band, v: 2.5e9 + 1.7e9 * (v - 0.35)
    assert logic.gain(plan, 0, 10) == pytest.approx(69.632, rel=1e-4)
    low, high = logic.counts(plan, 0, 10)
    assert high > 512 > low


def test_reach_extrapolates_a_quarter_of_d_each_way():
    plan = flat_plan([2.5e9] * 16, swing=0.0)
    # counts 500 and 520 at the taps, so the reach is 495 to 525
    plan.frequency = lambda band, v: 2.5e9 * (500 + (v - 0.25) * 100) / 512
    assert logic.reachable(plan, 0, 10)
    plan.frequency = lambda band, v: 2.5e9 * (518 + (v - 0.25) * 100) / 512
    assert not logic.reachable(plan, 0, 10)
    plan.frequency = lambda band, v: 2.5e9 * (486 + (v - 0.25) * 100) / 512
    assert not logic.reachable(plan, 0, 10)


def test_falling_gain_is_never_reachable():
    plan = flat_plan([2.5e9] * 16, swing=-0.05)
    assert not logic.reachable(plan, 0, 10)


def test_scale_to_places_the_target():
    plan = logic.scale_to(logic.graded_plan(), 15, 0.47, 4.5e9)
    assert plan.frequency(15, 0.47) == pytest.approx(4.5e9)


# verdict lines

def test_verdict_pass_and_fail():
    assert logic.parse_case("lock_us = 12.3\ncase lock pass\n", "lock") == (True, "")
    passed, detail = logic.parse_case("case lock fail [no lock]\n", "lock")
    assert not passed and detail == "[no lock]"


@pytest.mark.parametrize("text", ["", "lock_us = 12.3\n", "case lock passed\n", "case lock pass\ncase lock pass\n",
                                  "case unreachable pass\n", "VVP ERROR: width mismatch\n"])
def test_missing_or_garbled_verdict_fails(text):
    with pytest.raises(LogicError):
        logic.parse_case(text, "lock")


def test_every_case_has_a_plan_and_a_known_scenario():
    source = (Path(logic.__file__).resolve().parent.parent / "tests" / "rtl" / "logic_tb.sv").read_text()
    cases = logic.case_list()
    assert len({c.label for c in cases}) == len(cases) >= 8
    for case in cases:
        assert f'"{case.scenario}"' in source
        assert len(case.plan.centres) == 16


# phase error at the lock flag

def test_phase_error_reads_the_last_divided_edge():
    ref = 4e-9 * np.arange(10)
    div = ref[2:9] + 7e-12
    assert logic.phase_error_at(ref, div, 20.5e-9) == pytest.approx(7e-12)
    late = ref[2:9] - 13e-12
    assert logic.phase_error_at(ref, late, 20.5e-9) == pytest.approx(-13e-12)


def test_phase_error_ignores_edges_after_the_flag():
    ref = 4e-9 * np.arange(10)
    div = np.concatenate((ref[2:5] + 5e-12, ref[5:9] + 900e-12))
    assert logic.phase_error_at(ref, div, 17e-9) == pytest.approx(5e-12)


@pytest.mark.parametrize("ref, div", [([], [4e-9]), ([0.0, 4e-9], []), ([0.0, 4e-9], [30e-9])])
def test_phase_error_without_edges_fails(ref, div):
    with pytest.raises(LogicError):
        logic.phase_error_at(ref, div, 40e-9)


# expected settings

def test_expected_codes_cover_a_count_either_side():
    case = logic.expected(logic.Case("x", "lock", logic.graded_plan(), 10))
    assert case.bands == (3,)
    assert case.codes == (4, 5)
    assert case.args["gain"] == 73


def test_check_setting_flags_band_and_code():
    case = logic.Case("x", "lock", logic.graded_plan(), 10, bands=(3,), codes=(4, 5))
    assert logic.check_setting(case, 3, 5) == []
    assert logic.check_setting(case, 3, 4) == []
    assert len(logic.check_setting(case, 4, 5)) == 1
    assert len(logic.check_setting(case, 3, 6)) == 1
    assert len(logic.check_setting(case, 2, 15)) == 2


def test_settings_go_to_the_testbench():
    case = logic.settings(logic.Case("x", "rewrite_sweep", logic.graded_plan(), 14, {"first": 18}))
    assert case.args == {"first": 18, "gain": 72, "band": 7, "code_min": 4, "code_max": 5}
    assert case.bands == () and case.codes == ()
    assert case.engine == "ideal"


def test_engines_by_scenario():
    cases = {c.label: c for c in logic.case_list()}
    assert cases["lock_n10"].engine == "model"
    assert cases["window_top"].engine == "plant"
    assert cases["restart_sweep"].engine == "ideal"
    assert all(c.engine in logic.ENGINES for c in cases.values())
