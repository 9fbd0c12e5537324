"""Pump code table of the control logic, generated from the recorded band tables of every corner.

For each corner and ratio the band that the search picks at the preset and the vctrl at which
that band reaches the target are taken from the corner's table, and the code that puts the
closed-loop bandwidth of the model's closed form at 3.0 MHz is found by interpolating the log
of the bandwidth between codes. Codes found in the same band by two corners are averaged. A band
that no corner uses at a ratio takes the code interpolated over the band from the nearest used
bands, extended along the end pair and limited to 0 to 15. With --check nothing is written and
the run fails if rtl/pump_code.sv is not what the tables give.
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TABLES = {corner: ROOT / "tests" / "cases" / f"band_table_{corner}.txt" for corner in CORNERS}
OUTPUT = ROOT / "rtl" / "pump_code.sv"
RATIOS = range(8, 13)
BANDS = 8
CODES = 16
F_REF = 150e6
TARGET_HZ = 3.0e6
TRIM_MID = 32


class TableError(Exception):
    pass


# ONE CORNER
def curve(params, band):
    return [model.value(params, f"ring_f_b{band}_v{round(v * 1000)}") for v in model.VCTRL_POINTS]


def searched_band(params, n):
    """Band nearest the target at the preset, as the search counts it."""
    vpre = model.value(params, "vpre")
    target = 2 * n * F_REF
    at_preset = [float(np.interp(vpre, model.VCTRL_POINTS, curve(params, band))) for band in range(BANDS)]
    return min(range(BANDS), key=lambda band: abs(at_preset[band] - target))


def lock_vctrl(params, band, n):
    frequencies = curve(params, band)
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise TableError(f"band {band} does not rise with vctrl")
    target = 2 * n * F_REF
    if not frequencies[0] <= target <= frequencies[-1]:
        raise TableError(f"band {band} does not reach {target / 1e9:.2f} GHz")
    return float(np.interp(target, frequencies, model.VCTRL_POINTS))


def ideal_code(params, band, n):
    """Code, as a real number, at which the closed form gives TARGET_HZ, and the lock vctrl."""
    vctrl = lock_vctrl(params, band, n)
    widths = [model.bandwidth(params, band, TRIM_MID, code, vctrl, n)["bandwidth_hz"] for code in range(CODES)]
    if any(b <= a for a, b in zip(widths, widths[1:])):
        raise TableError(f"bandwidth does not rise with the code in band {band} at n = {n}")
    logs = np.log(widths)
    # Past either end the log of the bandwidth is extended along the end pair.
    k = int(np.clip(np.searchsorted(logs, math.log(TARGET_HZ)) - 1, 0, CODES - 2))
    return k + (math.log(TARGET_HZ) - logs[k]) / (logs[k + 1] - logs[k]), vctrl


# ALL CORNERS
def used_codes(tables):
    """{(n, band): [(corner, code as a real number, vctrl)]} for every corner and ratio."""
    used = {}
    for corner, params in tables.items():
        for n in RATIOS:
            band = searched_band(params, n)
            code, vctrl = ideal_code(params, band, n)
            used.setdefault((n, band), []).append((corner, code, vctrl))
    return used


def fill(known):
    """Codes of all bands from {band: code}: linear over the band, extended along the end pairs."""
    bands = sorted(known)
    if len(bands) == 1:
        return {band: known[bands[0]] for band in range(BANDS)}
    codes = {}
    for band in range(BANDS):
        if band in known:
            codes[band] = known[band]
            continue
        low = max([b for b in bands if b < band], default=None)
        high = min([b for b in bands if b > band], default=None)
        if low is None:
            low, high = bands[0], bands[1]
        elif high is None:
            low, high = bands[-2], bands[-1]
        codes[band] = known[low] + (known[high] - known[low]) * (band - low) / (high - low)
    return codes


def table(tables):
    """{(n, band): integer code} and the used points behind it."""
    used = used_codes(tables)
    codes = {}
    for n in RATIOS:
        known = {band: float(np.mean([code for _, code, _ in entries]))
                 for (ratio, band), entries in used.items() if ratio == n}
        for band, code in fill(known).items():
            codes[(n, band)] = int(min(max(round(code), 0), CODES - 1))
    return codes, used


def read_tables(paths):
    tables = {}
    for corner, path in paths.items():
        try:
            tables[corner] = model.read_params(path)
        except (OSError, model.BenchError) as error:
            raise TableError(f"{path}: {error}") from None
    return tables


# RTL
def rtl(codes, used, paths):
    folders = {str(pathlib.Path(path).relative_to(ROOT).parent) for path in paths.values()}
    names = f"band_table_{{{','.join(paths)}}}.txt"
    if len(folders) == 1:
        names = f"{folders.pop()}/{names}"
    lines = [f"// Generated by design/pump_code.py from {names}; edit the generator, not this file.",
             "`timescale 1ns/1ps", "",
             "module pump_code (",
             "    input  logic [3:0] n,",
             "    input  logic [2:0] band,",
             "    output logic [3:0] icode",
             ");", "",
             "    // Corners behind the table, code for 3.0 MHz as a real number:"]
    for (n, band), entries in sorted(used.items()):
        for corner, code, vctrl in entries:
            lines.append(f"    //   n = {n:2d}, band {band}: {corner}, {code:.2f} at {vctrl:.3f} V")
    lines += ["", "    always_comb", "        case ({n, band})"]
    for n in RATIOS:
        for band in range(BANDS):
            lines.append(f"            {{4'd{n}, 3'd{band}}}: icode = 4'd{codes[(n, band)]};")
    lines += ["            default: icode = 4'd" + str(codes[(12, 4)]) + ";", "        endcase", "",
              "endmodule", ""]
    return "\n".join(lines)


def read_rtl(path=OUTPUT):
    """{(n, band): code} from the generated RTL, as the logic looks it up."""
    text = pathlib.Path(path).read_text()
    codes = {(int(n), int(band)): int(code)
             for n, band, code in re.findall(r"\{4'd(\d+), 3'd(\d)\}: icode = 4'd(\d+);", text)}
    missing = [(n, band) for n in RATIOS for band in range(BANDS) if (n, band) not in codes]
    if missing:
        raise TableError(f"{path} has no code for n = {missing[0][0]}, band {missing[0][1]}")
    return codes


def main():
    parser = argparse.ArgumentParser(description="pump code table of the control logic")
    parser.add_argument("--check", action="store_true", help="compare with the committed RTL, write nothing")
    arguments = parser.parse_args()
    codes, used = table(read_tables(TABLES))
    text = rtl(codes, used, TABLES)
    if arguments.check:
        if not OUTPUT.is_file() or OUTPUT.read_text() != text:
            sys.exit(f"{OUTPUT.relative_to(ROOT)} is not what the band tables give; run design/pump_code.py")
        return
    OUTPUT.write_text(text)
    for n in RATIOS:
        print(f"n = {n:2d}: " + " ".join(str(codes[(n, band)]) for band in range(BANDS)))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"pump code: {error}")
