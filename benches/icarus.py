"""Compile and run an Icarus Verilog testbench, for the logic and reset benches."""

import shutil
import subprocess


class IcarusError(Exception):
    pass


def compile_image(folder, top, files):
    """vvp image of top from the given sources; the compiler's output goes to compile.log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"{tool} not found")
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top] + [str(path) for path in files]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise IcarusError(f"iverilog failed:\n{result.stderr}")
    return image


def run_image(image, folder, plusargs, seconds, log_name, label):
    """Standard output of one vvp run, also kept in log_name."""
    try:
        result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                                timeout=seconds, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise IcarusError(f"{label} ran out of its {seconds} s") from error
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise IcarusError(f"vvp failed in {label}:\n{result.stderr[-2000:]}")
    return result.stdout
