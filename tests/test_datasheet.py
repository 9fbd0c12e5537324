import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "datasheet"))
import make_datasheet as datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"
ROW = {"name": "spread", "figure": "loop.spread_ps", "max": 8.0, "unit": "ps", "about": "spread of the edges"}


# WORST VALUE AND MARGIN

@pytest.mark.parametrize("numbers", [[3.0, 7.5, 1.0], [7.5, 1.0, 3.0], [1.0, 3.0, 7.5]])
def test_worst_of_a_maximum_in_any_order(numbers):
    assert datasheet.worst(None, 8.0, numbers) == (7.5, pytest.approx(0.5))


@pytest.mark.parametrize("numbers", [[2.0, 5.0], [5.0, 2.0]])
def test_worst_of_a_minimum_in_both_orders(numbers):
    assert datasheet.worst(3.0, None, numbers) == (2.0, pytest.approx(-1.0))


def test_worst_of_a_band_takes_the_nearer_side():
    assert datasheet.worst(2.4, 3.6, [2.5, 3.0]) == (2.5, pytest.approx(0.1))
    assert datasheet.worst(2.4, 3.6, [3.0, 3.55]) == (3.55, pytest.approx(0.05))


def test_worst_needs_a_limit_and_values():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst(None, None, [1.0])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst(None, 8.0, [])


# RUN RECORD

def test_values_and_samples_by_corner():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    cells = datasheet.corner_cells(values["spread"], ROW)
    assert cells == ["3", "7.5", "1", "worst 9 of 2 samples at tt"]


def test_values_that_are_not_numbers_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / "datasheet_values_text.csv")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "empty.csv")
    with pytest.raises(OSError):
        datasheet.read_values(tmp_path / "missing.csv")


def test_table_lines_must_match_the_rows(tmp_path):
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    good = header + "| spread of the edges | at most 8 | 7.5 | ps | slow | 1 | 7.5 | met on the schematic |\n"
    (tmp_path / "table.md").write_text(good)
    assert datasheet.read_table(tmp_path / "table.md", [ROW]) == {"spread": "met on the schematic"}
    (tmp_path / "table.md").write_text(good.replace("spread of the edges", "another row"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(tmp_path / "table.md", [ROW])
    (tmp_path / "table.md").write_text(header)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(tmp_path / "table.md", [ROW])


def test_results_show_margin_source_and_open_rows():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    text = datasheet.results("isarclk", [ROW], values, {"spread": "missed on the schematic"},
                             {("isarclk", "spread"): "reason"})
    assert "     - -1" in text
    assert "schematic, ring stage extracted (whole loop); missed, open in the pending list" in text


def test_unknown_field_in_the_source_fails():
    record = {"commit": "abc", "date": "d", "command": "c", "wall_min": 1, "cpu_min": 2, "verdicts": {"x": "y"}}
    configs = {name: ([], {}, {}) for name in datasheet.CONFIGS}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build("@RUN@ @NOT_A_FIELD@", configs, {}, {}, record)
