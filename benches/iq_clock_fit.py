"""Ring clock terms for the divider and buffer bench, fitted to an iq bench run.

    python3 benches/iq_clock_fit.py IQ_RUN [MISMATCH_RUN]

IQ_RUN is the folder of a nominal iq bench run at one corner (its iq_wave.txt). The loaded
clock there, half of v(ckp) - v(ckn) and the mean of the two over the last 20 periods, is fitted
by its odd harmonics 1 to 7 and its common mode with the second harmonic. With only IQ_RUN, the
source terms are the fit itself. With MISMATCH_RUN, a nominal run of benches/iq_mismatch.sp at the
same corner, each term is scaled and turned by the ratio of the IQ_RUN fit to the clock that this
run loaded, so that the divider's load on the 370 Ohm source is taken out. The terms are printed
as the at table of a signoff row.
"""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import clock, spectrum, waves  # noqa: E402

PERIODS = 20
ODD = (1, 3, 5, 7)
PHASE = {"h1": "p1", "h3": "p3", "h5": "p5", "h7": "p7", "c2": "q2"}   # each term's phase parameter


def fit(wave_file):
    """Frequency, common mode, and the terms (amplitude, degrees from the fundamental) by name."""
    wave = waves.read_wrdata(wave_file)
    t = wave["time"]
    half = (wave["v(ckp)"] - wave["v(ckn)"]) / 2
    common = (wave["v(ckp)"] + wave["v(ckn)"]) / 2
    frequency = clock.frequency(t, half, 0.0, t[-1] - (PERIODS + 1) / 3.6e9)
    _, lines = spectrum.harmonics(t, half, frequency, 7, PERIODS)
    cm, cm_lines = spectrum.harmonics(t, common, frequency, 2, PERIODS)
    turn = np.angle(lines[0])
    terms = {}
    for k in ODD:
        terms[f"h{k}"] = (abs(lines[k - 1]), np.degrees(np.angle(lines[k - 1]) - k * turn))
    terms["c2"] = (abs(cm_lines[1]), np.degrees(np.angle(cm_lines[1]) - 2 * turn))
    return frequency, cm, terms


def deck_params(run_sp):
    """The at params that a run of benches/iq_mismatch.sp was given (the last .param wins)."""
    params = {}
    for line in pathlib.Path(run_sp).read_text().splitlines():
        for name, value in re.findall(r"\b(h\d|p\d|c2|q2|cm_drop)\s*=\s*([-+0-9.eE]+)", line):
            params[name] = float(value)
    return params


def supply(run_sp):
    """vcc of a run: the last value that a .param line gives it."""
    values = re.findall(r"^\.param\b.*?\bvcc\s*=\s*([0-9.]+)", pathlib.Path(run_sp).read_text(), re.M)
    if not values:
        raise ValueError(f"{run_sp}: no .param vcc")
    return float(values[-1])


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    iq_run = pathlib.Path(argv[1])
    frequency, cm, target = fit(iq_run / "iq_wave.txt")
    out = {}
    if len(argv) == 2:
        for name, (amplitude, phase) in target.items():
            out[name] = amplitude
            out[PHASE[name]] = wrap(phase)
        cm_drop = supply(iq_run / "run.sp") - cm
    else:
        run = pathlib.Path(argv[2])
        given = deck_params(run / "run.sp")
        _, loaded_cm, loaded = fit(run / "iq_mismatch_wave.txt")
        for name, (amplitude, phase) in target.items():
            phase_name = PHASE[name]
            out[name] = given[name] * amplitude / loaded[name][0]
            out[phase_name] = wrap(given.get(phase_name, 0.0) + phase - loaded[name][1])
        cm_drop = given["cm_drop"] - (cm - loaded_cm)
    print(f"# fitted clock {frequency / 1e9:.4f} GHz, common mode {cm:.4f} V")
    table = ", ".join(f"{name} = {value:.5g}" for name, value in out.items() if name != "p1")
    table += f", cm_drop = {cm_drop:.5g}"
    print(f"at = {{{table}}}")


if __name__ == "__main__":
    main(sys.argv)
