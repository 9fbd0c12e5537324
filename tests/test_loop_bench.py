import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

VDD = 1.2
T = loop.T_REF
RELEASE = 10e-9
FIRST_REF = 12e-9
STEP_INDEX = 14                 # reference edge at which the step arrives


def square(t, rises, width):
    high = np.zeros_like(t)
    for rise in rises:
        high = np.maximum(high, np.clip(((t - rise) / 20e-12) + 0.5, 0, 1) * np.clip(((rise + width - t) / 20e-12) + 0.5, 0, 1))
    return VDD * high


def run(errors, release=RELEASE, step=True, spur_dbc=-40.0):
    """Waveforms of a loop whose feedback edge k lags reference edge k by errors[k]."""
    t = np.arange(0, FIRST_REF + (len(errors) + 1) * T, 5e-12)
    ref = FIRST_REF + T * np.arange(len(errors))
    if step:
        ref[STEP_INDEX:] -= loop.PHASE_STEP
    fb = ref + np.asarray(errors)
    carrier = 2 * np.pi * loop.F_TARGET * t
    sideband = 10 ** (spur_dbc / 20)
    ring = 0.3 * (np.sin(carrier) + sideband * np.sin(carrier + 2 * np.pi * loop.F_REF * t))
    return {
        "time": t,
        "v(ref)": square(t, ref, T / 2),
        "v(fb)": square(t, fb, T / 2),
        "v(cp_en)": VDD * np.clip((t - release) / 100e-12, 0, 1),
        "v(vctrl)": np.full_like(t, 0.6),
        "v(xcore.ring_p)": ring / 2 + 2.2,
        "v(xcore.ring_n)": -ring / 2 + 2.2,
        "i(vvcc)": np.full_like(t, -10e-3),
        "i(vvdd)": np.full_like(t, -2e-3),
        "v(vcc)": np.full_like(t, 2.5),
        "v(vdd)": np.full_like(t, VDD),
    }


def errors_ps(*values):
    return [value * 1e-12 for value in values]


SETTLED = errors_ps(650, 500, 300, 120, 60, 40, 30, 20, 10, 25, 80, 15, 10, 5,
                    1005, 700, 400, 150, 90, 60)


def test_known_loop():
    values = loop.figures(run(SETTLED), VDD)
    assert values["start_error_ps"] == pytest.approx(650, abs=1)
    # the ten edges before the step hold 60 ... 5, and 80 is the largest
    assert values["lock_error_ps"] == pytest.approx(80, abs=1)
    assert values["step_peak_ps"] == pytest.approx(1005, abs=1)
    assert values["power_mw"] == pytest.approx(25.0 + 2.4, rel=1e-6)
    assert values["ring_ghz"] == pytest.approx(3.6, rel=1e-4)
    assert values["ref_spur_dbc"] == pytest.approx(-40, abs=0.5)
    assert values["release_ns"] == pytest.approx(RELEASE * 1e9 + 0.05, abs=0.01)
    assert values["step_ns"] == pytest.approx((FIRST_REF + STEP_INDEX * T - loop.PHASE_STEP) * 1e9, abs=0.01)
    assert values["step_settled"] == 1


def test_lock_error_takes_the_largest_magnitude_in_either_order():
    early = list(SETTLED)
    early[4], early[12] = 90e-12, -130e-12
    assert loop.figures(run(early), VDD)["lock_error_ps"] == pytest.approx(130, abs=1)
    late = list(SETTLED)
    late[4], late[12] = -130e-12, 90e-12
    assert loop.figures(run(late), VDD)["lock_error_ps"] == pytest.approx(130, abs=1)


def test_leading_feedback_counts_as_error():
    leading = [-value for value in SETTLED]
    values = loop.figures(run(leading), VDD)
    assert values["start_error_ps"] == pytest.approx(650, abs=1)
    assert values["lock_error_ps"] == pytest.approx(80, abs=1)


def test_unsettled_step_is_flagged():
    values = loop.figures(run(SETTLED[:-2] + errors_ps(400, 300)), VDD)
    assert values["step_settled"] == 0


def test_no_release_fails():
    with pytest.raises(loop.BenchError, match="cp_en"):
        loop.figures(run(SETTLED, release=1.0), VDD)


def test_no_step_fails():
    with pytest.raises(loop.BenchError, match="shortened"):
        loop.figures(run(SETTLED, step=False), VDD)


def test_too_few_cycles_before_the_step_fails():
    with pytest.raises(loop.BenchError, match="ten reference cycles"):
        loop.figures(run(SETTLED, release=FIRST_REF + 6 * T), VDD)


def test_dead_feedback_fails():
    data = run(SETTLED)
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(loop.BenchError, match="did not run"):
        loop.figures(data, VDD)


def test_rusage_is_read_and_its_absence_fails():
    output = "Accepted timepoints = 1234\nTotal analysis time (seconds) = 56.5\n"
    assert loop.run_cost(output) == {"points": 1234, "cpu_s": 56.5}
    with pytest.raises(loop.BenchError):
        loop.run_cost("Accepted timepoints = 1234\n")
