import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import mmd_hold_post  # noqa: E402

T = 555.56e-12
START = 50e-9


def fb_edges(first_periods, ratio, count, first=13e-9):
    edges = [START + first]
    for cycles in first_periods + [ratio] * count:
        edges.append(edges[-1] + cycles * T)
    return np.array(edges)


def quarter(edges, skip=0):
    return edges[skip::4]


# FB PERIODS

def test_clean_start_has_no_error():
    edges = fb_edges([2.8, 3, 11], 12, 10)
    assert mmd_hold_post.period_errors(edges, T, START) == 0


def test_dead_chain_misses_every_period():
    assert mmd_hold_post.period_errors(np.array([]), T, START) == 8


def test_edges_before_the_start_do_not_count():
    edges = np.concatenate([START - np.arange(1, 30) * 12 * T, [START + 13e-9]])
    assert mmd_hold_post.period_errors(edges, T, START) == 8


def test_short_run_counts_the_missing_periods():
    edges = fb_edges([3, 3, 11], 12, 5)
    assert mmd_hold_post.period_errors(edges, T, START) == 3


@pytest.mark.parametrize("ratio", [6, 11, 13, 24])
def test_wrong_ratio_counts_every_period(ratio):
    edges = fb_edges([3, 3, 11], ratio, 10)
    assert mmd_hold_post.period_errors(edges, T, START) == 10


def test_one_wrong_period_counts_one():
    edges = fb_edges([3, 3, 11, 12, 12, 16], 12, 8)
    assert mmd_hold_post.period_errors(edges, T, START) == 1


def test_third_period_is_judged():
    edges = fb_edges([3, 3, 11, 10], 12, 9)
    assert mmd_hold_post.period_errors(edges, T, START) == 1


# FB/4

def test_quarter_of_a_clean_start_has_no_error():
    edges = fb_edges([3, 3, 11], 12, 12)
    assert mmd_hold_post.quarter_errors(edges, quarter(edges, 3), START) == 0


def test_stuck_quarter_counts_missing_periods():
    edges = fb_edges([3, 3, 11], 12, 12)
    assert mmd_hold_post.quarter_errors(edges, np.array([]), START) == 2


def test_quarter_of_a_dead_chain_misses_one():
    assert mmd_hold_post.quarter_errors(np.array([]), np.array([]), START) == 1


@pytest.mark.parametrize("step", [2, 8])
def test_quarter_at_the_wrong_ratio_is_counted(step):
    edges = fb_edges([3, 3, 11], 12, 16)
    assert mmd_hold_post.quarter_errors(edges, edges[3::step], START) > 0


# WORD

def word_data(levels):
    t = np.array([0.0, START - 1e-9, START + 1e-9])
    data = {"time": t}
    for bit, high in enumerate(levels):
        data[f"v(xdut.w{bit})"] = np.full(3, 1.2 if high else 0.0)
    return data


def test_word_reads_bit_0_first():
    assert mmd_hold_post.word_at(word_data([1, 0, 0, 0, 0, 0, 0, 0]), START, 0.6) == 0x01
    assert mmd_hold_post.word_at(word_data([0, 0, 0, 0, 1, 1, 0, 0]), START, 0.6) == 0x30
    assert mmd_hold_post.word_at(word_data([0, 0, 0, 0, 0, 0, 0, 1]), START, 0.6) == 0x80


def test_word_missing_bit_fails():
    data = word_data([0] * 8)
    del data["v(xdut.w7)"]
    with pytest.raises(ValueError):
        mmd_hold_post.word_at(data, START, 0.6)


# START LINE

def test_start_line_is_read(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text("start 5e-08\n")
    assert mmd_hold_post.read_start(path) == pytest.approx(5e-8)


@pytest.mark.parametrize("text", ["", "start\n", "start fifty\n", "begin 5e-08\n", "start 5e-08\nstart 6e-08\n",
                                  "start -5e-08\n"])
def test_garbled_start_line_fails(tmp_path, text):
    path = tmp_path / "start.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        mmd_hold_post.read_start(path)


def test_missing_start_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mmd_hold_post.read_start(tmp_path / "start.txt")


# WHOLE CASE

def square(t, edges, width):
    return np.array([1.2 if np.any((time >= edges) & (time < edges + width)) else 0.0 for time in t])


def test_case_figures_on_a_made_wave():
    t = np.arange(0.0, START + 120e-9, 10e-12)
    differential = np.where(t >= START, 0.35 * np.sign(np.sin(2 * np.pi * (t - START) / T + 1e-9)), 0.0)
    edges = fb_edges([3, 3, 11], 12, 14)
    data = {"time": t, "v(ip)": differential / 2, "v(in)": -differential / 2,
            "v(fb)": square(t, edges, T), "v(fb4)": square(t, edges[3::4], 2 * 12 * T)}
    for bit in range(8):
        data[f"v(xdut.w{bit})"] = np.zeros_like(t)
    periods, quarters, word, first, frequency = mmd_hold_post.case_figures(data, START, 0.6)
    assert (periods, quarters, word) == (0, 0, 0)
    assert first == pytest.approx(13e-9, abs=20e-12)
    assert frequency == pytest.approx(1 / T, rel=1e-3)


def test_case_without_the_start_fails():
    t = np.linspace(0.0, START / 2, 100)
    data = {"time": t, "v(ip)": t * 0, "v(in)": t * 0, "v(fb)": t * 0, "v(fb4)": t * 0}
    with pytest.raises(ValueError):
        mmd_hold_post.case_figures(data, START, 0.6)
