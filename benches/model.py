"""Model bench: block parameters at the corner, then lock, temperature ramp, ratio changes and bandwidth."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import modelsim  # noqa: E402
from measure import loop  # noqa: E402
from spice_run import BenchError, child_cpu_s, corner_band_table, read_band_table  # noqa: E402

RATIOS = range(8, 13)
LOCK_LIMIT = 40e-6              # a run that has not locked by then prints this
HOLD = 2e-6                     # lock held after it is reached
RAMP = dict(name="ramp", n=12, temp_start=-40.0, temp_end=125.0, ramp_time=1e-3, limit=LOCK_LIMIT)
CHANGES = dict(name="change", n=11, changes=[12, 8, 12], limit=LOCK_LIMIT)
N_BANDWIDTH = 12
VCTRL_POINTS = (0.35, 0.45, 0.6, 0.75, 0.85)


# PARAMETER FILE

def read_params(path):
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read '{line}'") from None
    return values


def value(params, key):
    if key not in params:
        raise BenchError(f"no {key} in the block parameters")
    return params[key]


# SMALL-SIGNAL LOOP AT THE LOCK POINT

def pump_current(params, vctrl, icode):
    """Mean of up and dn at vctrl, as the model takes them: the profile at the reference code
    scaled by the current at icode against the current at the reference code, both at 0.6 V."""
    points = (0.35, 0.6, 0.85)
    reference = round(value(params, "cp_code_ref"))
    currents = []
    for side in ("up", "dn"):
        profile = [value(params, f"cp_{side}_v{round(v * 1000)}") for v in points]
        scale = value(params, f"cp_{side}_c{icode}") / value(params, f"cp_{side}_c{reference}")
        currents.append(float(np.interp(vctrl, points, profile)) * scale)
    return sum(currents) / 2


def ring_gain(params, band, trim, vctrl):
    """df/dvctrl at vctrl: slope at vctrl of the parabola through the three nearest table points,
    scaled by the trim as in the model."""
    frequencies = [value(params, f"ring_f_b{band}_v{round(v * 1000)}") for v in VCTRL_POINTS]
    middle = int(np.clip(np.argmin(np.abs(np.array(VCTRL_POINTS) - vctrl)), 1, len(VCTRL_POINTS) - 2))
    x = np.array(VCTRL_POINTS[middle - 1:middle + 2])
    y = np.array(frequencies[middle - 1:middle + 2])
    slope = np.polyder(np.polyfit(x, y, 2))
    steps = [key for key in params if key.startswith("ring_trim_step_b")]
    nearest = min(steps, key=lambda key: abs(int(key.rsplit("b", 1)[1]) - band))
    return float(np.polyval(slope, vctrl) * math.exp(params[nearest] * (trim - 32)))


def bandwidth(params, band, trim, icode, vctrl, n=N_BANDWIDTH):
    icp = pump_current(params, vctrl, icode)
    kvco = ring_gain(params, band, trim, vctrl)
    result = loop.closed_loop(icp, kvco, 2 * n, value(params, "lpf_r1"), value(params, "lpf_c1"),
                              value(params, "lpf_c2"))
    return result | {"icp": icp, "kvco": kvco}


# RANGE ERRORS
# A case in which the ring or the pump was evaluated outside the vctrl range of the block
# measurement prints its count of range errors in place of its figures, so their rows fail.

def range_errors(result):
    if "range_errors" not in result:
        raise BenchError("the model printed no count of range errors")
    return int(result["range_errors"])


def case_figures(result, tag, figures):
    errors = range_errors(result)
    return ({} if errors else dict(figures)) | {f"range_errors_{tag}": errors}


# RUNS

def lock_runs(params_file, folder):
    """Lock from reset at every n; a run that does not lock by the limit prints the limit."""
    figures, runs = {}, {}
    for n in RATIOS:
        result = modelsim.run(params_file, dict(name="lock", n=n, limit=LOCK_LIMIT, hold=HOLD, tag=f"lock_n{n}"),
                              folder)
        runs[n] = result
        locked = result.get("lock_locked") == 1
        figures[f"lock_time_n{n}_us"] = result["lock_time_ns"] / 1e3 if locked else LOCK_LIMIT * 1e6
    figures["lock_time_us"] = max(figures[f"lock_time_n{n}_us"] for n in RATIOS)
    figures["lock_cal_fail"] = max(int(runs[n].get("lock_cal_fail", 1)) for n in RATIOS)
    figures["lock_hold_slips"] = sum(int(runs[n].get("hold_slips", 0)) for n in RATIOS)
    figures["lock_errors"] = sum(int(runs[n].get("lock_errors", 0)) for n in RATIOS)

    # every figure over all ratios goes with any one case that left the range
    clean = {}
    for n in RATIOS:
        clean |= case_figures(runs[n], f"lock_n{n}", {f"lock_time_n{n}_us": figures.pop(f"lock_time_n{n}_us")})
    if all(range_errors(runs[n]) == 0 for n in RATIOS):
        clean |= figures
    return clean, runs


def ramp_run(params_file, folder):
    result = modelsim.run(params_file, RAMP, folder)
    if result.get("lock_locked") != 1:
        raise BenchError("no lock before the temperature ramp")
    figures = {"ramp_slips": result["ramp_slips"], "ramp_error_ps": result["ramp_error"] * 1e12,
               "ramp_trim_start": result["ramp_start_trim"], "ramp_trim_end": result["ramp_end_trim"],
               "ramp_start_vctrl_v": result["ramp_start_vctrl"], "ramp_end_vctrl_v": result["ramp_end_vctrl"],
               "ramp_lock_losses": result["ramp_lock_losses"], "ramp_trim_saturated": result["ramp_trim_saturated"]}
    return case_figures(result, "ramp", figures)


def change_run(params_file, folder):
    """Changes of n in lock. A change after which the loop does not lock again ends the run; its
    periods are still judged, and ratio_relocked reads 0."""
    result = modelsim.run(params_file, CHANGES, folder)
    relocked = [result.get(f"change_{n}_locked") == 1 for n in CHANGES["changes"]]
    times = [result[f"change_{n}_time_ns"] / 1e3 for n in CHANGES["changes"] if f"change_{n}_time_ns" in result]
    figures = {"ratio_glitches": result["glitches"], "ratio_periods": result["periods_judged"],
               "ratio_relocked": int(result.get("lock_locked") == 1 and all(relocked)),
               "ratio_relock_us": max(times) if times else LOCK_LIMIT * 1e6}
    return case_figures(result, "change", figures)


def step_run(params_file, folder, band, trim, icode, params):
    scenario = dict(name="step", band=band, trim=trim, icode=icode, n=N_BANDWIDTH,
                    vctrl_start=value(params, "vpre"), start_error=600e-12, first_edge=340e-9,
                    release=343e-9, step_cycle=68, step_size=1e-9, cycles_after=130)
    result = modelsim.run(params_file, scenario, folder)
    return case_figures(result, "step", {"step_cpu_s": result["cpu_s"], "step_slips": result["slips_all"]})


def table_figures(params_file, env):
    """The block measurement against the committed band table of the corner, which the split and
    logic benches read in its place."""
    try:
        measured, committed = read_band_table(params_file), read_band_table(corner_band_table(env))
        mismatch, key = blocks.table_mismatch(measured, committed)
    except BenchError as error:
        print(f"no table_mismatch_pct: {error}")
        return {}
    if key is not None:
        print(f"# band table: largest difference at {key}, {measured[key]:.9g} measured, {committed[key]:.9g} committed")
    return {"table_mismatch_pct": mismatch}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter file to use in place of the block benches (development only)")
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "model" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start = child_cpu_s()
    if arguments.params:
        params_file = pathlib.Path(arguments.params).resolve()
        print("note: block parameters taken from", params_file)
    else:
        blocks.measure(folder / "blocks", dict(os.environ), bands="all")
        params_file = folder / "blocks" / "model_params.txt"
        if not params_file.is_file():
            raise BenchError(f"the block benches wrote no {params_file}")
        show(table_figures(params_file, os.environ))
    params = read_params(params_file)
    blocks_cpu = child_cpu_s() - start

    model = folder / "model"
    figures, runs = lock_runs(params_file, model)
    shown = show(figures)
    held = runs[N_BANDWIDTH]
    if held.get("lock_locked") != 1:
        raise BenchError(f"no lock at n = {N_BANDWIDTH}, so no lock point for the bandwidth")
    band, trim, icode, vctrl = (int(held["hold_band"]), int(held["hold_trim"]), int(held["hold_icode"]),
                                held["hold_vctrl"])
    small = bandwidth(params, band, trim, icode, vctrl)
    show({"bandwidth_mhz": small["bandwidth_hz"] / 1e6, "margin_deg": small["margin_deg"],
          "crossover_mhz": small["crossover_hz"] / 1e6, "peaking_db": small["peaking_db"],
          "bandwidth_icp_ua": small["icp"] * 1e6, "bandwidth_kvco_ghz_per_v": small["kvco"] / 1e9,
          "bandwidth_band": band, "bandwidth_trim": trim, "bandwidth_icode": icode, "bandwidth_vctrl_v": vctrl}, held)
    shown |= show(change_run(params_file, model))
    shown |= show(step_run(params_file, model, band, trim, icode, params))
    shown |= show(ramp_run(params_file, model))
    show({"range_errors": sum(number for name, number in shown.items() if name.startswith("range_errors_"))})
    show({"blocks_cpu_s": blocks_cpu, "model_cpu_s": child_cpu_s() - start - blocks_cpu})


def show(figures, case=None):
    """Print the figures, none of them if they come from a case with range errors."""
    if case is not None and range_errors(case):
        return {}
    for name, number in figures.items():
        print(f"{name} = {number:.6g}", flush=True)
    return dict(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, modelsim.ModelError, ValueError, KeyError) as error:
        print(f"model bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
