import pytest

from mbatspc import datasheet

MARGINS = """Margins
=======

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Limit
     - wire = 1
     - wire = 2
     - Margin at wire = 2
   * - fout_low
     - ff
     - ≤ 2.5
     - 2.263
     - 2.262
     - +0.2381
   * - peaking
     - ss
     - ≤ 1.5
     - 0.71
     - 0.87
     - +0.63
"""

REGISTERS = """Title
=====

Registers
---------

Table here.

Start-up sequence
-----------------

Steps here.
"""


def test_wire_one_reads_each_row_and_corner():
    found = datasheet.wire_one(MARGINS)
    assert found == {("fout_low", "ff"): 2.263, ("peaking", "ss"): 0.71}


def test_wire_one_without_table_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wire_one("no table at all\n")


def test_section_stops_at_next_heading():
    assert datasheet.section(REGISTERS, "Registers") == "Table here."
    assert datasheet.section(REGISTERS, "Start-up sequence") == "Steps here."
    with pytest.raises(datasheet.DatasheetError):
        datasheet.section(REGISTERS, "Ports")


def test_margin_sign_follows_limit_kind():
    assert datasheet.margin({"max": 1.5}, 0.5) == pytest.approx(1.0)
    assert datasheet.margin({"max": 1.5}, 2.0) == pytest.approx(-0.5)
    assert datasheet.margin({"min": 3.5}, 5.0) == pytest.approx(1.5)
    assert datasheet.margin({"min": 3.5, "max": 7.0}, 6.5) == pytest.approx(0.5)


def test_table_statuses_in_order():
    text = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
            "|---|---|---|---|---|---|---|---|\n"
            "| first (model) | at most 2 | 1 | ps | tt | 1 | 1 | met on the schematic |\n"
            "| second (schematic) | at least 0 |  | ns |  |  |  | not measured |\n")
    assert datasheet.table_statuses(text) == [("first (model)", "met on the schematic"),
                                              ("second (schematic)", "not measured")]


def test_pending_rows_skip_comments():
    text = "# header\nmbatspc:spec:x   reason one\nfault-y           reason two\n"
    assert datasheet.pending_rows(text) == [("mbatspc:spec:x", "reason one"), ("fault-y", "reason two")]


def test_unreadable_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(tmp_path)


def named(name):
    return next(row for row in datasheet.rows() if row["name"] == name)


@pytest.mark.parametrize("name, kind", [("fout_low", "schematic"), ("bandwidth_low", "model"),
                                        ("lock_time", "model with the RTL"), ("flow_setup", "routed layout"),
                                        ("logic_bench", "RTL"), ("jitter", "model, an estimate")])
def test_source_comes_from_the_bench_of_the_row(name, kind):
    assert datasheet.source(named(name)) == kind


def test_every_source_agrees_with_the_rows_about():
    configured = datasheet.benches()
    for row in datasheet.rows():
        first = [text.replace(",", " ").split()[0] for text in (datasheet.source(row, configured),
                                                                datasheet.about_source(row))]
        assert first[0] == first[1], row["name"]


def test_a_bench_without_a_source_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source({"name": "x", "figure": "absent.figure"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source({"name": "x", "figure": "newbench.figure"}, configured={"newbench"})


def test_status_drops_signoffs_netlist():
    assert datasheet.status_text({"printed": "met on the schematic"}, "pass") == "met"
    assert datasheet.status_text({"printed": "met on the schematic (stretch)", "stretch": True}, None) == \
        "met, gates nothing"
    assert datasheet.status_text({"printed": "not met on the schematic"}, "open") == "not met, listed as pending"


def test_comparison_summary_gives_each_corner():
    entries = [{"design": "merged", "corner": "tt", "fmax_ghz": "15", "device_count": "34"},
               {"design": "gated", "corner": "tt", "fmax_ghz": "12", "device_count": "32"},
               {"design": "merged", "corner": "ss", "fmax_ghz": "9", "device_count": "34"},
               {"design": "gated", "corner": "ss", "fmax_ghz": "10", "device_count": "32"}]
    assert datasheet.comparison_summary(entries) == (
        "Against the reference, the merged design's highest input is +25.0 % at tt (15 against 12 GHz) "
        "and -10.0 % at ss (9 against 10 GHz), with 34 devices against 32.")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.comparison_summary(entries[:1])
