import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import blocks
import spice_run
from blocks import BenchError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# RING POINTS AND TABLE

def points_text(rows):
    lines = ["point band vctrl_v trim temp_c t_start t_end"]
    lines += [" ".join(str(value) for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def test_points_parse(tmp_path):
    path = tmp_path / "ring_points.txt"
    path.write_text(points_text([(0, 4, 0.6, 32, 27, 8e-10, 2.6e-9), (1, 5, 0.35, 0, 27, 8e-10, 2.6e-9)]))
    rows = blocks.read_points(path)
    assert rows[1]["band"] == 5 and rows[1]["trim"] == 0 and rows[1]["vctrl_v"] == 0.35


@pytest.mark.parametrize("text", [
    "",
    "point band vctrl_v trim t_start t_end\n0 4 0.6 32 8e-10 2.6e-9\n",
    "point band vctrl_v trim temp_c t_start t_end\n0 4 0.6 32 27 8e-10\n",
    "point band vctrl_v trim temp_c t_start t_end\n0 4 0.6 32 27 8e-10 abc\n",
    "point band vctrl_v trim temp_c t_start t_end\n0 4 0.6 32 27 3e-9 2e-9\n",
    "point band vctrl_v trim temp_c t_start t_end\n1 4 0.6 32 27 8e-10 2e-9\n",
    "point band vctrl_v trim temp_c t_start t_end\n0 4 nan 32 27 8e-10 2e-9\n",
])
def test_points_garbled(tmp_path, text):
    path = tmp_path / "ring_points.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        blocks.read_points(path)


def test_points_missing(tmp_path):
    with pytest.raises(BenchError):
        blocks.read_points(tmp_path / "ring_points.txt")


def sine(freq, t_stop=3e-9, step=2e-12, phase=0.3):
    t = np.arange(0, t_stop, step)
    return t, 0.4 * np.sin(2 * np.pi * freq * t + phase)


def test_window_frequency_known():
    t, v = sine(3.6e9)
    freq, spread = blocks.window_frequency(t, v, 0.8e-9, 2.9e-9)
    assert freq == pytest.approx(3.6e9, rel=1e-5)
    assert spread < 1e-4


def test_window_frequency_too_few_periods():
    t, v = sine(1.0e9)
    with pytest.raises(BenchError):
        blocks.window_frequency(t, v, 0.8e-9, 2.0e-9)


def grid(ratio=1.11, base=1.95e9):
    return np.array([[base * ratio ** band * (1 + 0.8 * (volts - 0.6)) for volts in blocks.VCTRL_POINTS]
                     for band in range(8)])


def test_monotonic_table_passes():
    blocks.check_monotonic(grid(), list(range(8)))


def test_table_falling_with_vctrl_fails():
    table = grid()
    table[3, 2], table[3, 3] = table[3, 3], table[3, 2]
    with pytest.raises(BenchError, match="vctrl"):
        blocks.check_monotonic(table, list(range(8)))


def test_table_falling_with_band_fails():
    table = grid()
    table[5, 0] = table[4, 0] * 0.99
    with pytest.raises(BenchError, match="band"):
        blocks.check_monotonic(table, list(range(8)))


def test_table_missing_value_fails():
    table = grid()
    table[2, 4] = np.nan
    with pytest.raises(BenchError):
        blocks.check_monotonic(table, list(range(8)))


def table_rows(bands, trims=(), temp=27.0):
    rows, freqs = [], []
    for band in bands:
        for volts in blocks.VCTRL_POINTS:
            rows.append({"band": band, "vctrl_v": volts, "trim": 32, "temp_c": temp})
            freqs.append(grid()[band][blocks.VCTRL_POINTS.index(volts)])
    for band, code, freq in trims:
        rows.append({"band": band, "vctrl_v": 0.6, "trim": code, "temp_c": temp})
        freqs.append(freq)
    return rows, freqs


def test_table_and_nearest_band():
    rows, freqs = table_rows(range(3, 6))
    rows.append({"band": 4, "vctrl_v": 0.6, "trim": 32, "temp_c": 47.0})
    freqs.append(1.0)
    table, _ = blocks.ring_table(rows, freqs, 27.0)
    bands, values = blocks.complete_bands(table)
    assert bands == [3, 4, 5]
    # 1.95 GHz * 1.11 ** band at 0.6 V: 3.6 GHz is nearest band 6 (3.65 GHz), or band 5 (3.29 GHz) of 3 to 5
    assert blocks.nearest_band(bands, values) == 5
    assert blocks.nearest_band(list(range(8)), grid()) == 6
    assert values[1][2] == pytest.approx(grid()[4][2])


def test_nearest_band_either_side():
    # 3.5 GHz and 3.75 GHz at 0.6 V: the lower one is nearer, in either order of listing
    values = np.array([[1, 2, 3.5e9, 4, 5], [1, 2, 3.75e9, 4, 5]])
    assert blocks.nearest_band([2, 3], values) == 2
    values = np.array([[1, 2, 3.45e9, 4, 5], [1, 2, 3.7e9, 4, 5]])
    assert blocks.nearest_band([2, 3], values) == 3


def test_bands_with_a_gap_fail():
    rows, freqs = table_rows([2, 4])
    table, _ = blocks.ring_table(rows, freqs, 27.0)
    with pytest.raises(BenchError, match="contiguous"):
        blocks.complete_bands(table)


def test_incomplete_band_is_left_out():
    rows, freqs = table_rows([2, 3])
    rows, freqs = rows[:-1], freqs[:-1]
    table, _ = blocks.ring_table(rows, freqs, 27.0)
    assert blocks.complete_bands(table)[0] == [2]


# TRIM AND TEMPERATURE

def trim_points(step=0.0012, f_mid=3.7e9):
    trims = {}
    for band in (4, 5, 6):
        trims[(band, 0)] = [f_mid * math.exp(-32 * step)]
        trims[(band, 63)] = [f_mid * math.exp(31 * step)]
    return trims


def test_trim_steps_known():
    steps = blocks.trim_steps(trim_points(), [4, 5, 6])
    assert steps[5] == pytest.approx(0.0012, rel=1e-9)


def test_trim_falling_fails():
    with pytest.raises(BenchError, match="lowers"):
        blocks.trim_steps(trim_points(step=-0.001), [4, 5, 6])


def test_trim_missing_code_fails():
    trims = trim_points()
    del trims[(6, 63)]
    with pytest.raises(BenchError):
        blocks.trim_steps(trims, [4, 5, 6])
    trims = trim_points()
    del trims[(5, 0)]
    with pytest.raises(BenchError):
        blocks.trim_steps(trims, [4, 5, 6])


def test_temperature_coefficient_sign_and_order():
    # 1 % slower 20 K hotter: -0.05 % per kelvin, whichever run is the corner's own
    assert blocks.temperature_coefficient(0.99e9, 47.0, 1.0e9, 27.0) == pytest.approx(-5e-4)
    assert blocks.temperature_coefficient(1.0e9, 27.0, 0.99e9, 47.0) == pytest.approx(-5e-4 / 0.99)
    with pytest.raises(BenchError):
        blocks.temperature_coefficient(1e9, 27.0, 1e9, 27.0)


def test_ramp_ends_away_from_the_corner():
    assert blocks.ramp_ends(125.0) == [-40.0]
    assert blocks.ramp_ends(-40.0) == [125.0]
    assert blocks.ramp_ends(27.0) == [-40.0, 125.0]


def test_temperature_coefficients_known_answer():
    # 6.7 % faster 67 K colder and 4.9 % slower 98 K hotter
    cold, hot = blocks.temperature_coefficients(3.6e9, 27.0, {-40.0: 3.6e9 * 1.067, 125.0: 3.6e9 * 0.951})
    assert cold == pytest.approx(-1e-3) and hot == pytest.approx(-5e-4)


def test_temperature_coefficients_one_side():
    # the side the ramp never reaches takes the measured chord
    assert blocks.temperature_coefficients(3.45e9, 125.0, {-40.0: 3.45e9 * 1.165}) == pytest.approx((-1e-3, -1e-3))
    assert blocks.temperature_coefficients(3.65e9, -40.0, {125.0: 3.65e9 * 0.967}) == pytest.approx((-2e-4, -2e-4))


def test_temperature_coefficients_catch_sign_and_factor_two():
    # a ring that speeds up when cooled has a negative coefficient, and the chord runs over the
    # whole span, not half of it
    cold, hot = blocks.temperature_coefficients(1e9, 27.0, {-40.0: 1.0134e9, 125.0: 0.9804e9})
    assert cold < 0 and hot < 0
    assert cold == pytest.approx(-2e-4, rel=1e-6)
    assert hot == pytest.approx(-2e-4, rel=1e-6)
    assert cold != pytest.approx(-4e-4, rel=0.1) and cold != pytest.approx(2e-4, rel=0.1)


@pytest.mark.parametrize("runs", [
    {},
    {27.0: 1e9},
    {-40.0: 1.1e9, -20.0: 1.05e9},
    {-40.0: float("nan")},
    {125.0: 0.0},
    {125.0: -1e9},
])
def test_temperature_coefficients_bad_runs(runs):
    with pytest.raises(BenchError):
        blocks.temperature_coefficients(1e9, 27.0, runs)


def test_temperature_coefficients_bad_base():
    with pytest.raises(BenchError):
        blocks.temperature_coefficients(0.0, 27.0, {125.0: 1e9})


def test_signal_pairs_held():
    text = "* heated\n" + "".join(f".ic v(xring.xs{stage}.xq{device}.t)=1.5\n"
                                    for stage in (1, 2) for device in (1, 2, 3, 4))
    kept = blocks.signal_pairs_held(text).splitlines()
    assert kept[0] == "* heated" and len(kept) == 5
    assert all(".xq1.t)" in line or ".xq2.t)" in line for line in kept[1:])
    with pytest.raises(BenchError):
        blocks.signal_pairs_held("* heated\n.ic v(xring.xs1.xq1.t)=1.5\n")
    with pytest.raises(BenchError):
        blocks.signal_pairs_held("* heated\n.ic v(xring.xs1.xq3.t)=1.5\n")


def test_aitken_limit():
    # 1 - 0.5 ** k sampled at k = 1, 2, 3 approaches 1
    assert blocks.aitken(0.5, 0.75, 0.875) == pytest.approx(1.0)
    assert blocks.aitken(1.0, 1.0, 1.0) == 1.0
    assert blocks.aitken(1.0, 2.0, 1.5) == 1.5


def test_thermal_state_ring_nodes_only():
    t = np.linspace(0, 6.5e-9, 651)
    heated = 2.0 - np.exp(-t / 2e-9)
    names = ["time", "outp", "xring.xs1.xq1.t", "xiq.xq1.t", "xbias.xq1a.t"]
    data = np.column_stack([t, np.sin(t * 1e10), heated, heated, np.zeros_like(t)])
    state = blocks.thermal_state(names, data, 2e-9)
    assert list(state) == ["xring.xs1.xq1.t"]
    assert state["xring.xs1.xq1.t"] == pytest.approx(2.0, abs=0.01)


def test_thermal_state_short_run_fails():
    t = np.linspace(0, 3e-9, 31)
    with pytest.raises(BenchError):
        blocks.thermal_state(["time", "xring.xs1.xq1.t"], np.column_stack([t, t + 1]), 2e-9)


def test_delay_after_known_and_limit():
    earlier = np.arange(10) * 139e-12
    edges = earlier[1:] + 31e-12
    assert blocks.delay_after(edges, earlier, 69e-12) == pytest.approx(31e-12)
    with pytest.raises(BenchError):
        blocks.delay_after(edges + 50e-12, earlier, 69e-12)


# PUMP, PRESET, FILTER, WINDOW

def pump_rows(up=34e-6, dn=33e-6, step=4e-6):
    rows = []
    for code in range(16):
        for volts in blocks.PUMP_LEVELS:
            rows.append({"icode": code, "vctrl_v": volts, "up_a": up + (code - 4) * step + (volts - 0.6) * 1e-6,
                         "dn_a": dn + (code - 4) * step - (volts - 0.6) * 1e-6})
    return rows


def test_pump_known():
    figures = blocks.pump_figures(pump_rows())
    assert figures["cp_code_ref"] == 4
    assert figures["cp_up_v350"] == pytest.approx(33.75e-6) and figures["cp_dn_v850"] == pytest.approx(32.75e-6)
    assert figures["cp_up_c0"] == pytest.approx(18e-6) and figures["cp_dn_c15"] == pytest.approx(77e-6)
    assert figures["cp_up_c4"] == figures["cp_up_v600"]


def test_pump_wrong_sign_or_missing_fails():
    rows = pump_rows()
    rows[13]["dn_a"] = -33e-6
    with pytest.raises(BenchError):
        blocks.pump_figures(rows)
    with pytest.raises(BenchError):
        blocks.pump_figures(pump_rows()[:12])
    with pytest.raises(BenchError):
        blocks.pump_figures([row for row in pump_rows() if row["icode"] != 9])


def test_pump_falling_with_code_fails():
    rows = pump_rows()
    rows[7 * 3 + 1]["up_a"], rows[8 * 3 + 1]["up_a"] = rows[8 * 3 + 1]["up_a"], rows[7 * 3 + 1]["up_a"]
    with pytest.raises(BenchError):
        blocks.pump_figures(rows)


def test_preset_known_and_either_order():
    rows = [{"load_a": 0.0, "vctrl_v": 0.6}, {"load_a": 2e-5, "vctrl_v": 0.61}, {"load_a": -2e-5, "vctrl_v": 0.59}]
    figures = blocks.preset_figures(rows)
    assert figures["vpre"] == 0.6 and figures["pre_r"] == pytest.approx(500)
    assert blocks.preset_figures(rows[::-1]) == figures
    with pytest.raises(BenchError):
        blocks.preset_figures(rows[:2])


def filter_impedance(r1, c1, c2, frequency):
    s = 2j * np.pi * frequency
    return 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)))


def test_filter_fit_known():
    frequency = np.logspace(3, 10, 71)
    fitted, misfit = blocks.filter_fit(frequency, filter_impedance(4e3, 65e-12, 5.2e-12, frequency))
    assert fitted["lpf_r1"] == pytest.approx(4e3, rel=1e-3)
    assert fitted["lpf_c1"] == pytest.approx(65e-12, rel=1e-3)
    assert fitted["lpf_c2"] == pytest.approx(5.2e-12, rel=1e-3)
    assert misfit < 1e-3


def test_filter_fit_swapped_capacitors():
    frequency = np.logspace(3, 10, 71)
    fitted, _ = blocks.filter_fit(frequency, filter_impedance(4e3, 5.2e-12, 65e-12, frequency))
    assert fitted["lpf_c2"] == pytest.approx(65e-12, rel=1e-2)


def test_filter_fit_rejects_other_networks():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(BenchError):
        blocks.filter_fit(frequency, 1 / (2j * np.pi * frequency * 70e-12))
    with pytest.raises(BenchError):
        blocks.filter_fit(frequency[:5], filter_impedance(4e3, 65e-12, 5.2e-12, frequency[:5]))


def test_switch_level_and_window():
    sweep = np.linspace(0.3, 0.9, 601)
    hi_up = np.where(sweep > 0.7535, 1.2, 0.0)
    lo_up = np.where(sweep > 0.4535, 0.0, 1.2)
    down = sweep[::-1]
    hi_down = np.where(down > 0.7475, 1.2, 0.0)
    lo_down = np.where(down > 0.4475, 0.0, 1.2)
    figures = blocks.window_figures({"v(win_in)": sweep, "v(hi)": hi_up, "v(lo)": lo_up},
                                    {"v(win_in)": down, "v(hi)": hi_down, "v(lo)": lo_down}, 1.2)
    assert figures["vwin_hi"] == pytest.approx(0.7535, abs=1e-3)
    assert figures["vwin_hi_clear"] == pytest.approx(0.7475, abs=1e-3)
    assert figures["vwin_lo"] == pytest.approx(0.4475, abs=1e-3)
    assert figures["vwin_lo_clear"] == pytest.approx(0.4535, abs=1e-3)


def test_switch_level_needs_one_crossing():
    sweep = np.linspace(0.3, 0.9, 61)
    with pytest.raises(BenchError):
        blocks.switch_level(sweep, np.zeros_like(sweep), 0.6)
    with pytest.raises(BenchError):
        blocks.switch_level(sweep, np.where(np.abs(sweep - 0.6) < 0.1, 1.2, 0.0), 0.6)


# PFD

def test_wide_threshold_known_and_either_sign():
    errors = [7e-10, 3.5e-10, 5.25e-10, 4.375e-10, 3.9375e-10]
    seen = [1, 0, 1, 1, 0]
    assert blocks.wide_threshold(errors, seen) == pytest.approx((4.375e-10 + 3.9375e-10) / 2)
    assert blocks.wide_threshold([-error for error in errors], seen) == pytest.approx((4.375e-10 + 3.9375e-10) / 2)


def test_wide_threshold_inconsistent_or_one_sided_fails():
    with pytest.raises(BenchError):
        blocks.wide_threshold([3e-10, 5e-10], [1, 0])
    with pytest.raises(BenchError):
        blocks.wide_threshold([3e-10, 5e-10], [1, 1])


def test_pulse_widths_known():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t % 5e-9 > 1e-9) & (t % 5e-9 < 1.24e-9), 1.2, 0.0)
    widths = blocks.pulse_widths(t, v, 0.6, 0, 10e-9)
    assert widths == pytest.approx([0.24e-9, 0.24e-9], abs=2e-12)


def test_release_delays_known():
    t = np.linspace(0, 10e-9, 10001)
    up = np.where((t % 5e-9 > 1e-9) & (t % 5e-9 < 1.24e-9), 1.2, 0.0)
    rstb = np.where((t % 5e-9 > 1.2e-9) & (t % 5e-9 < 1.9e-9), 0.0, 1.2)
    delays = blocks.release_delays(t, up, rstb, 0.6, 0, 10e-9)
    assert delays == pytest.approx([0.9e-9, 0.9e-9], abs=2e-12)
    # the reset's fall is not its release
    assert blocks.release_delays(t, up, 1.2 - rstb, 0.6, 0, 10e-9) == pytest.approx([0.2e-9, 0.2e-9], abs=2e-12)


def test_release_delays_without_release_fails():
    t = np.linspace(0, 10e-9, 10001)
    up = np.where((t > 1e-9) & (t < 1.24e-9), 1.2, 0.0)
    rstb = np.where(t > 1.2e-9, 0.0, 1.2)
    with pytest.raises(BenchError):
        blocks.release_delays(t, up, rstb, 0.6, 0, 10e-9)


# PARAMETER FILE AND BAND TABLES

def test_write_params_rejects_missing_values(tmp_path):
    blocks.write_params(tmp_path / "good.txt", {"lpf_r1": 4e3, "ring_band_near": 5})
    assert (tmp_path / "good.txt").read_text() == "lpf_r1 4000\nring_band_near 5\n"
    with pytest.raises(BenchError):
        blocks.write_params(tmp_path / "bad.txt", {"lpf_r1": float("nan")})
    with pytest.raises(BenchError):
        blocks.write_params(tmp_path / "bad.txt", {"Bad Name": 1.0})


def test_compose_replaces_supplies_and_plan(tmp_path):
    env = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_VDD": "1.14", "SIGNOFF_VCC": "2.375"}
    text = blocks.compose(env, "ring", {"pass": 1, "bands_all": 0})
    lines = text.splitlines()
    assert lines[0].startswith("ring tuning")
    assert '.include "/h.spice"' in lines and ".param vdd=1.14 vcc=2.375" in lines
    assert ".csparam pass=1" in lines and ".csparam bands_all=0" in lines
    assert not any(line.startswith(".include ../") for line in lines)
    with pytest.raises(BenchError):
        blocks.compose(env, "ring", {"no_such_plan": 1})


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_band_tables(corner):
    path = CASES / f"band_table_{corner}.txt"
    lines = path.read_text().splitlines()
    assert lines[0].startswith(f"# run: blocks bench, corner {corner}")
    params = dict(line.split() for line in lines[1:])
    values = np.array([[float(params[f"ring_f_b{band}_v{round(volts * 1000)}"]) for volts in blocks.VCTRL_POINTS]
                       for band in range(8)])
    blocks.check_monotonic(values, list(range(8)))
    near = int(float(params["ring_band_near"]))
    assert float(params[f"ring_trim_step_b{near}"]) > 0


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_band_tables_carry_every_model_key(corner):
    # the logic bench hands these tables to the model, which stops at the first missing key
    model = pathlib.Path(__file__).resolve().parents[1] / "model"
    keys = {key for path in model.glob("*.sv") for key in re.findall(r'param\("(\w+)"\)', path.read_text())}
    assert {"ring_tc_cold_per_k", "ring_tc_hot_per_k", "ring_temp_c"} <= keys
    lines = (CASES / f"band_table_{corner}.txt").read_text().splitlines()
    table = dict(line.split() for line in lines[1:])
    assert not keys - set(table)


def test_settle_ratios_interpolate_in_vctrl():
    ratios = blocks.settle_ratios([1.012, 1.0074])
    assert ratios[0] == pytest.approx(1.012) and ratios[-1] == pytest.approx(1.0074)
    assert ratios[2] == pytest.approx(1.012 + (1.0074 - 1.012) * 0.5)
    falling = blocks.settle_ratios([1.0074, 1.012])
    assert falling[0] == pytest.approx(1.0074) and falling[-1] == pytest.approx(1.012)
    with pytest.raises(BenchError):
        blocks.settle_ratios([1.2, 1.01])


def cycle_rows(errors_and_wide, zero=3):
    rows = [{"cycle": index, "error_s": 0.0, "wide": 0} for index in range(zero)]
    for error, wide in errors_and_wide:
        for _ in range(2):
            rows.append({"cycle": len(rows), "error_s": error, "wide": wide})
    return rows


def test_deciding_cycles_split_by_sign():
    rows = cycle_rows([(5e-10, 1), (2.5e-10, 0), (-5e-10, 1), (-2.5e-10, 0)])
    lag, lead = blocks.deciding_cycles(rows, 3, 2)
    assert [row["error_s"] for row in lag] == [5e-10, 2.5e-10]
    assert [row["error_s"] for row in lead] == [-5e-10, -2.5e-10]


def test_deciding_cycles_garbled():
    rows = cycle_rows([(5e-10, 1), (2.5e-10, 0), (-5e-10, 1), (-2.5e-10, 0)])
    with pytest.raises(BenchError):
        blocks.deciding_cycles(rows[:-1], 3, 2)
    broken = [dict(row) for row in rows]
    broken[4]["error_s"] = 4e-10
    with pytest.raises(BenchError):
        blocks.deciding_cycles(broken, 3, 2)
    broken = [dict(row) for row in rows]
    broken[1]["wide"] = 1
    with pytest.raises(BenchError):
        blocks.deciding_cycles(broken, 3, 2)


def test_read_cycles_garbled(tmp_path):
    path = tmp_path / "pfd_cycles.txt"
    path.write_text("cycle error_s wide\n0 0 0\n1 5e-10 1.2\n")
    with pytest.raises(BenchError):
        blocks.read_cycles(path)
    path.write_text("cycle error wide\n0 0 0\n")
    with pytest.raises(BenchError):
        blocks.read_cycles(path)
    with pytest.raises(BenchError):
        blocks.read_cycles(tmp_path / "none.txt")


def test_settling_from_a_point_that_runs_on():
    t = np.arange(0, 15.001e-9, 1e-12)
    freq = 3.6e9 * (1 + 0.01 * (1 - np.exp(-t / 5e-9)))
    part = np.column_stack([t, np.sin(2 * np.pi * np.cumsum(freq) * 1e-12), np.zeros_like(t)])
    f_start, f_settled, windows = blocks.settling(part, 3.6e9)
    assert f_settled == pytest.approx(3.6e9 * 1.01, rel=2e-4)
    assert windows[0] < windows[1] < windows[2] < f_settled
    with pytest.raises(BenchError, match="before"):
        blocks.settling(part[t < 10e-9], 3.6e9)


# BAND TABLES


def committed(corner="tt"):
    return spice_run.read_band_table(CASES / f"band_table_{corner}.txt")


def test_blocks_and_loop_do_not_import_each_other():
    benches = pathlib.Path(__file__).resolve().parents[1] / "benches"
    code = f"import sys; sys.path.insert(0, {str(benches)!r}); import blocks; print('loop' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "False"
    assert "import blocks" not in (benches / "spice_run.py").read_text()


def test_model_keys_follow_the_near_band():
    table = committed()
    keys = blocks.model_keys(table)
    assert {"vpre", "ring_tc_hot_per_k", "cp_up_c15", "cp_dn_c0", "ring_f_b0_v350", "ring_f_b7_v850"} <= keys
    assert {key for key in keys if key.startswith("ring_trim_step")} == {"ring_trim_step_b5", "ring_trim_step_b6",
                                                                         "ring_trim_step_b7"}
    assert "ring_settle_v350" not in keys
    edge = dict(table, ring_band_near=0)
    assert {key for key in blocks.model_keys(edge) if key.startswith("ring_trim_step")} == {
        "ring_trim_step_b0", "ring_trim_step_b1"}
    with pytest.raises(BenchError):
        blocks.model_keys(dict(table, ring_band_near=9))
    with pytest.raises(BenchError):
        blocks.model_keys({key: value for key, value in table.items() if key != "ring_band_last"})


def test_identical_tables_give_zero():
    assert blocks.table_mismatch(committed(), committed()) == (0.0, None)


@pytest.mark.parametrize("key", ["cp_up_c7", "ring_f_b3_v750", "read_cell2_s", "ring_trim_step_b6"])
def test_one_entry_moved_by_one_percent_in_either_order(key):
    table = committed()
    moved = dict(table, **{key: table[key] * 1.01})
    assert blocks.table_mismatch(moved, table) == (pytest.approx(1.0, rel=1e-9), key)
    assert blocks.table_mismatch(table, moved) == (pytest.approx(1.0, rel=1e-9), key)


def test_worst_entry_wins_in_either_order():
    table = committed()
    for small, large in (("lpf_c1", "pfd_wide_s"), ("pfd_wide_s", "lpf_c1")):
        moved = dict(table, **{small: table[small] * 0.99, large: table[large] * 1.03})
        figure, key = blocks.table_mismatch(table, moved)
        assert key == large and figure == pytest.approx(3.0, rel=1e-9)


def test_entries_the_model_does_not_read_are_left_out():
    table = committed()
    assert blocks.table_mismatch(dict(table, ring_settle_v350=2.0), table) == (0.0, None)


@pytest.mark.parametrize("key", ["vpre", "cp_dn_c15", "ring_f_b7_v350", "ring_trim_step_b5"])
def test_a_missing_key_fails_in_either_table(key):
    table = committed()
    short = {name: value for name, value in table.items() if name != key}
    for pair in ((short, table), (table, short)):
        with pytest.raises(BenchError, match=key):
            blocks.table_mismatch(*pair)


def test_a_moved_near_band_gives_a_figure_in_either_order():
    table = committed()
    moved = {key: value for key, value in table.items() if not key.startswith("ring_trim_step")}
    moved |= {"ring_band_near": 2.0, "ring_trim_step_b1": 0.0017, "ring_trim_step_b2": 0.0016,
              "ring_trim_step_b3": 0.0015}
    assert blocks.table_mismatch(moved, table) == (pytest.approx(200.0), "ring_band_near")
    assert blocks.table_mismatch(table, moved) == (pytest.approx(200.0), "ring_band_near")


def test_zero_against_a_value_fails():
    table = committed()
    with pytest.raises(BenchError, match="read_cell1_s"):
        blocks.table_mismatch(dict(table, read_cell1_s=0.0), table)


@pytest.mark.parametrize("text", ["", "# run: header only\n", "vpre 0.6 V\n", "vpre zero\n", "vpre nan\n",
                                  "vpre 0.6\nvpre 0.61\n", "Vpre 0.6\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "band_table_tt.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        spice_run.read_band_table(path)
    with pytest.raises(BenchError):
        spice_run.read_band_table(tmp_path / "none.txt")


CORNERS = {"tt": ("27", "1.2", "2.5"), "slow": ("125", "1.14", "2.375"), "fast": ("-40", "1.26", "2.625")}


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_corner_table_matches_its_corner(corner):
    temp, vdd, vcc = CORNERS[corner]
    env = {"SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd, "SIGNOFF_VCC": vcc}
    assert spice_run.corner_band_table(env) == CASES / f"band_table_{corner}.txt"
    with pytest.raises(BenchError, match="temp_c"):
        spice_run.corner_band_table(env | {"SIGNOFF_TEMP": "0"})
    with pytest.raises(BenchError, match="vcc_v"):
        spice_run.corner_band_table(env | {"SIGNOFF_VCC": "2.4"})


@pytest.mark.parametrize("corner", ["", "ss_hot", "nokit"])
def test_no_table_for_another_corner(corner):
    with pytest.raises(BenchError, match="no band table"):
        spice_run.corner_band_table({"SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2",
                                     "SIGNOFF_VCC": "2.5"})


def model_run(folder, corner="tt", bands="all"):
    (folder / "blocks").mkdir(parents=True)
    params = "".join(line + "\n" for line in (CASES / "band_table_tt.txt").read_text().splitlines()[1:])
    (folder / "blocks" / "model_params.txt").write_text(params)
    (folder / "blocks" / "blocks.json").write_text(json.dumps({"corner": corner, "bands": bands}))
    return params


def test_record_copies_the_run_under_a_header(tmp_path, monkeypatch):
    monkeypatch.setattr(spice_run, "BAND_TABLES", tmp_path / "cases")
    (tmp_path / "cases").mkdir()
    params = model_run(tmp_path / "run")
    target = blocks.record("tt", tmp_path / "run")
    first, rest = target.read_text().split("\n", 1)
    assert target == tmp_path / "cases" / "band_table_tt.txt"
    assert first.startswith("# run: blocks bench, corner tt, ring stage extracted from its layout and the other "
                            "blocks schematic ip/*.sp, bands all")
    assert "--record" in first and rest == params
    assert spice_run.read_band_table(target) == committed()


@pytest.mark.parametrize("corner, bands", [("slow", "all"), ("tt", "near")])
def test_record_refuses_another_run(tmp_path, monkeypatch, corner, bands):
    monkeypatch.setattr(spice_run, "BAND_TABLES", tmp_path)
    model_run(tmp_path / "run", corner, bands)
    with pytest.raises(BenchError, match="not corner"):
        blocks.record("tt", tmp_path / "run")
    with pytest.raises(BenchError, match="no such file"):
        blocks.record("tt", tmp_path / "elsewhere")
    assert not (tmp_path / "band_table_tt.txt").exists()
