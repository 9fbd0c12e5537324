"""Tests of benches/iq_mismatch_post.py on records with set phases, duty and clock."""

import importlib.util
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("iq_mismatch_post", ROOT / "benches" / "iq_mismatch_post.py")
POST = importlib.util.module_from_spec(SPEC)
sys.path.insert(0, str(ROOT / "benches"))
SPEC.loader.exec_module(POST)
from test_iq_post import figures, square  # noqa: E402

NAMES = ["v(out_i)", "v(out_q)", "v(out_ib)", "v(out_qb)", "v(vdd)", "v(ckp)", "v(ckn)"]


def write_wave(folder, q_deg=90.0, qb_deg=270.0, duty_q=0.5, clock_hz=3.6e9, q_deg_early=None,
               end=None, garble=False):
    end = POST.STOP if end is None else end
    t = np.arange(12e-9, end, 1e-12)
    out = clock_hz / 2
    q_out = square(t, out, q_deg, duty_q)
    if q_deg_early is not None:
        q_out = np.where(t < POST.STOP - POST.WINDOW - 0.5e-9, square(t, out, q_deg_early), q_out)
    columns = [square(t, out, 0.0), q_out, square(t, out, 180.0), square(t, out, qb_deg),
               np.full_like(t, 1.2),
               2.29 + 0.19 * np.sin(2 * np.pi * clock_hz * t), 2.29 - 0.19 * np.sin(2 * np.pi * clock_hz * t)]
    lines = ["time " + " ".join(NAMES)]
    for index in range(len(t)):
        lines.append(" ".join(f"{value:.6e}" for value in [t[index]] + [column[index] for column in columns]))
    if garble:
        lines[30] = "garbled line"
    (folder / "iq_mismatch_wave.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "iq_mismatch_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_known_phase_and_duty(tmp_path):
    write_wave(tmp_path, q_deg=93.0, duty_q=0.48)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["phase_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert values["duty_min_pct"] == pytest.approx(48.0, abs=0.1)
    assert values["duty_max_pct"] == pytest.approx(50.0, abs=0.1)
    assert values["clock_ghz"] == pytest.approx(3.6, rel=1e-4)


@pytest.mark.parametrize("q_deg, qb_deg", [(92.0, 266.0), (96.0, 272.0)])
def test_largest_error_in_either_pair(tmp_path, q_deg, qb_deg):
    write_wave(tmp_path, q_deg=q_deg, qb_deg=qb_deg)
    values = figures(run_post(tmp_path).stdout)
    assert values["phase_error_deg"] == pytest.approx(max(abs(q_deg - 90), abs(qb_deg - 270)), abs=0.05)


def test_only_the_last_window(tmp_path):
    write_wave(tmp_path, q_deg=93.0, q_deg_early=120.0)
    values = figures(run_post(tmp_path).stdout)
    assert values["phase_error_deg"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("damage", ["slow clock", "fast clock", "garbled", "missing", "short"])
def test_bad_input_fails(tmp_path, damage):
    if damage == "short":
        write_wave(tmp_path, end=POST.STOP - 1e-9)
    elif damage == "slow clock":
        write_wave(tmp_path, clock_hz=3.55e9)
    elif damage == "fast clock":
        write_wave(tmp_path, clock_hz=3.65e9)
    elif damage == "garbled":
        write_wave(tmp_path, garble=True)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "= " not in result.stdout
