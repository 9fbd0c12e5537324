import numpy as np
import pytest

from measure import clock, waves


def test_single_scale_file(cases):
    data = waves.read_wrdata(cases / "rc_single.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(vin)"]
    assert len(data["time"]) == 69
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(3e-9)
    assert data["v(a)"][2] == pytest.approx(0.601884951)
    assert data["i(vin)"][1] == pytest.approx(-9.39658263e-07)


def test_ngspice_sine_is_1ghz(cases):
    data = waves.read_wrdata(cases / "rc_single.txt")
    assert clock.frequency(data["time"], data["v(a)"], 0.6) == pytest.approx(1e9, rel=1e-3)


def test_paired_file_matches_single_scale(cases):
    single = waves.read_wrdata(cases / "rc_single.txt")
    paired = waves.read_wrdata(cases / "rc_pairs.txt")
    assert list(paired) == ["time", "v(a)", "v(b)"]
    for name in paired:
        np.testing.assert_array_equal(paired[name], single[name])


def test_missing_file(cases):
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(cases / "no_such_file.txt")


@pytest.mark.parametrize("name", [
    "bad_empty.txt",
    "bad_header_only.txt",
    "bad_no_header.txt",
    "bad_short_row.txt",
    "bad_text.txt",
    "bad_nan.txt",
    "bad_time_back.txt",
    "bad_time_repeat.txt",
    "bad_repeated_name.txt",
    "bad_pairs_time.txt",
])
def test_garbled_file_raises(cases, name):
    with pytest.raises(ValueError):
        waves.read_wrdata(cases / name)


def test_time_only_raises(tmp_path):
    path = tmp_path / "time_only.txt"
    path.write_text(" time\n 0.0\n 1e-12\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(path)


def test_segments_split_where_time_steps_back():
    data = np.array([[0, 1], [1e-9, 2], [0, 3], [2e-9, 4], [0, 5]], dtype=float)
    parts = waves.segments(data)
    assert [len(part) for part in parts] == [2, 2, 1]
