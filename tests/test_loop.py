import math

import pytest

from measure import loop

REVIEW_CASE = dict(icp=100e-6, kvco_hz_per_v=1e9, n_total=24, r1=4e3, c1=50e-12, c2=4e-12)
PRODUCT_CASE = dict(icp=50e-6, kvco_hz_per_v=1.5e9, n_total=24, r1=4.0e3, c1=65e-12, c2=5.2e-12)


def test_review_case():
    result = loop.closed_loop(**REVIEW_CASE)
    assert result["bandwidth_hz"] == pytest.approx(3.89e6, rel=0.02)
    assert result["crossover_hz"] == pytest.approx(2.51e6, rel=0.02)
    assert result["margin_deg"] == pytest.approx(59, rel=0.02)


def test_product_case():
    result = loop.closed_loop(**PRODUCT_CASE)
    assert result["bandwidth_hz"] == pytest.approx(2.9e6, rel=0.02)
    assert result["crossover_hz"] == pytest.approx(1.9e6, rel=0.02)
    assert result["margin_deg"] == pytest.approx(59, rel=0.02)
    assert result["peaking_db"] == pytest.approx(1.9, abs=0.1)


def test_margin_matches_zero_and_pole():
    result = loop.closed_loop(**REVIEW_CASE)
    omega = 2 * math.pi * result["crossover_hz"]
    r1, c1, c2 = REVIEW_CASE["r1"], REVIEW_CASE["c1"], REVIEW_CASE["c2"]
    expected = math.degrees(math.atan(omega * r1 * c1) - math.atan(omega * r1 * c1 * c2 / (c1 + c2)))
    assert result["margin_deg"] == pytest.approx(expected, abs=1e-6)
    assert abs(loop.open_loop(result["crossover_hz"], **REVIEW_CASE)) == pytest.approx(1.0, rel=1e-9)


def test_doubled_gain_widens_bandwidth():
    base = loop.closed_loop(**REVIEW_CASE)
    doubled = loop.closed_loop(**dict(REVIEW_CASE, kvco_hz_per_v=2e9))
    # with the zero well below crossover the bandwidth goes nearly with the gain
    assert 1.8 < doubled["bandwidth_hz"] / base["bandwidth_hz"] < 2.0


@pytest.mark.parametrize("name", list(REVIEW_CASE))
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_non_positive_input_raises(name, value):
    with pytest.raises(ValueError):
        loop.closed_loop(**dict(REVIEW_CASE, **{name: value}))
