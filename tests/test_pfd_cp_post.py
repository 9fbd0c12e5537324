import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import pfd_cp_post  # noqa: E402

VDD = 1.14
PERIOD = 6.6667e-9
EDGE = 25e-12
SLOPE = 50e-6  # net charge per second of offset, the pump current


def square(t, rises):
    """0 to VDD square wave with 25 ps edges, high for half a period after each rise."""
    v = np.zeros_like(t)
    for rise in rises:
        v += np.interp(t, [rise, rise + EDGE, rise + PERIOD / 2, rise + PERIOD / 2 + EDGE], [0, VDD, VDD, 0],
                       left=0, right=0)
    return v


def bench_wave(zero, stop=31.2e-9, step=2e-12, code=4):
    """A sweep as the deck runs it: fb 40 ps a cycle slower from -100 ps, the pump disabled in the
    first cycle, and a net charge each later cycle of SLOPE times the offset beyond zero, delivered
    100 ps after the reference edge."""
    t = np.arange(0, stop, step)
    ref = 1e-9 + PERIOD * np.arange(5)
    fb = 1e-9 - 100e-12 + (PERIOD + 40e-12) * np.arange(5)
    current = np.zeros_like(t)
    for edge, fb_edge in list(zip(ref, fb))[1:]:
        charge = SLOPE * ((fb_edge - edge) - zero)
        window = (t >= edge + 100e-12) & (t < edge + 300e-12)
        current[window] += charge / 200e-12
    return {"time": t, "v(ref)": square(t, ref), "v(fb)": square(t, fb), "i(vsense)": current,
            "i(vvdd)": np.full_like(t, -3e-4), "v(code)": np.full_like(t, float(code))}


def write_wave(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


@pytest.mark.parametrize("zero", [12e-12, -17e-12, 38e-12, -48e-12, 49e-12])
def test_zero_charge_offset_known_answer(zero):
    rows = pfd_cp_post.cycle_charges(bench_wave(zero), VDD)
    assert len(rows) == 4
    assert pfd_cp_post.zero_offset(rows[:, 0], rows[:, 1]) == pytest.approx(zero, abs=0.5e-12)


def test_charges_follow_the_offset_sign():
    rows = pfd_cp_post.cycle_charges(bench_wave(0.0), VDD)
    # fb lagging gives positive offsets and, here, positive charge
    assert rows[0, 0] == pytest.approx(-60e-12, abs=2e-12)
    assert rows[-1, 0] == pytest.approx(60e-12, abs=2e-12)
    assert rows[0, 1] == pytest.approx(SLOPE * rows[0, 0], rel=0.02)


def test_disabled_first_cycle_is_not_measured():
    # The first cycle carries no charge at -100 ps, which would read as a crossing.
    rows = pfd_cp_post.cycle_charges(bench_wave(-80e-12), VDD)
    assert np.min(rows[:, 0]) > -70e-12
    with pytest.raises(ValueError):
        pfd_cp_post.zero_offset(rows[:, 0], rows[:, 1])


def test_reversed_slope_has_no_crossing():
    data = bench_wave(10e-12)
    data["i(vsense)"] = -data["i(vsense)"]
    rows = pfd_cp_post.cycle_charges(data, VDD)
    with pytest.raises(ValueError):
        pfd_cp_post.zero_offset(rows[:, 0], rows[:, 1])


def test_zero_outside_the_sweep_fails():
    rows = pfd_cp_post.cycle_charges(bench_wave(120e-12), VDD)
    with pytest.raises(ValueError):
        pfd_cp_post.zero_offset(rows[:, 0], rows[:, 1])


def test_short_run_fails():
    with pytest.raises(ValueError):
        pfd_cp_post.cycle_charges(bench_wave(0.0, stop=25e-9), VDD)


@pytest.mark.parametrize("process,code", [("tt", 4), ("ss", 9), ("ff", 2)])
def test_pump_code_is_the_loop_code(process, code):
    assert pfd_cp_post.pump_code(bench_wave(0.0, code=code), process) == code


@pytest.mark.parametrize("process,code", [("tt", 9), ("ss", 2), ("ff", 4), ("sf", 4)])
def test_other_pump_code_fails(process, code):
    with pytest.raises(ValueError):
        pfd_cp_post.pump_code(bench_wave(0.0, code=code), process)


def test_changing_pump_code_fails():
    data = bench_wave(0.0, code=9)
    data["v(code)"][len(data["v(code)"]) // 2:] = 2.0
    with pytest.raises(ValueError):
        pfd_cp_post.pump_code(data, "ss")


def test_missing_pump_code_fails():
    data = bench_wave(0.0)
    del data["v(code)"]
    with pytest.raises(KeyError):
        pfd_cp_post.pump_code(data, "tt")


def run_main(tmp_path, monkeypatch, capsys, zeros, process="tt", code=4):
    for level, zero in zip(pfd_cp_post.LEVELS, zeros):
        write_wave(tmp_path / f"pfd_cp_{level}.txt", bench_wave(zero, code=code))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    pfd_cp_post.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("zeros,worst", [((15e-12, -18e-12, 5e-12), -18.0), ((-18e-12, 25e-12, 5e-12), 25.0)])
def test_main_prints_the_worst_level_in_either_order(tmp_path, monkeypatch, capsys, zeros, worst):
    figures = run_main(tmp_path, monkeypatch, capsys, zeros)
    assert figures["static_error_ps"] == pytest.approx(worst, abs=0.5)
    assert figures["error_350mv_ps"] == pytest.approx(zeros[0] * 1e12, abs=0.5)
    assert figures["error_850mv_ps"] == pytest.approx(zeros[2] * 1e12, abs=0.5)
    assert figures["power_mw"] == pytest.approx(0.342, rel=1e-3)
    assert figures["icode"] == 4


def test_main_fails_on_the_wrong_code_for_the_corner(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError):
        run_main(tmp_path, monkeypatch, capsys, (0.0, 0.0, 0.0), process="ss", code=4)


def test_missing_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    with pytest.raises(FileNotFoundError):
        pfd_cp_post.main()


def test_garbled_wave_fails(tmp_path, monkeypatch):
    for level in pfd_cp_post.LEVELS:
        (tmp_path / f"pfd_cp_{level}.txt").write_text("time v(ref) v(fb) i(vsense) i(vvdd) v(code)\n0 0 0 0 0 4\n1e-12 0 nan 0 0 4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    with pytest.raises(ValueError):
        pfd_cp_post.main()
