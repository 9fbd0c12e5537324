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


def bench_wave(zero, stop=24.5e-9, step=2e-12):
    """A sweep as the deck runs it: fb 40 ps a cycle slower, the pump disabled in the first cycle,
    and a net charge each later cycle of SLOPE times the offset beyond zero, delivered 100 ps
    after the reference edge."""
    t = np.arange(0, stop, step)
    ref = 1e-9 + PERIOD * np.arange(4)
    fb = 1e-9 - 60e-12 + (PERIOD + 40e-12) * np.arange(4)
    current = np.zeros_like(t)
    for edge, fb_edge in list(zip(ref, fb))[1:]:
        charge = SLOPE * ((fb_edge - edge) - zero)
        window = (t >= edge + 100e-12) & (t < edge + 300e-12)
        current[window] += charge / 200e-12
    return {"time": t, "v(ref)": square(t, ref), "v(fb)": square(t, fb), "i(vsense)": current,
            "i(vvdd)": np.full_like(t, -3e-4)}


def write_wave(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


@pytest.mark.parametrize("zero", [12e-12, -17e-12, 38e-12])
def test_zero_charge_offset_known_answer(zero):
    rows = pfd_cp_post.cycle_charges(bench_wave(zero), VDD)
    assert len(rows) == 3
    assert pfd_cp_post.zero_offset(rows[:, 0], rows[:, 1]) == pytest.approx(zero, abs=0.5e-12)


def test_charges_follow_the_offset_sign():
    rows = pfd_cp_post.cycle_charges(bench_wave(0.0), VDD)
    # fb lagging gives positive offsets and, here, positive charge
    assert rows[0, 0] == pytest.approx(-20e-12, abs=2e-12)
    assert rows[-1, 0] == pytest.approx(60e-12, abs=2e-12)
    assert rows[0, 1] == pytest.approx(SLOPE * rows[0, 0], rel=0.02)


def test_disabled_first_cycle_is_not_measured():
    # The first cycle carries no charge at -60 ps, which would read as a second crossing.
    rows = pfd_cp_post.cycle_charges(bench_wave(-40e-12), VDD)
    assert np.min(rows[:, 0]) > -30e-12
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
        pfd_cp_post.cycle_charges(bench_wave(0.0, stop=18e-9), VDD)


def run_main(tmp_path, monkeypatch, capsys, zeros):
    for level, zero in zip(pfd_cp_post.LEVELS, zeros):
        write_wave(tmp_path / f"pfd_cp_{level}.txt", bench_wave(zero))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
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


def test_missing_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(FileNotFoundError):
        pfd_cp_post.main()


def test_garbled_wave_fails(tmp_path, monkeypatch):
    for level in pfd_cp_post.LEVELS:
        (tmp_path / f"pfd_cp_{level}.txt").write_text("time v(ref) v(fb) i(vsense) i(vvdd)\n0 0 0 0 0\n1e-12 0 nan 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError):
        pfd_cp_post.main()
