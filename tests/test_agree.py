import math

import numpy as np
import pytest

from measure import agree

T = 1 / 150e6
PS = 1e-12


def charge_pump_loop(kvco=2.19e9, icp=34e-6, n_total=24, r1=4e3, c1=65e-12, c2=5.2e-12,
                     cycles=160, step_at=10, step=1e-9):
    """Event-driven charge-pump loop: tri-state PFD, pump, second-order filter, linear ring.

    The reference moves step earlier at edge step_at. Returns the reference edges and the
    phase error at each (feedback minus reference).
    """
    c_total = c1 + c2
    rate = 1 / (r1 * c1) + 1 / (r1 * c2)
    f0 = n_total / T

    def advance(tau, charge, split, phase, current):
        # charge: mean filter voltage, split: vctrl minus the C1 node, phase in ring cycles
        final = current / (c2 * rate)
        decay = math.exp(-rate * tau)
        vctrl_area = (charge * tau + current * tau ** 2 / (2 * c_total)
                      + c1 / c_total * (final * tau + (split - final) * (1 - decay) / rate))
        return charge + current * tau / c_total, final + (split - final) * decay, phase + f0 * tau + kvco * vctrl_area

    # two edges more than returned, so the last one has its feedback edge on either side
    refs = T * np.arange(1, cycles + 3) - np.where(np.arange(cycles + 2) >= step_at, step, 0.0)
    state = (0.0, 0.0, 0.0)
    now, current, up, down = 0.0, 0.0, False, False
    k_ref, k_fb, fbs = 0, 1, []
    while k_ref < len(refs):
        target = k_fb * n_total
        low, high = 0.0, 2 * T
        if advance(high, *state, current)[2] < target:
            t_fb = math.inf
        else:
            for _ in range(60):
                middle = (low + high) / 2
                low, high = (middle, high) if advance(middle, *state, current)[2] < target else (low, middle)
            t_fb = now + high
        if refs[k_ref] <= t_fb:
            state = advance(refs[k_ref] - now, *state, current)
            now, k_ref = refs[k_ref], k_ref + 1
            up, down = (False, False) if down else (True, False)
        else:
            state = advance(t_fb - now, *state, current)
            now, k_fb = t_fb, k_fb + 1
            fbs.append(t_fb)
            up, down = (False, False) if up else (False, True)
        current = icp if up else -icp if down else 0.0
    fbs = np.array(fbs)
    after = np.clip(np.searchsorted(fbs, refs), 1, len(fbs) - 1)
    nearest = np.where(np.abs(fbs[after - 1] - refs) < np.abs(fbs[after] - refs), fbs[after - 1], fbs[after])
    return refs[:cycles], (nearest - refs)[:cycles], refs[step_at]


# KNOWN ANSWER
# Step at edge 5: 1000 ps, overshoot 250 ps, band 100 ps crossed two thirds of the way from edge 12 to 13.
KNOWN_AFTER = [1000, 600, 200, -150, -250, -200, -150, -120, -90, -60, -40, -30, -20, -10, -5]


def known(after=KNOWN_AFTER):
    errors = np.array([0, 3, -2, 1, 0] + list(after), dtype=float) * PS
    return T * np.arange(len(errors)), errors, 5 * T


def test_known_answer():
    t, errors, step = known()
    response = agree.step_response(t, errors, step)
    assert response["step"] == pytest.approx(1000 * PS)
    assert response["overshoot"] == pytest.approx(250 * PS)
    assert response["settle"] == pytest.approx((7 + 2 / 3) * T)


@pytest.mark.parametrize("offset", [-0.9, -0.3, 0.3, 0.9])
def test_step_time_need_not_sit_on_the_edge(offset):
    t, errors, step = known()
    assert agree.step_response(t, errors, step + offset * T)["settle"] == pytest.approx((7 + 2 / 3) * T)


def test_negative_step_gives_the_same_figures():
    t, errors, step = known()
    response = agree.step_response(t, -errors, step)
    assert response["overshoot"] == pytest.approx(250 * PS)
    assert response["settle"] == pytest.approx((7 + 2 / 3) * T)


def test_known_percentages_in_both_orders():
    t, errors_b, step = known()
    after = list(KNOWN_AFTER)
    after[4] = -300
    _, errors_a, _ = known(after)
    match = agree.agree(t, errors_a, t, errors_b, step)
    assert match["peak_pct"] == pytest.approx(20.0)
    assert match["settle_pct"] == pytest.approx(0.0, abs=1e-9)
    assert agree.agree(t, errors_b, t, errors_a, step)["peak_pct"] == pytest.approx(50 / 3)


# REAL LOOP RESPONSES

def test_loop_response_has_the_expected_shape():
    t, errors, step = charge_pump_loop()
    response = agree.step_response(t, errors, step)
    assert response["overshoot"] / response["step"] == pytest.approx(0.21, abs=0.03)
    assert 60 * T < response["settle"] < 85 * T


def test_same_loop_agrees():
    t_a, errors_a, step = charge_pump_loop(kvco=0.97 * 2.19e9)
    t_b, errors_b, _ = charge_pump_loop()
    for first, second in (((t_a, errors_a), (t_b, errors_b)), ((t_b, errors_b), (t_a, errors_a))):
        match = agree.agree(*first, *second, step)
        assert match["peak_pct"] < 5 and match["settle_pct"] < 5


def test_ring_gain_scaled_by_0p7_fails_in_both_orders():
    t_model, errors_model, step = charge_pump_loop(kvco=0.7 * 2.19e9)
    t_chip, errors_chip, _ = charge_pump_loop()
    for first, second in (((t_model, errors_model), (t_chip, errors_chip)),
                          ((t_chip, errors_chip), (t_model, errors_model))):
        match = agree.agree(*first, *second, step)
        assert max(match["peak_pct"], match["settle_pct"]) > 20


def test_steps_at_different_edges_compare_with_two_step_times():
    t_chip, errors_chip, step = charge_pump_loop()
    t_model, errors_model, _ = charge_pump_loop(kvco=0.7 * 2.19e9)
    shift = 90 * T
    match = agree.agree(t_chip + shift, errors_chip, t_chip, errors_chip, step + shift, step)
    assert match["peak_pct"] == pytest.approx(0, abs=1e-9)
    assert match["settle_pct"] == pytest.approx(0, abs=1e-9)
    for first, second, times in (((t_model + shift, errors_model), (t_chip, errors_chip), (step + shift, step)),
                                 ((t_chip + shift, errors_chip), (t_model, errors_model), (step + shift, step))):
        match = agree.agree(*first, *second, *times)
        assert max(match["peak_pct"], match["settle_pct"]) > 20
    with pytest.raises(ValueError, match="no reference edge"):
        agree.agree(t_chip + shift, errors_chip, t_chip, errors_chip, step)


# BAD INPUT

def test_run_that_ends_before_settling_fails():
    t, errors, step = charge_pump_loop(cycles=60)
    with pytest.raises(ValueError, match="inside the band"):
        agree.step_response(t, errors, step)


def test_overdamped_response_has_no_overshoot_to_compare():
    t, errors, step = known([1000, 700, 500, 300, 200, 120, 80, 50, 30, 20, 10, 5, 2, 1, 0])
    with pytest.raises(ValueError, match="overshoot"):
        agree.step_response(t, errors, step)


def test_overshoot_at_the_band_fails():
    t, errors, step = known([1000, 600, 200, -50, -100, -95, -80, -60, -40, -30, -20, -10, -5, -2, 0])
    with pytest.raises(ValueError, match="band"):
        agree.step_response(t, errors, step)


def test_step_time_far_from_the_step_fails():
    t, errors, step = known()
    with pytest.raises(ValueError, match="no step"):
        agree.step_response(t, errors, step + 7 * T)


def test_step_that_grows_after_its_edge_fails():
    t, errors, step = known([500, 1000, 600, 200, -150, -250, -200, -150, -120, -90, -60, -40, -30, -20, -10, -5])
    with pytest.raises(ValueError, match="largest error"):
        agree.step_response(t, errors, step)


def test_step_outside_the_run_fails():
    t, errors, step = known()
    with pytest.raises(ValueError, match="no reference edge"):
        agree.step_response(t, errors, t[-1] + 2 * T)


def test_runs_whose_references_differ_in_phase_share_the_step_time():
    t_a, errors_a, step = charge_pump_loop()
    shift = 0.45 * T
    match = agree.agree(t_a + shift, errors_a, t_a, errors_a, step)
    assert match["peak_pct"] == pytest.approx(0, abs=1e-9)
    assert match["settle_pct"] == pytest.approx(0, abs=1e-9)
    match = agree.agree(t_a - shift, errors_a, t_a, errors_a, step)
    assert match["settle_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "empty", "backwards", "text"])
def test_garbled_input_fails_in_either_place(garble):
    t, errors, step = known()
    bad_t, bad_errors = t.copy(), errors.copy()
    if garble == "nan":
        bad_errors[8] = np.nan
    elif garble == "short":
        bad_errors = bad_errors[:-1]
    elif garble == "empty":
        bad_t, bad_errors = [], []
    elif garble == "backwards":
        bad_t[3], bad_t[4] = bad_t[4], bad_t[3]
    else:
        bad_errors = ["1e-12"] * (len(t) - 1) + ["one"]
    with pytest.raises(ValueError):
        agree.agree(bad_t, bad_errors, t, errors, step)
    with pytest.raises(ValueError):
        agree.agree(t, errors, bad_t, bad_errors, step)
