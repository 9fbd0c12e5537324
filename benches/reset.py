"""Icarus reset test of the control logic: no output bit may be x or z in reset or after it."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import icarus  # noqa: E402

RTL = ROOT / "rtl"
TESTBENCH = RTL / "tb" / "tb_reset.sv"
OUTPUT_BITS = 34
RUN_SECONDS = 300


class BenchError(Exception):
    pass


def sources(rtl):
    files = sorted(pathlib.Path(rtl).glob("*.sv"))
    if not files:
        raise BenchError(f"no RTL in {rtl}")
    if not TESTBENCH.is_file():
        raise BenchError(f"{TESTBENCH} is missing")
    return [TESTBENCH] + files


def parse(text):
    """Unknown output names and the sample count from the testbench log."""
    unknown, samples, outputs, finished = [], None, None, False
    for line in text.splitlines():
        line = line.strip()
        if match := re.fullmatch(r"unknown (\S+) at (\S+) ns", line):
            unknown.append((match.group(1), float(match.group(2))))
        elif match := re.fullmatch(r"samples (\d+)", line):
            samples = int(match.group(1))
        elif match := re.fullmatch(r"outputs (\d+)", line):
            outputs = int(match.group(1))
        elif line == "end of reset test":
            finished = True
    if not finished:
        raise BenchError("the reset test did not reach its end")
    if not samples:
        raise BenchError("the reset test checked no sample")
    if outputs != OUTPUT_BITS:
        raise BenchError(f"the reset test checked {outputs} output bits, expected {OUTPUT_BITS}")
    names = [name for name, _ in unknown]
    if len(set(names)) != len(names):
        raise BenchError("an output is reported twice")
    return unknown, samples


def run(folder, rtl=RTL):
    try:
        image = icarus.compile_image(folder, "tb_reset", sources(rtl))
        output = icarus.run_image(image, folder, [], RUN_SECONDS, "run.log", "the reset test")
    except icarus.IcarusError as error:
        raise BenchError(str(error)) from None
    return parse(output)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR not set; run the bench through signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    unknown, samples = run(folder)
    for name, time in unknown:
        print(f"unknown output {name} from {time:.1f} ns")
    print(f"samples_checked = {samples}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
