"""Reading and judging the crossing runs (no simulation)."""

from mbatspc import crossings


def record(crossing, bench, rc=0, **figures):
    return dict(crossing=crossing, bench=bench, rc=rc, figures=figures, error="boom" if rc else "")


def test_figures_skip_comments_and_garbled_lines():
    text = "# fmax_ghz = 99\nfmax_ghz = 6.2\nfmin_ghz = nan-ish\nrun_s = 12\nnoise\n"
    assert crossings.figures(text) == {"fmax_ghz": 6.2, "run_s": 12.0}


def test_a_missed_row_is_caught_on_either_side():
    found = crossings.judge([record("slow_cold", "osc", fmin_ghz=2.6, fmax_ghz=4.4, tuning_min_pct=13),
                             record("slow_cold", "pump", mismatch_max_pct=5.1)])
    assert sorted(line.split()[1] for line in found[0]) == ["osc.fmax_ghz", "osc.fmin_ghz", "pump.mismatch_max_pct"]
    assert found[1] == []


def test_met_rows_pass():
    found = crossings.judge([record("fast_hot", "osc", fmin_ghz=2.0, fmax_ghz=6.3, tuning_min_pct=16.9),
                             record("fast_hot", "prescaler", fmax_ghz=16.5, fmin_ghz=0.5),
                             record("fast_hot", "divider_ends", ends_ok=46)])
    assert found == ([], [])


def test_prescaler_below_the_fastest_band_is_a_miss():
    found = crossings.judge([record("slow_cold", "osc", fmin_ghz=1.0, fmax_ghz=6.2, tuning_min_pct=18),
                             record("slow_cold", "prescaler", fmax_ghz=6.0, fmin_ghz=0.5)])
    assert found[0] == ["slow_cold prescaler.fmax_ghz = 6 below osc.fmax_ghz = 6.2"]


def test_a_failed_run_or_a_missing_figure_fails():
    found = crossings.judge([record("slow_cold", "bias", rc=1),
                             record("slow_cold", "divider_ends", end_low_ghz=1.07)])
    assert len(found[1]) == 2 and "exit 1" in found[1][0] and "ends_ok not printed" in found[1][1]
