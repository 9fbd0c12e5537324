"""Block measurements at one corner that give the real-number model its parameters."""

import argparse
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))
import mmd_post  # noqa: E402
from measure import clock, waves  # noqa: E402
from spice_run import BenchError, band_table_path, kit_cells, printed, read_band_table, settings, simulate  # noqa: E402

MODEL = ROOT / "model"
SIM_RUNS = ROOT / "build" / "signoff" / "isarclk.sim.model" / "spec" / "model"

# RING TABLE
VCTRL_POINTS = (0.35, 0.45, 0.6, 0.75, 0.85)
BANDS = 8
TRIM_MID = 32
TRIM_TOP = 63
TARGET_HZ = 3.6e9
RAMP_ENDS = (-40.0, 125.0)      # of the model bench's temperature ramp
LATCH_PAIR = ("xq3", "xq4")     # ring_stage's cross-coupled pair
HEAT_WINDOW = 2e-9              # averaging window for the heated thermal nodes
SETTLE_END = 15e-9              # the settling points run on to here
SETTLE_WINDOW = 3e-9
SETTLE_LIMIT = 0.05
SETTLE_VCTRL = (0.35, 0.85)     # the ratio falls with vctrl and hardly with the band
SPREAD_LIMIT = 5e-3             # one ring period against its window's mean, start wobble at -40 C

# PUMP, FILTER, PFD, CHAIN
PUMP_LEVELS = (0.35, 0.6, 0.85)
PUMP_CODES = 16
PUMP_CODE_REF = 4               # the code of n = 12 at tt, 34 uA nominal
FILTER_LOW = 10e3               # R1 and C1 from this decade range
FILTER_HIGH = 100e6
FILTER_MISFIT = 0.01
PFD_ZERO_CYCLES = 3
PFD_STEPS = 6                   # bisection of 0 to 1 ns, to 16 ps
PFD_ERROR_MAX = 1e-9
PFD_STEP_MAX = "10p"            # 20 ps moved the threshold with fb leading by 40 ps
CHAIN_SETTLE = 12e-9            # chain running steadily after the supply ramp
CHAIN_CHANGE = 20e-9            # word 12 to 13, loaded at the next fb edge
CHAIN_BACK = 28e-9              # and back, more than one fb period later
CHAIN_STOP = 40e-9              # the chain starts up to 4 ns later at slow

KIT_CELLS = ["sg13g2_buf_4", "sg13g2_buf_1", "sg13g2_inv_2", "sg13g2_dfrbp_1"]


# DECKS

def compose(env, name, values=None, temp=None):
    """Run deck from benches/blocks_NAME.sp: the corner's header and netlist, absolute includes,
    the corner's supplies, the run plan's .csparam values, and another temperature if given."""
    values = dict(values or {})
    text = (BENCHES / f"blocks_{name}.sp").read_text()
    title, body = text.split("\n", 1)
    lines = [title, f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"',
             '.include "kit_cells.spice"']
    if temp is not None:
        lines.append(f".temp {temp:g}")
    supplies = False
    for line in body.splitlines():
        include = re.match(r"\.include\s+\.\./ip/(\S+)\s*$", line)
        param = re.match(r"\.param\s+vdd=\S+\s+vcc=\S+\s*$", line)
        csparam = re.match(r"\.csparam\s+(\w+)=\S+\s*$", line)
        if include:
            line = f'.include "{ROOT / "ip" / include[1]}"'
        elif param:
            line = f".param vdd={env['SIGNOFF_VDD']} vcc={env['SIGNOFF_VCC']}"
            supplies = True
        elif csparam and csparam[1] in values:
            line = f".csparam {csparam[1]}={values.pop(csparam[1])}"
        lines.append(line)
    if not supplies:
        raise BenchError(f"blocks_{name}.sp has no '.param vdd=... vcc=...' line")
    if values:
        raise BenchError(f"blocks_{name}.sp has no .csparam for {', '.join(values)}")
    return "\n".join(lines)


def run_deck(folder, env, name, values=None, temp=None):
    """ngspice output of one deck and the CPU seconds it took."""
    cost = {}
    output = simulate(folder, f"blocks_{name}", compose(env, name, values, temp), cost)
    return output, cost["cpu_s"]


# RING

def read_columns(path, names=None):
    """Columns of a wrdata file by name. Files written with appendwrite carry no names, so
    names gives them, and a time that steps back starts a new segment."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if names is None:
        if not lines:
            raise BenchError(f"{path}: empty")
        names, lines = lines[0], lines[1:]
    try:
        data = np.array([[float(field) for field in line] for line in lines])
    except ValueError:
        raise BenchError(f"{path}: not a number in the data") from None
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: need rows of {len(names)} finite numbers")
    return names, data


def thermal_state(names, data, spacing, prefix="xring."):
    """Heated value of every ring HBT thermal node (prefix, name ending in .t), extrapolated from
    its means over three equal windows at the end of the run, as a geometric approach to the
    final value. Only the ring's temperatures set its frequency, and every node held costs time
    in each operating point."""
    t = data[:, 0]
    edges = t[-1] - spacing * np.arange(3, -1, -1)
    if edges[0] < t[0]:
        raise BenchError("the heating run is shorter than three windows")
    state = {}
    for index, name in enumerate(names):
        if not name.startswith(prefix) or not name.endswith(".t"):
            continue
        values = data[:, index]
        if np.max(np.abs(values)) < 1e-6:
            continue
        means = [np.mean(values[(t >= low) & (t <= high)]) for low, high in zip(edges[:-1], edges[1:])]
        state[name] = aitken(*means)
    if not state:
        raise BenchError("no HBT thermal node in the heating run")
    return state


def aitken(first, second, third):
    """Limit of a geometric sequence from three equally spaced values, or the last value where the
    steps do not shrink geometrically (no settling trend to extrapolate)."""
    step_a, step_b = second - first, third - second
    if step_a == 0 or step_b / step_a <= 0 or step_b / step_a >= 0.9:
        return third
    return third + step_b * (step_b / step_a) / (1 - step_b / step_a)


def read_points(path):
    """Rows of ring_points.txt: point, band, vctrl, trim, temperature and the measuring window."""
    rows = read_table(path, ["point", "band", "vctrl_v", "trim", "temp_c", "t_start", "t_end"])
    for number, row in enumerate(rows, start=2):
        if row["t_end"] <= row["t_start"]:
            raise BenchError(f"{path}:{number}: bad window {row['t_start']:g} to {row['t_end']:g}")
        for key in ("point", "band", "trim"):
            row[key] = int(round(row[key]))
        row["vctrl_v"] = round(row["vctrl_v"], 4)
    if [row["point"] for row in rows] != list(range(len(rows))):
        raise BenchError(f"{path}: points are not numbered in order")
    return rows


def window_frequency(t, v, t_start, t_end):
    """Frequency over the whole periods inside a window, and the largest relative deviation of
    one period from their mean."""
    inside = (t >= t_start) & (t <= t_end)
    rises = clock.crossings(t[inside], v[inside], 0.0, "rise")
    if len(rises) < 3:
        raise BenchError(f"{max(len(rises) - 1, 0)} ring periods in the window {t_start:.4g} to {t_end:.4g} s, need 2")
    periods = np.diff(rises)
    return 1 / np.mean(periods), float(np.max(np.abs(periods / np.mean(periods) - 1)))


def ring_table(rows, frequencies, temp_c):
    """freq[band][vctrl index] at trim 32, and the trim frequencies by (band, code) at 0.6 V,
    from the points at the corner's temperature."""
    table = {}
    trims = {}
    for row, freq in zip(rows, frequencies):
        if row["temp_c"] != temp_c:
            continue
        if row["trim"] == TRIM_MID and row["vctrl_v"] in VCTRL_POINTS:
            table.setdefault(row["band"], {})[VCTRL_POINTS.index(row["vctrl_v"])] = freq
        if row["vctrl_v"] == 0.6:
            trims.setdefault((row["band"], row["trim"]), []).append(freq)
    return table, trims


def complete_bands(table):
    """Bands with every vctrl point, checked to be contiguous and monotonic in vctrl and band."""
    bands = sorted(band for band, points in table.items() if len(points) == len(VCTRL_POINTS))
    if not bands:
        raise BenchError("no band has every vctrl point")
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise BenchError(f"swept bands {bands} are not contiguous")
    grid = np.array([[table[band][index] for index in range(len(VCTRL_POINTS))] for band in bands])
    check_monotonic(grid, bands)
    return bands, grid


def check_monotonic(grid, bands):
    """Frequency must rise with vctrl in every band and with the band at every vctrl."""
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 2 or grid.shape[1] != len(VCTRL_POINTS) or grid.shape[0] != len(bands):
        raise BenchError(f"ring table has shape {grid.shape}, need {len(bands)} by {len(VCTRL_POINTS)}")
    if not np.all(np.isfinite(grid)) or np.any(grid <= 0):
        raise BenchError("ring table holds a missing or non-positive frequency")
    for band, row in zip(bands, grid):
        if np.any(np.diff(row) <= 0):
            raise BenchError(f"band {band}: frequency does not rise with vctrl")
    for index, column in enumerate(grid.T):
        if np.any(np.diff(column) <= 0):
            raise BenchError(f"at {VCTRL_POINTS[index]} V the frequency does not rise with the band")


def nearest_band(bands, grid, target=TARGET_HZ):
    middle = VCTRL_POINTS.index(0.6)
    return bands[int(np.argmin(np.abs(np.asarray(grid)[:, middle] - target)))]


def trim_steps(trims, bands):
    """Mean relative step per code, ln(f(63) / f(0)) / 63, in each listed band."""
    steps = {}
    for band in bands:
        low, high = trims.get((band, 0)), trims.get((band, TRIM_TOP))
        if not low or not high:
            raise BenchError(f"band {band}: no trim run at code 0 or {TRIM_TOP}")
        step = math.log(high[-1] / low[-1]) / TRIM_TOP
        if step <= 0:
            raise BenchError(f"band {band}: trim lowers the frequency ({step:.3g} a code)")
        steps[band] = step
    return steps


def temperature_coefficient(f_other, t_other, f_base, t_base):
    """Relative frequency change per kelvin between two temperatures."""
    if t_other == t_base:
        raise BenchError("both ring runs at the same temperature")
    if min(f_other, f_base) <= 0:
        raise BenchError("ring frequency not positive")
    return (f_other / f_base - 1) / (t_other - t_base)


def ramp_ends(temp_c):
    """Ends of the model's temperature ramp that lie more than 1 K from the corner's own
    temperature: one at slow and fast, both at tt."""
    return [end for end in RAMP_ENDS if abs(end - temp_c) > 1]


def temperature_coefficients(f_base, t_base, runs):
    """Cold and hot coefficients per kelvin about t_base, each the chord to the one run below or
    above it, from runs {temperature: frequency}. A side without a run takes the other side's
    chord, since the ramp never reaches past the corner there."""
    if not runs:
        raise BenchError("no ring run at another temperature")
    cold = [temp for temp in runs if temp < t_base]
    hot = [temp for temp in runs if temp > t_base]
    if len(cold) > 1 or len(hot) > 1 or len(cold) + len(hot) != len(runs):
        raise BenchError(f"need one ring run on each side of {t_base:g} C at most, not {sorted(runs)}")
    for temp, freq in runs.items():
        if not (math.isfinite(temp) and math.isfinite(freq)):
            raise BenchError(f"ring run at {temp:g} C gives {freq:g} Hz")
    slopes = {side: temperature_coefficient(runs[temps[0]], temps[0], f_base, t_base)
              for side, temps in (("cold", cold), ("hot", hot)) if temps}
    return slopes.get("cold", slopes.get("hot")), slopes.get("hot", slopes.get("cold"))


def signal_pairs_held(text):
    """ring_thermal.spice with the latch pairs' lines taken out, so that only the signal pairs'
    thermal nodes stay held."""
    lines = text.splitlines()
    kept = [line for line in lines if not any(f".{name}.t)" in line for name in LATCH_PAIR)]
    if len(kept) == len(lines) or not any(line.startswith(".ic ") for line in kept):
        raise BenchError("ring_thermal.spice holds no latch pair, or nothing but latch pairs")
    return "\n".join(kept) + "\n"


def delay_after(edges, earlier, limit):
    """Median delay of each edge after the latest earlier edge, each within limit."""
    edges, earlier = np.asarray(edges, dtype=float), np.sort(np.asarray(earlier, dtype=float))
    position = np.searchsorted(earlier, edges) - 1
    valid = position >= 0
    delays = edges[valid] - earlier[position[valid]]
    if not len(delays):
        raise BenchError("no edge follows an earlier edge")
    if np.any(delays > limit):
        raise BenchError(f"a delay of {np.max(delays) * 1e12:.1f} ps exceeds {limit * 1e12:.1f} ps")
    return float(np.median(delays))


def measure_ring(folder, env, bands):
    temp_c = float(env["SIGNOFF_TEMP"])
    values = {"bands_all": int(bands == "all"), "temp_base": f"{temp_c:g}", "target_hz": f"{TARGET_HZ:g}",
              "settle_end": f"{SETTLE_END:g}"}
    cpu = []

    # heating run at the slowest codes
    f_slowest, thermal_nodes, seconds = heat(folder, env, values)
    cpu.append(seconds)

    # every point from its own operating point
    output, seconds = run_deck(folder, env, "ring", values | {"pass": 2, "f_slowest": f"{f_slowest:.6g}"})
    cpu.append(seconds)
    rows = read_points(folder / "ring_points.txt")
    _, waves_data = read_columns(folder / "ring_wave.txt", ["time", "outp", "outn", "ip", "in"])
    parts = waves.segments(waves_data)
    if len(parts) != len(rows):
        raise BenchError(f"{len(parts)} waveform segments for {len(rows)} ring points")
    measured = [window_frequency(part[:, 0], part[:, 1] - part[:, 2], row["t_start"], row["t_end"])
                for part, row in zip(parts, rows)]
    frequencies = [freq for freq, _ in measured]
    spread = max(value for _, value in measured)
    if spread > SPREAD_LIMIT:
        raise BenchError(f"a ring period strays {spread * 100:.2f}% from its window's mean")

    table, trims = ring_table(rows, frequencies, temp_c)
    swept, grid = complete_bands(table)
    if bands == "all" and swept != list(range(BANDS)):
        raise BenchError(f"bands all swept only {swept}")
    near = nearest_band(swept, grid)
    if int(printed(output, "near_band")) != near:
        raise BenchError(f"the deck chose band {printed(output, 'near_band'):g}, the table gives {near}")
    trim_bands = [band for band in (near - 1, near, near + 1) if band in swept]
    steps = trim_steps(trims, trim_bands)

    # I/Q divider delay at the nearest band and 0.6 V
    index = next(number for number, row in enumerate(rows) if row["band"] == near and row["vctrl_v"] == 0.6
                 and row["trim"] == TRIM_MID and row["temp_c"] == temp_c)
    part, row = parts[index], rows[index]
    inside = part[:, 0] >= row["t_start"]
    t_part = part[inside, 0]
    ring_edges = np.sort(np.concatenate([clock.crossings(t_part, part[inside, 1] - part[inside, 2], 0.0, edge)
                                         for edge in ("rise", "fall")]))
    i_edges = np.sort(np.concatenate([clock.crossings(t_part, part[inside, 3] - part[inside, 4], 0.0, edge)
                                      for edge in ("rise", "fall")]))
    iq_delay = delay_after(i_edges[i_edges > ring_edges[0]], ring_edges, 0.5 / frequencies[index])

    # each far end of the temperature ramp, in a run of its own
    # The latch pairs' thermal nodes are left free here, because held they stop the operating
    # point at ss and -40 C. Free, they move the ring by under 2e-5 at slow, 27 and 125 C.
    thermal = folder / "ring_thermal.spice"
    held = thermal.read_text()
    thermal.write_text(signal_pairs_held(held))
    f_ends = {}
    try:
        for temp_end in ramp_ends(temp_c):
            output, seconds = run_deck(folder, env, "ring", values | {"pass": 4, "f_slowest": f"{f_slowest:.6g}",
                                                                    "step_band": near}, temp=temp_end)
            cpu.append(seconds)
            if f"TEMP = {temp_end:f}" not in output:
                raise BenchError(f"the ring run for {temp_end:g} C is not at that temperature")
            other = waves.read_wrdata(folder / "ring_temp.txt")
            f_ends[temp_end], _ = window_frequency(other["time"], other["v(outp)"] - other["v(outn)"],
                                                   printed(output, "temp_start"),
                                                   printed(output, "temp_end"))
    finally:
        thermal.write_text(held)
    f_base = grid[swept.index(near)][VCTRL_POINTS.index(0.6)]
    tc_cold, tc_hot = temperature_coefficients(f_base, temp_c, f_ends)

    # settling of an operating-point start: the nearest band's points at both ends of vctrl run on
    settles = []
    for volts in SETTLE_VCTRL:
        index = next(number for number, row in enumerate(rows) if row["band"] == near and row["vctrl_v"] == volts
                     and row["trim"] == TRIM_MID and row["temp_c"] == temp_c)
        settles.append(settling(parts[index], frequencies[index]))
    ratios = settle_ratios([f_settled / f_start for f_start, f_settled, _ in settles])

    params = {"ring_band_first": swept[0], "ring_band_last": swept[-1], "ring_band_near": near,
              "ring_settle_v350": ratios[0], "ring_settle_v850": ratios[-1]}
    for band, row in zip(swept, grid * ratios):
        for volts, freq in zip(VCTRL_POINTS, row):
            params[f"ring_f_b{band}_v{round(volts * 1000)}"] = freq
    for band, step in steps.items():
        params[f"ring_trim_step_b{band}"] = step
    params |= {"ring_tc_cold_per_k": tc_cold, "ring_tc_hot_per_k": tc_hot, "ring_temp_c": temp_c,
               "iq_delay_s": iq_delay}
    detail = {"points": [row | {"freq_hz": freq, "period_spread": value} for row, (freq, value) in zip(rows, measured)],
              "f_ends_hz": {f"{temp:g}": freq for temp, freq in f_ends.items()}, "settle_windows_hz": [windows for _, _, windows in settles], "f_slowest_hz": f_slowest, "thermal_nodes": thermal_nodes,
              "cpu_s": cpu}
    return params, detail


def heat(folder, env, values):
    """Heating run at the slowest codes: the ring's heated thermal nodes go into ring_thermal.spice,
    and the slowest frequency is returned with the CPU seconds."""
    (folder / "ring_thermal.spice").write_text("* thermal nodes are free in the heating run\n")
    _, seconds = run_deck(folder, env, "ring", values | {"pass": 1})
    names, data = read_columns(folder / "ring_heat.txt")
    state = thermal_state(names, data, HEAT_WINDOW)
    t = data[:, 0]
    ring = data[:, names.index("outp")] - data[:, names.index("outn")]
    f_slowest, _ = window_frequency(t, ring, t[-1] - HEAT_WINDOW, t[-1])
    (folder / "ring_thermal.spice").write_text(
        "* HBT thermal nodes held at their heated values for each operating point\n"
        + "".join(f".ic v({name})={value:.6g}\n" for name, value in sorted(state.items())))
    return f_slowest, len(state), seconds


def settling(part, f_start, end=SETTLE_END):
    """Operating-point frequency of a point and the settled frequency of the same run, extrapolated
    from three windows before end. The ring settles with about 5 ns after any start or code
    change."""
    t, ring = part[:, 0], part[:, 1] - part[:, 2]
    if t[-1] < end * (1 - 1e-6):
        raise BenchError(f"a settling point ends at {t[-1] * 1e9:.3g} ns, before {end * 1e9:g} ns")
    windows = [window_frequency(t, ring, end - SETTLE_WINDOW * (index + 1), end - SETTLE_WINDOW * index)[0]
               for index in (2, 1, 0)]
    return f_start, aitken(*windows), windows


def settle_ratios(ends):
    """Settled over operating-point frequency at each table vctrl, linear in vctrl between the
    ratios measured at the ends of SETTLE_VCTRL."""
    low, high = ends
    for ratio in ends:
        if not 1 - SETTLE_LIMIT < ratio < 1 + SETTLE_LIMIT:
            raise BenchError(f"the ring settles {(ratio - 1) * 100:.2f}% away from its operating-point start")
    span = SETTLE_VCTRL[1] - SETTLE_VCTRL[0]
    return np.array([low + (high - low) * (volts - SETTLE_VCTRL[0]) / span for volts in VCTRL_POINTS])


def trim_step(folder, env, band=5, codes=(32, 12), at=20e-9, end=40e-9):
    """Ring frequency after a trim step in a running ring, over the windows the whole-loop bench
    counts (50 cycles from 16 ns before each trim move), against the frequencies that each
    code gives from its own operating point."""
    folder = pathlib.Path(folder)
    env = settings(env)
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    (folder / "kit_cells.spice").write_text(kit_cells(netlist, KIT_CELLS) + "\n")
    temp_c = float(env["SIGNOFF_TEMP"])
    values = {"temp_base": f"{temp_c:g}"}
    heat(folder, env, values)
    run_deck(folder, env, "ring", values | {"pass": 3, "step_band": band, "step_from": codes[0],
                                            "step_to": codes[1], "step_at": f"{at:g}", "step_end": f"{end:g}"})
    data = waves.read_wrdata(folder / "ring_step.txt")
    t, ring = data["time"], data["v(outp)"] - data["v(outn)"]
    rises = clock.crossings(t, ring, 0.0, "rise")

    def count(start, cycles=50):
        window = rises[rises >= start][:cycles + 1]
        if len(window) < cycles + 1:
            raise BenchError(f"fewer than {cycles} ring cycles after {start * 1e9:g} ns")
        return cycles / (window[-1] - window[0])

    before, after = count(at - 16e-9), count(at + 4e-9)
    settled = count(end - 4e-9, 8)
    lsb_counted = math.log(after / before) / (codes[1] - codes[0])
    lsb_settled = math.log(settled / before) / (codes[1] - codes[0])
    periods = np.diff(rises[rises > at])
    return {"f_before_hz": before, "f_counted_hz": after, "f_settled_hz": settled,
            "lsb_counted": lsb_counted, "lsb_settled": lsb_settled,
            "after_ns": list((rises[rises > at][1:] - at) * 1e9), "freq_hz": list(1 / periods)}


# PUMP, PRESET, FILTER AND WINDOW

def read_table(path, columns):
    """Rows of a whitespace table with the given header, as floats."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != columns:
        raise BenchError(f"{path}: header is not {' '.join(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, need {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: not finite in {' '.join(fields)}")
        rows.append(dict(zip(columns, values)))
    if not rows:
        raise BenchError(f"{path}: no rows")
    return rows


def pump_figures(rows):
    """Up and dn currents at the reference code at each pump level, and at every code at 0.6 V."""
    currents = {(round(row["icode"]), round(row["vctrl_v"], 3)): (row["up_a"], row["dn_a"]) for row in rows}
    figures = {"cp_code_ref": PUMP_CODE_REF}
    for volts in PUMP_LEVELS:
        if (PUMP_CODE_REF, volts) not in currents:
            raise BenchError(f"no pump currents at icode {PUMP_CODE_REF} and {volts} V")
        up, dn = currents[(PUMP_CODE_REF, volts)]
        if up <= 0 or dn <= 0:
            raise BenchError(f"pump current out of sense at {volts} V: up {up:.3g} A, dn {dn:.3g} A")
        figures[f"cp_up_v{round(volts * 1000)}"] = up
        figures[f"cp_dn_v{round(volts * 1000)}"] = dn
    previous = (0.0, 0.0)
    for code in range(PUMP_CODES):
        if (code, 0.6) not in currents:
            raise BenchError(f"no pump currents at icode {code} and 0.6 V")
        up, dn = currents[(code, 0.6)]
        if up <= previous[0] or dn <= previous[1]:
            raise BenchError(f"pump current does not rise from icode {code - 1} to {code}")
        previous = (up, dn)
        figures[f"cp_up_c{code}"] = up
        figures[f"cp_dn_c{code}"] = dn
    return figures


def preset_figures(rows):
    """Preset voltage with no load and the output resistance from the loads either way."""
    levels = {row["load_a"]: row["vctrl_v"] for row in rows}
    loads = sorted(level for level in levels if level != 0)
    if 0 not in levels or len(loads) != 2 or loads[0] >= 0 or loads[1] <= 0:
        raise BenchError("preset runs need no load and one load each way")
    # iload drives its current into vctrl
    resistance = (levels[loads[1]] - levels[loads[0]]) / (loads[1] - loads[0])
    if resistance <= 0:
        raise BenchError(f"preset output resistance {resistance:.3g} ohm is not positive")
    return {"vpre": levels[0], "pre_r": resistance}


def filter_fit(frequency, impedance):
    """R1, C1 and C2 of (R1 + 1/sC1) || 1/sC2 from its impedance: C2 from the top decade, where
    the R1 branch is a resistor, then R1 and C1 from the branch left over at the lower decades."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if len(frequency) != len(impedance) or len(frequency) < 8 or np.any(np.diff(frequency) <= 0):
        raise BenchError("filter sweep needs 8 or more rising frequencies with an impedance each")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise BenchError("filter impedance holds a zero or non-finite value")
    omega = 2 * np.pi * frequency
    admittance = 1 / impedance
    top = frequency >= frequency[-1] / 10
    low = (frequency >= FILTER_LOW) & (frequency <= FILTER_HIGH)
    if not np.any(low):
        raise BenchError(f"no filter point between {FILTER_LOW:g} and {FILTER_HIGH:g} Hz")
    c1 = 0.0
    r1 = float(np.median(np.real(1 / admittance[low])))
    with np.errstate(divide="ignore", invalid="ignore"):
        for _ in range(4):
            branch_top = c1 / (1 + (omega[top] * r1 * c1) ** 2)
            c2 = float(np.median(np.imag(admittance[top]) / omega[top] - branch_top))
            branch = 1 / (admittance[low] - 1j * omega[low] * c2)
            r1 = float(np.median(np.real(branch)))
            c1 = float(np.median(-1 / (omega[low] * np.imag(branch))))
    if not all(math.isfinite(value) and value > 0 for value in (r1, c1, c2)):
        raise BenchError(f"filter fit gives R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    model = 1j * omega[low] * c2 + 1 / (r1 + 1 / (1j * omega[low] * c1))
    misfit = float(np.max(np.abs(model / admittance[low] - 1)))
    if not misfit <= FILTER_MISFIT:
        raise BenchError(f"filter does not fit R1 + C1 in parallel with C2 (misfit {misfit * 100:.2f}%)")
    return {"lpf_r1": r1, "lpf_c1": c1, "lpf_c2": c2}, misfit


def switch_level(sweep, output, level):
    """Input level where output first crosses level along the sweep, by linear interpolation."""
    sweep, output = np.asarray(sweep, dtype=float), np.asarray(output, dtype=float)
    above = output >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        raise BenchError(f"output crosses {level:g} V {len(changes)} times along the sweep, expected once")
    index = changes[0]
    fraction = (level - output[index]) / (output[index + 1] - output[index])
    return float(sweep[index] + fraction * (sweep[index + 1] - sweep[index]))


def window_figures(up, down, vdd):
    """Thresholds of hi and lo from the rising and falling sweeps."""
    figures = {"vwin_hi": switch_level(up["v(win_in)"], up["v(hi)"], vdd / 2),
               "vwin_lo_clear": switch_level(up["v(win_in)"], up["v(lo)"], vdd / 2),
               "vwin_hi_clear": switch_level(down["v(win_in)"], down["v(hi)"], vdd / 2),
               "vwin_lo": switch_level(down["v(win_in)"], down["v(lo)"], vdd / 2)}
    if not figures["vwin_lo"] < figures["vwin_hi"]:
        raise BenchError("window thresholds out of order")
    return figures


def measure_pump(folder, env):
    output, seconds = run_deck(folder, env, "pump")
    params = pump_figures(read_table(folder / "pump_currents.txt", ["icode", "vctrl_v", "up_a", "dn_a"]))
    params |= preset_figures(read_table(folder / "preset.txt", ["load_a", "vctrl_v"]))
    names, data = read_columns(folder / "lpf_ac.txt")
    if names != ["frequency", "v(lpf_node)", "v(lpf_node)"]:
        raise BenchError(f"lpf_ac.txt: columns {' '.join(names)}, expected frequency and the real and imaginary parts")
    fitted, misfit = filter_fit(data[:, 0], data[:, 1] + 1j * data[:, 2])
    params |= fitted
    vdd = float(env["SIGNOFF_VDD"])
    sweeps = []
    for name in ("window_up.txt", "window_down.txt"):
        names, data = read_columns(folder / name)
        sweeps.append({column: data[:, index] for index, column in enumerate(names)})
    params |= window_figures(*sweeps, vdd)
    return params, {"filter_misfit": misfit, "cpu_s": [seconds]}


# PFD

def read_cycles(path):
    rows = read_table(path, ["cycle", "error_s", "wide"])
    for row in rows:
        if row["wide"] not in (0, 1):
            raise BenchError(f"{path}: wide is {row['wide']:g} in cycle {row['cycle']:g}")
    return rows


def deciding_cycles(rows, zero_cycles, steps):
    """Zero-error cycles checked, then the second cycle of each held pair, split into fb lagging
    and fb leading."""
    if len(rows) != zero_cycles + 4 * steps:
        raise BenchError(f"{len(rows)} PFD cycles, expected {zero_cycles + 4 * steps}")
    if any(row["error_s"] != 0 or row["wide"] for row in rows[:zero_cycles]):
        raise BenchError("wide set, or error not zero, in the zero-error cycles")
    pairs = list(zip(rows[zero_cycles::2], rows[zero_cycles + 1::2]))
    if any(first["error_s"] != second["error_s"] for first, second in pairs):
        raise BenchError("a PFD error was not held for two cycles")
    lag = [second for _, second in pairs if second["error_s"] > 0]
    lead = [second for _, second in pairs if second["error_s"] < 0]
    return lag, lead


def wide_threshold(errors, seen):
    """Error magnitude where wide sets: midway between the largest clear and the smallest set
    error, which must not overlap."""
    errors, seen = np.abs(np.asarray(errors, dtype=float)), np.asarray(seen, dtype=int)
    clear, set_ = errors[seen == 0], errors[seen == 1]
    if not len(clear) or not len(set_):
        raise BenchError("the search never saw wide both clear and set")
    if np.max(clear) >= np.min(set_):
        raise BenchError(f"wide is set at {np.min(set_) * 1e12:.0f} ps but clear at {np.max(clear) * 1e12:.0f} ps")
    return float((np.max(clear) + np.min(set_)) / 2)


def delays_to_next(starts, ends, t_from, t_to, never):
    """From each start between t_from and t_to to the first end after it."""
    delays = []
    for start in starts[(starts >= t_from) & (starts < t_to)]:
        later = ends[ends > start]
        if not len(later):
            raise BenchError(never)
        delays.append(later[0] - start)
    return delays


def pulse_widths(t, v, level, t_from, t_to):
    """Widths of the high pulses that start between t_from and t_to."""
    return delays_to_next(clock.crossings(t, v, level, "rise"), clock.crossings(t, v, level, "fall"),
                          t_from, t_to, "a pulse never ends")


def release_delays(t, up, rstb, level, t_from, t_to):
    """From each up pulse that starts between t_from and t_to to the next rise of the flops'
    reset: an edge that comes before the reset lets go is lost."""
    return delays_to_next(clock.crossings(t, up, level, "rise"), clock.crossings(t, rstb, level, "rise"),
                          t_from, t_to, "the PFD reset never lets go")


def measure_pfd(folder, env):
    output, seconds = run_deck(folder, env, "pfd", {"zero_cycles": PFD_ZERO_CYCLES, "search_steps": PFD_STEPS,
                                                    "error_max": f"{PFD_ERROR_MAX:g}", "step_max": PFD_STEP_MAX})
    rows = read_cycles(folder / "pfd_cycles.txt")
    lag, lead = deciding_cycles(rows, PFD_ZERO_CYCLES, PFD_STEPS)
    if len(lag) != PFD_STEPS or len(lead) != PFD_STEPS:
        raise BenchError("the wide search did not take every step in both directions")
    wide_lag = wide_threshold([row["error_s"] for row in lag], [row["wide"] for row in lag])
    wide_lead = wide_threshold([row["error_s"] for row in lead], [row["wide"] for row in lead])

    # overlap pulses of the zero-error cycles after the first
    data = waves.read_wrdata(folder / "pfd_wave.txt")
    vdd = float(env["SIGNOFF_VDD"])
    ref = clock.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    if len(ref) < PFD_ZERO_CYCLES:
        raise BenchError(f"{len(ref)} reference edges in the PFD run")
    window = (ref[1] - 1e-9, ref[PFD_ZERO_CYCLES - 1] + 1e-9)
    up = pulse_widths(data["time"], data["v(up)"], vdd / 2, *window)
    dn = pulse_widths(data["time"], data["v(dn)"], vdd / 2, *window)
    if len(up) != PFD_ZERO_CYCLES - 1 or len(dn) != PFD_ZERO_CYCLES - 1:
        raise BenchError(f"{len(up)} up and {len(dn)} dn pulses at zero error, expected {PFD_ZERO_CYCLES - 1} each")
    release = release_delays(data["time"], data["v(up)"], data["v(xpfd.rstb)"], vdd / 2, *window)
    if len(release) != PFD_ZERO_CYCLES - 1 or min(release) <= max(up + dn):
        raise BenchError("the PFD reset lets go before its pulses end")
    params = {"pfd_reset_s": (np.mean(up) + np.mean(dn)) / 2, "pfd_release_s": float(np.mean(release)),
              "pfd_wide_s": min(wide_lag, wide_lead),
              "pfd_wide_lag_s": wide_lag, "pfd_wide_lead_s": wide_lead}
    return params, {"up_widths_s": up, "dn_widths_s": dn, "release_s": release, "cpu_s": [seconds]}


# DIVIDER CHAIN

def edge_delays(causes, effects, limit):
    """Delay from each effect edge back to the latest cause edge, each at most limit."""
    return delay_after(effects[effects > np.min(causes)], causes, limit)


def measure_chain(folder, env):
    output, seconds = run_deck(folder, env, "chain", {"t_change": f"{CHAIN_CHANGE:g}", "t_back": f"{CHAIN_BACK:g}",
                                                      "t_stop": f"{CHAIN_STOP:g}"})
    data = waves.read_wrdata(folder / "chain_wave.txt")
    vdd = float(env["SIGNOFF_VDD"])
    t = data["time"]
    level = vdd / 2
    settled = t >= CHAIN_SETTLE
    fb = clock.crossings(t, data["v(fb)"], level, "rise")
    fb = fb[fb >= CHAIN_SETTLE]
    if len(fb) < 3:
        raise BenchError(f"{len(fb)} fb edges after {CHAIN_SETTLE * 1e9:g} ns")
    i_pair = data["v(ip)"] - data["v(in)"]
    clock_edges = clock.crossings(t, i_pair, 0.0, "rise")
    first_cell = clock.crossings(t, data["v(xdut.xcell0.mp)"] - data["v(xdut.xcell0.mn)"], 0.0, "rise")
    fb_delay, reads = mmd_post.delays(fb, clock_edges, first_cell,
                                      [clock.crossings(t, data[f"v(xdut.mod{cell})"], level, "rise") for cell in (1, 2)])

    # retimed word bit and fb/4
    changes = np.sort(np.concatenate([clock.crossings(t[settled], data["v(xdut.w0)"][settled], level, edge)
                                      for edge in ("rise", "fall")]))
    if len(changes) != 2:
        raise BenchError(f"the retimed word bit changed {len(changes)} times, expected twice")
    word_delay = max(changes[index] - fb[fb < changes[index]][-1] for index in range(2))
    fb4 = np.sort(np.concatenate([clock.crossings(t[settled], data["v(fb4)"][settled], level, edge)
                                  for edge in ("rise", "fall")]))
    div4_delay = edge_delays(fb, fb4, np.min(np.diff(fb)) / 2)
    params = {"fb_delay_s": fb_delay * 1e-12, "read_cell1_s": reads[0] * 1e-12, "read_cell2_s": reads[1] * 1e-12,
              "word_delay_s": word_delay, "div4_delay_s": div4_delay}
    return params, {"fb_edges": len(fb), "cpu_s": [seconds]}


# ALL BLOCKS

def write_params(path, params):
    lines = []
    for name, value in params.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise BenchError(f"bad parameter name {name!r}")
        if value is None or not math.isfinite(float(value)):
            raise BenchError(f"parameter {name} has no value")
        lines.append(f"{name} {float(value):.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def measure(folder, env, bands="all"):
    """Every block figure the model needs at the env's corner; writes model_params.txt and blocks.json."""
    if bands not in ("all", "near"):
        raise BenchError(f"bands must be 'all' or 'near', not {bands!r}")
    env = settings(env)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    (folder / "kit_cells.spice").write_text(kit_cells(netlist, KIT_CELLS) + "\n")

    params = {"temp_c": float(env["SIGNOFF_TEMP"]), "vdd_v": float(env["SIGNOFF_VDD"]),
              "vcc_v": float(env["SIGNOFF_VCC"])}
    detail = {"corner": env["SIGNOFF_CORNER"], "bands": bands}
    cpu = {}
    steps = (("pump", lambda: measure_pump(folder, env)), ("pfd", lambda: measure_pfd(folder, env)),
             ("chain", lambda: measure_chain(folder, env)), ("ring", lambda: measure_ring(folder, env, bands)))
    for name, step in steps:
        values, extra = step()
        params |= values
        detail[name] = extra
        cpu[name] = sum(extra["cpu_s"])
    detail["cpu_s"] = cpu
    detail["cpu_s_total"] = sum(cpu.values())
    detail["params"] = params
    write_params(folder / "model_params.txt", params)
    (folder / "blocks.json").write_text(json.dumps(detail, indent=1, default=float) + "\n")
    return params


# BAND TABLES

def model_keys(table):
    """Every key the model reads from a parameter file: the fixed names in model/*.sv, the pump at
    every code, the ring at every point of the measured bands, and the trim steps of the bands
    around the nearest one, which the bands further out take."""
    keys = {key for path in MODEL.glob("*.sv") for key in re.findall(r'param\("(\w+)"\)', path.read_text())}
    if not keys:
        raise BenchError(f"no parameter key found in {MODEL}")
    try:
        first, last, near = (int(round(table[key])) for key in ("ring_band_first", "ring_band_last", "ring_band_near"))
    except KeyError as error:
        raise BenchError(f"the table has no {error.args[0]}") from None
    if not 0 <= first <= near <= last < BANDS:
        raise BenchError(f"bands {first} to {last} with band {near} nearest are out of order")
    keys |= {f"cp_{side}_c{code}" for side in ("up", "dn") for code in range(PUMP_CODES)}
    keys |= {f"ring_f_b{band}_v{round(volts * 1000)}" for band in range(first, last + 1) for volts in VCTRL_POINTS}
    keys |= {f"ring_trim_step_b{min(max(band, near - 1, 0), near + 1, BANDS - 1)}" for band in range(BANDS)}
    return keys


def table_mismatch(measured, committed):
    """Largest relative difference in percent between two parameter tables, over every key the
    model reads from either, and the key where it lies. Each difference is taken against the
    smaller of the two magnitudes, so the order of the tables does not matter."""
    keys = set()
    for name, table in (("measured", measured), ("committed", committed)):
        needed = model_keys(table)
        missing = sorted(needed - set(table))
        if missing:
            raise BenchError(f"the {name} table has no {', '.join(missing[:4])}"
                             + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
        keys |= needed

    # A moved near band reads other trim steps, which one table may lack; ring_band_near then differs.
    keys &= set(measured) & set(committed)
    worst, where = 0.0, None
    for key in sorted(keys):
        first, second = measured[key], committed[key]
        if first == second:
            continue
        smaller = min(abs(first), abs(second))
        if smaller == 0:
            raise BenchError(f"{key} is {first:g} in the measured table and {second:g} in the committed one")
        difference = abs(first - second) / smaller * 100
        if difference > worst:
            worst, where = difference, key
    return worst, where


def record(corner, run=None):
    """Copy model_params.txt of a model bench run at a corner into that corner's committed band
    table, under a first line that names the run."""
    folder = pathlib.Path(run) if run else SIM_RUNS / corner
    detail_file, params_file = folder / "blocks" / "blocks.json", folder / "blocks" / "model_params.txt"
    target = band_table_path(corner)
    if not detail_file.is_file():
        raise BenchError(f"{detail_file}: no such file; run signoff sim signoff/isarclk.toml model --corner {corner}")
    detail = json.loads(detail_file.read_text())
    if detail.get("corner") != corner or detail.get("bands") != "all":
        raise BenchError(f"{folder} holds corner {detail.get('corner')!r} with bands {detail.get('bands')!r}, "
                         f"not corner {corner!r} with every band")
    params = read_band_table(params_file)
    missing = sorted(model_keys(params) - set(params))
    if missing:
        raise BenchError(f"{params_file} has no {', '.join(missing)}")
    try:
        source = folder.resolve().relative_to(ROOT)
    except ValueError:
        source = folder.resolve()
    header = (f"# run: blocks bench, corner {corner}, ring stage extracted from its layout and the other blocks "
              f"schematic ip/*.sp, bands all (benches/blocks.py measure "
              f"inside the model bench through signoff sim, copied from {source} by benches/blocks.py --record)")
    target.write_text(header + "\n" + params_file.read_text())
    return target


def main():
    """As a command bench: every figure at the corner, printed for signoff. With --record, the
    committed band table of a corner from a model bench run."""
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--record", metavar="CORNER", help="copy a model bench run's model_params.txt to tests/cases")
    parser.add_argument("--run", metavar="FOLDER", help="run folder of the model bench (default: signoff sim's)")
    arguments = parser.parse_args()
    if arguments.record:
        print(f"wrote {record(arguments.record, arguments.run)}")
        return
    if arguments.run:
        parser.error("--run goes with --record")

    bands = os.environ.get("BLOCKS_BANDS", "all")
    params = measure(os.environ["SIGNOFF_DIR"], os.environ, bands)
    detail = json.loads((pathlib.Path(os.environ["SIGNOFF_DIR"]) / "blocks.json").read_text())
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {detail['cpu_s_total']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, FileNotFoundError) as error:
        sys.exit(f"blocks bench: {error}")
