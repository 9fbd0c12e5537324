import pytest

from measure import ring


def test_overlap_values():
    f_bottom = [2.0, 2.5, 3.0]
    f_top = [2.5 * 1.079, 3.0 * 1.081, 3.7]
    assert ring.overlap_pct(f_bottom, f_top) == pytest.approx([7.9, 8.1])


def test_overlap_min_in_both_orders():
    assert ring.overlap_min_pct([2.0, 2.5, 3.0], [2.5 * 1.079, 3.0 * 1.081, 3.7]) == pytest.approx(7.9)
    assert ring.overlap_min_pct([2.0, 2.5, 3.0], [2.5 * 1.081, 3.0 * 1.079, 3.7]) == pytest.approx(7.9)


def test_gap_is_negative():
    assert ring.overlap_pct([2.0, 2.5], [2.4, 3.0]) == pytest.approx([-4.0])


@pytest.mark.parametrize("f_bottom, f_top", [
    ([2.0, 2.5, 3.0], [2.6, 3.1]),
    ([2.0], [2.6]),
    ([2.0, 0.0], [2.6, 3.1]),
    ([2.0, float("nan")], [2.6, 3.1]),
])
def test_overlap_bad_input_raises(f_bottom, f_top):
    with pytest.raises(ValueError):
        ring.overlap_pct(f_bottom, f_top)
    with pytest.raises(ValueError):
        ring.overlap_min_pct(f_bottom, f_top)


def test_trim_steps_with_negative_step():
    freqs = [3.00, 3.03, 3.0603, 3.029697, 3.09]
    steps = ring.trim_steps_pct(freqs)
    assert steps == pytest.approx([1.0, 1.0, -1.0, 100 * (3.09 / 3.029697 - 1)])
    assert ring.trim_lsb_max_pct(freqs) == pytest.approx(100 * (3.09 / 3.029697 - 1))
    assert ring.trim_step_min_pct(freqs) == pytest.approx(-1.0)


def test_trim_picks_in_both_orders():
    assert ring.trim_lsb_max_pct([1.0, 1.02, 1.03]) == pytest.approx(2.0)
    assert ring.trim_lsb_max_pct([1.0, 1.01, 1.0302]) == pytest.approx(2.0)
    assert ring.trim_step_min_pct([1.0, 1.02, 1.03]) == pytest.approx(100 * (1.03 / 1.02 - 1))
    assert ring.trim_step_min_pct([1.0, 1.01, 1.0302]) == pytest.approx(1.0)


@pytest.mark.parametrize("freqs", [[], [3.0], [3.0, -3.1], [3.0, float("inf")]])
def test_trim_bad_input_raises(freqs):
    with pytest.raises(ValueError):
        ring.trim_steps_pct(freqs)
