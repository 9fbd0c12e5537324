"""Whole transistor loop at one corner: power-up in preset, settling from a phase error, a reference phase step."""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))
from measure import agree, clock, power, spectrum, waves  # noqa: E402
from spice_run import BenchError, child_cpu_s, deck_params, kit_cells, printed, run_cost, run_deck, settings, simulate  # noqa: E402

DECK = BENCHES / "loop.sp"
CONTROL = BENCHES / "loop_control.sp"
SLICE = BENCHES / "loop_slice.sp"
TABLES = ROOT / "tests" / "cases"
LOCK_CYCLES = 10
N_RATIO = 12
MODEL_STEP_CYCLE = 150        # the model's release has settled to under 1 ps by then


PARAMS = deck_params()
F_REF = PARAMS["f_ref"]
T_REF = 1 / F_REF
PHASE_STEP = PARAMS["phase_step"]
F_TARGET = PARAMS["ratio"] * F_REF
T_TRIM = PARAMS["t_band"] + PARAMS["code_settle"] + PARAMS["count_window"]
SETTLE_BAND = PARAMS["settle_band"]


# FIGURES

def release_and_step(t, ref_edges, cp_en, vdd):
    """Release: cp_en's rising edge. Step: the reference edge that closes a period shorter by the step."""
    release = clock.crossings(t, cp_en, vdd / 2, "rise")
    if len(release) != 1:
        raise BenchError(f"cp_en rose {len(release)} times, expected once")
    periods = np.diff(ref_edges)
    short = np.flatnonzero(np.abs(periods - (T_REF - PHASE_STEP)) < PHASE_STEP / 4)
    if len(short) != 1:
        raise BenchError(f"{len(short)} reference periods shortened by the step, expected one")
    return release[0], ref_edges[short[0] + 1]


def edges(data, vdd):
    """Reference edges after release, the phase error at each, the release and the step edge."""
    t = data["time"]
    ref = clock.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = clock.crossings(t, data["v(fb)"], vdd / 2, "rise")
    if len(ref) < LOCK_CYCLES + 4 or len(fb) < LOCK_CYCLES + 4:
        raise BenchError(f"{len(ref)} reference and {len(fb)} feedback edges; the loop did not run")
    release, step = release_and_step(t, ref, data["v(cp_en)"], vdd)
    ref = ref[ref > release]
    return ref, clock.edge_errors(ref, fb), release, step


def figures(data, vdd):
    """Lock figures from the run's waveforms: start, ten cycles before the step, spur and power there."""
    t = data["time"]
    ref, errors, release, step = edges(data, vdd)
    before = np.flatnonzero(ref < step)[-LOCK_CYCLES:]
    if len(before) < LOCK_CYCLES or ref[before[0]] - release < T_REF:
        raise BenchError("fewer than ten reference cycles between release and step")
    window = (ref[before[0]], step)

    # ring output and supplies over the ten cycles before the step
    ring = data["v(xcore.ring_p)"] - data["v(xcore.ring_n)"]
    inside = (t >= window[0]) & (t <= window[1])
    f_ring = clock.frequency(t[inside], ring[inside], 0.0)
    spur = spectrum.spur_dbc(t[inside], ring[inside], f_ring, F_REF)
    milliwatts = sum(power.average_mw(t, data[f"i(v{name})"], data[f"v({name})"], *window) for name in ("vcc", "vdd"))

    return {
        "start_error_ps": abs(errors[0]) * 1e12,
        "lock_error_ps": np.max(np.abs(errors[before])) * 1e12,
        "ref_spur_dbc": spur,
        "power_mw": milliwatts,
        "ring_ghz": f_ring / 1e9,
        "vctrl_lock_v": float(np.mean(data["v(vctrl)"][inside])),
        "step_peak_ps": np.max(np.abs(errors[ref >= step])) * 1e12,
        "release_ns": release * 1e9,
        "step_ns": step * 1e9,
    }


def step_figures(ref, errors, step):
    """Overshoot and settling time after the step; raises if the run ended before the step settled."""
    try:
        response = agree.step_response(ref, errors, step)
    except ValueError as error:
        raise BenchError(f"step response: {error}") from None
    return {"step_overshoot_ps": response["overshoot"] * 1e12, "step_settle_ns": response["settle"] * 1e9}


def release_check(output, lock_error_ps):
    """Whether the run went on past the step: the control script's own check of the release over
    the ten edges before the step, which must agree with the lock error read from the waveform."""
    settled = printed(output, "release_settled")
    pre_step_ps = printed(output, "pre_step_error_s") * 1e12
    if settled not in (0, 1):
        raise BenchError(f"release_settled = {settled:g}, expected 0 or 1")
    if abs(pre_step_ps - lock_error_ps) > 2.0:
        raise BenchError(f"the run read {pre_step_ps:.1f} ps before the step, the waveform {lock_error_ps:.1f} ps")
    if bool(settled) != (lock_error_ps <= SETTLE_BAND * 1e12):
        raise BenchError(f"release_settled = {settled:g} with {lock_error_ps:.1f} ps before the step")
    return int(settled)


# MODEL ON THE SAME STEP

def model_scenario(codes, first_edge, release, step, step_cycle, start_error=None, cycles_after=None,
                   lead_cycles=0):
    """The model's step scenario with the transistor run's codes, preset, phase and times. first_edge
    is the first reference edge after release and step_cycle counts from it; lead_cycles reference
    edges run before it."""
    return {
        "name": "step",
        "band": int(codes["band"]),
        "trim": int(codes["trim"]),
        "icode": int(PARAMS["icode"]),
        "n": N_RATIO,
        "vctrl_start": PARAMS["vpreset"],
        "start_error": PARAMS["start_error"] if start_error is None else start_error,
        "first_edge": first_edge,
        "release": release,
        "step_cycle": step_cycle,
        "step_time": step,
        "step_size": PHASE_STEP,
        "cycles_after": int(PARAMS["after_cycles"] if cycles_after is None else cycles_after),
        "lead_cycles": int(lead_cycles),
    }


def table_values(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and not line.startswith("#"):
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise BenchError(f"{path}: {fields[0]} = {fields[1]} is not a number") from None
    return values


def model_trim(params, band, f_preset):
    """Trim code at which the model's ring runs nearest f_preset at the preset voltage, as
    model/ring.sv reads its table."""
    values = table_values(params)
    band = int(band)
    near = int(values.get("ring_band_near", band))
    step_band = min(max(band, near - 1), near + 1)
    millivolts = [350, 450, 600, 750, 850]
    try:
        points = [values[f"ring_f_b{band}_v{mv}"] for mv in millivolts]
        step = values[f"ring_trim_step_b{step_band}"]
        vpre = values["vpre"]
    except KeyError as error:
        raise BenchError(f"{params} holds no {error.args[0]}") from None
    volts = [mv / 1000 for mv in millivolts]
    k = 0
    while k < 3 and vpre > volts[k + 1]:
        k += 1
    f_mid = points[k] + (points[k + 1] - points[k]) * (vpre - volts[k]) / (volts[k + 1] - volts[k])
    if not (f_mid > 0 and f_preset > 0 and step > 0):
        raise BenchError(f"no model trim for band {band} at {f_preset:g} Hz")
    return int(min(max(32 + round(np.log(f_preset / f_mid) / step), 0), 63))


def block_parameters(folder, env):
    """The committed block measurement of the model bench at the run's corner, checked against
    the run's temperature and supplies."""
    corner = env.get("SIGNOFF_CORNER", "")
    params = TABLES / f"band_table_{corner}.txt"
    if not params.is_file():
        raise BenchError(f"no band table {params} for corner {corner!r}")
    values = table_values(params)
    for key, name in (("temp_c", "SIGNOFF_TEMP"), ("vdd_v", "SIGNOFF_VDD"), ("vcc_v", "SIGNOFF_VCC")):
        if key not in values or name not in env:
            raise BenchError(f"cannot compare {params} with the run: no {key} or {name}")
        if abs(values[key] - float(env[name])) > 1e-6 * max(1.0, abs(values[key])):
            raise BenchError(f"{params} has {key} {values[key]:g}, the run {env[name]}")
    return params


def model_agreement(folder, env, scenario, ref, errors, params=None, step=None):
    """The model on the same step from the band table at the corner, and the comparison. step is
    the transistor run's step time when the model takes its step at another edge."""
    try:
        import modelsim
    except ImportError as error:
        raise BenchError(f"model cannot run: {error}") from None
    if params is None:
        params = block_parameters(folder, env)
    start = child_cpu_s()
    result = modelsim.run(params, scenario, folder / "model")
    end = child_cpu_s()
    for key in ("ref_edges", "errors"):
        if key not in result:
            raise BenchError(f"the model returned no {key}")
    step = scenario["step_time"] if step is None else step
    try:
        model = agree.step_response(result["ref_edges"], result["errors"], scenario["step_time"])
        match = agree.agree(result["ref_edges"], result["errors"], ref, errors, scenario["step_time"], step)
    except ValueError as error:
        raise BenchError(f"model comparison: {error}") from None
    values = {"model_overshoot_ps": model["overshoot"] * 1e12, "model_settle_ns": model["settle"] * 1e9,
              "agree_peak_pct": match["peak_pct"], "agree_settle_pct": match["settle_pct"],
              "model_trim": scenario["trim"], "model_cpu_s": end - start}
    if "cpu_s" in result:
        values["model_run_cpu_s"] = float(result["cpu_s"])
    return values


# SLICE

def slice_cost(env, folder, nanoseconds):
    """CPU cost of a slice of the whole deck after power-up."""
    output = simulate(folder, "slice", run_deck(env, SLICE, f"slice_ns={nanoseconds:g}"))
    points = [float(value) for value in re.findall(r"(?m)^Accepted timepoints\s*=\s*(\S+)", output)]
    seconds = [float(value) for value in re.findall(r"(?m)^Total analysis time \(seconds\)\s*=\s*(\S+)", output)]
    if len(points) != 2 or len(seconds) != 2:
        raise BenchError("ngspice printed no rusage at the start and end of the slice")
    slice_s = seconds[1] - seconds[0]
    print(f"power_up_ns = {T_TRIM * 1e9:g}")
    print(f"power_up_points = {points[0]:g}")
    print(f"power_up_cpu_s = {seconds[0]:.4g}")
    print(f"slice_ns = {nanoseconds:g}")
    print(f"slice_points = {points[1] - points[0]:g}")
    print(f"slice_cpu_s = {slice_s:.4g}")
    print(f"slice_cpu_s_per_ns = {slice_s / nanoseconds:.4g}")


def main():
    env = settings()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    (folder / "kit_cells.spice").write_text(
        kit_cells(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text(), ["sg13g2_buf_4", "sg13g2_buf_1"]) + "\n")

    if os.environ.get("LOOP_SLICE_NS"):
        slice_cost(env, folder, float(os.environ["LOOP_SLICE_NS"]))
        return

    # The model reads the model bench's committed band table at the corner instead of measuring
    # the blocks again here. The model bench compares that table with its own fresh measurement,
    # so a stale table fails there.
    params = block_parameters(folder, env)

    # transistors
    output = simulate(folder, "loop", run_deck(env, CONTROL))
    data = waves.read_wrdata(folder / "loop_wave.txt")
    values = figures(data, vdd)
    codes = {"band": printed(output, "band_code"), "trim": printed(output, "trim_code")}
    values |= codes
    values |= {"trim_lsb_pct": printed(output, "trim_lsb") * 100,
               "power_up_ring_ghz": printed(output, "f_band_hz") / 1e9,
               "preset_ring_ghz": printed(output, "f_preset_hz") / 1e9}
    values |= run_cost(output)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")

    # The run went on past the step only if its own check found the release settled.
    try:
        settled = release_check(output, values["lock_error_ps"])
    except BenchError as error:
        print(f"no step or agreement figures: {error}")
        return
    print(f"release_settled = {settled}")
    if not settled:
        print(f"no step or agreement figures: the release had not settled inside the {SETTLE_BAND * 1e12:g} ps "
              f"band before the step ({values['lock_error_ps']:.1f} ps), so the run ended two cycles after it")
        return

    # step response and model
    # The lock, spur and power figures above stand on their own, so a step that has not settled
    # or a model that cannot run leaves only the step and agreement figures unprinted, and their
    # rows then have no value.
    try:
        ref, errors, release, step = edges(data, vdd)
        for name, value in step_figures(ref, errors, step).items():
            print(f"{name} = {value:.6g}")
        every_ref = clock.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
        # The model starts at the transistors' preset frequency, which its table gives at another
        # trim code, and takes the step once its own release has settled, since it costs nothing.
        model_codes = dict(codes, trim=model_trim(params, codes["band"], printed(output, "f_preset_hz")))
        model_step = every_ref[0] + MODEL_STEP_CYCLE * T_REF - PHASE_STEP
        scenario = model_scenario(model_codes, every_ref[0], release, model_step, MODEL_STEP_CYCLE,
                                  printed(output, "start_offset_s"))
        for name, value in model_agreement(folder, env, scenario, ref, errors, params, step).items():
            print(f"{name} = {value:.6g}")
    except BenchError as error:
        print(f"no step or agreement figures: {error}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, FileNotFoundError) as error:
        sys.exit(f"loop bench: {error}")
