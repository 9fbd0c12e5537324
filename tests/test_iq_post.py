import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
NAMES = ["v(out_i)", "v(out_q)", "v(out_ib)", "v(out_qb)", "i(vvcc)", "i(vvdd)", "v(vcc)", "v(vdd)",
         "v(ip)", "v(in)", "v(qp)", "v(qn)", "v(ckp)", "v(ckn)", "v(xdiv.cks_p)", "v(xdiv.cks_n)",
         "v(xdiv.tm)", "v(xdiv.ts)", "v(xdiv.mt)", "v(xdiv.mh)", "v(xdiv.st)", "v(xdiv.sh)"]


def square(t, freq, delay_deg, duty=0.5):
    phase = (t * freq - delay_deg / 360.0) % 1.0
    return np.where(phase < duty, 1.2, 0.0)


def write_wave(folder, q_deg=90.0, qb_deg=270.0, ring_hz=3.6e9, duty_i=0.5, vce_peak=1.3, garble=False):
    t = np.arange(0, 14e-9, 1e-12)
    out = 1.8e9
    columns = {
        "v(out_i)": square(t, out, 0.0, duty_i),
        "v(out_q)": square(t, out, q_deg),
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
    columns["v(qn)"] = 2.3 + (vce_peak - 1.0) * (t > 10e-9)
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
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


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


@pytest.mark.parametrize("damage", ["slow ring", "fast ring", "garbled", "missing"])
def test_bad_input_fails(tmp_path, damage):
    if damage == "slow ring":
        write_wave(tmp_path, ring_hz=3.4e9)
    elif damage == "fast ring":
        write_wave(tmp_path, ring_hz=3.8e9)
    elif damage == "garbled":
        write_wave(tmp_path, garble=True)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "= " not in result.stdout
