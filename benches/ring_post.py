import csv
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import clock, power, ring, waves

BANDS = 8
LIMITS = (0.35, 0.6, 0.85)     # vctrl of the band sweep
TUNING = 11                    # 50 mV steps in the band for n = 12
CODES = tuple(range(64))
TARGET_HZ = 3.6e9
SETTLE = 1e-9                  # as in the deck
TRIM_SPAN = 1e-9               # as in the deck
TRIM_AGREE = 1e-3              # deck count against the waveform
COLUMNS = ["run", "band", "vctrl_v", "trim", "freq_hz", "vce_v"]


def read_runs(path):
    """Rows of ring_runs.txt in run order, checked against the deck's run list."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise ValueError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, need {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(np.isfinite(values)) or values[4] <= 0 or values[5] <= 0:
            raise ValueError(f"{path}:{number}: bad frequency or VCE in {' '.join(fields)}")
        rows.append(dict(zip(COLUMNS, values)))
    count = BANDS * len(LIMITS) + TUNING + len(CODES)
    if len(rows) != count:
        raise ValueError(f"{path}: {len(rows)} runs, need {count}")
    for index, row in enumerate(rows):
        if row["run"] != index:
            raise ValueError(f"{path}: run {row['run']:g} in place of run {index}")
    return rows


def band_table(rows):
    """freq[band][limit] from the band sweep."""
    table = np.zeros((BANDS, len(LIMITS)))
    for row in rows[:BANDS * len(LIMITS)]:
        band, index = int(row["band"]), LIMITS.index(round(row["vctrl_v"], 3))
        table[band, index] = row["freq_hz"]
    if np.any(table <= 0):
        raise ValueError("band sweep is incomplete")
    return table


def nearest_band(table, target=TARGET_HZ):
    return int(np.argmin(np.abs(table[:, 1] - target)))


def crossing(vctrl, freq, target=TARGET_HZ):
    """vctrl where the tuning curve reaches target, and the slope there in Hz/V."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl must rise")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("tuning curve is not monotonic")
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target / 1e9:g} GHz lies outside {freq[0] / 1e9:.3f} to {freq[-1] / 1e9:.3f} GHz")
    volts = float(np.interp(target, freq, vctrl))

    # Quadratic through the three points nearest the crossing.
    nearest = np.sort(np.argsort(np.abs(vctrl - volts))[:3])
    fit = np.polyfit(vctrl[nearest], freq[nearest], 2)
    slope = float(np.polyval(np.polyder(fit), volts))
    return volts, slope


def trim_frequencies(path, trims):
    """Frequency of each trim run over the same span of time, from its waveform in ring_trim.txt,
    where a run's segment starts again as time steps back. A count of whole periods starts at
    the first rise after SETTLE, which lies a period later in some runs than in their
    neighbours, and the ring is still speeding up then."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: need rows of time and the ring's differential output")
    parts = waves.segments(data)
    if len(parts) != len(trims):
        raise ValueError(f"{path}: {len(parts)} waveforms for {len(trims)} trim runs")
    frequencies = []
    for part, row in zip(parts, trims):
        freq = clock.frequency_between(part[:, 0], part[:, 1], 0.0, SETTLE, SETTLE + TRIM_SPAN)
        if abs(freq / row["freq_hz"] - 1) > TRIM_AGREE:
            raise ValueError(f"trim run {row['run']:g}: waveform gives {freq / 1e9:.5f} GHz, deck {row['freq_hz'] / 1e9:.5f} GHz")
        frequencies.append(row | {"freq_hz": freq})
    return frequencies


def trim_steps(trims):
    """Steps in % between the neighbouring codes of the run list, keyed by the lower code."""
    freq = {int(row["trim"]): row["freq_hz"] for row in trims}
    if sorted(freq) != list(CODES) or len(freq) != len(trims):
        raise ValueError("trim runs are not the codes of the run list")
    return {code: ring.trim_steps_pct([freq[code], freq[code + 1]])[0]
            for code in CODES if code + 1 in freq}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    rows = read_runs(folder / "ring_runs.txt")
    table = band_table(rows)

    # BANDS
    f_bottom, f_top = table[:, 0], table[:, 2]
    overlap = ring.overlap_min_pct(f_bottom, f_top)

    # BAND FOR N = 12
    sweep = BANDS * len(LIMITS)
    tuning = rows[sweep:sweep + TUNING]
    trims = rows[sweep + TUNING:]
    band = nearest_band(table)
    if any(int(row["band"]) != band for row in tuning + trims):
        raise ValueError(f"deck chose band {tuning[0]['band']:g}, nearest to 3.6 GHz is {band}")
    vctrl_n12, kvco = crossing([row["vctrl_v"] for row in tuning], [row["freq_hz"] for row in tuning])

    # TRIM
    if [int(row["trim"]) for row in trims] != list(CODES):
        raise ValueError("trim runs are not the codes of the run list in order")
    steps = trim_steps(trim_frequencies(folder / "ring_trim.txt", trims))
    lsb_max = max(steps.values())
    step_min = min(steps.values())

    # WAVEFORM OF THE N = 12 BAND AT 0.6 V
    # The deck's own count and the measurement package must agree on this run.
    wave = waves.read_wrdata(folder / "ring_wave.txt")
    t = wave["time"]
    freq_wave = clock.frequency(t, wave["v(outp)"] - wave["v(outn)"], 0.0, SETTLE)
    freq_deck = tuning[5]["freq_hz"]
    if abs(freq_wave / freq_deck - 1) > 0.005:
        raise ValueError(f"waveform gives {freq_wave / 1e9:.4f} GHz, deck {freq_deck / 1e9:.4f} GHz")
    total = (power.average_mw(t, wave["i(vvcc)"], wave["v(vcc)"], SETTLE, t[-1])
             + power.average_mw(t, wave["i(vvdd)"], wave["v(vdd)"], SETTLE, t[-1]))

    # TABLE FOR THE DATASHEET
    with open(folder / "ring_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "freq_ghz"])
        for row in rows[:sweep + TUNING]:
            writer.writerow([int(row["band"]), f"{row['vctrl_v']:.3f}", f"{row['freq_hz'] / 1e9:.4f}"])

    print(f"fmin_ghz = {f_bottom[0] / 1e9:.4f}")
    print(f"fmax_ghz = {f_top[-1] / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.3f}")
    print(f"trim_lsb_max_pct = {lsb_max:.4f}")
    print(f"trim_step_min_pct = {step_min:.4f}")
    print(f"vce_max_v = {max(row['vce_v'] for row in rows):.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"band_n12 = {band}")
    print(f"vctrl_n12 = {vctrl_n12:.4f}")
    print(f"power_mw = {total:.3f}")


if __name__ == "__main__":
    main()
