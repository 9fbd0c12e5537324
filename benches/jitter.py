"""Jitter budget at 3.6 GHz: ring impulse sensitivity and .noise of every source, combined
through the loop. Every figure is an estimate."""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
# ROOT goes first, so that the package jitter/ is found before this script's own name
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from jitter import isf, noise, phase_noise  # noqa: E402
from jitter.loop import Loop  # noqa: E402
import model  # noqa: E402
import pump_code  # noqa: E402  (puts benches/ first on the path, so it comes after jitter/)
from spice_run import (BenchError, corner_band_table, kit_cells, read_band_table, run_cost, settings,  # noqa: E402
                       simulate)

N = 12                          # 3.6 GHz
RATIO = 2 * N                   # ring to PFD: divide-by-two, then n
F_REF = 150e6
CARRIER = RATIO * F_REF
TRIM = 32
LOW, HIGH = 10e3, 40e6          # integration band
REFERENCE_DBC = -150.0          # assumed floor of the 150 MHz reference
STAGES = 4                      # the kicked and the noise node are one stage's output; the others alike

# KICK RUN
KICKS = 20
SPACING = 6                     # cycles from one kick to the next, plus 1/KICKS of a cycle
WARM = 4e-9                     # the HBTs heat for a few ns after the start
KICK_CHARGE = 1e-15
KICK_BASE = 4e-12               # triangle, so the peak current is 2 q / base
HYSTERESIS = 0.1                # V on outp - outn, whose swing is about 0.7 V peak to peak
BIAS_POINTS = 8
NUDGE = 10e-3                   # V between the last stage's inputs, for a point without an operating point
HARMONICS = 7                   # odd ones only, 1, 3, 5 and 7

# SUPPLY RUNS
SUPPLY_STEP = 25e-3             # vcc moved up and down by this
SUPPLY_RUN = 4e-9
SUPPLY_WINDOW = (2e-9, 4e-9)
RIPPLE = 20e-3                  # amplitude
RIPPLE_HZ = 10e6

KIT_CELLS = ["sg13g2_buf_4"]


# DECKS

def compose(env, name, values, points=""):
    """Run deck from benches/jitter_NAME.sp with the corner's header and netlist, absolute
    includes, the corner's supplies and the given .param and .csparam values."""
    values = dict(values)
    text = (ROOT / "benches" / f"jitter_{name}.sp").read_text()
    title, body = text.split("\n", 1)
    lines = [title, f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"',
             '.include "kit_cells.spice"']
    supplies = False
    for line in body.splitlines():
        include = re.match(r"\.include\s+\.\./ip/(\S+)\s*$", line)
        param = re.match(r"\.(?:cs)?param\s+(\w+)=\S+\s*$", line)
        if include:
            line = f'.include "{ROOT / "ip" / include[1]}"'
        elif re.match(r"\.param\s+vdd=\S+\s+vcc=\S+\s*$", line):
            line = f".param vdd={env['SIGNOFF_VDD']} vcc={env['SIGNOFF_VCC']}"
            supplies = True
        elif param and param[1] in values:
            line = line.split("=")[0] + f"={values.pop(param[1])}"
        elif line.strip() == "*POINTS":
            line = points
        lines.append(line)
    if not supplies:
        raise BenchError(f"jitter_{name}.sp has no '.param vdd=... vcc=...' line")
    if values:
        raise BenchError(f"jitter_{name}.sp has no parameter {', '.join(values)}")
    return "\n".join(lines)


def run(folder, env, name, tag, values, points="", costs=None):
    cost = {}
    try:
        output = simulate(folder, tag, compose(env, name, values, points), cost)
    except BenchError:
        # a failed run's CPU time still counts
        if "cpu_s" in cost:
            costs[tag] = {"cpu_s": cost["cpu_s"]}
        raise
    record = {"cpu_s": cost["cpu_s"]}
    if "Accepted timepoints" in output:
        record["points"] = run_cost(output)["points"]
    costs[tag] = record
    return output


def code_bits(prefix, code, bits):
    return {f"{prefix}{bit}_on": (code >> bit) & 1 for bit in range(bits)}


def read_wave(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header[:1] != ["time"] or any(name not in header for name in names):
        raise BenchError(f"{path}: header lacks time or {', '.join(names)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: not a number in the data") from None
    if data.ndim != 2 or len(data) < 100 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: too short or not finite")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


# LOCK POINT

def lock_point(table):
    band = pump_code.searched_band(table, N)
    vctrl = pump_code.lock_vctrl(table, band, N)
    icode = pump_code.read_rtl()[(N, band)]
    kvco = model.ring_gain(table, band, TRIM, vctrl)
    icp = model.pump_current(table, vctrl, icode)
    loop = Loop(icp, kvco, RATIO, model.value(table, "lpf_r1"), model.value(table, "lpf_c1"),
                model.value(table, "lpf_c2"))
    return dict(band=band, vctrl=vctrl, icode=icode, kvco=kvco, icp=icp, pulse=model.value(table, "pfd_reset_s"),
                loop=loop)


# RING

def kick_times(period):
    return np.array([WARM + k * (SPACING + 1 / KICKS) * period for k in range(KICKS)])


def kick_source(times):
    peak = 2 * KICK_CHARGE / KICK_BASE
    points = ["0 0"]
    for t in times:
        points.append(f"{t - KICK_BASE / 2:.6e} 0 {t:.6e} {peak:.6e} {t + KICK_BASE / 2:.6e} 0")
    return f"ikick outn outp pwl({' '.join(points)})\n"


def ring_kicks(folder, env, lock, costs):
    """ISF samples of outp - outn from one transient with KICKS charge kicks, the bias points of
    the last stage's inputs over the cycle before the first kick, and the ring's frequency."""
    period = 1 / CARRIER
    times = kick_times(period)
    (folder / "jitter_kicks.spice").write_text(kick_source(times))
    stop = times[-1] + (SPACING + 1) * period
    values = {"vctrl_lock": f"{lock['vctrl']:.6f}", "period": f"{period:.6e}", "tstop": f"{stop:.6e}"}
    values |= code_bits("band", lock["band"], 3)
    run(folder, env, "ring", "jitter_ring_kicks", values, costs=costs)
    names = ["v(outp)", "v(outn)", "v(xring.s3p)", "v(xring.s3n)"]
    wave_file = folder / "jitter_ring_wave.txt"
    time, wave = read_wave(wave_file, names)
    wave_file.rename(folder / "jitter_ring_kicks_wave.txt")
    differential = wave["v(outp)"] - wave["v(outn)"]
    phases, values = isf.sensitivity(time, differential, times, KICK_CHARGE, KICK_BASE, HYSTERESIS)

    # bias points from the last whole cycle before the first kick
    crossings = isf.rising_crossings(time, differential, HYSTERESIS)
    last = np.searchsorted(crossings, times[0]) - 2
    if last < 1:
        raise BenchError("no whole cycle before the first kick")
    start, cycle = crossings[last], crossings[last + 1] - crossings[last]
    at = start + cycle * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = [(float(np.interp(t, time, wave["v(xring.s3p)"])), float(np.interp(t, time, wave["v(xring.s3n)"])))
            for t in at]
    frequency = 1 / np.mean(np.diff(crossings[-KICKS:]))
    return phases, values, bias, frequency


def noise_point(bias):
    """Control lines of the noise run of one bias point, the only noise plot of its run."""
    positive, negative = bias
    # the balanced operating point first, as in the control run
    return "\n".join(["op", f"alter vb4p dc = {positive:.6f}", f"alter vb4n dc = {negative:.6f}",
                      "noise v(outp,outn) itest dec 10 1k 10G", "setplot noise1",
                      "wrdata jitter_noise_node.txt inoise_spectrum onoise_spectrum"])


def ring_noise(folder, env, lock, bias, offset, costs):
    """White and low-frequency parts of the node noise at every bias point, and the control
    noise referred to vctrl. Each point is a run of its own. A point whose operating point fails
    is taken again once with the last stage's inputs NUDGE closer together, and the figures say
    how many were."""
    values = {"vctrl_lock": f"{lock['vctrl']:.6f}"} | code_bits("band", lock["band"], 3)
    (folder / "jitter_noise_control.txt").unlink(missing_ok=True)
    run(folder, env, "ring_noise", "jitter_ring_noise_control", values | {"control_run": 1}, "", costs)
    control = noise.read_spectra(folder / "jitter_noise_control.txt", ["inoise_spectrum"])

    white, low, nudged = [], [], 0
    for index, point in enumerate(bias):
        result = folder / "jitter_noise_node.txt"
        for attempt in range(2):
            result.unlink(missing_ok=True)
            try:
                run(folder, env, "ring_noise", f"jitter_ring_noise_{index}{'_nudged' * attempt}", values,
                    noise_point(point), costs)
            except BenchError as error:
                print(f"# {error}")
            if result.is_file():
                break
            if attempt:
                raise BenchError(f"no operating point at bias point {index}, nudged or not")
            step = math.copysign(NUDGE / 2, point[0] - point[1])
            point = (point[0] - step, point[1] + step)
            nudged += 1
        result.rename(folder / f"jitter_noise_node{index}.txt")
        frequency, spectra = noise.read_spectra(folder / f"jitter_noise_node{index}.txt", ["inoise_spectrum"])
        parts = noise.split(frequency, spectra["inoise_spectrum"], CARRIER, offset)
        white.append(parts[0])
        low.append(parts[1])
    return np.array(white), np.array(low), control, nudged


# SUPPLY

def supply_sensitivity(folder, env, lock, costs):
    frequencies = []
    for sign in (-1, 1):
        (folder / "jitter_kicks.spice").write_text("* no kicks\n")
        values = {"vctrl_lock": f"{lock['vctrl']:.6f}", "period": f"{1 / CARRIER:.6e}",
                  "tstop": f"{SUPPLY_RUN:.6e}", "vcc_step": f"{sign * SUPPLY_STEP:g}"}
        values |= code_bits("band", lock["band"], 3)
        tag = f"jitter_supply_{'low' if sign < 0 else 'high'}"
        run(folder, env, "ring", tag, values, costs=costs)
        wave_file = folder / "jitter_ring_wave.txt"
        time, wave = read_wave(wave_file, ["v(outp)", "v(outn)"])
        crossings = isf.rising_crossings(time, wave["v(outp)"] - wave["v(outn)"])
        inside = crossings[(crossings >= SUPPLY_WINDOW[0]) & (crossings <= SUPPLY_WINDOW[1])]
        if len(inside) < 4:
            raise BenchError(f"{tag}: fewer than four crossings in the window")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
        wave_file.rename(folder / f"{tag}_wave.txt")
    return (frequencies[1] - frequencies[0]) / (2 * SUPPLY_STEP), frequencies


# LOOP NOISE

def loop_noise(folder, env, lock, costs):
    values = {"vctrl_lock": f"{lock['vctrl']:.6f}"} | code_bits("icode", lock["icode"], 4)
    run(folder, env, "loop_noise", "jitter_loop_noise", values, costs=costs)
    pump = noise.read_spectra(folder / "jitter_noise_pump.txt", ["onoise_spectrum"])
    filt = noise.read_spectra(folder / "jitter_noise_filter.txt", ["onoise_spectrum"])
    return pump, filt


# BUDGET

def on_grid(offset, spectrum, name):
    """Power density of a .noise spectrum on the offset grid, log-log interpolated."""
    frequency, density = spectrum
    density = density[name]
    if frequency[0] > offset[0] or frequency[-1] < offset[-1]:
        raise BenchError(f"the .noise run does not cover {offset[0]:g} to {offset[-1]:g} Hz")
    return np.exp(np.interp(np.log(offset), np.log(frequency), np.log(density ** 2)))


def budget(lock, offset, phases, values, white, low, control, pump, filt):
    loop = lock["loop"]

    # ring: fitted ISF and the node noise on one phase grid
    coefficients = isf.half_wave_fit(phases, values, HARMONICS)
    grid_phase = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    shape = isf.evaluate(coefficients, grid_phase)
    bias_phase = np.linspace(0, 2 * math.pi, len(white), endpoint=False)
    white_grid = np.interp(grid_phase, bias_phase, white, period=2 * math.pi)
    low_grid = np.array([np.interp(grid_phase, bias_phase, column, period=2 * math.pi) for column in low.T]).T
    free = STAGES * phase_noise.ring_phase_density(offset, shape, white_grid, low_grid)

    sources = {
        "ring": free * np.abs(loop.high_pass(offset)) ** 2,
        "pump": on_grid(offset, pump, "onoise_spectrum") * lock["pulse"] * F_REF * np.abs(loop.from_pump(offset)) ** 2,
        "filter": on_grid(offset, filt, "onoise_spectrum") * np.abs(loop.from_control(offset)) ** 2,
        "control": on_grid(offset, control, "inoise_spectrum") * np.abs(loop.from_control(offset)) ** 2,
        "reference": 2 * 10 ** (REFERENCE_DBC / 10) * np.abs(loop.low_pass(offset)) ** 2,
    }
    total = sum(sources.values())
    jitter = {name: phase_noise.rms_jitter(offset, density, CARRIER, LOW, HIGH) for name, density in sources.items()}
    jitter["total"] = phase_noise.rms_jitter(offset, total, CARRIER, LOW, HIGH)
    gamma_rms, gamma_dc = isf.rms_and_dc(coefficients)
    return dict(offset=offset, sources=sources, total=total, free=free, jitter=jitter,
                isf_rms=gamma_rms, isf_dc=gamma_dc)


def write_spectra(path, result):
    names = list(result["sources"])
    lines = ["# estimate: phase noise L(f) in dBc/Hz at the ring output by source",
             "offset_hz " + " ".join(names) + " total free_ring"]
    for index, f in enumerate(result["offset"]):
        row = [phase_noise.dbc(result["sources"][name][index]) for name in names]
        row += [phase_noise.dbc(result["total"][index]), phase_noise.dbc(result["free"][index])]
        lines.append(f"{f:.6e} " + " ".join(f"{value:.3f}" for value in row))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def show(figures):
    for name, number in figures.items():
        print(f"{name} = {number:.6g}", flush=True)


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    env = settings()
    folder = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit_cells.spice").write_text(kit_cells(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text(), KIT_CELLS))
    table = read_band_table(corner_band_table(env))
    lock = lock_point(table)
    costs = {}

    print("# every figure below is an estimate: ngspice has no periodic noise analysis and its devices")
    print("# are silent in transient, so the ring's sensitivity from charge kicks and .noise at fixed")
    print("# bias points stand in for it; the reference floor is an assumed input")
    show({"lock_band": lock["band"], "lock_vctrl_v": lock["vctrl"], "lock_icode": lock["icode"],
          "kvco_ghz_per_v": lock["kvco"] / 1e9, "icp_ua": lock["icp"] * 1e6, "pfd_pulse_ps": lock["pulse"] * 1e12})

    offset = phase_noise.grid(LOW, HIGH)
    phases, values, bias, frequency = ring_kicks(folder, env, lock, costs)
    white, low, control, nudged = ring_noise(folder, env, lock, bias, offset, costs)
    pump, filt = loop_noise(folder, env, lock, costs)
    sensitivity, supply_frequencies = supply_sensitivity(folder, env, lock, costs)

    result = budget(lock, offset, phases, values, white, low, control, pump, filt)
    write_spectra(folder / "jitter_spectra.txt", result)
    peak = phase_noise.supply_peak_jitter(sensitivity, RIPPLE, RIPPLE_HZ, CARRIER,
                                          lock["loop"].high_pass(RIPPLE_HZ))
    charge_scale = 1e-15
    show({"ring_freq_ghz": frequency / 1e9, "isf_kicks": len(phases),
          "node_points": len(bias), "node_points_nudged": nudged,
          "isf_rms_rad_per_fc": result["isf_rms"] * charge_scale, "isf_dc_rad_per_fc": result["isf_dc"] * charge_scale,
          "node_white_pa2_per_hz": float(np.mean(white)) * 1e24,
          "node_corner_mhz": noise.corner_frequency(offset, float(np.mean(white)), np.mean(low, axis=0)) / 1e6,
          "supply_sens_mhz_per_v": sensitivity / 1e6})
    show({f"{name}_ps": seconds * 1e12 for name, seconds in result["jitter"].items() if name != "total"})
    show({"rms_ps": result["jitter"]["total"] * 1e12, "supply_pk_ps": peak * 1e12})
    for tag, cost in costs.items():
        show({f"{tag}_{key}": number for key, number in cost.items()})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, isf.IsfError, noise.NoiseError, phase_noise.BudgetError, pump_code.TableError,
            ValueError, KeyError) as error:
        print(f"jitter bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
