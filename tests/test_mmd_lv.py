import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import mmd_lv  # noqa: E402

CELLS = """
.subckt inner a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xh y a hv vss sg13_hv_nmos w=1u l=0.45u
.ends
.subckt outer in out vdd vss
xi1 in mid vdd vss inner
xi2 mid out vdd vss inner $ second stage
.ends
"""


def test_flatten_names_inner_nodes_and_skips_hv():
    deck = "xdut ck q vddm 0 outer\nxdiv q q4 vdd 0 inner\nxother a b vdd 0 inner\n"
    found = mmd_lv.pairs(deck, [CELLS])
    assert found == mmd_lv.pairs(deck, [CELLS], ("xdut", "xdiv"))
    assert ("xdut.mid", "0") in found
    assert ("vddm", "xdut.mid") in found
    assert ("ck", "xdut.mid") in found
    assert ("q", "q4") in found
    assert not any("xdut.xi1.hv" in pair for pair in found)
    assert not any("a" in pair or "b" in pair for pair in found)
    # five pairs an inverter, less mid-vss, mid-vddm and q-vss counted twice, and no vdd-vss
    assert len(found) == 3 * 5 - 3


def test_items_are_differences_or_single_nodes():
    assert mmd_lv.item(("xdut.xcell0.mo", "0")) == "v(xdut.xcell0.mo)"
    assert mmd_lv.item(("fb", "vddm")) == "v(fb)-v(vddm)"


def test_port_count_mismatch_fails():
    with pytest.raises(ValueError):
        mmd_lv.pairs("xdut ck q vddm outer\n", [CELLS])


def test_no_lv_device_fails():
    with pytest.raises(ValueError):
        mmd_lv.pairs("xdut ck q vddm 0 outer\n", [".subckt outer in out vdd vss\n.ends\n"])


def test_deck_holds_the_current_list():
    if not mmd_lv.stdcell_library().is_file():
        pytest.fail(f"{mmd_lv.stdcell_library()} is missing")
    assert mmd_lv.deck_block(mmd_lv.DECK.read_text()) == mmd_lv.block(mmd_lv.pairs())


def test_other_top_instances():
    deck = "xbuf0 ck q vdd 0 inner\nxbuf1 q r vdd 0 inner\nxdut a b vdd 0 inner\n"
    found = mmd_lv.pairs(deck, [CELLS], ("xbuf0", "xbuf1"))
    assert ("q", "r") in found and ("ck", "q") in found
    assert not any("a" in pair for pair in found)
    with pytest.raises(ValueError):
        mmd_lv.pairs(deck, [CELLS], ("xbuf0", "xbuf9"))


def running_minimum(values, steps):
    for shift in steps:
        values = np.minimum(values[:len(values) - shift], values[shift:])
    return values


@pytest.mark.parametrize("samples", [2, 3, 5, 16, 17, 41, 64])
def test_shifts_give_the_window_minimum(samples):
    rng = np.random.default_rng(3)
    values = rng.uniform(0, 1, 300)
    brute = np.array([values[i:i + samples].min() for i in range(len(values) - samples + 1)])
    assert np.array_equal(running_minimum(values, mmd_lv.shifts(samples)), brute)


def test_single_sample_window_fails():
    with pytest.raises(ValueError):
        mmd_lv.shifts(1)
    with pytest.raises(ValueError):
        mmd_lv.block([("a", "0")], holds=(1e-9, 200e-12))


def pulse(start, width, high, base=1.2):
    return (f"{start}n {base} {start + 0.02}n {high} {start + 0.02 + width}n {high} "
            f"{start + 0.04 + width}n {base}")


def test_block_in_ngspice(tmp_path):
    """Known answers from the generated block itself: a 250 ps level is held, a 150 ps one is not,
    and nothing before the steady start counts as held."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    found = [("a", "0"), ("b", "a"), ("c", "0")]
    lines = mmd_lv.block(found, ("xa",), "lv.txt", holds=(200e-12, 1e-9))
    deck = ["lv block check",
            f"va a 0 pwl(0 0 1n 1.2 {pulse(12, 0.15, 1.5)} {pulse(15, 0.25, 1.4)})",
            f"vb b 0 pwl(0 0 1n 2.4 {pulse(18, 0.1, 2.9, 2.4)})",
            f"vc c 0 pwl(0 0 1n 1.2 {pulse(3, 2, 1.6)} {pulse(14, 0.3, 1.3)} {pulse(17, 1.1, 1.25)})",
            "ra a 0 1k", "rb b 0 1k", "rc c 0 1k",
            ".control", "tran 5p 20n"] + lines + [".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run([ngspice, "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    # a stray file would mean ngspice took a comparison for a redirection
    assert sorted(path.name for path in tmp_path.iterdir()) == ["check.sp", "lv.txt"]
    values = {}
    for line in (tmp_path / "lv.txt").read_text().splitlines():
        pair, *numbers = line.split()
        values[pair] = tuple(float(number) for number in numbers)
    assert values["v(a)"] == pytest.approx((1.5, 1.4, 1.2), abs=2e-3)
    # b - a is 1.2 V with a dip under each pulse of a and a 100 ps rise of its own
    assert values["v(b)-v(a)"] == pytest.approx((1.7, 1.2, 1.2), abs=2e-3)
    # the 2 ns level of c falls before 10 ns, so only its later 300 ps and 1.1 ns levels count
    assert values["v(c)"] == pytest.approx((1.6, 1.3, 1.25), abs=2e-3)


def test_wrong_step_is_written_as_garble(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    lines = mmd_lv.block([("a", "0")], ("xa",), "lv.txt")
    deck = ["lv step check", "va a 0 pwl(0 0 1n 1.2)", "ra a 0 1k", ".control", "tran 10p 12n"]
    (tmp_path / "check.sp").write_text("\n".join(deck + lines + [".endc", ".end"]) + "\n")
    subprocess.run([ngspice, "-b", "check.sp"], cwd=tmp_path, capture_output=True, timeout=60)
    assert "step" in (tmp_path / "lv.txt").read_text()
