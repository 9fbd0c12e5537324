import pathlib
import sys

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
