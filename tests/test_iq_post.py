import importlib.util
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("iq_post", ROOT / "benches" / "iq_post.py")
POST = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(POST)
NAMES = ["v(out_i)", "v(out_q)", "v(out_ib)", "v(out_qb)", "i(vvcc)", "i(vvdd)", "v(vcc)", "v(vdd)",
         "v(ip)", "v(in)", "v(qp)", "v(qn)", "v(ckp)", "v(ckn)", "v(xdiv.cks_p)", "v(xdiv.cks_n)",
         "v(xdiv.tm)", "v(xdiv.ts)", "v(xdiv.mt)", "v(xdiv.mh)", "v(xdiv.st)", "v(xdiv.sh)"]


def square(t, freq, delay_deg, duty=0.5, edge=20e-12):
    # straight 20 ps edges that cross vdd/2 at the given phase, so interpolation is exact
    offset = (1.0 - duty) / 2
    phase = (t * freq - delay_deg / 360.0 + offset) % 1.0 - offset
    return 1.2 * np.clip(0.5 + np.minimum(phase, duty - phase) / (edge * freq), 0.0, 1.0)


def buffer_pairs():
    deck = ROOT / "benches" / "iq.sp"
    return [POST.mmd_lv.item(pair) for pair in
            POST.mmd_lv.pairs(deck.read_text(), POST.mmd_lv.cell_texts(POST.LV_CELLS), POST.BUFFERS)]


def write_lv(folder, raised=None, drop=False, garble=False):
    # every pair peaks at 1.2 V and holds 1.1 V; raised maps a pair's index to its (peak, held)
    raised = raised or {}
    lines = []
    for index, pair in enumerate(buffer_pairs()):
        peak, held = raised.get(index, (1.2, 1.1))
        lines.append(f"{pair} {peak} {held} {held * 0.99} {held * 0.98}")
    if drop:
        lines.pop()
    if garble:
        lines[3] = lines[3].split()[0] + " step 1e-12"
    (folder / "iq_lv.txt").write_text("\n".join(lines) + "\n")


def write_wave(folder, q_deg=90.0, qb_deg=270.0, ring_hz=3.6e9, duty_i=0.5, vce_peak=1.3, garble=False,
               q_deg_early=None, end=None):
    write_lv(folder)
    # the record starts 4 ns before the window and ends at its end unless told
    end = POST.SETTLE + POST.WINDOW + 0.2e-9 if end is None else end
    t = np.arange(POST.SETTLE - 4e-9, end, 1e-12)
    out = 1.8e9
    q_out = square(t, out, q_deg)
    if q_deg_early is not None:
        q_out = np.where(t < POST.SETTLE - 0.5e-9, square(t, out, q_deg_early), q_out)
    columns = {
        "v(out_i)": square(t, out, 0.0, duty_i),
        "v(out_q)": q_out,
        "v(out_ib)": square(t, out, 180.0),
        "v(out_qb)": square(t, out, qb_deg),
        "i(vvcc)": np.full_like(t, -2e-3),
        "i(vvdd)": np.full_like(t, -1e-3),
        "v(vcc)": np.full_like(t, 2.5),
        "v(vdd)": np.full_like(t, 1.2),
        "v(ckp)": 2.3 + 0.18 * np.sin(2 * np.pi * ring_hz * t),
        "v(ckn)": 2.3 - 0.18 * np.sin(2 * np.pi * ring_hz * t),
    }
    # every HBT at 1.0 V except one collector that peaks at vce_peak over its emitter
    for name in ["v(ip)", "v(in)", "v(qp)", "v(qn)"]:
        columns[name] = np.full_like(t, 2.3)
    for name in ["v(xdiv.mt)", "v(xdiv.mh)", "v(xdiv.st)", "v(xdiv.sh)"]:
        columns[name] = np.full_like(t, 1.3)
    for name in ["v(xdiv.tm)", "v(xdiv.ts)"]:
        columns[name] = np.full_like(t, 0.3)
    columns["v(xdiv.cks_p)"] = np.full_like(t, 1.5)
    columns["v(xdiv.cks_n)"] = np.full_like(t, 1.5)
    columns["v(qn)"] = 2.3 + (vce_peak - 1.0) * (t > POST.SETTLE + 2e-9)
    lines = ["time " + " ".join(NAMES)]
    for index in range(len(t)):
        lines.append(" ".join(f"{value:.6e}" for value in [t[index]] + [columns[name][index] for name in NAMES]))
    if garble:
        lines[20] = "garbled line"
    (folder / "iq_wave.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "iq_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_known_phases(tmp_path):
    write_wave(tmp_path, q_deg=93.0)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["phase_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert values["duty_min_pct"] == pytest.approx(50.0, abs=0.1)
    assert values["ring_ghz"] == pytest.approx(3.6, rel=1e-3)
    assert values["vce_max_v"] == pytest.approx(1.3, abs=1e-3)
    assert values["power_mw"] == pytest.approx(6.2, rel=1e-3)


def test_only_the_settled_window(tmp_path):
    write_wave(tmp_path, q_deg=93.0, q_deg_early=120.0, vce_peak=1.3)
    values = figures(run_post(tmp_path).stdout)
    assert values["phase_error_deg"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("q_deg, qb_deg", [(92.0, 266.0), (96.0, 272.0)])
def test_largest_error_in_either_pair(tmp_path, q_deg, qb_deg):
    write_wave(tmp_path, q_deg=q_deg, qb_deg=qb_deg)
    values = figures(run_post(tmp_path).stdout)
    assert values["phase_error_deg"] == pytest.approx(max(abs(q_deg - 90), abs(qb_deg - 270)), abs=0.05)


def test_duty_low_and_high(tmp_path):
    write_wave(tmp_path, duty_i=0.48)
    values = figures(run_post(tmp_path).stdout)
    assert values["duty_min_pct"] == pytest.approx(48.0, abs=0.1)
    assert values["duty_max_pct"] == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("damage", ["slow ring", "fast ring", "garbled", "missing", "short"])
def test_bad_input_fails(tmp_path, damage):
    if damage == "short":
        write_wave(tmp_path, end=POST.SETTLE + POST.WINDOW - 1e-9)
    elif damage == "slow ring":
        write_wave(tmp_path, ring_hz=3.4e9)
    elif damage == "fast ring":
        write_wave(tmp_path, ring_hz=3.8e9)
    elif damage == "garbled":
        write_wave(tmp_path, garble=True)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "= " not in result.stdout


@pytest.mark.parametrize("order", [(1, 5), (5, 1)])
def test_buffer_lv_takes_the_largest_in_either_order(tmp_path, order):
    write_wave(tmp_path)
    first, second = order
    write_lv(tmp_path, {first: (1.45, 1.25), second: (1.35, 1.31)})
    values = figures(run_post(tmp_path).stdout)
    assert values["lv_overshoot_v"] == pytest.approx(1.45)
    assert values["lv_steady_v"] == pytest.approx(1.31)


@pytest.mark.parametrize("damage", ["missing", "short", "garbled"])
def test_bad_buffer_lv_list_fails(tmp_path, damage):
    write_wave(tmp_path)
    if damage == "missing":
        (tmp_path / "iq_lv.txt").unlink()
    else:
        write_lv(tmp_path, drop=damage == "short", garble=damage == "garbled")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "lv_steady_v" not in result.stdout
