"""Build and run the real-number model in Icarus, and measure its edge log."""

import argparse
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
T_REF = 1 / 150e6
TIME_LIMIT = 1800               # s of wall time for one simulation

_built = set()


class ModelError(Exception):
    pass


# BUILD

def sources(with_rtl):
    package = MODEL / "isarclk_params.sv"
    files = [package] + sorted(path for path in MODEL.glob("*.sv") if path != package)
    if with_rtl:
        rtl = sorted(RTL.glob("*.sv"))
        if not rtl:
            raise ModelError(f"no RTL in {RTL}")
        files += rtl
    return files


def build(folder, top, with_rtl):
    """Compile once per folder and top in this process."""
    image = folder / f"{top}.vvp"
    if (image, top) in _built and image.is_file():
        return image
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources(with_rtl))]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}_build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed for {top}:\n{done.stderr[-3000:]}")
    _built.add((image, top))
    return image


def simulate(image, folder, plusargs, name):
    """Run vvp; return its printed figures and its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                              cwd=folder, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: vvp ran past {TIME_LIMIT} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)|\$fatal|Error:", text):
        raise ModelError(f"{name}: the simulation failed:\n{text[-3000:]}")
    if "$finish called" not in text:
        raise ModelError(f"{name}: the simulation did not reach its end:\n{text[-3000:]}")
    figures = {}
    for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        try:
            figures[key] = float(value)
        except ValueError:
            raise ModelError(f"{name}: {key} = {value} is not a number") from None
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return figures, cpu


# EDGE LOG

def read_log(path):
    """Reference edges, fb edges with their period in input cycles and the ratio of the word
    loaded there, lock changes, code changes and marks, in seconds."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no edge log {path}")
    ref, fb, cycles, ratios, lock, codes, marks = [], [], [], [], [], [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            kind, time = fields[0], float(fields[1]) * 1e-12
            if kind == "r" and len(fields) == 2:
                ref.append(time)
            elif kind == "f" and len(fields) == 4:
                fb.append(time)
                cycles.append(int(fields[2]))
                ratios.append(int(fields[3]))
            elif kind == "l" and len(fields) == 3:
                lock.append((time, int(fields[2])))
            elif kind == "c" and len(fields) == 7:
                codes.append((time, *map(int, fields[2:])))
            elif kind == "m" and len(fields) == 3:
                marks.setdefault(fields[2], []).append(time)
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: cannot read '{line}'") from None
    ref, fb = np.array(ref), np.array(fb)
    for name, times in (("reference", ref), ("fb", fb)):
        if len(times) < 2:
            raise ValueError(f"{path}: fewer than two {name} edges")
        if np.any(np.diff(times) <= 0):
            raise ValueError(f"{path}: {name} edges out of order")
    return {"ref": ref, "fb": fb, "cycles": np.array(cycles), "ratios": np.array(ratios),
            "lock": lock, "codes": codes, "marks": marks}


def phase_errors(ref, fb):
    """fb minus reference at each reference edge, from the nearest fb edge (positive: fb lags).
    Reference edges more than half a reference period outside the fb edges are left out."""
    ref, fb = np.asarray(ref, dtype=float), np.asarray(fb, dtype=float)
    if len(ref) < 2 or len(fb) < 2:
        raise ValueError("no edges to compare")
    half = np.median(np.diff(ref)) / 2
    inside = ref[(ref >= fb[0] - half) & (ref <= fb[-1] + half)]
    if len(inside) == 0:
        raise ValueError("no reference edge between the first and last fb edges")
    after = np.searchsorted(fb, inside)
    after = np.clip(after, 1, len(fb) - 1)
    late, early = fb[after] - inside, fb[after - 1] - inside
    return inside, np.where(np.abs(early) < np.abs(late), early, late)


def slips(ref, fb):
    """Reference edges without exactly one fb edge within half a period on either side."""
    ref, fb = np.asarray(ref, dtype=float), np.asarray(fb, dtype=float)
    if len(ref) < 3:
        raise ValueError("fewer than three reference edges")
    bounds = (ref[:-1] + ref[1:]) / 2
    counts = np.diff(np.searchsorted(fb, bounds))
    inside = (bounds[:-1] >= fb[0]) & (bounds[1:] <= fb[-1])
    return int(np.count_nonzero(counts[inside] != 1))


def glitches(cycles, ratios, skip=4):
    """fb periods that match neither the ratio of the word loaded two fb edges before nor three
    before; returns (glitches, periods judged)."""
    cycles, ratios = np.asarray(cycles), np.asarray(ratios)
    if len(cycles) != len(ratios):
        raise ValueError("period lengths and ratios differ in number")
    count, judged = 0, 0
    for k in range(max(skip, 3), len(cycles)):
        new, old = ratios[k - 2], ratios[k - 3]
        if new <= 0 or old <= 0:
            continue
        judged += 1
        if cycles[k] not in (new, old):
            count += 1
    return count, judged


def window(times, start, stop):
    times = np.asarray(times)
    return (times >= start) & (times <= stop)


# SCENARIOS

def step_plusargs(scenario):
    required = ["band", "trim", "icode", "n", "vctrl_start", "start_error", "step_cycle", "step_size",
                "cycles_after"]
    missing = [key for key in required if key not in scenario]
    if missing:
        raise ModelError(f"step scenario lacks {', '.join(missing)}")
    for key, low, high in (("band", 0, 7), ("trim", 0, 63), ("icode", 0, 15), ("n", 2, 31)):
        if not low <= scenario[key] <= high or scenario[key] != int(scenario[key]):
            raise ModelError(f"step scenario {key} = {scenario[key]} outside {low} to {high}")
    lead = int(scenario.get("lead_cycles", 0))
    if not 0 <= lead <= 8:
        raise ModelError(f"step scenario lead_cycles = {lead} outside 0 to 8")
    if "first_edge" in scenario:
        align = scenario["first_edge"] - (2 + lead) * T_REF
        release_delay = scenario.get("release", scenario["first_edge"] + 3e-9) - scenario["first_edge"]
    else:
        align = scenario.get("align", 100e-9)
        release_delay = scenario.get("release_delay", 3e-9)
    return [f"+band={int(scenario['band'])}", f"+trim={int(scenario['trim'])}",
            f"+icode={int(scenario['icode'])}", f"+n={int(scenario['n'])}",
            f"+vctrl={scenario['vctrl_start']:.6f}", f"+start_error_ps={scenario['start_error'] * 1e12:.3f}",
            f"+align_ns={align * 1e9:.4f}", f"+release_delay_ps={release_delay * 1e12:.3f}",
            f"+step_cycle={int(scenario['step_cycle'])}", f"+step_ps={scenario['step_size'] * 1e12:.3f}",
            f"+cycles_after={int(scenario['cycles_after'])}", f"+lead_cycles={lead}"]


def loop_plusargs(scenario):
    name = scenario["name"]
    plus = [f"+scenario={name}", f"+n={int(scenario.get('n', 12))}",
            f"+limit_us={scenario.get('limit', 40e-6) * 1e6:.3f}"]
    if "temp_start" in scenario:
        plus.append(f"+temp_c={scenario['temp_start']:.3f}")
    if "trace" in scenario:
        plus.append(f"+trace={pathlib.Path(scenario['trace']).resolve()}")
    if name == "lock":
        plus.append(f"+hold_us={scenario.get('hold', 2e-6) * 1e6:.3f}")
    elif name == "ramp":
        plus += [f"+ramp_us={scenario['ramp_time'] * 1e6:.3f}", f"+temp_end={scenario['temp_end']:.3f}"]
    elif name == "change":
        plus.append("+changes=" + ",".join(str(int(n)) for n in scenario["changes"]))
    else:
        raise ModelError(f"unknown scenario {name}")
    return plus


def run(params_file, scenario, folder):
    """Run one scenario on the model and measure it.

    "step" forces the codes (no RTL) and returns ref_edges, fb_edges and errors (s), with the
    step's own figures. "lock", "ramp" and "change" run the RTL around the model.
    """
    params_file = pathlib.Path(params_file).resolve()
    folder = pathlib.Path(folder).resolve()
    if not params_file.is_file():
        raise ModelError(f"no parameter file {params_file}")
    name = scenario.get("name")
    if name == "step":
        image = build(folder, "tb_step", with_rtl=False)
        plusargs = step_plusargs(scenario)
    elif name in ("lock", "ramp", "change"):
        image = build(folder, "tb_loop", with_rtl=True)
        plusargs = loop_plusargs(scenario)
    else:
        raise ModelError(f"unknown scenario {name!r}")
    tag = scenario.get("tag", name)
    log = folder / f"{tag}_edges.txt"
    figures, cpu = simulate(image, folder, [f"+params={params_file}", f"+edges={log}", *plusargs], tag)
    if "range_errors" not in figures:
        raise ModelError(f"{tag}: the model printed no count of range errors")

    edges = read_log(log)
    ref_edges, errors = phase_errors(edges["ref"], edges["fb"])
    result = dict(figures)
    result.update({"cpu_s": cpu, "ref_edges": ref_edges, "fb_edges": edges["fb"], "errors": errors,
                   "marks": edges["marks"], "lock_events": edges["lock"], "codes": edges["codes"]})
    result["slips_all"] = slips(edges["ref"], edges["fb"])
    result["glitches"], result["periods_judged"] = glitches(edges["cycles"], edges["ratios"])
    if figures.get("glitches", 0) != result["glitches"]:
        raise ModelError(f"{tag}: the model counted {figures.get('glitches')} glitches, the log "
                         f"{result['glitches']}")
    if name == "ramp":
        start, stop = edges["marks"]["ramp_start"][0], edges["marks"]["ramp_end"][0]
        inside = window(edges["ref"], start, stop)
        ref_inside = edges["ref"][inside]
        result["ramp_slips"] = slips(ref_inside, edges["fb"])
        result["ramp_error"] = float(np.max(np.abs(errors[window(ref_edges, start, stop)])))
    return result


# LOCK TRACE

def main():
    parser = argparse.ArgumentParser(description="Lock from reset on the model with a trace of vctrl and the codes.")
    parser.add_argument("params", help="model_params.txt of the block benches at the corner")
    parser.add_argument("trace", help="trace to write: time from reset (ns), vctrl (V), band, trim, lock")
    parser.add_argument("--n", type=int, default=12)
    arguments = parser.parse_args()
    trace = pathlib.Path(arguments.trace).resolve()
    scenario = dict(name="lock", n=arguments.n, limit=40e-6, hold=2e-6, trace=trace, tag=f"trace_n{arguments.n}")
    result = run(arguments.params, scenario, trace.parent / "model")
    if result.get("lock_locked") != 1:
        sys.exit(f"the model did not lock at n = {arguments.n}")
    for key in ("lock_time_ns", "lock_band", "lock_trim", "lock_vctrl", "range_errors"):
        print(f"{key} = {result[key]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, ValueError) as error:
        sys.exit(f"model: {error}")
