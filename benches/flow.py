import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run"
STAGE_FOLDER = pathlib.Path("ihp-sg13g2") / "isarclk_ctrl" / "isarclk"
CORNERS = ("slow", "fast")
DRC_KEY = "detailedroute__route__drc_errors"
WORST_KEYS = {"max": "finish__timing__setup__ws", "min": "finish__timing__hold__ws"}
AGREEMENT_NS = 0.001


class FlowError(Exception):
    pass


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number under {key}")
    return value


# DETAILED ROUTE
def route_violations(metrics_path, report_path):
    """Violations after the last detailed route iteration, which the DRC report must list alike."""
    count = metric(read_metrics(metrics_path), DRC_KEY, metrics_path)
    if count != int(count) or count < 0:
        raise FlowError(f"{metrics_path} gives {count} violations")
    listed = 0
    for line in read_text(report_path).splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            listed += 1
        elif not re.match(r"(srcs:|bbox = |comment:|congestion information)", line):
            raise FlowError(f"{report_path}: unread line '{line}'")
    if listed != count:
        raise FlowError(f"{report_path} lists {listed} violations, the metrics {int(count)}")
    return int(count)


# SLACK
def corner_slacks(text):
    """{(max or min, corner): worst slack in ns} from report_checks paths of each corner."""
    slacks = {}
    side = corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if match := re.fullmatch(r"Path Type: (\S+)", line):
            side = match.group(1)
            if side not in ("max", "min"):
                raise FlowError(f"line {number}: path type {side}")
        elif match := re.fullmatch(r"Corner: (\S+)", line):
            corner = match.group(1)
        elif "slack" in line:
            match = re.fullmatch(r"(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)", line)
            if not match:
                raise FlowError(f"line {number}: unread slack '{line}'")
            if side is None or corner is None:
                raise FlowError(f"line {number}: slack with no path type or corner")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"line {number}: slack {slack} marked {match.group(2)}")
            key = (side, corner)
            slacks[key] = min(slack, slacks.get(key, slack))
            side = corner = None
        elif line.startswith("No paths"):
            raise FlowError(f"line {number}: {line}")
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Worst setup and hold slack over the corners; each corner must have both."""
    worst = {}
    for side in ("max", "min"):
        missing = [corner for corner in corners if (side, corner) not in slacks]
        if missing:
            raise FlowError(f"no {side} path at {', '.join(missing)}")
        worst[side] = min(slacks[(side, corner)] for corner in corners)
    return worst["max"], worst["min"]


def check_agreement(worst, metrics, path):
    """The corner report and the flow's own worst slack come from one session and must agree."""
    for side, value in zip(("max", "min"), worst):
        flow_value = metric(metrics, WORST_KEYS[side], path)
        if abs(flow_value - value) > AGREEMENT_NS:
            raise FlowError(f"{side} slack {value} ns from the corners, {flow_value} ns in {path}")


# DERATE
def derates(sdc_text):
    """(early or late, cell or net, data or clock, factor, global) for each set_timing_derate."""
    found = []
    for number, line in enumerate(sdc_text.replace("\\\n", " ").splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-") and not re.fullmatch(r"-?\d.*", word)}
        values = [word for word in words[1:] if re.fullmatch(r"\d+(\.\d+)?", word)]
        unknown = flags - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                           "-data", "-clock", "-rise", "-fall"}
        if unknown or len(values) != 1:
            raise FlowError(f"line {number}: unread derate '{line.strip()}'")
        if "-cell_check" in flags:
            continue
        factor = float(values[0])
        objects = words[words.index(values[0]) + 1:]
        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        paths = [path for path in ("data", "clock") if f"-{path}" in flags] or ["data", "clock"]
        for side in sides:
            for kind in kinds:
                for path in paths:
                    found.append((side, kind, path, factor, not objects))
    return found


def derate_pct(sdc_text):
    """Smallest derate in percent; early and late must each cover cells and nets on every path."""
    found = derates(sdc_text)
    covered = {(side, kind, path) for side, kind, path, _, whole in found if whole}
    for side in ("early", "late"):
        for kind in ("cell", "net"):
            for path in ("data", "clock"):
                if (side, kind, path) not in covered:
                    raise FlowError(f"no {side} derate on {kind} delays of {path} paths")
    percents = [100 * (1 - factor if side == "early" else factor - 1) for side, _, _, factor, _ in found]
    return min(percents)


# RUN
def folders(work):
    work = pathlib.Path(work)
    return {name: work / name / STAGE_FOLDER for name in ("logs", "reports", "results")}


def read_figures(work):
    where = folders(work)
    violations = route_violations(where["logs"] / "5_2_route.json", where["reports"] / "5_route_drc.rpt")
    slacks = corner_slacks(read_text(where["reports"] / "6_corner_slack.rpt"))
    worst = worst_slacks(slacks)
    final_metrics = where["logs"] / "6_report.json"
    check_agreement(worst, read_metrics(final_metrics), final_metrics)
    derate = derate_pct(read_text(where["results"] / "6_final.sdc"))
    return {
        "route_violations": violations,
        "setup_slack_ns": worst[0],
        "hold_slack_ns": worst[1],
        "derate_pct": derate,
    }, slacks


def run_flow(work):
    log = pathlib.Path(work).parent / "flow.log"
    environment = dict(os.environ, FLOW_WORK=str(work))
    with open(log, "w") as output:
        result = subprocess.run([str(RUN_SCRIPT)], stdout=output, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        raise FlowError(f"the flow stopped with exit {result.returncode}; {log}:\n" + "\n".join(tail))


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR not set; run the bench through signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    run_flow(work)
    figures, slacks = read_figures(work)
    for corner in CORNERS:
        print(f"{corner}: setup slack {slacks[('max', corner)]:.4f} ns, hold slack {slacks[('min', corner)]:.4f} ns")
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
