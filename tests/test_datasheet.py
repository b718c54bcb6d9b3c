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
