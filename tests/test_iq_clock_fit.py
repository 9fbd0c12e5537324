"""Tests of benches/iq_clock_fit.py on clocks with known terms."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
F = 3.6e9


def clock(t, h1, h3, p3_deg, cm, c2=0.0, q2_deg=0.0, shift=0.3):
    # half the differential clock with its fundamental at phase 0 after a time shift
    w = 2 * np.pi * F * (t - shift / F)
    half = h1 * np.cos(w) + h3 * np.cos(3 * w + np.radians(p3_deg))
    common = cm + c2 * np.cos(2 * w + np.radians(q2_deg))
    return common + half, common - half


def write(folder, name, ckp, ckn, t, params):
    folder.mkdir()
    lines = ["time v(ckp) v(ckn)"] + [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, ckp, ckn)]
    (folder / name).write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(".param vdd=1.2 vcc=2.5\n" + params + "\n")


def run(*folders):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "iq_clock_fit.py"), *map(str, folders)],
                            cwd=ROOT, capture_output=True, text=True)
    return result


def table(text):
    line = [line for line in text.splitlines() if line.startswith("at = {")][0]
    return {name.strip(): float(value) for name, value in
            (item.split("=") for item in line[len("at = {"):-1].split(","))}


T = np.arange(0, 12e-9, 1e-12)


def test_terms_of_a_known_clock(tmp_path):
    ckp, ckn = clock(T, 0.185, 0.0124, -118.0, 2.288, c2=0.009, q2_deg=-97.0)
    write(tmp_path / "iq", "iq_wave.txt", ckp, ckn, T, ".param vcc=2.375")
    result = run(tmp_path / "iq")
    assert result.returncode == 0, result.stderr
    terms = table(result.stdout)
    assert terms["h1"] == pytest.approx(0.185, rel=1e-3)
    assert terms["h3"] == pytest.approx(0.0124, rel=1e-2)
    assert terms["p3"] == pytest.approx(-118.0, abs=1.0)
    assert terms["h5"] < 1e-4
    assert terms["c2"] == pytest.approx(0.009, rel=2e-2)
    assert terms["q2"] == pytest.approx(-97.0, abs=2.0)
    # vcc is the last .param that sets it
    assert terms["cm_drop"] == pytest.approx(2.375 - 2.288, abs=1e-3)


def test_correction_for_the_load(tmp_path):
    # The bench was given h1 0.19 and p3 -110 and loaded them to 0.95 of h1 and 4 degrees less of p3,
    # so the source needs h1 0.2 and p3 -110 + (-118 - (-114)) to reach the fit.
    ckp, ckn = clock(T, 0.185, 0.0124, -118.0, 2.288)
    write(tmp_path / "iq", "iq_wave.txt", ckp, ckn, T, "")
    ckp, ckn = clock(T, 0.185 * 0.95, 0.0124, -114.0, 2.278, shift=0.1)
    given = ".param h1=0.19 h3=0.0124 p3=-110 h5=0.001 p5=0 h7=0.001 p7=0 c2=0.001 q2=0 cm_drop=0.2"
    write(tmp_path / "mc", "iq_mismatch_wave.txt", ckp, ckn, T, given)
    terms = table(run(tmp_path / "iq", tmp_path / "mc").stdout)
    assert terms["h1"] == pytest.approx(0.19 / 0.95, rel=1e-3)
    assert terms["p3"] == pytest.approx(-114.0, abs=1.0)
    assert terms["cm_drop"] == pytest.approx(0.2 - 0.010, abs=1e-3)


@pytest.mark.parametrize("damage", ["missing", "no vcc", "garbled"])
def test_bad_input_fails(tmp_path, damage):
    ckp, ckn = clock(T, 0.185, 0.0124, -118.0, 2.288)
    write(tmp_path / "iq", "iq_wave.txt", ckp, ckn, T, "")
    if damage == "missing":
        (tmp_path / "iq" / "iq_wave.txt").unlink()
    elif damage == "no vcc":
        (tmp_path / "iq" / "run.sp").write_text(".param vdd=1.2\n")
    else:
        text = (tmp_path / "iq" / "iq_wave.txt").read_text().splitlines()
        text[50] = "garbled"
        (tmp_path / "iq" / "iq_wave.txt").write_text("\n".join(text) + "\n")
    result = run(tmp_path / "iq")
    assert result.returncode != 0
    assert "at = " not in result.stdout
