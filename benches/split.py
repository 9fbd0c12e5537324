"""Split runs of the closed loop at one corner: a settling run with a behavioural oscillator and ten cycles on transistors."""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "design"))
import loop  # noqa: E402
import pump_code  # noqa: E402
from measure import agree, clock, waves  # noqa: E402
from spice_run import (BenchError, child_cpu_s, corner_band_table, kit_cells, printed, run_cost,  # noqa: E402
                       run_deck, settings, simulate)

SETTLE_DECK = BENCHES / "split_settle.sp"
SETTLE_CONTROL = BENCHES / "split_settle_control.sp"
MAP_DECK = BENCHES / "split_map.sp"
CYCLES_CONTROL = BENCHES / "split_cycles_control.sp"
POWER_UP_CONTROL = BENCHES / "split_cycles_power_up.sp"
RELEASE_CONTROL = BENCHES / "split_cycles_release.sp"

# SETTLING RUN
VCTRL_POINTS = (0.35, 0.45, 0.6, 0.75, 0.85)
T_ALIGN = loop.PARAMS["t_band"] + 3 * (loop.PARAMS["code_settle"] + loop.PARAMS["count_window"])  # as the whole loop aligns
SETTLE_MAX_STEP = 100e-12
LEAD_CYCLES = 2                 # reference edges before the first one after release
SHARED = ["f_ref", "ratio", "icode", "trim", "vpreset", "ramp", "edge", "start_error", "settle_min", "settle_max",
          "lock_band", "phase_step", "settle_band", "after_min", "after_max"]


# NETLIST WALK

def _logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def subcircuits(text):
    """Each subcircuit's ports and instances (name, nodes, cell) from netlist text; the first definition wins."""
    cells, current, body = {}, None, None
    for line in _logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            body = {"ports": [word for word in words[2:] if "=" not in word], "instances": []}
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            cells.setdefault(current, body)
            current = None
        elif words[0].startswith("x") and current is not None:
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise ValueError(f"instance line too short: {line}")
            body["instances"].append((words[0], positional[:-1], positional[-1]))
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return cells


def hbt_terminals(cells, top, prefix, nodes, device="npn13g2"):
    """Collector and emitter node names of every HBT below an instance of top.

    nodes holds the instance's own nodes as the caller names them; ground stays 0.
    """
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")
    ports = cells[top]["ports"]
    if len(ports) != len(nodes):
        raise ValueError(f"{prefix} has {len(nodes)} nodes, {top} has {len(ports)} ports")
    mapping = dict(zip(ports, nodes))

    def name(node):
        if node in mapping:
            return mapping[node]
        return "0" if node in ("0", "gnd") else f"{prefix}.{node}"

    found = []
    for instance, instance_nodes, cell in cells[top]["instances"]:
        if cell == device:
            if len(instance_nodes) < 3:
                raise ValueError(f"{prefix}.{instance} has {len(instance_nodes)} nodes")
            found.append((f"{prefix}.{instance}", name(instance_nodes[0]), name(instance_nodes[2])))
        elif cell in cells:
            found += hbt_terminals(cells, cell, f"{prefix}.{instance}", [name(node) for node in instance_nodes], device)
    return found


def vector(node):
    return None if node == "0" else f"v({node})"


# FIGURES

def count_error(ref_edges, fb_edges, t_start, t_stop):
    """|feedback edges - reference edges| inside [t_start, t_stop)."""
    ref = np.asarray(ref_edges, dtype=float).ravel()
    fb = np.asarray(fb_edges, dtype=float).ravel()
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise ValueError("edge list holds a non-finite value")
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t_stop > t_start):
        raise ValueError(f"empty window {t_start} to {t_stop}")
    ref_count = int(np.count_nonzero((ref >= t_start) & (ref < t_stop)))
    fb_count = int(np.count_nonzero((fb >= t_start) & (fb < t_stop)))
    if ref_count == 0:
        raise ValueError("no reference edge in the window")
    return abs(fb_count - ref_count)


def filter_charge(c1, c2, v_nz, v_ctrl):
    """Charge added to the filter between two samples, from its two capacitor voltages (first, last)."""
    values = np.asarray([c1, c2, *v_nz, *v_ctrl], dtype=float)
    if len(v_nz) != 2 or len(v_ctrl) != 2:
        raise ValueError("need the first and last sample of each capacitor voltage")
    if not np.all(np.isfinite(values)) or c1 <= 0 or c2 <= 0:
        raise ValueError("capacitors must be positive and voltages finite")
    return c1 * (v_nz[1] - v_nz[0]) + c2 * (v_ctrl[1] - v_ctrl[0])


def correction_ok(offset, charge):
    """1 when the net pump charge raises vctrl for a lagging feedback (offset > 0) or lowers it for a leading one."""
    if not (np.isfinite(offset) and np.isfinite(charge)):
        raise ValueError("offset and charge must be finite")
    if offset == 0:
        raise ValueError("a zero offset has no correction sign")
    return int(offset * charge > 0)


def vce_max(data, terminals, t_start, t_stop):
    """Largest collector-emitter voltage of the listed HBTs inside [t_start, t_stop], and the device."""
    if not terminals:
        raise ValueError("no HBT listed")
    t = np.asarray(data["time"], dtype=float)
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 samples between {t_start} and {t_stop}")
    worst, where = -np.inf, None
    for device, collector, emitter in terminals:
        volts = np.zeros(np.count_nonzero(inside))
        for node, sign in ((collector, 1.0), (emitter, -1.0)):
            if vector(node) is None:
                continue
            if vector(node) not in data:
                raise ValueError(f"no {vector(node)} in the waveforms, needed for {device}")
            volts = volts + sign * np.asarray(data[vector(node)], dtype=float)[inside]
        if not np.all(np.isfinite(volts)):
            raise ValueError(f"non-finite VCE of {device}")
        peak = float(np.max(volts))
        if peak > worst:
            worst, where = peak, device
    return worst, where


# SETTLING RUN

def read_parameters(path):
    """name value pairs, one a line; # starts a comment line."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected 'name value'")
        values[words[0]] = float(words[1])
    return values


def ring_table(parameters, band):
    """Ring frequency at each point of VCTRL_POINTS in a band, trim at mid-code."""
    try:
        return [parameters[f"ring_f_b{band}_v{round(volts * 1000)}"] for volts in VCTRL_POINTS]
    except KeyError as error:
        raise BenchError(f"block measurement has no {error.args[0]}") from None


def preset_codes(parameters):
    """Band and trim that put the ring nearest the target at the preset voltage."""
    try:
        vpre = parameters["vpre"]
        bands = range(int(parameters["ring_band_first"]), int(parameters["ring_band_last"]) + 1)
    except KeyError as error:
        raise BenchError(f"block measurement has no {error.args[0]}") from None
    at_preset = {band: float(np.interp(vpre, VCTRL_POINTS, ring_table(parameters, band))) for band in bands}
    if not at_preset:
        raise BenchError("block measurement holds no band")
    band = min(at_preset, key=lambda b: abs(np.log(at_preset[b] / loop.F_TARGET)))
    step = parameters.get(f"ring_trim_step_b{band}")
    if not step or step <= 0:
        raise BenchError(f"block measurement has no usable ring_trim_step_b{band}")
    trim = int(loop.PARAMS["trim"]) + int(np.floor(np.log(loop.F_TARGET / at_preset[band]) / step + 0.5))
    return band, min(max(trim, 0), 63)


def lock_point(parameters):
    """Band and control voltage at which the ring meets the target at trim mid-code, nearest mid-range."""
    try:
        bands = range(int(parameters["ring_band_first"]), int(parameters["ring_band_last"]) + 1)
    except KeyError as error:
        raise BenchError(f"block measurement has no {error.args[0]}") from None
    points = {}
    for band in bands:
        table = np.asarray(ring_table(parameters, band))
        if np.any(np.diff(table) <= 0):
            raise BenchError(f"band {band} does not tune monotonically")
        if table[0] <= loop.F_TARGET <= table[-1]:
            points[band] = float(np.interp(np.log(loop.F_TARGET), np.log(table), VCTRL_POINTS))
    if not points:
        raise BenchError("no measured band reaches the target")
    band = min(points, key=lambda b: abs(points[b] - VCTRL_POINTS[2]))
    return band, points[band]


def oscillator_table(v_ictl, frequencies):
    """Breakpoints of ring frequency against the ring's control node, held flat 1 V beyond the ends."""
    v_ictl = np.asarray(v_ictl, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if v_ictl.ndim != 1 or v_ictl.shape != frequencies.shape or len(v_ictl) != 5:
        raise ValueError("need five control voltages and five frequencies")
    if not (np.all(np.isfinite(v_ictl)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise ValueError("control voltages must be finite and frequencies positive")
    if np.any(np.diff(v_ictl) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the ring must tune monotonically with its control node")
    volts = [v_ictl[0] - 1.0, *v_ictl, v_ictl[-1] + 1.0]
    hertz = [frequencies[0], *frequencies, frequencies[-1]]
    table = {}
    for index, (v, f) in enumerate(zip(volts, hertz)):
        table[f"osc_v{index}"] = float(v)
        table[f"osc_f{index}"] = float(f)
    return table


def param_lines(values, control_names=()):
    lines = [".param " + " ".join(f"{name}={value:.10g}" for name, value in values.items())]
    lines += [f".csparam {name}={{{name}}}" for name in control_names]
    return lines


def ictl_map(env, folder):
    """The ring's control node at each point of VCTRL_POINTS, from operating points at the corner."""
    control = [".control", "set num_threads=1"]
    for volts in VCTRL_POINTS:
        control += [f"alter vvctrl dc = {volts}", "op", "let v_ictl = v(ictl)", f"echo map_{round(volts * 1000)} = $&v_ictl"]
    deck = "\n".join([
        "isarclk ring control node against vctrl",
        f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{MAP_DECK}"',
        f'.param vdd={env["SIGNOFF_VDD"]} vcc={env["SIGNOFF_VCC"]}',
        *control, ".endc", ".end",
    ])
    output = simulate(folder, "settle_map", deck)
    return [printed(output, f"map_{round(volts * 1000)}") for volts in VCTRL_POINTS]


def icode_for(band):
    """The logic's pump code for a band at the loop's ratio, from the generated table."""
    try:
        return pump_code.read_rtl()[(loop.N_RATIO, band)]
    except (OSError, KeyError, pump_code.TableError) as error:
        raise BenchError(f"no pump code for band {band} at n = {loop.N_RATIO}: {error}") from None


def settle_deck(env, table, trim, icode):
    values = {name: loop.PARAMS[name] for name in SHARED}
    values |= {"vdd": float(env["SIGNOFF_VDD"]), "vlogic": float(env["SIGNOFF_VDD"]), "vcc": float(env["SIGNOFF_VCC"]),
               "trim": trim, "icode": icode,
               "t_ref": 1 / loop.F_REF, "t_align": T_ALIGN, "max_step": SETTLE_MAX_STEP, "lead_cycles": LEAD_CYCLES,
               "t_stop": T_ALIGN + (loop.PARAMS["settle_max"] + loop.PARAMS["after_max"] + 26) / loop.F_REF}
    values |= table
    control_names = ["vlogic", "t_ref", "ramp", "edge", "t_align", "t_stop", "max_step", "lead_cycles", "start_error",
                     "settle_min",
                     "settle_max", "lock_band", "phase_step", "settle_band", "after_min", "after_max"]
    return "\n".join([
        "isarclk settling run with a behavioural oscillator",
        f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"',
        '.include "kit_cells.spice"',
        *param_lines(values, control_names),
        f'.include "{SETTLE_DECK}"',
        SETTLE_CONTROL.read_text(),
        ".end",
    ])


def settle_figures(ref, errors, step):
    before = np.flatnonzero(ref < step)[-loop.LOCK_CYCLES:]
    if len(before) < loop.LOCK_CYCLES:
        raise BenchError("fewer than ten reference cycles between release and step")
    return {
        "settle_start_error_ps": abs(errors[0]) * 1e12,
        "settle_lock_error_ps": float(np.max(np.abs(errors[before]))) * 1e12,
    }


def model_agreement(folder, parameters_file, scenario, ref, errors):
    """The model on the same step from the same block parameters, against the settling run."""
    try:
        import modelsim
    except ImportError as error:
        raise BenchError(f"model cannot run: {error}") from None
    start = child_cpu_s()
    try:
        result = modelsim.run(parameters_file, scenario, folder)
    except modelsim.ModelError as error:
        raise BenchError(f"model: {error}") from None
    cpu = child_cpu_s() - start
    for key in ("ref_edges", "errors"):
        if key not in result:
            raise BenchError(f"the model returned no {key}")
    try:
        match = agree.agree(result["ref_edges"], result["errors"], ref, errors, scenario["step_time"])
    except ValueError as error:
        raise BenchError(f"model comparison: {error}") from None
    return {"agree_peak_pct": match["peak_pct"], "agree_settle_pct": match["settle_pct"], "settle_model_cpu_s": cpu}


def settle_run(env, folder, parameters, band, trim):
    vdd = float(env["SIGNOFF_VDD"])
    table = oscillator_table(ictl_map(env, folder), ring_table(parameters, band))
    icode = icode_for(band)
    output = simulate(folder, "settle", settle_deck(env, table, trim, icode))
    data = waves.read_wrdata(folder / "settle_wave.txt")
    ref, errors, release, step = loop.edges(data, vdd)
    values = settle_figures(ref, errors, step)
    values |= {f"settle_{name}": value for name, value in loop.step_figures(ref, errors, step).items()}
    cost = run_cost(output)
    values |= {"settle_band": band, "settle_trim": trim, "settle_icode": icode,
               "settle_vctrl_lock_v": float(np.interp(step, data["time"], data["v(vctrl)"])),
               "settle_points": cost["points"], "settle_cpu_s": cost["cpu_s"]}

    # the model's step scenario with this run's codes, phase and times
    every_ref = clock.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    step_index = int(np.argmin(np.abs(every_ref - step)))
    scenario = loop.model_scenario({"band": band, "trim": trim}, every_ref[LEAD_CYCLES], release, step,
                                   step_index - LEAD_CYCLES, cycles_after=len(every_ref) - 1 - step_index,
                                   lead_cycles=LEAD_CYCLES)
    scenario["icode"] = icode
    return values, (scenario, ref, errors)


# CYCLES RUN
# From zero supplies the pump's replica bias and dump buffer settle about 320 ns after power-up at slow
# and 250 ns at tt, while the whole loop reads its band at 80 ns. Released that early, the pump starved
# its up current, so the ten cycles read the band, trim and release after it.
CYCLES_T_BAND = 290e-9
# The power-up runs on its own up to the hand-over, with the ring held by a 1 ohm resistor across its
# output pair, so that nothing switches and the step limit need not resolve the ring. At 50 and 100 ps
# the bias start-up or the dummy divider's HBTs stopped it with a NaN temperature. Released at the
# hand-over, the ring starts from its latched stages and has 36 ns, with its HBTs heating up, before
# the first count. The trim run then ends at t_refine and the release run starts from its last point,
# because a second resume in the trim run stopped with a time step too small at an mmd HBT.
CYCLES_T_HANDOVER = 260e-9
POWER_UP_MAX_STEP = 20e-12
RING_HOLD = "rhold xcore.ring_p xcore.ring_n 1"


def cycles_schedule():
    """Band read, trim and alignment times of the cycles run from power-up, spaced as in the whole loop."""
    step = loop.PARAMS["code_settle"] + loop.PARAMS["count_window"]
    return {"t_band": CYCLES_T_BAND, "t_trim": CYCLES_T_BAND + step, "t_refine": CYCLES_T_BAND + 2 * step,
            "t_align": CYCLES_T_BAND + 3 * step}


def read_last_point(path):
    """Node voltages at the last point of an ngspice raw file (binary or ascii), by node name, and
    its time; device-internal nodes and branch currents are left out."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    blob = path.read_bytes()
    binary = blob.find(b"Binary:\n")
    text = blob[:binary].decode(errors="replace") if binary >= 0 else blob.decode(errors="replace")
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ngspice raw file") from None
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 3]
    if count < 2 or points < 1 or len(names) != count:
        raise BenchError(f"{path}: {len(names)} variable names for {count} variables")
    if binary >= 0:
        data = blob[binary + len(b"Binary:\n"):]
        if len(data) != points * count * 8:
            raise BenchError(f"{path}: {len(data)} bytes for {points} points of {count} variables")
        last = np.frombuffer(data[-count * 8:], dtype="<f8")
    else:
        if "Values:" not in lines:
            raise BenchError(f"{path}: no values")
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
        if len(numbers) != points * (count + 1):
            raise BenchError(f"{path}: {len(numbers)} numbers for {points} points of {count} variables")
        try:
            last = np.array(numbers[-count:], dtype=float)
        except ValueError:
            raise BenchError(f"{path}: not a number in the values") from None
    voltages = {}
    for name, value in zip(names, last):
        match = re.fullmatch(r"v\(([^()#]+)\)", name.lower())
        if not match:
            continue
        if not np.isfinite(value):
            raise BenchError(f"{path}: {name} is not finite at the last point")
        voltages[match[1]] = float(value)
    if names[0] != "time" or not voltages:
        raise BenchError(f"{path}: no time axis or no node voltage")
    return float(last[0]), voltages


def handover_lines(voltages):
    """.ic lines that start every node of the cycles run where the power-up left it."""
    if not voltages:
        raise BenchError("no node voltage to hand over")
    return [f".ic v({node})={value:.9g}" for node, value in sorted(voltages.items())]


def deck_lets(text, values):
    """A deck with let lines for each value at the start of its single .control block."""
    if text.count(".control\n") != 1:
        raise BenchError("the deck needs exactly one .control line")
    lines = "".join(f"let {name} = {value:.9g}\n" for name, value in values.items())
    return text.replace(".control\n", ".control\n" + lines)


def power_up_deck(env, codes):
    """loop.sp from zero supplies to the hand-over, with the codes of the cycles run and the ring held."""
    text = run_deck(env, POWER_UP_CONTROL, f"vpreset={codes['vctrl']:.6g} icode={codes['icode']}")
    text = deck_lets(text, {"band": codes["band"], "trim": codes["trim"], "t_handover": CYCLES_T_HANDOVER,
                            "power_up_step": POWER_UP_MAX_STEP})
    return text.replace(".control\n", RING_HOLD + "\n.control\n")


def power_up(env, folder, codes):
    """Node voltages at the hand-over, with the accepted points and CPU seconds of the power-up."""
    (folder / "power_up.raw").unlink(missing_ok=True)
    output = simulate(folder, "power_up", power_up_deck(env, codes))
    t_last, voltages = read_last_point(folder / "power_up.raw")
    if abs(t_last - CYCLES_T_HANDOVER) > 1e-12:
        raise BenchError(f"the power-up ended at {t_last:.6g} s, not at the hand-over")
    cost = run_cost(output)
    return voltages, cost["points"], cost["cpu_s"]


def filter_capacitors(netlist_text):
    """C1 and C2 of the lpf cell as its subcircuit line gives them."""
    match = re.search(r"(?im)^\.subckt\s+lpf\s.*$", netlist_text)
    if not match:
        raise BenchError("no lpf subcircuit in the netlist")
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match[0].lower()))
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    try:
        return [float(values[name][:-1]) * scale[values[name][-1]] for name in ("c1", "c2")]
    except (KeyError, ValueError) as error:
        raise BenchError(f"lpf capacitors not readable from {match[0]!r}") from error


def ip_terminals(netlist_text):
    """Collector and emitter nodes of every HBT of the IP as the loop deck instantiates it."""
    hierarchy = "\n".join([netlist_text] + [(ROOT / "ip" / name).read_text()
                                            for name in ("ring.sp", "mmd.sp", "isarclk_core.sp")])
    cells = subcircuits(hierarchy)
    if "isarclk_core" not in cells:
        raise BenchError("no isarclk_core subcircuit")
    nodes = ["0" if port == "vss" else port for port in cells["isarclk_core"]["ports"]]
    terminals = hbt_terminals(cells, "isarclk_core", "xcore", nodes)
    if len(terminals) < 100:
        raise BenchError(f"only {len(terminals)} HBTs found in the IP")
    return terminals


def cycles_deck(env, band, trim, trim_step, vctrl, icode, handover):
    """loop.sp with the trim control from the hand-over, the codes and the power-up's node voltages
    as .ic lines."""
    times = {name: value - CYCLES_T_HANDOVER for name, value in cycles_schedule().items()}
    schedule = " ".join(f"{name}={value:.6g}" for name, value in times.items())
    text = run_deck(env, CYCLES_CONTROL, f"vpreset={vctrl:.6g} icode={icode} {schedule}")
    text = deck_lets(text, {"band": band, "trim": trim, "trim_step": trim_step, "icode": icode,
                            "word": loop.PARAMS["word"], "supply_high": float(env["SIGNOFF_VCC"])})
    # after loop.sp, whose own .ic on the filter they replace
    return text.replace(".control\n", "\n".join(handover) + "\n.control\n")


def release_deck(env, extra, codes, times, handover):
    """loop.sp with the release control from the end of the trim run, its codes, times and node
    voltages, and extra vectors on its save and wrdata lines."""
    text = run_deck(env, RELEASE_CONTROL, f"vpreset={codes['vctrl']:.6g} icode={codes['icode']}")
    for command in ("save", "wrdata cycles_wave.txt"):
        pattern = rf"(?m)^{command} v\(ref\).*$"
        if len(re.findall(pattern, text)) != 1:
            raise BenchError(f"the release control needs exactly one '{command} v(ref) ...' line")
        text = re.sub(pattern, lambda match: match[0] + " " + " ".join(extra), text)
    text = deck_lets(text, {"band": codes["band"], "trim": codes["trim"], "icode": codes["icode"],
                            "word": loop.PARAMS["word"], "supply_high": float(env["SIGNOFF_VCC"])} | times)
    return text.replace(".control\n", "\n".join(handover) + "\n.control\n")


def cycles_figures(output, data, terminals, capacitors, vdd):
    cycles, offset = int(printed(output, "cycles_count")), printed(output, "cycles_offset")
    t_release, t_end = printed(output, "cycles_t_release"), printed(output, "cycles_t_end")
    t = data["time"]
    ref = clock.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = clock.crossings(t, data["v(fb)"], vdd / 2, "rise")
    first = ref[ref >= t_release]
    if len(first) < cycles:
        raise BenchError(f"{len(first)} reference edges after release, expected {cycles}")
    errors = clock.edge_errors(first[:cycles], fb)

    at = [t_release, t_end]
    charge = filter_charge(*capacitors, np.interp(at, t, data["v(xcore.xlpf.nz)"]), np.interp(at, t, data["v(vctrl)"]))
    worst, device = vce_max(data, terminals, t_release, t_end)
    print(f"# cycles: largest VCE at {device}")
    return {
        "cycles_count_error": count_error(ref, fb, t_release, t_end),
        "cycles_correction_ok": correction_ok(offset, charge),
        "cycles_vce_max_v": worst,
        "cycles_charge_fc": charge * 1e15,
        "cycles_first_error_ps": errors[0] * 1e12,
        "cycles_last_error_ps": errors[-1] * 1e12,
        "cycles_vctrl_v": float(np.interp(t_release, t, data["v(vctrl)"])),
        "cycles_hbt_count": len(terminals),
    }


def cycles_run(env, folder, parameters):
    band, vctrl = lock_point(parameters)
    trim = int(loop.PARAMS["trim"])
    trim_step = parameters.get(f"ring_trim_step_b{band}")
    if not trim_step or trim_step <= 0:
        raise BenchError(f"block measurement has no usable ring_trim_step_b{band}")
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    terminals = ip_terminals(netlist)
    fixed = ["v(ref)", "v(fb)", "v(cp_en)", "v(vctrl)", "v(xcore.xlpf.nz)", "v(xcore.ring_p)", "v(xcore.ring_n)"]
    extra = sorted({vector(node) for _, *pair in terminals for node in pair if vector(node)} - set(fixed))
    icode = icode_for(band)

    # power-up, trim, then release and the cycles, each run from the last point of the one before
    codes = {"band": band, "trim": trim, "icode": icode, "vctrl": vctrl}
    voltages, power_up_points, power_up_cpu = power_up(env, folder, codes)
    (folder / "cycles_trim.raw").unlink(missing_ok=True)
    trimmed = simulate(folder, "cycles_trim", cycles_deck(env, band, trim, trim_step, vctrl, icode,
                                                          handover_lines(voltages)))
    t_last, voltages = read_last_point(folder / "cycles_trim.raw")
    (folder / "cycles_trim.raw").unlink()
    t_refine = cycles_schedule()["t_refine"] - CYCLES_T_HANDOVER
    if abs(t_last - t_refine) > 1e-12:
        raise BenchError(f"the trim run ended at {t_last:.6g} s, not at {t_refine:.6g} s")
    codes["trim"] = int(printed(trimmed, "trim_code"))
    times = {"t_first": printed(trimmed, "cycles_t_first") - t_last,
             "t_release": printed(trimmed, "cycles_t_release") - t_last, "offset": printed(trimmed, "cycles_offset")}
    if times["t_first"] < 0.4e-9:
        raise BenchError(f"the first reference edge falls {times['t_first']:.3g} s after the trim run's end")
    output = simulate(folder, "cycles", release_deck(env, extra, codes, times, handover_lines(voltages)))

    values = cycles_figures(output, waves.read_wrdata(folder / "cycles_wave.txt"), terminals,
                            filter_capacitors(netlist), float(env["SIGNOFF_VDD"]))
    trim_cost, release_cost = run_cost(trimmed), run_cost(output)
    values |= {"cycles_band": printed(trimmed, "band_code"), "cycles_trim": codes["trim"], "cycles_icode": icode,
               "cycles_ring_ghz": printed(trimmed, "f_preset_hz") / 1e9, "cycles_vctrl_start_v": vctrl,
               "cycles_handover_nodes": len(voltages),
               "cycles_power_up_points": power_up_points, "cycles_power_up_cpu_s": power_up_cpu,
               "cycles_trim_points": trim_cost["points"], "cycles_trim_cpu_s": trim_cost["cpu_s"],
               "cycles_release_points": release_cost["points"], "cycles_release_cpu_s": release_cost["cpu_s"],
               "cycles_cpu_s": power_up_cpu + trim_cost["cpu_s"] + release_cost["cpu_s"]}
    return values


def main():
    env = settings()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    (folder / "kit_cells.spice").write_text(
        kit_cells(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text(), ["sg13g2_buf_4", "sg13g2_buf_1"]) + "\n")

    # committed band table of the corner
    # The model bench measures every block at the corner and compares the result with this table
    # in the band_tables row, so a table that no longer matches the circuit fails there.
    parameters_file = corner_band_table(env)
    print(f"# block parameters from {parameters_file.relative_to(ROOT)}")
    parameters = read_parameters(parameters_file)
    band, trim = preset_codes(parameters)

    # each run reported even when another fails
    settled = {}

    def settle():
        values, settled["step"] = settle_run(env, folder, parameters, band, trim)
        return values

    def model():
        if "step" not in settled:
            raise BenchError("no settling run to compare with")
        return model_agreement(folder / "model", parameters_file, *settled["step"])

    def cycles():
        return cycles_run(env, folder, parameters)

    failed = []
    for name, run in (("settle", settle), ("model", model), ("cycles", cycles)):
        try:
            values = run()
        except (BenchError, ValueError, FileNotFoundError) as error:
            print(f"{name} run failed: {error}", file=sys.stderr)
            failed.append(name)
            continue
        for key, value in values.items():
            print(f"{key} = {value:.6g}", flush=True)
    if failed:
        sys.exit(f"split bench: the {' and '.join(failed)} run failed")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, FileNotFoundError) as error:
        sys.exit(f"split bench: {error}")
