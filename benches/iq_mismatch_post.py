"""Phase error and duty of the divider and buffer bench, over its last 7.5 ns."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import iq_post  # noqa: E402
from measure import clock, waves  # noqa: E402

STOP = 30e-9   # t_stop of the deck
WINDOW = 7.5e-9
CLOCK_HZ = (3.59e9, 3.61e9)   # the source runs at 3.6 GHz


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    wave = waves.read_wrdata(folder / "iq_mismatch_wave.txt")
    t = wave["time"]
    if t[-1] < STOP * 0.999:
        raise ValueError(f"the record ends at {t[-1] * 1e9:.2f} ns, before {STOP * 1e9:g} ns")
    start = STOP - WINDOW
    clock_hz = clock.frequency(t, wave["v(ckp)"] - wave["v(ckn)"], 0.0, start)
    if not CLOCK_HZ[0] <= clock_hz <= CLOCK_HZ[1]:
        raise ValueError(f"the clock runs at {clock_hz / 1e9:.4f} GHz, not 3.6 GHz")
    level = float(np.mean(wave["v(vdd)"][t >= start])) / 2
    phase_error, duty_min, duty_max = iq_post.quadrature(wave, level, start)
    print(f"clock_ghz = {clock_hz / 1e9:.4f}")
    print(f"phase_error_deg = {phase_error:.3f}")
    print(f"duty_min_pct = {duty_min:.3f}")
    print(f"duty_max_pct = {duty_max:.3f}")


if __name__ == "__main__":
    main()
