"""Agreement of two loop runs on the same reference phase step."""

import math

import numpy as np

SETTLE_FRACTION = 0.1       # settling band, as a fraction of the step's first error
MIN_OVERSHOOT = 0.02        # smallest overshoot, as a fraction of the step, that can be compared
CONFIRM_CYCLES = 5          # edges inside the band after the settling point


def _edges(t_ref_edges, errors):
    t = np.asarray(t_ref_edges, dtype=float).ravel()
    e = np.asarray(errors, dtype=float).ravel()
    if len(t) != len(e):
        raise ValueError(f"{len(t)} reference edges and {len(e)} errors")
    if len(t) < 3:
        raise ValueError(f"{len(t)} reference edges, need at least 3")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))):
        raise ValueError("edge times or errors hold a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("reference edge times do not strictly increase")
    return t, e


def step_response(t_ref_edges, errors, step_time):
    """Overshoot and settling time of the phase error after a reference phase step.

    t_ref_edges are the reference edges of one run and errors the phase error at each
    (feedback minus reference). The step edge is the edge within one and a half periods
    of step_time at which the error jumps most, so two runs whose references differ in
    phase can share one step_time. Its error must be the largest after it. The first edge after a step carries the
    whole step in any loop, so the figures are the overshoot (the largest error of the
    other sign) and the time from the step edge until the error stays inside the settling
    band, SETTLE_FRACTION of the step edge's error. The settling point is interpolated
    between the last edge outside the band and the next one.

    Returns dict: step, overshoot, settle (in the units given) and step_index.
    """
    t, e = _edges(t_ref_edges, errors)
    if not math.isfinite(step_time):
        raise ValueError(f"step time {step_time!r} is not finite")
    period = float(np.median(np.diff(t)))
    near = np.flatnonzero((np.abs(t - step_time) <= 1.5 * period) & (np.arange(len(t)) > 0))
    if not len(near):
        raise ValueError("no reference edge near the step time")
    index = int(near[np.argmax(np.abs(e[near] - e[near - 1]))])
    if abs(e[index] - e[index - 1]) < 0.5 * np.max(np.abs(e[index:])):
        raise ValueError("no step near the step time")

    after = e[index:]
    step = after[0]
    if step == 0 or np.max(np.abs(after)) > abs(step) * 1.001:
        raise ValueError("the step edge does not carry the largest error after the step")
    sign = math.copysign(1.0, step)

    overshoot = float(np.max(-sign * after))
    if overshoot < MIN_OVERSHOOT * abs(step):
        raise ValueError(f"overshoot {overshoot:.3g} is under {MIN_OVERSHOOT:.0%} of the step")

    band = SETTLE_FRACTION * abs(step)
    if 0.7 * band < overshoot < 1.3 * band:
        raise ValueError(f"overshoot {overshoot:.3g} lies at the settling band {band:.3g}, so the settling time would jump")
    outside = np.flatnonzero(np.abs(after) > band)
    last = int(outside[-1])
    if len(after) - 1 - last < CONFIRM_CYCLES:
        raise ValueError(f"the error is inside the band for only {len(after) - 1 - last} edges at the end of the run")
    high, low = abs(after[last]), abs(after[last + 1])
    t_settle = t[index + last] + (high - band) / (high - low) * (t[index + last + 1] - t[index + last])
    return {"step": float(step), "overshoot": overshoot, "settle": float(t_settle - t[index]), "step_index": index}


def agree(t_ref_edges_a, errors_a, t_ref_edges_b, errors_b, step_time, step_time_b=None):
    """Absolute percentages of run a (the model) against run b (the transistors).

    Both runs take the same step, run a within a period of step_time and run b within a
    period of step_time_b (step_time if not given). Returns peak_pct, the overshoot of a
    against that of b, and settle_pct, the settling time of a against that of b, each as
    |a - b| / b in percent.
    """
    a = step_response(t_ref_edges_a, errors_a, step_time)
    b = step_response(t_ref_edges_b, errors_b, step_time if step_time_b is None else step_time_b)
    return {
        "peak_pct": abs(a["overshoot"] - b["overshoot"]) / b["overshoot"] * 100.0,
        "settle_pct": abs(a["settle"] - b["settle"]) / b["settle"] * 100.0,
    }
