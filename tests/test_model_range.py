import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import modelsim  # noqa: E402

README_PARAMS = pathlib.Path(__file__).resolve().parent / "cases" / "model_params_readme.txt"
STEP = dict(name="step", band=5, trim=32, icode=1, n=12, vctrl_start=0.6, start_error=600e-12,
            first_edge=340e-9, release=343e-9, step_cycle=60, step_size=1e-9, cycles_after=30)


# FIGURES OF ONE CASE

def test_case_with_range_errors_withholds_its_figures():
    figures = model.case_figures({"range_errors": 3.0}, "ramp", {"ramp_slips": 0, "ramp_error_ps": 85.3})
    assert figures == {"range_errors_ramp": 3}


def test_clean_case_keeps_its_figures():
    figures = model.case_figures({"range_errors": 0.0}, "ramp", {"ramp_slips": 0, "ramp_error_ps": 85.3})
    assert figures == {"ramp_slips": 0, "ramp_error_ps": 85.3, "range_errors_ramp": 0}


def test_case_without_a_count_fails():
    with pytest.raises(model.BenchError):
        model.case_figures({"glitches": 0}, "change", {"ratio_glitches": 0})


def test_show_prints_nothing_for_a_case_with_range_errors(capsys):
    assert model.show({"bandwidth_mhz": 3.05}, {"range_errors": 1.0}) == {}
    assert capsys.readouterr().out == ""


def test_show_prints_a_clean_case(capsys):
    assert model.show({"bandwidth_mhz": 3.05}, {"range_errors": 0.0}) == {"bandwidth_mhz": 3.05}
    assert capsys.readouterr().out == "bandwidth_mhz = 3.05\n"


# LOCK CASES

def fake_lock(errors_at):
    def run(params_file, scenario, folder):
        n = scenario["n"]
        return {"lock_locked": 1.0, "lock_time_ns": 1000.0 * n, "lock_cal_fail": 0.0, "hold_slips": 0.0,
                "lock_errors": 0.0, "range_errors": 7.0 if n == errors_at else 0.0}
    return run


def test_lock_case_with_range_errors_withholds_its_time_and_the_worst(monkeypatch, tmp_path):
    monkeypatch.setattr(modelsim, "run", fake_lock(errors_at=11))
    figures, runs = model.lock_runs(README_PARAMS, tmp_path)
    assert "lock_time_n11_us" not in figures
    assert figures["range_errors_lock_n11"] == 7
    assert figures["lock_time_n10_us"] == pytest.approx(10.0)
    for name in ("lock_time_us", "lock_cal_fail", "lock_hold_slips", "lock_errors"):
        assert name not in figures
    assert len(runs) == 5


def test_clean_lock_cases_keep_every_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(modelsim, "run", fake_lock(errors_at=None))
    figures, _ = model.lock_runs(README_PARAMS, tmp_path)
    assert figures["lock_time_us"] == pytest.approx(12.0)
    assert figures["lock_time_n8_us"] == pytest.approx(8.0)
    assert sum(figures[f"range_errors_lock_n{n}"] for n in range(8, 13)) == 0


# MODEL

def test_runner_fails_without_a_count(monkeypatch, tmp_path):
    monkeypatch.setattr(modelsim, "build", lambda folder, top, with_rtl: tmp_path / "image.vvp")
    monkeypatch.setattr(modelsim, "simulate", lambda image, folder, plusargs, name: ({"slips": 0.0}, 1.0))
    with pytest.raises(modelsim.ModelError):
        modelsim.run(README_PARAMS, STEP, tmp_path)


def test_model_counts_nothing_inside_the_table(tmp_path):
    result = modelsim.run(README_PARAMS, STEP, tmp_path)
    assert result["range_errors"] == 0
    assert "range_error_first_ns" not in result


def test_model_counts_ring_and_pump_above_the_table(tmp_path):
    # preset to 0.95 V, the ring runs off its table, and the pump pulls vctrl down from there
    params = tmp_path / "params.txt"
    params.write_text("".join("vpre 0.95\n" if line.startswith("vpre ") else line
                              for line in README_PARAMS.read_text().splitlines(True)))
    result = modelsim.run(params, dict(STEP, vctrl_start=0.95), tmp_path)
    assert result["range_errors_ring"] > 0
    assert result["range_errors_pump"] > 0
    assert result["range_errors"] == result["range_errors_ring"] + result["range_errors_pump"]
    assert result["range_error_first_vctrl_v"] == pytest.approx(0.95, abs=2e-3)
    assert result["range_error_worst_vctrl_v"] > 0.85
