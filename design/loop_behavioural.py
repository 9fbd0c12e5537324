"""Figures of the behavioural loop: plan bandwidth and margin, then lock and step from the run."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import clock, loop, waves  # noqa: E402

# PLAN VALUES (as in loop_behavioural.sp)
ICP, KVCO, N_TOTAL = 50e-6, 1.5e9, 24
R1, C1, C2 = 4.0e3, 65e-12, 5.2e-12
T_STEP, F_REF = 700e-9, 150e6


def main(path):
    plan = loop.closed_loop(ICP, KVCO, N_TOTAL, R1, C1, C2)
    print(f"bandwidth_mhz = {plan['bandwidth_hz'] / 1e6:.3f}")
    print(f"crossover_mhz = {plan['crossover_hz'] / 1e6:.3f}")
    print(f"margin_deg = {plan['margin_deg']:.1f}")
    print(f"peaking_db = {plan['peaking_db']:.2f}")

    data = waves.read_wrdata(path)
    time = data["time"]
    ref = clock.crossings(time, data["v(refa)"], 0.5, "rise")
    fb = clock.crossings(time, data["v(fba)"], 0.5, "rise")
    errors = clock.edge_errors(ref, fb) * 1e12
    before = (ref > T_STEP - 10 / F_REF) & (ref < T_STEP)
    after = ref > T_STEP
    print(f"start_error_ps = {errors[0]:.1f}")
    print(f"lock_error_ps = {np.max(np.abs(errors[before])):.1f}")
    print(f"step_peak_ps = {np.max(np.abs(errors[after])):.1f}")

    # settling: last reference edge after the step with more than 100 ps of error
    late = np.nonzero(after & (np.abs(errors) > 100))[0]
    print(f"step_settle_ns = {(ref[late[-1]] - T_STEP) * 1e9:.1f}")


if __name__ == "__main__":
    main(sys.argv[1])
