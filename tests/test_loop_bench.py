import pathlib
import resource
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import spice_run  # noqa: E402
from measure import agree  # noqa: E402

VDD = 1.2
T = loop.T_REF
RELEASE = 10e-9
FIRST_REF = 12e-9
STEP_INDEX = 14                 # reference edge at which the step arrives


def square(t, rises, width):
    high = np.zeros_like(t)
    for rise in rises:
        high = np.maximum(high, np.clip(((t - rise) / 20e-12) + 0.5, 0, 1) * np.clip(((rise + width - t) / 20e-12) + 0.5, 0, 1))
    return VDD * high


def run(errors, release=RELEASE, step=True, spur_dbc=-40.0):
    """Waveforms of a loop whose feedback edge k lags reference edge k by errors[k]."""
    t = np.arange(0, FIRST_REF + (len(errors) + 1) * T, 5e-12)
    ref = FIRST_REF + T * np.arange(len(errors))
    if step:
        ref[STEP_INDEX:] -= loop.PHASE_STEP
    fb = ref + np.asarray(errors)
    carrier = 2 * np.pi * loop.F_TARGET * t
    sideband = 10 ** (spur_dbc / 20)
    ring = 0.3 * (np.sin(carrier) + sideband * np.sin(carrier + 2 * np.pi * loop.F_REF * t))
    return {
        "time": t,
        "v(ref)": square(t, ref, T / 2),
        "v(fb)": square(t, fb, T / 2),
        "v(cp_en)": VDD * np.clip((t - release) / 100e-12, 0, 1),
        "v(vctrl)": np.full_like(t, 0.6),
        "v(xcore.ring_p)": ring / 2 + 2.2,
        "v(xcore.ring_n)": -ring / 2 + 2.2,
        "i(vvcc)": np.full_like(t, -10e-3),
        "i(vvdd)": np.full_like(t, -2e-3),
        "v(vcc)": np.full_like(t, 2.5),
        "v(vdd)": np.full_like(t, VDD),
    }


def errors_ps(*values):
    return [value * 1e-12 for value in values]


SETTLED = errors_ps(650, 500, 300, 120, 60, 40, 30, 20, 10, 25, 80, 15, 10, 5,
                    1005, 700, 400, 150, 90, 60)


def test_known_loop():
    values = loop.figures(run(SETTLED), VDD)
    assert values["start_error_ps"] == pytest.approx(650, abs=1)
    # the ten edges before the step hold 60 ... 5, and 80 is the largest
    assert values["lock_error_ps"] == pytest.approx(80, abs=1)
    assert values["step_peak_ps"] == pytest.approx(1005, abs=1)
    assert values["power_mw"] == pytest.approx(25.0 + 2.4, rel=1e-6)
    assert values["ring_ghz"] == pytest.approx(3.6, rel=1e-4)
    assert values["ref_spur_dbc"] == pytest.approx(-40, abs=0.5)
    assert values["release_ns"] == pytest.approx(RELEASE * 1e9 + 0.05, abs=0.01)
    assert values["step_ns"] == pytest.approx((FIRST_REF + STEP_INDEX * T - loop.PHASE_STEP) * 1e9, abs=0.01)


def test_lock_error_takes_the_largest_magnitude_in_either_order():
    early = list(SETTLED)
    early[4], early[12] = 90e-12, -130e-12
    assert loop.figures(run(early), VDD)["lock_error_ps"] == pytest.approx(130, abs=1)
    late = list(SETTLED)
    late[4], late[12] = -130e-12, 90e-12
    assert loop.figures(run(late), VDD)["lock_error_ps"] == pytest.approx(130, abs=1)


def test_leading_feedback_counts_as_error():
    leading = [-value for value in SETTLED]
    values = loop.figures(run(leading), VDD)
    assert values["start_error_ps"] == pytest.approx(650, abs=1)
    assert values["lock_error_ps"] == pytest.approx(80, abs=1)


def test_no_release_fails():
    with pytest.raises(loop.BenchError, match="cp_en"):
        loop.figures(run(SETTLED, release=1.0), VDD)


def test_no_step_fails():
    with pytest.raises(loop.BenchError, match="shortened"):
        loop.figures(run(SETTLED, step=False), VDD)


def test_too_few_cycles_before_the_step_fails():
    with pytest.raises(loop.BenchError, match="ten reference cycles"):
        loop.figures(run(SETTLED, release=FIRST_REF + 6 * T), VDD)


def test_dead_feedback_fails():
    data = run(SETTLED)
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(loop.BenchError, match="did not run"):
        loop.figures(data, VDD)


def test_rusage_of_the_whole_run_is_the_last_one_and_its_absence_fails():
    output = ("Total analysis time (seconds) = 12.5\n"
              "Accepted timepoints = 1234\nTotal analysis time (seconds) = 56.5\n")
    assert loop.run_cost(output) == {"points": 1234, "cpu_s": 56.5}
    with pytest.raises(loop.BenchError):
        loop.run_cost("Accepted timepoints = 1234\n")


# DECK

def test_deck_numbers_come_from_loop_sp():
    assert loop.F_REF == pytest.approx(150e6)
    assert loop.PHASE_STEP == pytest.approx(1e-9)
    assert loop.PARAMS["icode"] == 4 and loop.PARAMS["word"] == 48
    assert loop.T_TRIM == pytest.approx(loop.PARAMS["t_band"] + loop.PARAMS["code_settle"] + loop.PARAMS["count_window"])


def test_deck_params_skip_expressions_and_comments(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param a=1.5e-9 b={a * 2}  ; c=7\n.PARAM d=-3\nx1 a b c=4 sub\n")
    assert loop.deck_params(deck) == {"a": 1.5e-9, "d": -3.0}


def test_run_deck_sets_the_corner_after_the_defaults():
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
           "SIGNOFF_VDD": "1.14", "SIGNOFF_VCC": "2.375"}
    lines = loop.run_deck(env, loop.SLICE, "slice_ns=20").splitlines()
    deck = lines.index(f'.include "{loop.DECK}"')
    corner = lines.index(".param vdd=1.14 vcc=2.375 slice_ns=20")
    assert lines[1] == '.include "/run/header.spice"' and deck < corner < lines.index(".control")
    assert lines[-1] == ".end"


def test_control_files_are_whole_blocks():
    for path in (loop.CONTROL, loop.SLICE):
        text = path.read_text()
        assert text.count(".control") == 1 and text.rstrip().endswith(".endc")


# STEP RESPONSE

def loop_edges(kvco_scale=1.0, cycles=160):
    from test_agree import charge_pump_loop
    return charge_pump_loop(kvco=kvco_scale * 2.19e9, cycles=cycles)


def test_step_figures_of_a_settled_loop():
    ref, errors, step = loop_edges()
    values = loop.step_figures(ref, errors, step)
    assert values["step_overshoot_ps"] == pytest.approx(208, abs=5)
    assert values["step_settle_ns"] == pytest.approx(72.5 * T * 1e9, rel=0.05)


def test_step_that_has_not_settled_fails():
    ref, errors, step = loop_edges(cycles=60)
    with pytest.raises(loop.BenchError, match="step response"):
        loop.step_figures(ref, errors, step)


# MODEL

TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5"}


class Model:
    def __init__(self, kvco_scale=1.0, keys=("ref_edges", "errors"), shift=0.0):
        self.kvco_scale = kvco_scale
        self.keys = keys
        self.shift = shift
        self.scenario = None

    def run(self, params_file, scenario, folder):
        assert pathlib.Path(params_file).is_file()
        self.scenario = scenario
        ref, errors, _ = loop_edges(self.kvco_scale)
        result = {"ref_edges": ref + self.shift, "errors": errors, "fb_edges": ref + self.shift + errors}
        return {key: result[key] for key in self.keys}


def agreement(monkeypatch, tmp_path, model, env=TT, shift=0.0):
    monkeypatch.setitem(sys.modules, "modelsim", model)
    ref, errors, step = loop_edges()
    scenario = loop.model_scenario({"band": 5.0, "trim": 3.0}, ref[0], ref[0] + 3e-9, step + shift, 10)
    return loop.model_agreement(tmp_path, env, scenario, ref, errors, step=step)


def test_model_with_the_same_loop_agrees(monkeypatch, tmp_path):
    model = Model()
    values = agreement(monkeypatch, tmp_path, model)
    assert values["agree_peak_pct"] == pytest.approx(0, abs=1e-6)
    assert values["agree_settle_pct"] == pytest.approx(0, abs=1e-6)
    assert model.scenario["name"] == "step" and model.scenario["n"] == 12 and model.scenario["band"] == 5
    assert model.scenario["step_size"] == pytest.approx(1e-9) and model.scenario["step_cycle"] == 10


def test_model_step_at_another_edge_agrees(monkeypatch, tmp_path):
    shift = 90 * T
    values = agreement(monkeypatch, tmp_path, Model(shift=shift), shift=shift)
    assert values["agree_peak_pct"] == pytest.approx(0, abs=1e-6)
    assert values["agree_settle_pct"] == pytest.approx(0, abs=1e-6)


def test_model_with_0p7_ring_gain_disagrees(monkeypatch, tmp_path):
    values = agreement(monkeypatch, tmp_path, Model(kvco_scale=0.7))
    assert values["agree_settle_pct"] > 20


def test_missing_model_fails(monkeypatch, tmp_path):
    with pytest.raises(loop.BenchError, match="model cannot run"):
        agreement(monkeypatch, tmp_path, None)


def test_model_without_errors_fails(monkeypatch, tmp_path):
    with pytest.raises(loop.BenchError, match="errors"):
        agreement(monkeypatch, tmp_path, Model(keys=("ref_edges", "fb_edges")))


# BAND TABLE

def test_band_table_of_the_corner_is_read():
    assert loop.block_parameters(None, TT) == loop.TABLES / "band_table_tt.txt"


@pytest.mark.parametrize("change", [{"SIGNOFF_CORNER": "nocorner"}, {"SIGNOFF_CORNER": ""},
                                    {"SIGNOFF_VDD": "1.14"}, {"SIGNOFF_VCC": "2.375"}, {"SIGNOFF_TEMP": "125"}])
def test_band_table_of_another_corner_or_missing_fails(change):
    with pytest.raises(loop.BenchError):
        loop.block_parameters(None, dict(TT, **change))


def test_band_table_without_supplies_fails(monkeypatch, tmp_path):
    (tmp_path / "band_table_tt.txt").write_text("temp_c 27\nvdd_v 1.2\n")
    monkeypatch.setattr(loop, "TABLES", tmp_path)
    with pytest.raises(loop.BenchError, match="vcc_v"):
        loop.block_parameters(None, TT)


def test_model_trim_known_answers():
    table = loop.TABLES / "band_table_tt.txt"
    vpre = loop.table_values(table)["vpre"]
    assert 0.58 < vpre < 0.61
    # band 6 reads about 3.76 GHz at vpre and trim 32, 0.1457% a code
    middle = 3.43969447e9 + (3.77204e9 - 3.43969447e9) * (vpre - 0.45) / 0.15
    assert loop.model_trim(table, 6, middle) == 32
    assert loop.model_trim(table, 6, 3.6e9) == 3
    assert loop.model_trim(table, 6, middle * np.exp(0.00145688705 * 10.4)) == 42
    assert loop.model_trim(table, 6, 3.0e9) == 0
    assert loop.model_trim(table, 6, 4.5e9) == 63
    # band 4 takes the trim step of band 5
    low = 2.7612896e9 + (3.06484619e9 - 2.7612896e9) * (vpre - 0.45) / 0.15
    assert loop.model_trim(table, 4, low * np.exp(-0.00157906464 * 5)) == 27


def test_model_trim_without_the_band_fails(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("vpre 0.6\nring_band_near 5\nring_trim_step_b5 0.0015\n")
    with pytest.raises(loop.BenchError, match="ring_f_b5"):
        loop.model_trim(table, 5, 3.6e9)


@pytest.mark.parametrize("message", ["alter: too many args.",
                                     "Warning: command 'stop' would set breakpoint in the past, ignored!",
                                     "Warning from checkvalid: vector band is not available or has zero length.",
                                     " meas tran band_last when ring=0 rise=25 td=3e-08 failed!"])
def test_control_warnings_fail_the_run(tmp_path, monkeypatch, message):
    fake_ngspice(monkeypatch, f"{message}\nband_code = 5\n")
    with pytest.raises(loop.BenchError, match="ngspice failed"):
        loop.simulate(tmp_path, "deck", "title\n.end")


def fake_ngspice(monkeypatch, printed, status=0, cpu=(0.75, 0.25)):
    class Process:
        pid = 4321
        returncode = None

    def fake_popen(command, cwd, stdout, stderr):
        stdout.write(printed)
        return Process()

    usage = resource.struct_rusage(cpu + (0,) * 14)
    monkeypatch.setattr(spice_run.subprocess, "Popen", fake_popen)
    monkeypatch.setattr(spice_run.os, "wait4", lambda pid, options: (pid, status, usage))


def test_clean_run_gives_its_own_cpu_time(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "band_code = 5\n", cpu=(3.0, 0.5))
    cost = {}
    output = loop.simulate(tmp_path, "deck", "title\n.end", cost)
    assert loop.printed(output, "band_code") == 5
    assert cost["cpu_s"] == pytest.approx(3.5)


def test_nonzero_exit_fails_the_run(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "band_code = 5\n", status=1 << 8)
    with pytest.raises(loop.BenchError, match="exit 1"):
        loop.simulate(tmp_path, "deck", "title\n.end")


def test_settings_pass_every_signoff_variable_and_need_the_corner(monkeypatch):
    for name, value in (("SIGNOFF_DIR", "/run"), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VCC", "2.5"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    assert loop.settings()["SIGNOFF_CORNER"] == "tt"
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(loop.BenchError, match="SIGNOFF_TEMP"):
        loop.settings()


# RELEASE CHECK BEFORE THE STEP

def check_output(settled, pre_step_s):
    return f"release_settled = {settled}\npre_step_error_s = {pre_step_s:e}\n"


def test_release_check_agrees_with_the_waveform():
    assert loop.release_check(check_output(1, 60e-12), 60.4) == 1
    assert loop.release_check(check_output(0, 367.5e-12), 367.5) == 0


def test_release_check_band_is_the_step_settling_band():
    assert loop.SETTLE_BAND == pytest.approx(agree.SETTLE_FRACTION * loop.PHASE_STEP)
    assert loop.release_check(check_output(1, 99e-12), 99.0) == 1
    assert loop.release_check(check_output(0, 101e-12), 101.0) == 0


@pytest.mark.parametrize("output, lock_ps", [
    (check_output(1, 200e-12), 200.0),      # went on although the release had not settled
    (check_output(0, 50e-12), 50.0),        # ended early although it had
    (check_output(0, 367e-12), 183.5),      # a factor of 2 against the waveform
    (check_output(1, 60e-12), 30.0),
    (check_output(2, 60e-12), 60.0),        # neither 0 nor 1
    ("release_settled = 1\n", 60.0),        # no figure
    ("pre_step_error_s = 6e-11\n", 60.0),   # no decision
])
def test_release_check_that_disagrees_or_is_missing_fails(output, lock_ps):
    with pytest.raises(spice_run.BenchError):
        loop.release_check(output, lock_ps)


def settling_block():
    """The control script's own check before the step, from its SETTLING heading to its stop."""
    text = loop.CONTROL.read_text()
    start = text.index("* SETTLING")
    end = text.index("stop when time = $&t_end", start)
    return text[start:end]


@pytest.mark.parametrize("lags_ps, settled, worst_ps", [
    ([40] * 10, 1, 40),
    ([40] * 9 + [-99], 1, 99),
    ([40] * 9 + [-101], 0, 101),            # a lead counts as much as a lag
    ([350] + [20] * 9, 0, 350),             # the first of the ten edges counts
    ([20] * 9 + [350], 0, 350),             # and so does the last
])
def test_control_check_in_ngspice(tmp_path, lags_ps, settled, worst_ps):
    """Known answers from the script's own lines: fb's edge k lags reference edge k by lags_ps[k]
    over the ten edges before the step, and the edges before them lag by 1 ns."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    t_ref, t_first, step_cycle = 6e-9, 10e-9, 14
    fb_edges = [t_first + k * t_ref + 1e-9 for k in range(step_cycle - 10)]
    fb_edges += [t_first + (step_cycle - 10 + k) * t_ref + lag * 1e-12 for k, lag in enumerate(lags_ps)]
    fb = " ".join(f"{t - 15e-12:.6e} 0 {t + 15e-12:.6e} 1.2 {t + 2.985e-9:.6e} 1.2 {t + 3.015e-9:.6e} 0"
                  for t in fb_edges)
    deck = ["loop control check",
            f"vref ref 0 pulse(0 1.2 {t_first - 15e-12:g} 30p 30p {t_ref / 2 - 30e-12:g} {t_ref:g})",
            f"vfb fb 0 pwl(0 0 {fb})",
            "rref ref 0 1k", "rfb fb 0 1k",
            ".control",
            f"tran 5p {t_first + step_cycle * t_ref:g}",
            "let half = 0.6", f"let t_ref = {t_ref:g}", f"let t_first = {t_first:g}",
            f"let step_cycle = {step_cycle}", f"let settle_band = {loop.SETTLE_BAND:g}",
            f"let phase_step = {loop.PHASE_STEP:g}", "let t_stepped = t_first - phase_step",
            f"let after_cycles = {loop.PARAMS['after_cycles']:g}",
            settling_block(),
            "echo pre_step_error_s = $&pre_error", "echo release_settled = $&release_settled",
            ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run([ngspice, "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert spice_run.printed(result.stdout, "release_settled") == settled
    assert spice_run.printed(result.stdout, "pre_step_error_s") * 1e12 == pytest.approx(worst_ps, abs=0.5)
    assert loop.release_check(result.stdout, worst_ps) == settled
