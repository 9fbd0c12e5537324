import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def bench():
    # loaded under its own name, since the package jitter/ holds the name jitter
    spec = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches" / "jitter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_each_kick_carries_the_set_charge(bench):
    times = bench.kick_times(1 / bench.CARRIER)
    line = bench.kick_source(times)
    assert line.startswith("ikick outn outp pwl(")
    numbers = [float(x) for x in re.search(r"pwl\((.*)\)", line)[1].split()]
    t, i = np.array(numbers[0::2]), np.array(numbers[1::2])
    charge = float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))
    assert charge == pytest.approx(bench.KICKS * bench.KICK_CHARGE, rel=1e-4)
    assert np.all(np.diff(t) > 0)


def test_kicks_walk_once_through_the_cycle(bench):
    period = 1 / bench.CARRIER
    times = bench.kick_times(period)
    phases = ((times - times[0]) / period) % 1
    assert len(times) == bench.KICKS >= 20
    assert sorted(np.round(phases * bench.KICKS).astype(int)) == list(range(bench.KICKS))


def test_noise_points_read_their_own_plots(bench):
    text = bench.noise_points([(2.4, 2.1), (2.1, 2.4)])
    assert "setplot noise3" in text and "setplot noise5" in text
    assert text.index("alter vb4p dc = 2.100000") > text.index("setplot noise3")


def test_spectrum_short_of_the_band_fails(bench):
    offset = np.array([1e4, 1e6, 4e7])
    spectrum = (np.array([1e3, 1e6, 1e7]), {"onoise_spectrum": np.ones(3)})
    with pytest.raises(bench.BenchError):
        bench.on_grid(offset, spectrum, "onoise_spectrum")


def test_compose_refuses_an_unknown_parameter(bench, tmp_path):
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5"}
    text = bench.compose(env, "loop_noise", {"vctrl_lock": "0.5"})
    assert ".param vctrl_lock=0.5" in text and ".param vdd=1.2 vcc=2.5" in text
    with pytest.raises(bench.BenchError):
        bench.compose(env, "loop_noise", {"no_such": "1"})


def test_failed_bias_point_is_nudged_and_later_points_taken_again(bench, tmp_path, cases, monkeypatch):
    text = (cases / "jitter_noise_node.txt").read_text()
    (tmp_path / "jitter_noise_control.txt").write_text(text)
    calls = []

    def fake_run(folder, env, name, tag, values, points="", costs=None):
        # the first run of point 2 finds no operating point, which ends the run's good plots
        taken = [int(x) for x in re.findall(r"jitter_noise_node(\d+)", points)]
        biases = re.findall(r"alter vb4p dc = (\S+)\nalter vb4n dc = (\S+)", points)
        calls.append((taken, biases))
        for index in taken:
            if index == 2 and len(calls) == 1:
                raise bench.BenchError("noise simulation(s) aborted")
            (folder / f"jitter_noise_node{index}.txt").write_text(text)

    monkeypatch.setattr(bench, "run", fake_run)
    bias = [(2.4, 2.1), (2.3, 2.2), (2.1, 2.4), (2.2, 2.3)]
    lock = {"vctrl": 0.5, "band": 6}
    white, low, _, nudged = bench.ring_noise(tmp_path, {}, lock, bias, np.array([1e4, 1e5]), {})
    assert nudged == 1
    assert calls[0][0] == [0, 1, 2, 3] and calls[1][0] == [2, 3]
    assert [float(x) for x in calls[1][1][0]] == pytest.approx([2.105, 2.395])
    assert len(white) == 4 and low.shape == (4, 2)


def test_bias_point_failing_twice_fails(bench, tmp_path, monkeypatch):
    def fake_run(folder, env, name, tag, values, points="", costs=None):
        raise bench.BenchError("noise simulation(s) aborted")

    monkeypatch.setattr(bench, "run", fake_run)
    with pytest.raises(bench.BenchError):
        bench.ring_noise(tmp_path, {}, {"vctrl": 0.5, "band": 6}, [(2.4, 2.1)], np.array([1e4]), {})
