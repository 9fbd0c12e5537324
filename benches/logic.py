"""Self-checking logic bench: the unchanged isarclk_ctrl closed around the real-number model in Icarus."""

import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))
from mmd_post import word_for  # noqa: E402
import icarus  # noqa: E402
import model  # noqa: E402
import pump_code  # noqa: E402

TESTBENCH = ROOT / "rtl" / "tb" / "tb_logic.sv"
TABLES = {corner: ROOT / "tests" / "cases" / f"band_table_{corner}.txt" for corner in ("tt", "slow", "fast")}

# LOOP AND LOGIC FIGURES
F_REF = 150e6
TARGET_COUNT = 64               # fb4 edges in 256 reference cycles, for every n
BANDS = 8
COUNT_SLACK = 1.5               # counts within which two bands are equally near
CAL_FAIL_OFF = 0.15             # band 7 this far below the target, or band 0 above it
RESET_RELEASE_NS = 100.0
LOCK_LIMIT_NS = 20000.0
VCTRL_LOW, VCTRL_HIGH = 0.45, 0.75
TRIM_MID = 32
WORD_RESET = word_for(12)
LOSS_LIMIT_NS = 2000.0          # slip to loss of lock
STEP_INTERVAL_NS = 4000.0       # drift tracker, at most one trim step in this time
VCTRL_POINTS = (0.35, 0.45, 0.6, 0.75, 0.85)
RAMP_NS = 16000.0               # the testbench ramps the ring offset over this time
RUN_SECONDS = 600               # a single case
ICODE_RESET = 4
ICODE_FORCED = 11
BANDWIDTH_LOW, BANDWIDTH_HIGH = 2.4e6, 3.6e6

SIGNALS = ("state", "lock", "band", "trim", "pre", "cp_en", "bias_en", "icode", "p1p2", "cal_fail", "rst_n",
           "slip", "model_slips", "offset")
STATE_PRESET, STATE_SEARCH, STATE_TRACK, STATE_FAIL = 2, 3, 4, 5


class BenchError(Exception):
    pass


# PARAMETERS AND EXPECTED BANDS
def read_params(path):
    params = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: expected 'name value'")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {fields[1]} is not a number") from error
        if not math.isfinite(value) or fields[0] in params:
            raise BenchError(f"{path}:{number}: bad or repeated value for {fields[0]}")
        params[fields[0]] = value
    return params


def preset_frequencies(params):
    """Ring frequency of each band at the vctrl preset (0.6 V) and trim mid-code."""
    try:
        frequencies = [params[f"ring_f_b{band}_v600"] for band in range(BANDS)]
    except KeyError as error:
        raise BenchError(f"band table lacks {error.args[0]}") from error
    if any(f <= 0 for f in frequencies) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise BenchError("band table frequencies are not positive and rising with the band")
    return frequencies


def window_counts(params, n, offset_pct=0.0):
    """fb4 edges a band search window counts in each band: the ring divided by 2 n and by 4,
    over 256 reference cycles."""
    scale = 1 + offset_pct / 100
    return [TARGET_COUNT * f * scale / (2 * n * F_REF) for f in preset_frequencies(params)]


def acceptable_bands(counts):
    """Bands whose count is as near the target as the nearest, within the count quantisation."""
    distances = [abs(count - TARGET_COUNT) for count in counts]
    nearest = min(distances)
    return {band for band, distance in enumerate(distances) if distance <= nearest + COUNT_SLACK}


def band_step_offset(params, n, fraction):
    """Ring offset in % that puts the target at a fraction of the step from the band just
    below it to the next band up, at the preset."""
    frequencies = preset_frequencies(params)
    target = 2 * n * F_REF
    below = [band for band in range(BANDS - 1) if frequencies[band] <= target]
    band = below[-1] if below else 0
    ratio = frequencies[band + 1] / frequencies[band]
    return (target / (frequencies[band] * ratio ** fraction) - 1) * 100, band


def beyond_offset(params, n, end):
    """Ring offset in % that leaves the target out of reach past band 7 ("high") or band 0 ("low")."""
    frequencies = preset_frequencies(params)
    target = 2 * n * F_REF
    if end == "high":
        return (target * (1 - CAL_FAIL_OFF) / frequencies[-1] - 1) * 100
    return (target * (1 + CAL_FAIL_OFF) / frequencies[0] - 1) * 100


def drift_offset(params, n, band, vctrl):
    """Ring offset in % that moves the locked vctrl of a band to a given voltage, trim at mid-code."""
    try:
        curve = [params[f"ring_f_b{band}_v{round(v * 1000)}"] for v in VCTRL_POINTS]
    except KeyError as error:
        raise BenchError(f"band table lacks {error.args[0]}") from error
    k = 0
    while k < len(VCTRL_POINTS) - 2 and vctrl > VCTRL_POINTS[k + 1]:
        k += 1
    f = curve[k] + (curve[k + 1] - curve[k]) * (vctrl - VCTRL_POINTS[k]) / (VCTRL_POINTS[k + 1] - VCTRL_POINTS[k])
    return (2 * n * F_REF / f - 1) * 100


def expected_icodes(tables):
    """{(n, band): pump code} that the generator makes of the band tables."""
    try:
        return pump_code.table(pump_code.read_tables(tables))[0]
    except (pump_code.TableError, model.BenchError, ValueError) as error:
        raise BenchError(f"no pump code table from the band tables: {error}") from None


# CASES
def build_cases(tables):
    params = {corner: read_params(path) for corner, path in tables.items()}
    icodes = expected_icodes(tables)

    def codes(n, bands):
        return {band: icodes[(n, band)] for band in bands}

    cases = []
    for corner in ("tt", "slow", "fast"):
        for n in range(8, 13):
            bands = acceptable_bands(window_counts(params[corner], n))
            cases.append(dict(name=f"lock_{corner}_n{n}", kind="lock", table=corner, n=n, bands=bands,
                              icodes=codes(n, bands), stop_us=22))
    for corner in ("tt", "slow", "fast"):
        bands = acceptable_bands(window_counts(params[corner], 12))
        cases.append(dict(name=f"pump_code_{corner}", kind="pump_code", table=corner, n=12, bands=bands,
                          icodes=codes(12, bands), params=params[corner], stop_us=22))
    for corner in ("tt", "slow", "fast"):
        for fraction in (0.1, 0.5, 0.9):
            offset, below = band_step_offset(params[corner], 12, fraction)
            expected = {below} if fraction < 0.3 else {below + 1} if fraction > 0.7 else {below, below + 1}
            cases.append(dict(name=f"band_step_{corner}_{fraction:.1f}", kind="lock", table=corner, n=12,
                              offset=offset, bands=expected, icodes=codes(12, expected), stop_us=22))
    for end, band in (("high", 7), ("low", 0)):
        cases.append(dict(name=f"cal_fail_beyond_band{band}", kind="cal_fail", table="tt", n=12,
                          offset=beyond_offset(params["tt"], 12, end), bands={band}, stop_us=14))
    for percent in (0.5, 2.0, 5.0):
        cases.append(dict(name=f"held_off_{percent:g}pct", kind="held", table="tt", n=12,
                          hold_ghz=2 * 12 * F_REF * (1 + percent / 100) / 1e9, stop_us=20))
    bands_12 = acceptable_bands(window_counts(params["tt"], 12))
    nearest_12 = min(bands_12, key=lambda band: abs(window_counts(params["tt"], 12)[band] - TARGET_COUNT))
    for direction, vctrl in (("up", 0.78), ("down", 0.42)):
        cases.append(dict(name=f"drift_trim_{direction}", kind="drift", table="tt", n=12, action="drift",
                          action_us=1.0, drift_pct=drift_offset(params["tt"], 12, nearest_12, vctrl),
                          direction=1 if direction == "up" else -1, bands={nearest_12}, stop_us=42))
    cases.append(dict(name="slip_in_lock", kind="slip", table="tt", n=12, action="slip", action_us=2.0,
                      stop_us=18))
    cases.append(dict(name="illegal_n", kind="illegal_n", table="tt", n=12, action="illegal_n", stop_us=16))
    for first, second in ((8, 12), (12, 8)):
        cases.append(dict(name=f"n_change_{first}_to_{second}", kind="n_change", table="tt", n=first,
                          n_second=second, action="n_change", action_us=2.0, stop_us=38,
                          bands=acceptable_bands(window_counts(params["tt"], second))))
    cases.append(dict(name="reset_mid_run", kind="reset_mid", table="tt", n=12, action="reset_mid",
                      stop_us=36, bands=acceptable_bands(window_counts(params["tt"], 12))))
    cases.append(dict(name="registers", kind="registers", table="tt", n=12, action="registers", stop_us=18,
                      icodes=codes(12, range(BANDS))))
    return cases


def plusargs(case, tables):
    args = [f"+params={tables[case['table']]}", f"+n={case['n']}", f"+stop_us={case['stop_us']}",
            f"+action={case.get('action', 'lock')}"]
    for key, name in (("n_second", "n_second"), ("action_us", "action_us"), ("offset", "ring_offset_pct"),
                      ("hold_ghz", "ring_hold_ghz"), ("drift_pct", "drift_pct")):
        if key in case:
            args.append(f"+{name}={case[key]:.6g}" if isinstance(case[key], float) else f"+{name}={case[key]}")
    return args


# LOG
class Log:
    def __init__(self):
        self.events = {signal: [] for signal in SIGNALS}
        self.vctrl = []
        self.reads = []
        self.writes = []
        self.outputs = []
        self.end = None
        self.model_errors = []

    def at(self, signal, time):
        """Value of a signal at a time (after the events at that time), None before its first event."""
        value = None
        for when, level in self.events[signal]:
            if when > time:
                break
            value = level
        return value

    def times(self, signal, level, after=0.0):
        return [when for when, value in self.events[signal] if value == level and when >= after]

    def first(self, signal, level, after=0.0):
        found = self.times(signal, level, after)
        return found[0] if found else None


def parse_log(text):
    log = Log()
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        if line.startswith(("MODEL LOCK ERROR", "MODEL SLIP", "MODEL GLITCH")):
            log.model_errors.append(line.strip())
            continue
        try:
            if key in SIGNALS and len(fields) == 3:
                log.events[key].append((float(fields[1]), None if fields[2] in ("x", "z") else int(fields[2])))
            elif key == "vctrl" and len(fields) == 3:
                log.vctrl.append((float(fields[1]), float(fields[2])))
            elif key in ("read", "write") and len(fields) == 4:
                entry = (float(fields[1]), int(fields[2]), None if fields[3] in ("x", "z") else int(fields[3]))
                (log.reads if key == "read" else log.writes).append(entry)
            elif key == "outputs" and len(fields) > 3:
                values = dict(field.split("=") for field in fields[3:])
                log.outputs.append((fields[1], float(fields[2]),
                                    {name: None if v in ("x", "z") else int(v) for name, v in values.items()}))
            elif key == "end" and len(fields) == 2:
                log.end = float(fields[1])
            elif key in SIGNALS or key in ("vctrl", "read", "write", "outputs", "end"):
                raise ValueError(line)
        except ValueError as error:
            raise BenchError(f"garbled line in the case log: {line!r}") from error
    if log.end is None:
        raise BenchError("the case log has no end line")
    if not log.events["state"] or not log.vctrl:
        raise BenchError("the case log holds no sequencer state or vctrl")
    return log


# CHECKS
def releases(log):
    """Reset release times: rising edges of rst_n."""
    return log.times("rst_n", 1)


def check_lock(log, release, bands, failures, label="", icodes=None):
    """Lock within the limit of release, with the band of the search among the expected and, if
    icodes is given, the pump code of that band, no cal_fail, and held to the end. Returns the lock time."""
    locked = log.first("lock", 1, release)
    if locked is None or locked - release > LOCK_LIMIT_NS:
        failures.append(f"{label}no lock within {LOCK_LIMIT_NS / 1000:g} us of {release:.0f} ns")
        return None
    tracked = log.first("state", STATE_TRACK, release)
    band = log.at("band", tracked) if tracked is not None else None
    if bands is not None and band not in bands:
        failures.append(f"{label}band {band} at release, expected {sorted(bands)}")
    if icodes is not None and band in icodes and log.at("icode", tracked) != icodes[band]:
        failures.append(f"{label}icode {log.at('icode', tracked)} at release in band {band}, expected {icodes[band]}")
    if log.times("cal_fail", 1, release):
        failures.append(f"{label}cal_fail set")
    return locked


def check_held_lock(log, locked, until, failures, label=""):
    if log.times("lock", 0, locked) and log.first("lock", 0, locked) < until:
        failures.append(f"{label}lock lost at {log.first('lock', 0, locked):.0f} ns")


def check_vctrl(log, failures):
    final = log.vctrl[-1][1]
    if not VCTRL_LOW <= final <= VCTRL_HIGH:
        failures.append(f"vctrl {final:.3f} V in lock, outside {VCTRL_LOW} to {VCTRL_HIGH} V")


def reads_after(log, time, address):
    return [data for when, where, data in log.reads if when >= time and where == address]


def final_read(log, address):
    found = [data for _, where, data in log.reads if where == address]
    return found[-1] if found else None


def status_bit(value, bit):
    return None if value is None else (value >> bit) & 1


def judge(case, log):
    failures = []
    release = releases(log)
    if not release:
        return ["reset never released"]
    kind = case["kind"]

    if kind in ("lock", "pump_code"):
        locked = check_lock(log, release[0], case["bands"], failures, icodes=case.get("icodes"))
        if locked is not None:
            check_held_lock(log, locked, log.end, failures)
            check_vctrl(log, failures)
            if status_bit(final_read(log, 4), 0) != 1:
                failures.append("status register does not read lock")
        if locked is not None and kind == "pump_code":
            failures += check_bandwidth(log, case)

    elif kind == "cal_fail":
        if not log.times("cal_fail", 1):
            failures.append("cal_fail never set")
        if log.first("state", STATE_FAIL) is None:
            failures.append("sequencer never stopped in its fail state")
        if log.times("lock", 1):
            failures.append("lock claimed")
        if status_bit(final_read(log, 4), 2) != 1:
            failures.append("status register does not read cal_fail")
        band = log.at("band", log.end)
        if band not in case["bands"]:
            failures.append(f"band {band}, expected {sorted(case['bands'])}")

    elif kind == "held":
        tracked = log.first("state", STATE_TRACK)
        if tracked is None:
            failures.append("loop never released, so the case shows nothing")
        elif log.end - tracked < 5000:
            failures.append("less than 5 us after release")
        if log.times("lock", 1):
            failures.append(f"lock claimed at {log.first('lock', 1):.0f} ns with the ring held off")
        if status_bit(final_read(log, 4), 0) != 0:
            failures.append("status register reads lock")

    elif kind == "drift":
        locked = check_lock(log, release[0], case["bands"], failures)
        moved = log.first("offset", 1)
        if locked is not None and moved is None:
            failures.append("ring offset not applied")
        elif locked is not None:
            steps = [(when, value) for when, value in log.events["trim"] if when > moved]
            codes = [TRIM_MID] + [value for _, value in steps]
            if len(steps) < 2:
                failures.append(f"{len(steps)} trim steps after the ring moved, expected at least 2")
            if any(b - a != case["direction"] for a, b in zip(codes, codes[1:])):
                failures.append(f"trim codes {codes}, expected single steps {'up' if case['direction'] > 0 else 'down'}")
            times = [when for when, _ in steps]
            if any(b - a < STEP_INTERVAL_NS - 20 for a, b in zip(times, times[1:])):
                failures.append("trim stepped more often than every 4 us")
            ramped = [v for when, v in log.vctrl if when <= moved + RAMP_NS + 500]
            if not (ramped[-1] - log.vctrl[-1][1]) * case["direction"] > 0:
                failures.append(f"vctrl {ramped[-1]:.3f} V after the ramp and {log.vctrl[-1][1]:.3f} V at the end")
            check_held_lock(log, locked, log.end, failures)

    elif kind == "slip":
        slip = log.first("slip", 1)
        if slip is None:
            failures.append("no slip injected")
        elif log.at("lock", slip) != 1:
            failures.append("not in lock when the slip came")
        else:
            lost = log.first("lock", 0, slip)
            if lost is None or lost - slip > LOSS_LIMIT_NS:
                failures.append("loss of lock not detected after the slip")
        if status_bit(final_read(log, 4), 1) != 1:
            failures.append("sticky loss of lock not set in the status register")
        if slip is not None and not (log.at("model_slips", log.end) or 0) > (log.at("model_slips", slip) or 0):
            failures.append("the model counted no slip after the injection")

    elif kind == "illegal_n":
        locked = check_lock(log, release[0], None, failures)
        writes = [when for when, where, data in log.writes if where == 0 and data not in range(8, 13)]
        if locked is not None and len(writes) != 3:
            failures.append("the illegal writes were not made")
        elif locked is not None:
            first_write = writes[0] - 40
            for data in reads_after(log, first_write, 0):
                if data != 12:
                    failures.append(f"n reads {data} after an illegal write")
            statuses = reads_after(log, first_write, 4)
            if len(statuses) < 3 or [status_bit(s, 4) for s in statuses[:3]] != [1, 1, 0]:
                failures.append(f"n rejected flag reads {[status_bit(s, 4) for s in statuses]}, "
                                "expected set, set, then cleared by a write of 1")
            if any(word != word_for(12) for when, word in log.events["p1p2"] if when > first_write):
                failures.append("p1p2 word changed")
            if log.times("state", STATE_PRESET, first_write):
                failures.append("sequence restarted on an illegal n")
            check_held_lock(log, locked, log.end, failures)

    elif kind == "n_change":
        locked = check_lock(log, release[0], None, failures, "first ")
        writes = [when for when, where, data in log.writes if where == 0 and data == case["n_second"]]
        if locked is not None and not writes:
            failures.append("the new n was not written")
        elif locked is not None:
            change = writes[0] - 40
            lost = log.first("lock", 0, change)
            preset = log.first("state", STATE_PRESET, change)
            search = log.first("state", STATE_SEARCH, change)
            if lost is None or lost - change > 100:
                failures.append("lock not dropped on the new n")
            if preset is None or preset - change > 100:
                failures.append("sequence not restarted at the preset")
            else:
                if log.at("pre", preset + 20) != 1 or log.at("cp_en", preset + 20) != 0:
                    failures.append("vctrl not preset after the new n")
                if log.at("trim", preset + 20) != TRIM_MID:
                    failures.append(f"trim {log.at('trim', preset + 20)} at the preset, expected {TRIM_MID}")
            if search is None:
                failures.append("no new band search")
            word = log.at("p1p2", log.end)
            if word != word_for(case["n_second"]):
                failures.append(f"p1p2 {word}, expected {word_for(case['n_second'])}")
            relocked = check_lock(log, change, case["bands"], failures, "second ")
            if relocked is not None:
                check_held_lock(log, relocked, log.end, failures, "second ")
                check_vctrl(log, failures)

    elif kind == "reset_mid":
        locked = check_lock(log, release[0], case["bands"], failures, "first ")
        if locked is not None and len(release) < 2:
            failures.append("no reset in mid-run")
        elif locked is not None:
            in_reset = [values for label, when, values in log.outputs if label == "in_reset" and when > locked]
            expected = dict(bias_en=0, pre=1, cp_en=0, icode=ICODE_RESET, band=4, trim=TRIM_MID, p1p2=WORD_RESET,
                            lock=0)
            if not in_reset or any(in_reset[0].get(name) != value for name, value in expected.items()):
                failures.append(f"outputs in reset {in_reset[0] if in_reset else None}, expected {expected}")
            relocked = check_lock(log, release[1], case["bands"], failures, "after reset ")
            if relocked is not None:
                check_held_lock(log, relocked, log.end, failures, "after reset ")

    elif kind == "registers":
        locked = check_lock(log, release[0], None, failures)
        if locked is not None:
            failures += check_registers(log, locked, case["icodes"])

    else:
        raise BenchError(f"unknown case kind {kind}")

    # The model asserts on phase error and slips while lock is claimed, and on ratio glitches.
    if kind in ("lock", "illegal_n", "n_change", "reset_mid", "drift"):
        failures += log.model_errors[:3]
    else:
        failures += [line for line in log.model_errors if line.startswith("MODEL GLITCH")][:3]
    return failures


def check_bandwidth(log, case):
    """Closed-loop bandwidth of the corner's band table at the band, trim, pump code and vctrl in lock."""
    band, trim, icode = (log.at(name, log.end) for name in ("band", "trim", "icode"))
    if None in (band, trim, icode):
        return ["band, trim or icode unknown at the end"]
    try:
        width = model.bandwidth(case["params"], band, trim, icode, log.vctrl[-1][1], case["n"])["bandwidth_hz"]
    except (model.BenchError, ValueError) as error:
        return [f"no bandwidth at icode {icode}: {error}"]
    if not BANDWIDTH_LOW <= width <= BANDWIDTH_HIGH:
        return [f"bandwidth {width / 1e6:.2f} MHz at icode {icode} in band {band}, outside "
                f"{BANDWIDTH_LOW / 1e6:g} to {BANDWIDTH_HIGH / 1e6:g} MHz"]
    return []


def check_registers(log, locked, icodes):
    failures = []
    reads = [(when, where, data) for when, where, data in log.reads if when > locked]
    outputs = {label: values for label, when, values in log.outputs if when > locked}
    band_at_lock = log.at("band", locked)
    forced_band = band_at_lock ^ 1
    table_code = icodes.get(band_at_lock)
    expected = [
        (0, 12), (1, ICODE_RESET), (2, 0), (3, TRIM_MID), (4, 1), (5, None), (6, None), (7, STATE_TRACK << 4),
        (1, 0x80 | ICODE_FORCED), (5, ICODE_FORCED << 4 | band_at_lock),
        (1, ICODE_FORCED), (5, None if table_code is None else table_code << 4 | band_at_lock),
        (2, 0x80 | forced_band), (5, icodes.get(forced_band, 0) << 4 | forced_band),
        (3, 0x80 | 17), (6, 17), (3, TRIM_MID), (4, None), (4, None), (7, None),
    ]
    if len(reads) < len(expected):
        return [f"{len(reads)} register reads, expected {len(expected)}"]
    for (when, where, data), (address, value) in zip(reads, expected):
        if where != address:
            return [f"read of register {where} where {address} was expected"]
        if value is not None and data != value:
            failures.append(f"register {address} reads {data} at {when:.0f} ns, expected {value}")
    trim_read = reads[6][2]
    if trim_read != log.at("trim", reads[6][0]):
        failures.append(f"trim register reads {trim_read}, output is {log.at('trim', reads[6][0])}")
    codes_read = reads[5][2]
    in_force = (log.at("icode", reads[5][0]) or 0) << 4 | band_at_lock
    if codes_read != in_force or (codes_read >> 4) != table_code:
        failures.append(f"register 5 reads {codes_read}, expected icode {table_code} and band {band_at_lock}")
    if status_bit(reads[18][2], 1) != 0 or status_bit(reads[18][2], 4) != 0:
        failures.append("status bits 1 and 4 not cleared by a write of 1")
    for label, name, value in (("icode_forced", "icode", ICODE_FORCED), ("icode_released", "icode", table_code),
                               ("band_forced", "band", forced_band), ("trim_forced", "trim", 17)):
        if outputs.get(label, {}).get(name) != value:
            failures.append(f"output {name} {outputs.get(label, {}).get(name)} with the register set to {value}")
    restart = [when for when, where, data in log.writes if where == 7 and data == 1]
    if not restart or log.first("state", STATE_PRESET, restart[0] - 40) is None:
        failures.append("control bit 0 did not restart the sequence")
    return failures


# RUN
def model_sources():
    """The model's parameter package first, then its blocks, without its own testbenches."""
    package = ROOT / "model" / "isarclk_params.sv"
    blocks = sorted(path for path in (ROOT / "model").glob("*.sv")
                    if not path.name.startswith("tb_") and path != package)
    if not package.is_file() or not blocks:
        raise BenchError("the model is missing from model/")
    return [package] + blocks


def compile_bench(folder):
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl or not TESTBENCH.is_file():
        raise BenchError("RTL or its logic testbench is missing")
    try:
        return icarus.compile_image(folder, "tb_logic", [TESTBENCH] + rtl + model_sources())
    except icarus.IcarusError as error:
        raise BenchError(str(error)) from None


def simulate(image, case, tables, folder):
    try:
        output = icarus.run_image(image, folder, plusargs(case, tables), RUN_SECONDS, f"{case['name']}.log",
                                  f"case {case['name']}")
    except icarus.IcarusError as error:
        raise BenchError(str(error)) from None
    return parse_log(output)


def run(folder, tables=TABLES, names=None):
    folder = pathlib.Path(folder).resolve()
    tables = {corner: pathlib.Path(path).resolve() for corner, path in tables.items()}
    missing = [str(path) for path in tables.values() if not pathlib.Path(path).is_file()]
    if missing:
        raise BenchError(f"band tables missing: {', '.join(missing)}")
    cases = build_cases(tables)
    if names:
        cases = [case for case in cases if case["name"] in names]
    image = compile_bench(folder)
    results = []
    for case in cases:
        failures = judge(case, simulate(image, case, tables, folder))
        results.append((case["name"], failures))
        print(f"case {case['name']}: {'pass' if not failures else 'FAIL: ' + '; '.join(failures)}", flush=True)
    return results


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR not set; run the bench through signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    results = run(folder, names=sys.argv[1:] or None)
    print(f"failures = {sum(1 for _, failures in results if failures)}")
    print(f"cases = {len(results)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
