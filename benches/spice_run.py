"""Corner settings, ngspice runs and the committed band tables, shared by the transistor benches."""

import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LOOP_DECK = BENCHES / "loop.sp"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BAND_TABLES = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "fast")
NEEDED = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_TEMP"]


class BenchError(Exception):
    pass


# CORNER

def settings(env=None):
    """Every SIGNOFF_ variable of env (the process environment by default), with the corner's
    name empty where signoff gave none."""
    env = os.environ if env is None else env
    missing = [name for name in NEEDED if not env.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    return {"SIGNOFF_CORNER": ""} | {name: value for name, value in env.items() if name.startswith("SIGNOFF_")}


def deck_params(path=LOOP_DECK):
    """The plain numbers of the deck's .param lines; expressions are left to ngspice."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|;|$)", line.split(";")[0]):
            values[name] = float(value)
    return values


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
        f'.include "{LOOP_DECK}"',
        f'.param vdd={env["SIGNOFF_VDD"]} vcc={env["SIGNOFF_VCC"]} {overrides}'.rstrip(),
        pathlib.Path(control).read_text(),
        ".end",
    ])


def simulate(folder, name, text, cost=None):
    """ngspice output of one deck; cost, if given, receives the run's own CPU seconds."""
    folder = pathlib.Path(folder)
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


def child_cpu_s():
    """CPU seconds of every finished child process so far (ngspice, Icarus)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# BAND TABLES

def band_table_path(corner):
    if corner not in CORNERS:
        raise BenchError(f"no band table for corner {corner!r}; there are tables for {', '.join(CORNERS)}")
    return BAND_TABLES / f"band_table_{corner}.txt"


def read_band_table(path):
    """name value pairs of a band table or model_params.txt; # starts a comment line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"[a-z][a-z0-9_]*", fields[0]):
            raise BenchError(f"{path}:{number}: expected 'name value'")
        if fields[0] in values:
            raise BenchError(f"{path}:{number}: {fields[0]} given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: {fields[1]} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise BenchError(f"{path}:{number}: {fields[0]} is not finite")
        values[fields[0]] = value
    if not values:
        raise BenchError(f"{path}: no entries")
    return values


def corner_band_table(env):
    """Path of the committed band table of the env's corner, checked against its supplies and
    temperature so that a table never stands in for another corner."""
    path = band_table_path(env.get("SIGNOFF_CORNER", ""))
    table = read_band_table(path)
    for key, name in (("temp_c", "SIGNOFF_TEMP"), ("vdd_v", "SIGNOFF_VDD"), ("vcc_v", "SIGNOFF_VCC")):
        if key not in table:
            raise BenchError(f"{path}: no {key}")
        if abs(table[key] - float(env[name])) > 1e-9 * max(1.0, abs(table[key])):
            raise BenchError(f"{path}: {key} {table[key]:g} is not the corner's {name} {env[name]}")
    return path
