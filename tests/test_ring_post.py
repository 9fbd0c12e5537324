import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import ring_post

ROOT = pathlib.Path(__file__).resolve().parents[1]
HEADER = "run band vctrl_v trim freq_hz vce_v"


def band_freq(band, vctrl):
    return 2.0e9 * 1.11 ** band * (1 + 0.5 * (vctrl - 0.6))


def trim_freq(code, trim_step=0.0012):
    return band_freq(6, 0.6) * (1 + trim_step) ** (code - 32)


def make_rows(trim_freqs=None, vce_run=3, vce_peak=1.25):
    rows = []
    for band in range(8):
        for vctrl in (0.35, 0.6, 0.85):
            rows.append([band, vctrl, 32, band_freq(band, vctrl)])
    # nearest to 3.6 GHz at 0.6 V: 2.0 * 1.11**6 = 3.74 GHz against 3.37 GHz
    for step in range(11):
        vctrl = 0.35 + 0.05 * step
        rows.append([6, vctrl, 32, band_freq(6, vctrl)])
    trim_freqs = trim_freqs or {}
    for code in ring_post.CODES:
        rows.append([6, 0.6, code, trim_freqs.get(code, trim_freq(code))])
    lines = [HEADER]
    for run, (band, vctrl, trim, freq) in enumerate(rows):
        vce = vce_peak if run == vce_run else 1.0
        lines.append(f"{run} {band} {vctrl:g} {trim} {freq:.6e} {vce}")
    return lines


def write_trim_waves(folder, lines, scale=1.0, drop=0):
    """One segment of the differential output for each trim run, at the run's listed frequency."""
    segments = []
    trims = [line.split() for line in lines[1 + 24 + ring_post.TUNING:]]
    for fields in trims[:len(trims) - drop]:
        freq = float(fields[4]) * scale
        t = np.arange(0, 1e-9 + 5.5 / freq, 4e-12)
        segments.append(np.column_stack([t, 0.36 * np.sin(2 * np.pi * freq * t + 0.3)]))
    np.savetxt(folder / "ring_trim.txt", np.concatenate(segments), fmt="%.9e")


def write_folder(folder, lines, freq=None, garble=False):
    (folder / "ring_runs.txt").write_text("\n".join(lines) + "\n")
    write_trim_waves(folder, lines)
    freq = band_freq(6, 0.6) if freq is None else freq
    t = np.arange(0, 6.5e-9, 2e-12)
    outp = 2.3 + 0.18 * np.sin(2 * np.pi * freq * t)
    outn = 2.3 - 0.18 * np.sin(2 * np.pi * freq * t)
    wave = ["time v(outp) v(outn) v(vcc) v(vdd) i(vvcc) i(vvdd)"]
    for row in zip(t, outp, outn):
        wave.append(f"{row[0]:.6e} {row[1]:.6e} {row[2]:.6e} 2.5 1.2 -4e-3 -1e-4")
    if garble:
        wave[10] = "garbled line"
    (folder / "ring_wave.txt").write_text("\n".join(wave) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ring_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_known_tables(tmp_path):
    write_folder(tmp_path, make_rows())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["fmin_ghz"] == pytest.approx(2.0 * 0.875, rel=1e-4)
    assert values["fmax_ghz"] == pytest.approx(2.0 * 1.11 ** 7 * 1.125, rel=1e-4)
    assert values["overlap_min_pct"] == pytest.approx((1.125 / 0.875 / 1.11 - 1) * 100, rel=1e-3)
    assert values["trim_lsb_max_pct"] == pytest.approx(0.12, rel=1e-3)
    assert values["trim_step_min_pct"] == pytest.approx(0.12, rel=1e-3)
    assert values["vce_max_v"] == pytest.approx(1.25)
    assert values["band_n12"] == 6
    # 3.6 = 3.7397 * (1 + 0.5 * (v - 0.6)) on a straight line
    assert values["vctrl_n12"] == pytest.approx(0.6 + 2 * (3.6e9 / band_freq(6, 0.6) - 1), abs=1e-4)
    assert values["kvco_ghz_per_v"] == pytest.approx(band_freq(6, 0.6) * 0.5 / 1e9, rel=1e-3)
    assert values["power_mw"] == pytest.approx(10.12, rel=1e-3)
    assert (tmp_path / "ring_tuning.csv").read_text().startswith("band,vctrl_v,freq_ghz")


def test_vce_peak_in_any_run_counts(tmp_path):
    write_folder(tmp_path, make_rows(vce_run=50, vce_peak=1.41))
    values = figures(run_post(tmp_path).stdout)
    assert values["vce_max_v"] == pytest.approx(1.41)


def test_non_monotonic_trim_is_negative(tmp_path):
    write_folder(tmp_path, make_rows({2: trim_freq(2) * 0.997}))
    values = figures(run_post(tmp_path).stdout)
    assert values["trim_step_min_pct"] == pytest.approx((1.0012 * 0.997 - 1) * 100, abs=1e-3)
    assert values["trim_step_min_pct"] < -0.1
    assert values["trim_lsb_max_pct"] > 0.4


@pytest.mark.parametrize("raised", [range(32, 64), [63]])
def test_largest_step_at_either_end(tmp_path, raised):
    # the major carry in one case, the last code in the other
    freqs = {code: trim_freq(code) * 1.001 for code in raised}
    write_folder(tmp_path, make_rows(freqs))
    values = figures(run_post(tmp_path).stdout)
    assert values["trim_lsb_max_pct"] == pytest.approx((1.0012 * 1.001 - 1) * 100, abs=1e-3)
    assert values["trim_step_min_pct"] == pytest.approx(0.12, abs=1e-3)


def test_run_list_matches_deck():
    deck = (ROOT / "benches" / "ring.sp").read_text().splitlines()
    loop = next(line for line in deck if line.strip().startswith("while run <"))
    assert int(loop.split("<")[1]) == 24 + ring_post.TUNING + len(ring_post.CODES)


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "zero", "header", "wave", "mismatch",
                                    "code", "band", "tuning", "trim_wave", "trim_count"])
def test_bad_input_fails(tmp_path, damage):
    lines = make_rows()
    freq = None
    garble = False
    if damage == "short":
        lines = lines[:-1]
    elif damage == "garbled":
        lines[20] = "20 6 0.6 32 nan 1.0"
    elif damage == "zero":
        lines[5] = "4 1 0.6 32 0 1.0"
    elif damage == "header":
        lines[0] = "run band vctrl trim freq vce"
    elif damage == "wave":
        garble = True
    elif damage == "mismatch":
        freq = band_freq(6, 0.6) * 1.02
    elif damage == "code":
        lines[-1] = lines[-1].replace(" 0.6 63 ", " 0.6 64 ")
    elif damage == "band":
        lines[-1] = lines[-1].replace("98 6 ", "98 5 ")
    elif damage == "tuning":
        fields = lines[1 + 24 + 6].split()
        fields[4] = f"{float(fields[4]) * 0.97:.6e}"
        lines[1 + 24 + 6] = " ".join(fields)
    write_folder(tmp_path, lines, freq, garble)
    if damage == "missing":
        (tmp_path / "ring_runs.txt").unlink()
    elif damage == "trim_wave":
        write_trim_waves(tmp_path, lines, scale=1.002)
    elif damage == "trim_count":
        write_trim_waves(tmp_path, lines, drop=1)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "= " not in result.stdout


def test_crossing_known_line():
    volts, slope = ring_post.crossing([0.4, 0.5, 0.6, 0.7], [3.0e9, 3.4e9, 3.8e9, 4.2e9])
    assert volts == pytest.approx(0.55)
    assert slope == pytest.approx(4e9)


@pytest.mark.parametrize("freq", [[3.7e9, 3.8e9, 3.9e9], [3.0e9, 3.2e9, 3.5e9], [3.0e9, 3.9e9, 3.8e9]])
def test_crossing_out_of_reach_or_folded_fails(freq):
    with pytest.raises(ValueError):
        ring_post.crossing([0.4, 0.5, 0.6], freq)


def test_nearest_band_in_both_orders():
    table = np.array([[1, 3.5e9, 1], [1, 3.8e9, 1]])
    assert ring_post.nearest_band(table) == 0
    assert ring_post.nearest_band(table[::-1]) == 1
