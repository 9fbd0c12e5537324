"""Build of the control logic for d_cosim (benches/ctrl_cosim.sp) in a run folder."""

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
HOST = ROOT / "benches" / "ctrl_host.sv"
IMAGE = "ctrl_host"                 # the name that ctrl_cosim.sp gives d_cosim
FAST_EDGES = 230                    # ctrl_host.sv default: the sequencer stops at its last preset cycle
FAST_HALF_NS = 0.2


class CosimError(Exception):
    pass


def fast_end_s(fast_edges=FAST_EDGES, fast_half_ns=FAST_HALF_NS):
    """Time at which the logic leaves its fast clock and waits for the reference."""
    return 0.1e-9 + 2 * fast_edges * fast_half_ns * 1e-9


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise CosimError(f"no RTL in {ROOT / 'rtl'}")
    return [HOST, *rtl]


def build(folder, band, trim, fast_edges=FAST_EDGES, fast_half_ns=FAST_HALF_NS):
    """Compile ctrl_host with its codes into folder for Icarus' libvvp, as d_cosim loads it."""
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not installed")
    if not (0 <= band <= 7 and 0 <= trim <= 63):
        raise CosimError(f"band {band} or trim {trim} out of range")
    folder = pathlib.Path(folder)
    image = folder / IMAGE
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", "ctrl_host", "-o", str(image),
               f"-Pctrl_host.BAND={int(band)}", f"-Pctrl_host.TRIM={int(trim)}",
               f"-Pctrl_host.FAST_EDGES={int(fast_edges)}", f"-Pctrl_host.FAST_HALF={fast_half_ns:g}",
               *map(str, sources())]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "ctrl_host_build.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise CosimError(f"iverilog failed on the control logic:\n{done.stderr[-2000:]}")
    return image
