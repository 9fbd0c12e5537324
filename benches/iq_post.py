import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import mmd_lv  # noqa: E402
import mmd_post  # noqa: E402
from measure import clock, power, waves  # noqa: E402

SETTLE = 80e-9   # t_settle of the deck
WINDOW = 6e-9   # measured from SETTLE on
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


BUFFERS = ("xbuf_i", "xbuf_ib", "xbuf_q", "xbuf_qb")
LV_CELLS = ["cml2cmos"]


def buffer_lv(path, deck=pathlib.Path(__file__).resolve().parent / "iq.sp"):
    """Overshoot and steady lv figures of the four output buffers, with the pairs that set them."""
    found = mmd_post.lv_voltages(path, cases=1)
    expected = {mmd_lv.item(pair) for pair in mmd_lv.pairs(deck.read_text(), mmd_lv.cell_texts(LV_CELLS), BUFFERS)}
    if set(found) != expected:
        raise ValueError(f"{path} holds {len(found)} pairs, the buffers have {len(expected)}")
    return mmd_post.lv_worst(found), mmd_post.lv_worst(found, which=1)


def quadrature(wave, level, start):
    """Largest departure from 90 degrees between neighbouring phases, and the lowest and highest
    duty cycle of the four, all at level from start on."""
    t = wave["time"]
    errors = [abs(clock.phase_deg(t, wave[first], wave[second], level, start) - 90.0)
              for first, second in zip(PHASES, PHASES[1:] + PHASES[:1])]
    duties = [clock.duty(t, wave[name], level, start) for name in PHASES]
    return max(errors), min(duties), max(duties)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    wave = waves.read_wrdata(folder / "iq_wave.txt")
    t = wave["time"]
    settled = t >= SETTLE
    if t[-1] < SETTLE + WINDOW:
        raise ValueError(f"the record ends at {t[-1] * 1e9:.2f} ns, before {(SETTLE + WINDOW) * 1e9:g} ns")
    level = float(np.mean(wave["v(vdd)"][settled])) / 2

    # RING
    ring_hz = clock.frequency(t, wave["v(ckp)"] - wave["v(ckn)"], 0.0, SETTLE)
    if not RING_HZ[0] <= ring_hz <= RING_HZ[1]:
        raise ValueError(f"ring runs at {ring_hz / 1e9:.3f} GHz, outside {RING_HZ[0] / 1e9:g} to {RING_HZ[1] / 1e9:g} GHz")

    # PHASE AND DUTY
    phase_error, duty_min, duty_max = quadrature(wave, level, SETTLE)

    # STRESS AND POWER
    vce = max(float(np.max(wave[c][settled] - wave[e][settled])) for c, e in HBT_NODES)
    total = (power.average_mw(t, wave["i(vvcc)"], wave["v(vcc)"], SETTLE, t[-1])
             + power.average_mw(t, wave["i(vvdd)"], wave["v(vdd)"], SETTLE, t[-1]))

    print(f"ring_ghz = {ring_hz / 1e9:.4f}")
    print(f"phase_error_deg = {phase_error:.3f}")
    print(f"duty_min_pct = {duty_min:.3f}")
    print(f"duty_max_pct = {duty_max:.3f}")
    print(f"vce_max_v = {vce:.4f}")
    print(f"power_mw = {total:.3f}")

    # LV DEVICES OF THE OUTPUT BUFFERS
    (overshoot, overshoot_pair), (steady, steady_pair) = buffer_lv(folder / "iq_lv.txt")
    print(f"lv_overshoot_v = {overshoot:.4f}")
    print(f"lv_steady_v = {steady:.4f}")
    print(f"buffer lv peak across {overshoot_pair}, held level across {steady_pair}")


if __name__ == "__main__":
    main()
