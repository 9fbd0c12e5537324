import importlib.util
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def bench():
    # loaded under its own name, since the package jitter/ holds the name jitter
    sys.path.insert(0, str(ROOT))
    if not hasattr(sys.modules.get("jitter"), "__path__"):
        sys.modules.pop("jitter", None)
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


def test_noise_point_reads_the_only_plot_of_its_run(bench):
    text = bench.noise_point((2.4, 2.1))
    assert "alter vb4p dc = 2.400000" in text and "alter vb4n dc = 2.100000" in text
    assert text.count("noise v(") == 1 and "setplot noise1" in text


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


def test_failed_bias_point_is_nudged_once(bench, tmp_path, cases, monkeypatch):
    text = (cases / "jitter_noise_node.txt").read_text()
    calls = []

    def fake_run(folder, env, name, tag, values, points="", costs=None):
        # point 2 finds no operating point at its own bias, only 10 mV closer to balance
        calls.append((tag, points))
        if values.get("control_run") == 1:
            (folder / "jitter_noise_control.txt").write_text(text)
            return
        if tag == "jitter_ring_noise_2":
            raise bench.BenchError("noise simulation(s) aborted")
        (folder / "jitter_noise_node.txt").write_text(text)

    monkeypatch.setattr(bench, "run", fake_run)
    bias = [(2.4, 2.1), (2.3, 2.2), (2.1, 2.4), (2.2, 2.3)]
    lock = {"vctrl": 0.5, "band": 6}
    white, low, _, nudged = bench.ring_noise(tmp_path, {}, lock, bias, np.array([1e4, 1e5]), {})
    assert nudged == 1
    tags = [tag for tag, _ in calls]
    assert tags == ["jitter_ring_noise_control", "jitter_ring_noise_0", "jitter_ring_noise_1",
                    "jitter_ring_noise_2", "jitter_ring_noise_2_nudged", "jitter_ring_noise_3"]
    assert "alter vb4p dc = 2.105000" in calls[4][1] and "alter vb4n dc = 2.395000" in calls[4][1]
    assert len(white) == 4 and low.shape == (4, 2)


def test_bias_point_failing_twice_fails(bench, tmp_path, cases, monkeypatch):
    text = (cases / "jitter_noise_node.txt").read_text()

    def fake_run(folder, env, name, tag, values, points="", costs=None):
        if values.get("control_run") == 1:
            (folder / "jitter_noise_control.txt").write_text(text)
            return
        raise bench.BenchError("noise simulation(s) aborted")

    monkeypatch.setattr(bench, "run", fake_run)
    with pytest.raises(bench.BenchError):
        bench.ring_noise(tmp_path, {}, {"vctrl": 0.5, "band": 6}, [(2.4, 2.1)], np.array([1e4]), {})
