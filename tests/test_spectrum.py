import numpy as np
import pytest

from measure import spectrum

F_CARRIER = 1.537e9  # not a multiple of the offset, so the carrier sits off bin
F_OFFSET = 150e6


def tone(t, frequency, dbc, phase=0.0):
    return 10 ** (dbc / 20) * np.cos(2 * np.pi * frequency * t + phase)


@pytest.fixture
def record(irregular_time):
    return irregular_time(4 / F_OFFSET, 1 / F_CARRIER / 50)


def test_upper_sideband_40_dbc(record):
    t = record
    v = 0.8 + tone(t, F_CARRIER, 0) + tone(t, F_CARRIER + F_OFFSET, -40, 0.3)
    assert spectrum.spur_dbc(t, v, F_CARRIER, F_OFFSET) == pytest.approx(-40, abs=0.5)


def test_larger_sideband_in_both_orders(record):
    t = record
    carrier = tone(t, F_CARRIER, 0)
    upper_larger = carrier + tone(t, F_CARRIER + F_OFFSET, -40) + tone(t, F_CARRIER - F_OFFSET, -50)
    lower_larger = carrier + tone(t, F_CARRIER + F_OFFSET, -50) + tone(t, F_CARRIER - F_OFFSET, -40)
    assert spectrum.spur_dbc(t, upper_larger, F_CARRIER, F_OFFSET) == pytest.approx(-40, abs=0.5)
    assert spectrum.spur_dbc(t, lower_larger, F_CARRIER, F_OFFSET) == pytest.approx(-40, abs=0.5)


def test_spur_60_dbc_resolved_from_3_offset_periods(irregular_time):
    t = irregular_time(3 / F_OFFSET, 1 / F_CARRIER / 50)
    v = tone(t, F_CARRIER, 0) + tone(t, F_CARRIER - F_OFFSET, -60, 1.0)
    assert spectrum.spur_dbc(t, v, F_CARRIER, F_OFFSET) == pytest.approx(-60, abs=0.5)
    assert spectrum.spur_dbc(t, tone(t, F_CARRIER, 0), F_CARRIER, F_OFFSET) < -80


def test_phase_modulated_clock(record):
    # sidebands of a small phase deviation beta sit at beta / 2
    t = record
    beta = 2 * 10 ** (-46 / 20)
    v = np.tanh(3 * np.sin(2 * np.pi * F_CARRIER * t + beta * np.sin(2 * np.pi * F_OFFSET * t)))
    assert spectrum.spur_dbc(t, v, F_CARRIER, F_OFFSET) == pytest.approx(-46, abs=0.5)


def test_short_record_raises(irregular_time):
    t = irregular_time(2.9 / F_OFFSET, 1 / F_CARRIER / 50)
    with pytest.raises(ValueError):
        spectrum.spur_dbc(t, tone(t, F_CARRIER, 0), F_CARRIER, F_OFFSET)


def test_coarse_sampling_raises(irregular_time):
    t = irregular_time(4 / F_OFFSET, 1 / F_CARRIER / 4)
    with pytest.raises(ValueError):
        spectrum.spur_dbc(t, tone(t, F_CARRIER, 0), F_CARRIER, F_OFFSET)


@pytest.mark.parametrize("f_carrier, f_offset", [(0.0, F_OFFSET), (F_CARRIER, 0.0), (2 * F_OFFSET, F_OFFSET)])
def test_bad_frequencies_raise(record, f_carrier, f_offset):
    with pytest.raises(ValueError):
        spectrum.spur_dbc(record, tone(record, F_CARRIER, 0), f_carrier, f_offset)


def test_bad_waveform_raises(record):
    v = tone(record, F_CARRIER, 0)
    with pytest.raises(ValueError):
        spectrum.spur_dbc(record, v[:-1], F_CARRIER, F_OFFSET)
    v[10] = np.nan
    with pytest.raises(ValueError):
        spectrum.spur_dbc(record, v, F_CARRIER, F_OFFSET)
    with pytest.raises(ValueError):
        spectrum.spur_dbc(record, np.zeros_like(record), F_CARRIER, F_OFFSET)


def test_wrong_carrier_raises(record):
    v = tone(record, F_CARRIER, 0)
    with pytest.raises(ValueError):
        spectrum.spur_dbc(record, v, 1.2e9, F_OFFSET)
