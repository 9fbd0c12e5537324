import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import pump_code  # noqa: E402

README_PARAMS = ROOT / "tests" / "cases" / "model_params_readme.txt"


def readme():
    return pump_code.model.read_params(README_PARAMS)


# FILL OVER THE BANDS
def test_fill_interpolates_and_extends_along_the_end_pairs():
    codes = pump_code.fill({1: 2.0, 3: 4.0, 5: 8.0})
    assert [codes[band] for band in range(8)] == pytest.approx([1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 12.0])


def test_fill_single_band_is_flat():
    assert set(pump_code.fill({4: 3.25}).values()) == {3.25}


# ONE CORNER
def test_searched_band_is_nearest_at_the_preset():
    params = readme()
    assert pump_code.searched_band(params, 12) == 5
    for band in range(8):
        params[f"ring_f_b{band}_v600"] *= 0.9
    assert pump_code.searched_band(params, 12) == 6


def test_ideal_code_brackets_the_target():
    params = readme()
    code, vctrl = pump_code.ideal_code(params, 5, 12)
    below = pump_code.model.bandwidth(params, 5, 32, int(code), vctrl, 12)["bandwidth_hz"]
    above = pump_code.model.bandwidth(params, 5, 32, int(code) + 1, vctrl, 12)["bandwidth_hz"]
    assert below <= pump_code.TARGET_HZ <= above
    assert 0.45 < vctrl < 0.6


def test_ideal_code_falls_with_twice_the_pump():
    params = readme()
    code, _ = pump_code.ideal_code(params, 5, 12)
    for key in [key for key in params if key.startswith(("cp_up_", "cp_dn_"))]:
        params[key] *= 2
    doubled, _ = pump_code.ideal_code(params, 5, 12)
    assert doubled < code - 3


def test_band_out_of_reach_fails():
    with pytest.raises(pump_code.TableError):
        pump_code.lock_vctrl(readme(), 0, 12)


# COMMITTED TABLE
def test_committed_rtl_is_what_the_band_tables_give():
    codes, used = pump_code.table(pump_code.read_tables(pump_code.TABLES))
    assert pump_code.OUTPUT.read_text() == pump_code.rtl(codes, used, pump_code.TABLES)
    assert pump_code.read_rtl() == codes


def test_committed_table_rises_with_the_band():
    codes = pump_code.read_rtl()
    for n in pump_code.RATIOS:
        row = [codes[(n, band)] for band in range(8)]
        assert row == sorted(row) and row[0] < row[-1]


def test_read_rtl_missing_row_fails(tmp_path):
    text = pump_code.OUTPUT.read_text().replace("{4'd10, 3'd6}", "{4'd10, 3'd9}")
    path = tmp_path / "pump_code.sv"
    path.write_text(text)
    with pytest.raises(pump_code.TableError):
        pump_code.read_rtl(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(pump_code.TableError):
        pump_code.read_tables({"tt": tmp_path / "none.txt"})
