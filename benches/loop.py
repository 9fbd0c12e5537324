"""Whole transistor loop at one corner: power-up in preset, settling from a phase error, a reference phase step."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import clock, power, spectrum, waves  # noqa: E402

# LOOP SETTINGS
F_REF = 150e6
T_REF = 1 / F_REF
RATIO = 24                      # ring to PFD: I/Q divider by 2, chain by n = 12
F_TARGET = RATIO * F_REF
WORD_N12 = 0b00110000           # cell 2 is the last active cell and swallows: 8 + 4
ICODE = 1                       # 34 uA: holds 2.9 MHz against the measured 2.2 GHz/V
TRIM_MID = 32
VPRESET = 0.6                   # the bias block's vpre
START_ERROR = 600e-12           # fb lags the reference by this at release
SETTLE_CYCLES = 72              # release to phase step
AFTER_CYCLES = 6                # phase step to end
PHASE_STEP = 1e-9               # the reference moves 1 ns earlier
LOCK_CYCLES = 10
EDGE = 30e-12                   # reference source edges, through 50 ohm
MAX_STEP = 5.5e-12              # 50 points a cycle at 3.6 GHz

# POWER-UP AND PRESETS
RAMP = 1e-9                     # supplies from 0
BAND = 5                        # the band for n = 12 at tt; corrected in the run if the ring is far off
BAND_RATIO = 1.11               # frequency ratio of neighbouring bands
TRIM_LSB = 0.00137              # about 0.137 % a code at tt; measured again in the run
T_BAND = 240e-9                 # the bias block settles in about 230 ns at tt
T_TRIM = T_BAND + 20e-9
T_REFINE = T_TRIM + 20e-9
T_ALIGN = T_REFINE + 20e-9
COUNT_WINDOW = 50               # ring cycles for each frequency, about 14 ns
T_STOP = T_ALIGN + (SETTLE_CYCLES + AFTER_CYCLES + 3) * T_REF

KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
WAVES = ["v(ref)", "v(fb)", "v(cp_en)", "v(vctrl)", "v(xcore.ring_p)", "v(xcore.ring_n)",
         "i(vvcc)", "i(vvdd)", "v(vcc)", "v(vdd)"]


class BenchError(Exception):
    pass


def settings():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    return {name: os.environ[name] for name in names}


# DECK PIECES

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


def header(env, title):
    lines = [title, f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{ROOT / "ip" / name}"' for name in ("ring.sp", "mmd.sp", "isarclk_core.sp")]
    lines += ['.include "kit_cells.spice"']
    return "\n".join(lines)


def level(on):
    """A logic pin that rises with the supplies, as a pulse so that .control can alter it."""
    return f"pulse(0 {{vdd}} 0 {RAMP:.3e} {RAMP:.3e} 1 2)" if on else "0"


def code_sources(name, value, bits):
    lines = []
    for bit in range(bits):
        lines += [f"v{name}{bit} {name}{bit}_src 0 {level((value >> bit) & 1)}",
                  f"r{name}{bit} {name}{bit}_src {name}{bit} 1k"]
    return "\n".join(lines)


def loop_deck(env):
    """The whole IP from power-up. .control trims the ring, aligns the reference and releases the loop."""
    vdd = float(env["SIGNOFF_VDD"])
    ramp = f"pwl(0 0 {RAMP:.3e} LEVEL)"
    return "\n".join([
        header(env, "isarclk whole transistor loop"),
        "* SUPPLIES, from 0 as at power-up",
        *(f"v{name} {name} 0 {ramp.replace('LEVEL', value)}" for name, value in
          (("vcc", "{vcc}"), ("vdd", "{vdd}"), ("drv", "{vdd}"))),
        "* REFERENCE, through 50 ohm; its phase is set once the loop is running",
        f"vref ref_src 0 pulse(0 {{vdd}} 1 {EDGE:.3e} {EDGE:.3e} {T_REF / 2 - EDGE:.5e} {T_REF:.6e})",
        "rref ref_src ref 50",
        "* CONTROL PINS: preset held and pump off until release",
        f"vbias_en bias_en_src 0 {level(1)}", "rbias_en bias_en_src bias_en 1k",
        f"vpre pre_src 0 pulse(0 {{vdd}} 0 {RAMP:.3e} 100p 1 2)", "rpre pre_src pre 1k",
        "vcp_en cp_en_src 0 pulse(0 {vdd} 1 100p 100p 1 2)", "rcp_en cp_en_src cp_en 1k",
        code_sources("icode", ICODE, 4), code_sources("band", BAND, 3), code_sources("trim", TRIM_MID, 6),
        code_sources("p1p2_", WORD_N12, 8),
        "* IP",
        "xcore ref i q ib qb fb fb4 wide hi lo vctrl pre cp_en icode0 icode1 icode2 icode3 band0 band1 band2",
        "+ trim0 trim1 trim2 trim3 trim4 trim5 p1p2_0 p1p2_1 p1p2_2 p1p2_3 p1p2_4 p1p2_5 p1p2_6 p1p2_7",
        "+ bias_en vcc vdd 0 isarclk_core",
        "* LOADS: router link clock inputs and the logic",
        *(f"xload_{pin} {pin}_load {pin} drv 0 sg13g2_buf_4" for pin in ("i", "q", "ib", "qb")),
        *(f"xload_{pin} {pin}_load {pin} drv 0 sg13g2_buf_1" for pin in ("fb4", "wide", "hi", "lo")),
        "* FILTER charged to the preset voltage",
        f".ic v(vctrl)={VPRESET} v(xcore.xlpf.nz)={VPRESET}",
        *control(vdd),
    ])


def codes(name, value, bits, vdd):
    """.control lines that set a code's pins from the vector value."""
    lines = [f"let rest = {value}"]
    for bit in range(bits - 1, -1, -1):
        lines += [f"let bit = floor(rest / {2 ** bit})", f"let rest = rest - bit * {2 ** bit}", f"let volts = bit * {vdd}",
                  f"alter @v{name}{bit}[pulse] = [ 0 $&volts 0 {RAMP:.3e} {RAMP:.3e} 1 2 ]"]
    return lines


def count(name, t_end):
    """.control lines that measure the ring frequency over COUNT_WINDOW cycles before t_end."""
    start = t_end - 16e-9
    return [f"meas tran {name}_first when ring=0 rise=1 td={start:.4e}",
            f"meas tran {name}_last when ring=0 rise={COUNT_WINDOW + 1} td={start:.4e}",
            f"let {name} = {COUNT_WINDOW} / ({name}_last - {name}_first)"]


def clip(name, high):
    return [f"if {name} > {high}", f"let {name} = {high}", "end", f"if {name} < 0", f"let {name} = 0", "end"]


def control(vdd):
    """Power-up in preset; band and trim from the ring's frequency in the loop; reference phase, release, step."""
    half = vdd / 2
    reference = f"{EDGE:.3e} {EDGE:.3e} {T_REF / 2 - EDGE:.5e} {T_REF:.6e}"
    return [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap", "option klu",
        f"save {' '.join(WAVES)}",
        *(f"stop when time = {at:.4e}" for at in (T_BAND, T_TRIM, T_REFINE, T_ALIGN)),
        f"tran 1p {T_STOP:.5e} 0 {MAX_STEP:.3e}",
        "* BAND, as the band search would leave it",
        "let ring = v(xcore.ring_p) - v(xcore.ring_n)",
        *count("f_band", T_BAND),
        f"let band = {BAND} + floor(ln({F_TARGET:.6e} / f_band) / ln({BAND_RATIO}) + 0.5)",
        *clip("band", 7), *codes("band", "band", 3, vdd),
        "resume",
        "* TRIM, as the drift tracker would leave it",
        "let ring = v(xcore.ring_p) - v(xcore.ring_n)",
        *count("f_trim", T_TRIM),
        f"let trim = {TRIM_MID} + floor(ln({F_TARGET:.6e} / f_trim) / {TRIM_LSB} + 0.5)",
        *clip("trim", 63), *codes("trim", "trim", 6, vdd),
        "resume",
        "* TRIM AGAIN, with the LSB just measured",
        "let ring = v(xcore.ring_p) - v(xcore.ring_n)",
        *count("f_refine", T_REFINE),
        f"let lsb = {TRIM_LSB}",
        f"if trim <> {TRIM_MID}", f"let lsb = ln(f_refine / f_trim) / (trim - {TRIM_MID})", "end",
        f"if lsb < {TRIM_LSB / 4}", f"let lsb = {TRIM_LSB}", "end",
        f"let trim = trim + floor(ln({F_TARGET:.6e} / f_refine) / lsb + 0.5)",
        *clip("trim", 63), *codes("trim", "trim", 6, vdd),
        "resume",
        "* REFERENCE PHASE AND RELEASE",
        "let ring = v(xcore.ring_p) - v(xcore.ring_n)",
        *count("f_preset", T_ALIGN),
        f"meas tran fb_last when v(fb)={half} rise=last",
        f"let t_ref = fb_last + 2 * {T_REF:.6e} - {START_ERROR:.4e}",
        "let t_release = t_ref + 3e-9",
        f"alter @vref[pulse] = [ 0 {vdd} $&t_ref {reference} ]",
        f"let t_high = t_release - {RAMP:.3e}",
        f"alter @vpre[pulse] = [ 0 {vdd} 0 {RAMP:.3e} 100p $&t_high 2 ]",
        f"alter @vcp_en[pulse] = [ 0 {vdd} $&t_release 100p 100p 1 2 ]",
        "* PHASE STEP, placed in the reference's low half",
        f"let t_alter = t_ref + {SETTLE_CYCLES + 1} * {T_REF:.6e} + {T_REF / 2 + 1.5e-9:.5e}",
        "stop when time = $&t_alter",
        "resume",
        f"let t_stepped = t_ref - {PHASE_STEP:.3e}",
        f"alter @vref[pulse] = [ 0 {vdd} $&t_stepped {reference} ]",
        "resume",
        f"wrdata loop_wave.txt {' '.join(WAVES)}",
        "echo band_code = $&band", "echo trim_code = $&trim", "echo trim_lsb = $&lsb",
        "echo f_band_hz = $&f_band", "echo f_preset_hz = $&f_preset",
        "rusage accept time",
        ".endc", ".end",
    ]


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    bad = re.findall(r"(?m)^.*(?:Error|error:|Timestep too small|simulation\(s\) aborted|Unable to open|failed!).*$",
                     output)
    if done.returncode or bad:
        raise BenchError(f"ngspice failed in {name}: {(bad or ['exit ' + str(done.returncode)])[0].strip()}; see {log}")
    return output


def printed(output, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", output)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    return float(match[1])


def run_cost(output):
    """Accepted time points and CPU seconds of a transient, from ngspice's rusage."""
    return {"points": printed(output, "Accepted timepoints"), "cpu_s": printed(output, r"Total analysis time \(seconds\)")}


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


def figures(data, vdd):
    """The loop's figures from the run's waveforms."""
    t = data["time"]
    ref = clock.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = clock.crossings(t, data["v(fb)"], vdd / 2, "rise")
    if len(ref) < LOCK_CYCLES + 4 or len(fb) < LOCK_CYCLES + 4:
        raise BenchError(f"{len(ref)} reference and {len(fb)} feedback edges; the loop did not run")
    release, step = release_and_step(t, ref, data["v(cp_en)"], vdd)
    ref = ref[ref > release]
    errors = clock.edge_errors(ref, fb)
    before = np.flatnonzero(ref < step)[-LOCK_CYCLES:]
    if len(before) < LOCK_CYCLES or ref[before[0]] - release < T_REF:
        raise BenchError("fewer than ten reference cycles between release and step")
    after = ref >= step
    window = (ref[before[0]], step)

    # ring output and supplies over the ten cycles before the step
    ring = data["v(xcore.ring_p)"] - data["v(xcore.ring_n)"]
    inside = (t >= window[0]) & (t <= window[1])
    f_ring = clock.frequency(t[inside], ring[inside], 0.0)
    spur = spectrum.spur_dbc(t[inside], ring[inside], f_ring, F_REF)
    milliwatts = sum(power.average_mw(t, data[f"i(v{name})"], data[f"v({name})"], *window) for name in ("vcc", "vdd"))

    # settling after the step, to 100 ps
    late = np.flatnonzero(after & (np.abs(errors) > 100e-12))
    settled = not len(late) or late[-1] < len(ref) - 1

    return {
        "start_error_ps": abs(errors[0]) * 1e12,
        "lock_error_ps": np.max(np.abs(errors[before])) * 1e12,
        "ref_spur_dbc": spur,
        "power_mw": milliwatts,
        "ring_ghz": f_ring / 1e9,
        "vctrl_lock_v": float(np.mean(data["v(vctrl)"][inside])),
        "step_peak_ps": np.max(np.abs(errors[after])) * 1e12,
        "step_over_100ps_ns": (ref[late[-1]] - step) * 1e9 if len(late) else 0.0,
        "step_settled": int(settled),
        "release_ns": release * 1e9,
        "step_ns": step * 1e9,
    }


def slice_control(vdd, nanoseconds):
    """Power-up in preset, then a timed slice of the running IP."""
    return [".control", "set num_threads=1", "option method=trap", "option klu", f"save {' '.join(WAVES)}",
            f"stop when time = {T_TRIM:.4e}", f"tran 1p {T_TRIM + nanoseconds * 1e-9:.5e} 0 {MAX_STEP:.3e}",
            "rusage accept time", "resume", "rusage accept time", ".endc", ".end"]


def slice_cost(env, folder, nanoseconds):
    """CPU cost of a slice of the whole deck after power-up, extrapolated to the whole run."""
    vdd = float(env["SIGNOFF_VDD"])
    deck = loop_deck(env)
    deck = deck[:deck.index(".control")] + "\n".join(slice_control(vdd, nanoseconds))
    output = simulate(folder, "slice", deck)
    points = [float(value) for value in re.findall(r"(?m)^Accepted timepoints\s*=\s*(\S+)", output)]
    seconds = [float(value) for value in re.findall(r"(?m)^Total analysis time \(seconds\)\s*=\s*(\S+)", output)]
    if len(points) != 2 or len(seconds) != 2:
        raise BenchError("ngspice printed no rusage at the start and end of the slice")
    slice_s = seconds[1] - seconds[0]
    whole_s = seconds[0] + slice_s * (T_STOP - T_TRIM) / (nanoseconds * 1e-9)
    print(f"power_up_points = {points[0]:g}")
    print(f"power_up_cpu_s = {seconds[0]:.4g}")
    print(f"slice_ns = {nanoseconds:g}")
    print(f"slice_points = {points[1] - points[0]:g}")
    print(f"slice_cpu_s = {slice_s:.4g}")
    print(f"extrapolated_cpu_min = {whole_s / 60:.4g}")


def main():
    env = settings()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    (folder / "kit_cells.spice").write_text(
        kit_cells(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text(), ["sg13g2_buf_4", "sg13g2_buf_1"]) + "\n")

    if os.environ.get("LOOP_SLICE_NS"):
        slice_cost(env, folder, float(os.environ["LOOP_SLICE_NS"]))
        return

    output = simulate(folder, "loop", loop_deck(env))
    values = figures(waves.read_wrdata(folder / "loop_wave.txt"), vdd)
    values |= {"band": printed(output, "band_code"), "trim": printed(output, "trim_code"),
               "trim_lsb_pct": printed(output, "trim_lsb") * 100, "power_up_ring_ghz": printed(output, "f_band_hz") / 1e9,
               "preset_ring_ghz": printed(output, "f_preset_hz") / 1e9}
    values |= run_cost(output)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, FileNotFoundError) as error:
        sys.exit(f"loop bench: {error}")
