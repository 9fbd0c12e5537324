import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import clock, power, waves

SETTLE = 8e-9   # divider bias and coupling caps settled
RING_HZ = (3.5e9, 3.7e9)   # the ring's 3.6 GHz operating point, with its start-up drift

# COLLECTOR AND EMITTER OF EVERY DIVIDER HBT
HBT_NODES = [
    ("v(vcc)", "v(xdiv.cks_p)"), ("v(vcc)", "v(xdiv.cks_n)"),
    ("v(xdiv.mt)", "v(xdiv.tm)"), ("v(xdiv.mh)", "v(xdiv.tm)"),
    ("v(in)", "v(xdiv.mt)"), ("v(ip)", "v(xdiv.mt)"),
    ("v(in)", "v(xdiv.mh)"), ("v(ip)", "v(xdiv.mh)"),
    ("v(xdiv.st)", "v(xdiv.ts)"), ("v(xdiv.sh)", "v(xdiv.ts)"),
    ("v(qn)", "v(xdiv.st)"), ("v(qp)", "v(xdiv.st)"),
    ("v(qn)", "v(xdiv.sh)"), ("v(qp)", "v(xdiv.sh)"),
]
PHASES = ["v(out_i)", "v(out_q)", "v(out_ib)", "v(out_qb)"]


def main():
    wave = waves.read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "iq_wave.txt")
    t = wave["time"]
    level = float(np.mean(wave["v(vdd)"])) / 2
    settled = t >= SETTLE

    # RING
    ring_hz = clock.frequency(t, wave["v(ckp)"] - wave["v(ckn)"], 0.0, SETTLE)
    if not RING_HZ[0] <= ring_hz <= RING_HZ[1]:
        raise ValueError(f"ring runs at {ring_hz / 1e9:.3f} GHz, outside {RING_HZ[0] / 1e9:g} to {RING_HZ[1] / 1e9:g} GHz")

    # PHASE AND DUTY
    errors = []
    for first, second in zip(PHASES, PHASES[1:] + PHASES[:1]):
        errors.append(abs(clock.phase_deg(t, wave[first], wave[second], level, SETTLE) - 90.0))
    duties = [clock.duty(t, wave[name], level, SETTLE) for name in PHASES]

    # STRESS AND POWER
    vce = max(float(np.max(wave[c][settled] - wave[e][settled])) for c, e in HBT_NODES)
    total = (power.average_mw(t, wave["i(vvcc)"], wave["v(vcc)"], SETTLE, t[-1])
             + power.average_mw(t, wave["i(vvdd)"], wave["v(vdd)"], SETTLE, t[-1]))

    print(f"ring_ghz = {ring_hz / 1e9:.4f}")
    print(f"phase_error_deg = {max(errors):.3f}")
    print(f"duty_min_pct = {min(duties):.3f}")
    print(f"duty_max_pct = {max(duties):.3f}")
    print(f"vce_max_v = {vce:.4f}")
    print(f"power_mw = {total:.3f}")


if __name__ == "__main__":
    main()
