import pytest

from mbatspc import margins


def test_margin_sign_follows_limit_kind():
    low = dict(kind="min", limit=4.5)
    high = dict(kind="max", limit=2.5)
    assert margins.margin(low, 5.3) == pytest.approx(0.8)
    assert margins.margin(low, 4.0) == pytest.approx(-0.5)
    assert margins.margin(high, 1.0) == pytest.approx(1.5)
    assert margins.margin(high, 3.0) == pytest.approx(-0.5)


def test_rows_cover_transistor_benches_only():
    found = margins.rows()
    names = {row["name"] for row in found}
    assert {"fout_low", "fout_high", "prescaler_fmax", "divide_ratios", "lock_typical", "power",
            "divide_ends"} <= names
    assert not {"bandwidth_low", "jitter", "logic_bench", "static_phase"} & names
    typical = next(row for row in found if row["name"] == "lock_typical")
    assert typical["corners"] == ["tt"]
    ratios = next(row for row in found if row["name"] == "divide_ratios")
    assert sorted(ratios["corners"]) == ["ff", "ss", "tt"]


def test_signed_off_values_read_and_garbage_fails(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\nfout_high,ss,5.2877,GHz,schematic\n")
    assert margins.signed_off(good)[("fout_high", "ss")] == pytest.approx(5.2877)
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nfout_high,ss,,GHz,schematic\n")
    with pytest.raises(margins.MarginError):
        margins.signed_off(bad)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(margins.MarginError):
        margins.signed_off(empty)


def test_finished_run_is_read_again(tmp_path, monkeypatch):
    monkeypatch.setattr(margins.sim, "ROOT", tmp_path)
    folder = tmp_path / "build" / "margins" / "s1" / "wire1" / "osc" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("fmin_ghz = 1.5\n")
    (folder / "exit_code").write_text("0\n")
    # a command that would fail shows that nothing was run
    assert margins.run_bench("osc", "false", "tt", 1.0, "s1") == "fmin_ghz = 1.5\n"


def test_failed_run_is_repeated(tmp_path, monkeypatch):
    monkeypatch.setattr(margins.sim, "ROOT", tmp_path)
    folder = tmp_path / "build" / "margins" / "s1" / "wire1" / "osc" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("half a log\n")
    (folder / "exit_code").write_text("1\n")
    with pytest.raises(margins.MarginError):
        margins.run_bench("osc", "false", "tt", 1.0, "s1")
    assert (folder / "exit_code").read_text().strip() == "1"
