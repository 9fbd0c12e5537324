"""Whole transistor loop at one corner: power-up in preset, settling from a phase error, a reference phase step."""

import concurrent.futures
import json
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))
from measure import agree, clock, power, spectrum, waves  # noqa: E402

DECK = BENCHES / "loop.sp"
CONTROL = BENCHES / "loop_control.sp"
SLICE = BENCHES / "loop_slice.sp"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
LOCK_CYCLES = 10
N_RATIO = 12


class BenchError(Exception):
    pass


def deck_params(path=DECK):
    """The plain numbers of the deck's .param lines; expressions are left to ngspice."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|;|$)", line.split(";")[0]):
            values[name] = float(value)
    return values


PARAMS = deck_params()
F_REF = PARAMS["f_ref"]
T_REF = 1 / F_REF
PHASE_STEP = PARAMS["phase_step"]
F_TARGET = PARAMS["ratio"] * F_REF
T_TRIM = PARAMS["t_band"] + PARAMS["code_settle"] + PARAMS["count_window"]


def settings():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    return {name: value for name, value in os.environ.items() if name.startswith("SIGNOFF_")}


# RUN DECK

def kit_cells(netlist_text, wanted):
    """Kit standard cells that the testbench uses and the cells' netlist does not already hold."""
    held = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    text = KIT_CELLS.read_text()
    parts = []
    for name in wanted:
        if name.lower() in held:
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise BenchError(f"no {name} in {KIT_CELLS}")
        parts.append(match[0])
    return "\n".join(parts)


def run_deck(env, control, overrides=""):
    """Corner, loop.sp and a control file, with the corner's supplies set after loop.sp's defaults."""
    return "\n".join([
        "isarclk whole transistor loop",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        '.include "kit_cells.spice"',
        f'.include "{DECK}"',
        f'.param vdd={env["SIGNOFF_VDD"]} vcc={env["SIGNOFF_VCC"]} {overrides}'.rstrip(),
        control.read_text(),
        ".end",
    ])


def simulate(folder, name, text, cost=None):
    """ngspice output of one deck; cost, if given, receives the run's own CPU seconds."""
    (folder / f"{name}.sp").write_text(text + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, which stays right while other runs go on beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if cost is not None:
        cost["cpu_s"] = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    # a control line that fails only warns and the run goes on, so its messages count as errors too
    bad = re.findall(r"(?m)^.*(?:Error|error:|Timestep too small|simulation\(s\) aborted|Unable to open|failed!"
                     r"|alter:|checkvalid|no such variable|too many args|in the past).*$", output)
    if process.returncode or bad:
        raise BenchError(f"ngspice failed in {name}: {(bad or ['exit ' + str(process.returncode)])[0].strip()}; see {log}")
    return output


def printed(output, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", output)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    return float(match[1])


def run_cost(output):
    """Accepted time points and CPU seconds of the whole transient, from ngspice's last rusage."""
    points = re.findall(r"(?m)^Accepted timepoints\s*=\s*(\S+)", output)
    seconds = re.findall(r"(?m)^Total analysis time \(seconds\)\s*=\s*(\S+)", output)
    if not points or not seconds:
        raise BenchError("ngspice printed no rusage")
    return {"points": float(points[-1]), "cpu_s": float(seconds[-1])}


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


def block_parameters(folder, env):
    """Block measurement near 3.6 GHz at the corner; the path of its model_params.txt."""
    try:
        import blocks
    except ImportError as error:
        raise BenchError(f"model cannot run: {error}") from None
    blocks.measure(folder / "blocks", env, bands="near")
    params = folder / "blocks" / "model_params.txt"
    if not params.is_file():
        raise BenchError(f"the block measurement wrote no {params}")
    return params


def model_agreement(folder, env, scenario, ref, errors, params=None):
    """The model on the same step from the block parameters at the corner, and the comparison."""
    try:
        import modelsim
    except ImportError as error:
        raise BenchError(f"model cannot run: {error}") from None
    start = child_cpu_s()
    if params is None:
        params = block_parameters(folder, env)
    middle = child_cpu_s()
    result = modelsim.run(params, scenario, folder / "model")
    end = child_cpu_s()
    for key in ("ref_edges", "errors"):
        if key not in result:
            raise BenchError(f"the model returned no {key}")
    try:
        model = agree.step_response(result["ref_edges"], result["errors"], scenario["step_time"])
        match = agree.agree(result["ref_edges"], result["errors"], ref, errors, scenario["step_time"])
    except ValueError as error:
        raise BenchError(f"model comparison: {error}") from None
    values = {"model_overshoot_ps": model["overshoot"] * 1e12, "model_settle_ns": model["settle"] * 1e9,
              "agree_peak_pct": match["peak_pct"], "agree_settle_pct": match["settle_pct"],
              "blocks_cpu_s": blocks_cpu_s(params, middle - start), "model_cpu_s": end - middle}
    if "cpu_s" in result:
        values["model_run_cpu_s"] = float(result["cpu_s"])
    return values


def blocks_cpu_s(params, measured):
    """CPU seconds of the block measurement, from its own record where it left one."""
    record = pathlib.Path(params).parent / "blocks.json"
    if not record.is_file():
        return measured
    return float(json.loads(record.read_text())["cpu_s_total"])


def child_cpu_s():
    """CPU seconds of every finished child process so far (ngspice, Icarus)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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

    # transistors, with the block measurement for the model beside them
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        measured = pool.submit(block_parameters, folder, env)
        output = simulate(folder, "loop", run_deck(env, CONTROL))
        measured_error = measured.exception()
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

    # step response and model
    # The lock, spur and power figures above stand on their own, so a step that has not settled
    # or a model that cannot run leaves only the step and agreement figures unprinted, and their
    # rows then have no value.
    try:
        ref, errors, release, step = edges(data, vdd)
        for name, value in step_figures(ref, errors, step).items():
            print(f"{name} = {value:.6g}")
        if measured_error is not None:
            raise BenchError(f"block measurement: {measured_error}")
        every_ref = clock.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
        step_cycle = int(np.argmin(np.abs(every_ref - step)))
        scenario = model_scenario(codes, every_ref[0], release, step, step_cycle, printed(output, "start_offset_s"))
        params = folder / "blocks" / "model_params.txt"
        for name, value in model_agreement(folder, env, scenario, ref, errors, params).items():
            print(f"{name} = {value:.6g}")
    except BenchError as error:
        print(f"no step or agreement figures: {error}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, FileNotFoundError) as error:
        sys.exit(f"loop bench: {error}")
