import pathlib
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import modelsim  # noqa: E402

T_REF = 1 / 150e6
README_PARAMS = pathlib.Path(__file__).resolve().parent / "cases" / "model_params_readme.txt"


# EDGE LOG

def test_read_log(cases):
    edges = modelsim.read_log(cases / "model_edges_good.txt")
    assert edges["ref"] == pytest.approx([1e-9, 7.666667e-9, 14.333333e-9])
    assert edges["fb"] == pytest.approx([1.1e-9, 7.7e-9, 14.133333e-9])
    assert list(edges["cycles"]) == [12, 12, 12]
    assert edges["lock"] == [(pytest.approx(7.8e-9), 1)]
    assert edges["marks"]["ramp_start"] == [pytest.approx(8e-9)]
    assert edges["codes"][0][1:] == (5, 32, 1, 1, 0)


@pytest.mark.parametrize("name", ["model_edges_short_field.txt", "model_edges_text.txt", "model_edges_time_back.txt",
                                  "model_edges_kind.txt", "model_edges_empty.txt", "model_edges_missing.txt"])
def test_read_log_rejects(cases, name):
    with pytest.raises(ValueError):
        modelsim.read_log(cases / name)


# PHASE ERROR

def test_phase_errors_sign_and_size():
    ref = np.arange(10) * T_REF
    offsets = np.array([100, -250, 40, 0, -3000, 3000, 10, -10, 500, 0]) * 1e-12
    fb = ref + offsets
    times, errors = modelsim.phase_errors(ref, fb)
    assert len(times) == 10
    assert errors == pytest.approx(offsets, abs=1e-15)


def test_phase_errors_only_between_fb_edges():
    ref = np.arange(10) * T_REF
    fb = ref[3:7] + 200e-12
    times, errors = modelsim.phase_errors(ref, fb)
    assert times == pytest.approx(ref[3:7])
    assert errors == pytest.approx([200e-12] * 4)


def test_phase_errors_rejects_no_edges():
    with pytest.raises(ValueError):
        modelsim.phase_errors([], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        modelsim.phase_errors([1e-9, 2e-9], [50e-9, 60e-9])


# SLIPS

def test_no_slip_when_error_crosses_zero():
    # fb edges dither by 1 ps around the reference edges: no slip, although a count
    # between reference edges would see cycles with none and with two
    ref = np.arange(40) * T_REF
    fb = ref + np.where(np.arange(40) % 2, 1e-12, -1e-12)
    assert modelsim.slips(ref, fb) == 0


def test_one_dropped_edge_is_one_slip():
    ref = np.arange(40) * T_REF
    fb = np.delete(ref + 300e-12, 20)
    assert modelsim.slips(ref, fb) == 1


def test_extra_edge_is_one_slip():
    ref = np.arange(40) * T_REF
    fb = np.sort(np.append(ref + 300e-12, ref[10] + 1e-9))
    assert modelsim.slips(ref, fb) == 1


def test_fast_feedback_slips_once_a_beat():
    # fb 2 % fast: one extra fb edge every 50 reference cycles
    ref = np.arange(201) * T_REF
    fb = np.arange(205) * T_REF / 1.02 + 10e-12
    assert modelsim.slips(ref, fb) == 4


def test_slips_rejects_short_input():
    with pytest.raises(ValueError):
        modelsim.slips([0.0, T_REF], [0.0, T_REF])


# RATIO GLITCHES

def latency_sequence(before, after, change, count=20):
    """Periods of a chain whose word changes at fb edge `change`; the new ratio holds from the
    period closing two edges later."""
    ratios = [before if k < change else after for k in range(count)]
    cycles = [before if k < change + 2 else after for k in range(count)]
    return cycles, ratios


@pytest.mark.parametrize("before, after", [(11, 12), (12, 11), (8, 12), (12, 8)])
def test_clean_change_has_no_glitch(before, after):
    cycles, ratios = latency_sequence(before, after, 10)
    assert modelsim.glitches(cycles, ratios) == (0, 16)


def test_wrong_period_is_a_glitch():
    cycles, ratios = latency_sequence(11, 12, 10)
    cycles[12] = 8
    assert modelsim.glitches(cycles, ratios) == (1, 16)


def test_new_ratio_one_period_early_is_a_glitch():
    cycles, ratios = latency_sequence(12, 8, 10)
    cycles[11] = 8
    assert modelsim.glitches(cycles, ratios)[0] == 1


def test_glitches_rejects_unequal_lists():
    with pytest.raises(ValueError):
        modelsim.glitches([12, 12, 12], [12, 12])


# SMALL-SIGNAL FIGURES OF THE BENCH

def linear_params(gain=2.0e9, f600=3.6e9):
    params = {f"ring_f_b5_v{mv}": f600 + gain * (mv / 1000 - 0.6) for mv in (350, 450, 600, 750, 850)}
    params |= {"ring_trim_step_b5": 0.001, "cp_code_ref": 4}
    params |= {"cp_up_v350": 36e-6, "cp_up_v600": 35e-6, "cp_up_v850": 30e-6,
               "cp_dn_v350": 30e-6, "cp_dn_v600": 33e-6, "cp_dn_v850": 38e-6}
    params |= {f"cp_up_c{code}": 35e-6 * (18 + 4 * code) / 34 for code in range(16)}
    params |= {f"cp_dn_c{code}": 33e-6 * (18 + 4 * code) / 34 for code in range(16)}
    return params


def test_ring_gain_linear_table():
    assert model.ring_gain(linear_params(), 5, 32, 0.55) == pytest.approx(2.0e9, rel=1e-9)


def test_ring_gain_quadratic_table_and_trim():
    params = linear_params()
    for mv in (350, 450, 600, 750, 850):
        v = mv / 1000
        params[f"ring_f_b5_v{mv}"] = 3.6e9 + 2e9 * (v - 0.6) + 4e9 * (v - 0.6) ** 2
    # slope 2 GHz/V + 8 GHz/V^2 * 0.1 V at 0.7 V, trim 10 codes up
    assert model.ring_gain(params, 5, 42, 0.7) == pytest.approx(2.8e9 * np.exp(0.01), rel=1e-9)


def test_pump_current_mean_and_code():
    params = linear_params()
    assert model.pump_current(params, 0.6, 4) == pytest.approx(34e-6)
    assert model.pump_current(params, 0.725, 4) == pytest.approx((32.5e-6 + 35.5e-6) / 2)
    assert model.pump_current(params, 0.725, 9) == pytest.approx((32.5e-6 + 35.5e-6) / 2 * 54 / 34)
    assert model.pump_current(params, 0.6, 0) == pytest.approx(18e-6)


def test_pump_current_scales_up_and_dn_apart():
    params = linear_params()
    params["cp_dn_c2"] = 2 * params["cp_dn_c2"]
    assert model.pump_current(params, 0.6, 2) == pytest.approx((35e-6 + 2 * 33e-6) * 26 / 34 / 2)


def test_pump_current_missing_code_fails():
    params = linear_params()
    del params["cp_up_c7"]
    with pytest.raises(model.BenchError):
        model.pump_current(params, 0.6, 7)


def test_missing_parameter_fails():
    params = linear_params()
    del params["ring_f_b5_v750"]
    with pytest.raises(model.BenchError):
        model.ring_gain(params, 5, 32, 0.6)


def test_read_params_rejects_garbled(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("lpf_r1 4000\nlpf_c1 sixty-five\n")
    with pytest.raises(model.BenchError):
        model.read_params(bad)
    assert model.read_params(README_PARAMS)["lpf_c1"] == pytest.approx(65e-12)


# RUNNER

STEP = dict(name="step", band=5, trim=0, icode=1, n=12, vctrl_start=0.6, start_error=600e-12,
            first_edge=340e-9, release=343e-9, step_cycle=60, step_size=1e-9, cycles_after=30)


def test_runner_rejects_bad_scenarios(tmp_path):
    with pytest.raises(modelsim.ModelError):
        modelsim.run(tmp_path / "none.txt", STEP, tmp_path)
    with pytest.raises(modelsim.ModelError):
        modelsim.run(README_PARAMS, dict(STEP, name="sweep"), tmp_path)
    with pytest.raises(modelsim.ModelError):
        modelsim.run(README_PARAMS, dict(STEP, band=8), tmp_path)
    incomplete = dict(STEP)
    del incomplete["icode"]
    with pytest.raises(modelsim.ModelError):
        modelsim.run(README_PARAMS, incomplete, tmp_path)


def test_runner_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(modelsim.ModelError):
        modelsim.run(README_PARAMS, STEP, tmp_path)


def test_runner_fails_on_missing_key(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(line for line in README_PARAMS.read_text().splitlines(True)
                              if not line.startswith("lpf_c2")))
    with pytest.raises(modelsim.ModelError):
        modelsim.run(params, STEP, tmp_path)


def test_step_moves_error_by_the_step(tmp_path):
    result = modelsim.run(README_PARAMS, STEP, tmp_path)
    ref, errors = result["ref_edges"], result["errors"]
    step = int(np.argmin(np.diff(ref))) + 1
    assert ref[step] - ref[step - 1] == pytest.approx(T_REF - 1e-9, abs=1e-15)
    # the reference moves 1 ns earlier, so fb lags by 1 ns more, less one cycle's correction
    assert errors[step] - errors[step - 1] == pytest.approx(1e-9, abs=60e-12)
    assert result["glitches"] == 0
    assert result["cpu_s"] > 0


def late_word_params(folder, read_cell2):
    params = folder / "params.txt"
    params.write_text("".join(f"read_cell2_s {read_cell2:.4g}\n" if line.startswith("read_cell2_s") else line
                              for line in README_PARAMS.read_text().splitlines(True)))
    return params


@pytest.mark.parametrize("read_cell2, expected", [(-3.507e-9, 0), (-6.6e-9, 1)])
def test_word_too_late_at_cell_2_glitches(tmp_path, read_cell2, expected):
    # with cell 2 reading 6.6 ns before fb the retimed word misses its read, and 11 to 12
    # gives the period of 8 of the design review's failing case
    scenario = dict(name="change", n=11, changes=[12], limit=40e-6)
    result = modelsim.run(late_word_params(tmp_path, read_cell2), scenario, tmp_path)
    assert result["glitches"] == expected
    assert result["periods_judged"] > 1000


def test_trace_samples_lock_without_changing_it(tmp_path):
    lock = dict(name="lock", n=12, limit=40e-6, hold=0.5e-6)
    plain = modelsim.run(README_PARAMS, lock, tmp_path / "plain")
    traced = modelsim.run(README_PARAMS, dict(lock, trace=tmp_path / "trace.txt"), tmp_path / "traced")
    rows = np.loadtxt(tmp_path / "trace.txt", ndmin=2)
    assert traced["lock_locked"] == plain["lock_locked"] == 1
    assert traced["lock_time_ns"] == plain["lock_time_ns"]
    assert rows.shape[1] == 5
    assert rows[0, 0] == 0.0
    assert np.diff(rows[:, 0]) == pytest.approx(10.0)
    # lock rises in the first sample at or after the lock time from reset
    first = int(np.flatnonzero(rows[:, 4] == 1)[0])
    assert rows[first - 1, 0] < plain["lock_time_ns"] <= rows[first, 0]
    assert rows[-1, 2] == plain["hold_band"] and rows[-1, 3] == plain["hold_trim"]
    assert rows[-1, 1] == pytest.approx(plain["hold_vctrl"], abs=2e-3)


def test_trace_path_is_absolute():
    plus = modelsim.loop_plusargs(dict(name="lock", n=12, hold=1e-6, trace="trace.txt"))
    assert f"+trace={pathlib.Path('trace.txt').resolve()}" in plus
    assert not any(item.startswith("+trace") for item in modelsim.loop_plusargs(dict(name="lock", n=12, hold=1e-6)))


# BAND TABLE FIGURE

TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5"}


def measured_table(tmp_path, cases, **moved):
    lines = (cases / "band_table_tt.txt").read_text().splitlines()[1:]
    values = dict(line.split() for line in lines)
    values |= {key: f"{float(values[key]) * factor:.9g}" for key, factor in moved.items()}
    path = tmp_path / "model_params.txt"
    path.write_text("".join(f"{key} {value}\n" for key, value in values.items()))
    return path


def test_table_figure_reads_zero_against_the_same_table(tmp_path, cases):
    assert model.table_figures(measured_table(tmp_path, cases), TT) == {"table_mismatch_pct": 0.0}


def test_table_figure_names_the_moved_entry(tmp_path, cases, capsys):
    figures = model.table_figures(measured_table(tmp_path, cases, cp_dn_c9=0.98), TT)
    assert figures["table_mismatch_pct"] == pytest.approx(100 * 0.02 / 0.98, rel=1e-6)
    assert "largest difference at cp_dn_c9" in capsys.readouterr().out


def test_table_figure_is_withheld_at_a_corner_without_a_table(tmp_path, cases, capsys):
    assert model.table_figures(measured_table(tmp_path, cases), TT | {"SIGNOFF_CORNER": "ss_hot"}) == {}
    assert "no table_mismatch_pct" in capsys.readouterr().out
    assert model.table_figures(tmp_path / "none.txt", TT) == {}
