import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import split  # noqa: E402

T = 1 / 150e6
FIRST = 20e-9


def edges(count, offset=0.0):
    return FIRST + T * np.arange(count) + offset


# EDGE COUNT

def test_count_equal_edges_give_zero():
    assert split.count_error(edges(10), edges(10, 200e-12), FIRST - 1e-9, FIRST + 10 * T - 1e-9) == 0


def test_count_missing_feedback_edge_fails():
    fb = np.delete(edges(10, 200e-12), 4)
    assert split.count_error(edges(10), fb, FIRST - 1e-9, FIRST + 10 * T - 1e-9) == 1


def test_count_extra_feedback_edge_fails():
    fb = np.sort(np.append(edges(10, 200e-12), FIRST + 4.5 * T))
    assert split.count_error(edges(10), fb, FIRST - 1e-9, FIRST + 10 * T - 1e-9) == 1


def test_count_is_absolute_in_both_directions():
    ref, fb = edges(10), edges(12, 100e-12)
    window = (FIRST - 1e-9, FIRST + 12 * T - 1e-9)
    assert split.count_error(ref, fb, *window) == 2
    assert split.count_error(fb, ref, *window) == 2


def test_count_uses_the_window_only():
    fb = np.append(edges(10, 200e-12), FIRST + 30 * T)
    assert split.count_error(edges(10), fb, FIRST - 1e-9, FIRST + 10 * T - 1e-9) == 0


@pytest.mark.parametrize("ref, fb, window", [
    (edges(10), edges(10), (FIRST + 20 * T, FIRST + 30 * T)),     # no reference edge inside
    (edges(10), edges(10), (FIRST, FIRST)),                       # empty window
    (np.append(edges(9), np.nan), edges(10), (FIRST, FIRST + 10 * T)),
    (edges(10), np.append(edges(9), np.inf), (FIRST, FIRST + 10 * T)),
])
def test_count_bad_input_raises(ref, fb, window):
    with pytest.raises(ValueError):
        split.count_error(ref, fb, *window)


# PUMP CHARGE AND ITS SIGN

def test_filter_charge_known_value():
    charge = split.filter_charge(65e-12, 5.2e-12, (0.600, 0.602), (0.600, 0.5995))
    assert charge == pytest.approx(65e-12 * 0.002 - 5.2e-12 * 0.0005, rel=1e-9)


@pytest.mark.parametrize("c1, c2, v_nz, v_ctrl", [
    (0.0, 5.2e-12, (0.6, 0.61), (0.6, 0.61)),
    (65e-12, -1e-12, (0.6, 0.61), (0.6, 0.61)),
    (65e-12, 5.2e-12, (0.6,), (0.6, 0.61)),
    (65e-12, 5.2e-12, (0.6, np.nan), (0.6, 0.61)),
])
def test_filter_charge_bad_input_raises(c1, c2, v_nz, v_ctrl):
    with pytest.raises(ValueError):
        split.filter_charge(c1, c2, v_nz, v_ctrl)


def test_correction_right_sign_lagging_feedback():
    assert split.correction_ok(200e-12, 50e-15) == 1


def test_correction_right_sign_leading_feedback():
    assert split.correction_ok(-200e-12, -50e-15) == 1


@pytest.mark.parametrize("offset, charge", [(200e-12, -50e-15), (-200e-12, 50e-15), (200e-12, 0.0)])
def test_correction_wrong_sign_or_none_gives_zero(offset, charge):
    assert split.correction_ok(offset, charge) == 0


@pytest.mark.parametrize("offset, charge", [(0.0, 50e-15), (np.nan, 50e-15), (200e-12, np.inf)])
def test_correction_bad_input_raises(offset, charge):
    with pytest.raises(ValueError):
        split.correction_ok(offset, charge)


# VCE

def vce_data():
    t = np.linspace(0, 10e-9, 101)
    return {
        "time": t,
        "v(c1)": 2.5 - 0.2 * np.sin(2e9 * t),
        "v(e1)": np.full_like(t, 1.2),
        "v(c2)": np.full_like(t, 2.0),
        "v(e2)": np.full_like(t, 0.9),
    }


def test_vce_picks_the_larger_in_either_order():
    data = vce_data()
    first = [("xq1", "c1", "e1"), ("xq2", "c2", "e2")]
    for terminals in (first, first[::-1]):
        worst, device = split.vce_max(data, terminals, 0, 10e-9)
        assert device == "xq1"
        assert worst == pytest.approx(1.5, abs=2e-3)


def test_vce_emitter_at_ground():
    worst, device = split.vce_max(vce_data(), [("xq3", "e1", "0")], 0, 10e-9)
    assert (worst, device) == (pytest.approx(1.2), "xq3")


def test_vce_window_limits_the_search():
    data = vce_data()
    data["v(c2)"][-5:] = 3.0
    worst, device = split.vce_max(data, [("xq1", "c1", "e1"), ("xq2", "c2", "e2")], 0, 9e-9)
    assert device == "xq1"


@pytest.mark.parametrize("terminals, window", [
    ([], (0, 10e-9)),
    ([("xq1", "c1", "missing")], (0, 10e-9)),
    ([("xq1", "c1", "e1")], (20e-9, 30e-9)),
])
def test_vce_bad_input_raises(terminals, window):
    with pytest.raises(ValueError):
        split.vce_max(vce_data(), terminals, *window)


def test_vce_non_finite_raises():
    data = vce_data()
    data["v(e1)"][10] = np.nan
    with pytest.raises(ValueError):
        split.vce_max(data, [("xq1", "c1", "e1")], 0, 10e-9)


# NETLIST WALK

NETLIST = """
.subckt leaf a b vcc vss
xq1 vcc a e vss npn13G2  ; signal pair
xq2 b a
+ vss vss npn13G2 Nx=1
xm1 e b vss vss sg13_hv_nmos w=1u l=1u
.ends leaf
.subckt top in out vcc vss
xl1 in mid vcc vss leaf
xl2 mid out vcc vss leaf
.ends top
"""


def test_hbt_terminals_follow_the_hierarchy():
    cells = split.subcircuits(NETLIST)
    found = split.hbt_terminals(cells, "top", "xcore", ["x", "y", "vcc", "0"])
    assert found == [
        ("xcore.xl1.xq1", "vcc", "xcore.xl1.e"),
        ("xcore.xl1.xq2", "xcore.mid", "0"),
        ("xcore.xl2.xq1", "vcc", "xcore.xl2.e"),
        ("xcore.xl2.xq2", "y", "0"),
    ]


def test_hbt_terminals_first_definition_wins():
    cells = split.subcircuits(NETLIST + ".subckt leaf a b vcc vss\n.ends leaf\n")
    assert len(split.hbt_terminals(cells, "top", "xcore", ["x", "y", "vcc", "0"])) == 4


@pytest.mark.parametrize("text, top, nodes", [
    (NETLIST, "missing", ["x"]),
    (NETLIST, "top", ["x", "y", "vcc"]),
])
def test_hbt_terminals_bad_input_raises(text, top, nodes):
    with pytest.raises(ValueError):
        split.hbt_terminals(split.subcircuits(text), top, "xcore", nodes)


@pytest.mark.parametrize("text", [".subckt a x\n.subckt b y\n.ends\n.ends\n", ".ends a\n", ".subckt a x\nxq1 x\n"])
def test_subcircuits_garbled_raises(text):
    with pytest.raises(ValueError):
        split.subcircuits(text)


def test_filter_capacitors_from_the_cell_line():
    text = ".subckt lpf vctrl vss r1=4k c1=65p c2=5.2p\n.ends lpf\n"
    assert split.filter_capacitors(text) == [pytest.approx(65e-12), pytest.approx(5.2e-12)]


def test_filter_capacitors_missing_raises():
    with pytest.raises(split.BenchError):
        split.filter_capacitors(".subckt lpf vctrl vss r1=4k\n.ends lpf\n")


# OSCILLATOR FIT

def table(scale=1.0, band=5):
    f = [3.0e9, 3.25e9, 3.6e9, 3.9e9, 4.1e9]
    return {f"ring_f_b{band}_v{mv}": scale * value for mv, value in zip((350, 450, 600, 750, 850), f)}


def parameters():
    values = {"vpre": 0.6, "ring_band_first": 4, "ring_band_last": 6}
    for band, scale in ((4, 1 / 1.11), (5, 0.99), (6, 1.11)):
        values |= table(scale, band)
        values[f"ring_trim_step_b{band}"] = 0.00137
    return values


def test_preset_codes_pick_the_nearest_band_and_round_the_trim():
    band, trim = split.preset_codes(parameters())
    assert band == 5
    assert trim == 32 + round(np.log(1 / 0.99) / 0.00137)


def test_preset_codes_clip_the_trim():
    values = parameters()
    values["ring_trim_step_b5"] = 0.0001
    assert split.preset_codes(values) == (5, 63)


def test_preset_codes_missing_key_raises():
    values = parameters()
    del values["ring_f_b6_v600"]
    with pytest.raises(split.BenchError):
        split.preset_codes(values)


def test_oscillator_table_holds_the_ends():
    points = split.oscillator_table([1.19, 1.20, 1.22, 1.24, 1.25], [3.0e9, 3.25e9, 3.6e9, 3.9e9, 4.1e9])
    assert points["osc_v0"] == pytest.approx(0.19)
    assert points["osc_f0"] == points["osc_f1"] == 3.0e9
    assert points["osc_v3"] == 1.22 and points["osc_f3"] == 3.6e9
    assert points["osc_f6"] == points["osc_f5"] == 4.1e9


@pytest.mark.parametrize("volts, hertz", [
    ([1.19, 1.20, 1.22, 1.24], [3.0e9, 3.25e9, 3.6e9, 3.9e9]),
    ([1.19, 1.20, 1.20, 1.24, 1.25], [3.0e9, 3.25e9, 3.6e9, 3.9e9, 4.1e9]),
    ([1.19, 1.20, 1.22, 1.24, 1.25], [3.0e9, 3.25e9, 3.2e9, 3.9e9, 4.1e9]),
    ([1.19, 1.20, np.nan, 1.24, 1.25], [3.0e9, 3.25e9, 3.6e9, 3.9e9, 4.1e9]),
])
def test_oscillator_table_bad_input_raises(volts, hertz):
    with pytest.raises(ValueError):
        split.oscillator_table(volts, hertz)


def test_read_parameters(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("# run: test\nvpre 0.6\n\nring_f_b5_v600 3.6e9\n")
    assert split.read_parameters(path) == {"vpre": 0.6, "ring_f_b5_v600": 3.6e9}


@pytest.mark.parametrize("text", ["vpre\n", "vpre 0.6 V\n", "vpre zero\n"])
def test_read_parameters_garbled_raises(tmp_path, text):
    path = tmp_path / "model_params.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        split.read_parameters(path)


def test_lock_point_interpolates_the_band_nearest_mid_range():
    band, volts = split.lock_point(parameters())
    assert band == 5
    expected = np.interp(np.log(3.6e9), np.log(0.99 * np.array([3.0e9, 3.25e9, 3.6e9, 3.9e9, 4.1e9])),
                         split.VCTRL_POINTS)
    assert volts == pytest.approx(expected)
    assert 0.6 < volts < 0.62


def test_lock_point_skips_bands_that_miss_the_target():
    values = parameters()
    for mv in (350, 450, 600, 750, 850):
        values[f"ring_f_b5_v{mv}"] *= 0.8
    band, volts = split.lock_point(values)
    assert band == 6


def test_lock_point_without_a_band_raises():
    values = parameters()
    for band in (4, 5, 6):
        for mv in (350, 450, 600, 750, 850):
            values[f"ring_f_b{band}_v{mv}"] *= 0.5
    with pytest.raises(split.BenchError):
        split.lock_point(values)


# CYCLES SCHEDULE

def test_cycles_schedule_keeps_the_loop_spacing():
    times = split.cycles_schedule()
    step = split.loop.PARAMS["code_settle"] + split.loop.PARAMS["count_window"]
    assert times["t_trim"] - times["t_band"] == pytest.approx(step)
    assert times["t_refine"] - times["t_trim"] == pytest.approx(step)
    assert times["t_align"] - times["t_refine"] == pytest.approx(step)
    assert times["t_band"] > split.loop.PARAMS["t_band"]


ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.14",
       "SIGNOFF_VCC": "2.375"}


def test_cycles_deck_overrides_the_schedule_after_the_loop_deck():
    text = split.cycles_deck(ENV, 7, 32, 0.001, 0.68, 9, [".ic v(a)=0.5"])
    lines = text.splitlines()
    override = [index for index, line in enumerate(lines) if line.startswith(".param vdd=1.14")]
    assert len(override) == 1
    assert override[0] > lines.index(f'.include "{split.loop.DECK}"')
    assert "icode=9" in lines[override[0]].split()
    for name, value in split.cycles_schedule().items():
        assert f"{name}={value - split.CYCLES_T_HANDOVER:.6g}" in lines[override[0]].split()
    assert lines.index(".ic v(a)=0.5") > override[0]
    assert "let supply_high = 2.375" in lines
    assert "let icode = 9" in lines and "let trim = 32" in lines


def test_release_deck_takes_the_trim_run_codes_and_times():
    codes = {"band": 5, "trim": 20, "icode": 4, "vctrl": 0.6}
    times = {"t_first": 1.2e-9, "t_release": 4.2e-9, "offset": 2e-10}
    lines = split.release_deck(ENV, ["v(x)", "v(y)"], codes, times, [".ic v(a)=0.5"]).splitlines()
    assert "let trim = 20" in lines and "let t_first = 1.2e-09" in lines and "let t_release = 4.2e-09" in lines
    assert lines.index(".ic v(a)=0.5") < lines.index(".control")
    saves = [line for line in lines if line.startswith("save v(ref)")]
    assert len(saves) == 1 and saves[0].endswith(" v(x) v(y)")
    assert [line for line in lines if line.startswith("wrdata cycles_wave.txt")][0].endswith(" v(x) v(y)")


def test_cycles_schedule_counts_after_the_handover():
    times = split.cycles_schedule()
    assert times["t_trim"] - split.loop.PARAMS["count_window"] - split.CYCLES_T_HANDOVER > 20e-9


def test_power_up_holds_the_ring_and_ends_at_the_handover():
    codes = {"band": 5, "trim": 32, "icode": 4, "vctrl": 0.6}
    lines = split.power_up_deck(ENV, codes).splitlines()
    assert lines.index(split.RING_HOLD) < lines.index(".control")
    assert f"let t_handover = {split.CYCLES_T_HANDOVER:.9g}" in lines
    assert "let band = 5" in lines and "let trim = 32" in lines
    assert "vpreset=0.6" in lines[[line.startswith(".param vdd=") for line in lines].index(True)].split()


RAW = """Title: test
Plotname: Transient Analysis
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xcore.a)\tvoltage
\t2\tv(b)\tvoltage
\t3\ti(vvdd)\tcurrent
\t4\tv(xcore.q1#dt)\tvoltage
Values:
 0\t1.0e-9
\t0.1
\t0.2
\t-1e-3
\t5.0

 1\t1.1e-9
\t0.3
\t1.2
\t-2e-3
\t6.0
"""


def test_last_point_of_a_raw_file(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_text(RAW)
    time, voltages = split.read_last_point(path)
    assert time == pytest.approx(1.1e-9)
    assert voltages == {"xcore.a": pytest.approx(0.3), "b": pytest.approx(1.2)}
    assert split.handover_lines(voltages) == [".ic v(b)=1.2", ".ic v(xcore.a)=0.3"]


def binary_raw(values):
    return RAW.split("Values:")[0].encode() + b"Binary:\n" + np.asarray(values, dtype="<f8").tobytes()


def test_last_point_of_a_binary_raw_file(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_bytes(binary_raw([1.0e-9, 0.1, 0.2, -1e-3, 5.0, 1.1e-9, 0.3, 1.2, -2e-3, 6.0]))
    time, voltages = split.read_last_point(path)
    assert time == pytest.approx(1.1e-9)
    assert voltages == {"xcore.a": pytest.approx(0.3), "b": pytest.approx(1.2)}


@pytest.mark.parametrize("values", [[1.0e-9, 0.1, 0.2, -1e-3, 5.0, 1.1e-9, 0.3, 1.2, -2e-3],
                                    [1.0e-9, 0.1, 0.2, -1e-3, 5.0, 1.1e-9, 0.3, float("nan"), -2e-3, 6.0]])
def test_last_point_garbled_binary_raises(tmp_path, values):
    path = tmp_path / "power_up.raw"
    path.write_bytes(binary_raw(values))
    with pytest.raises(split.BenchError):
        split.read_last_point(path)


@pytest.mark.parametrize("text", [RAW.replace("\t1.2\n", ""), RAW.replace("No. Points: 2", "No. Points: 3"),
                                  RAW.replace("\t1.2\n", "\tnan\n"), RAW.split("Values:")[0], ""])
def test_last_point_garbled_raises(tmp_path, text):
    path = tmp_path / "power_up.raw"
    path.write_text(text)
    with pytest.raises(split.BenchError):
        split.read_last_point(path)


def test_last_point_missing_file_raises(tmp_path):
    with pytest.raises(split.BenchError):
        split.read_last_point(tmp_path / "none.raw")
    with pytest.raises(split.BenchError):
        split.handover_lines({})


def test_icode_follows_the_generated_table():
    table = split.pump_code.read_rtl()
    assert split.icode_for(5) == table[(12, 5)]
    assert split.icode_for(7) == table[(12, 7)]
    assert split.icode_for(3) == table[(12, 3)]
    assert split.icode_for(7) > split.icode_for(5) > split.icode_for(3)
