"""Datasheet plots: ring tuning curves and the lock transient, from bench run folders."""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from measure import clock, waves  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


def tuning(table, out):
    rows = list(csv.DictReader(open(table)))
    if not rows:
        raise ValueError(f"{table} holds no rows")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted({(float(row["vctrl_v"]), float(row["freq_ghz"])) for row in rows if int(row["band"]) == band})
        volts, ghz = zip(*points)
        axes.plot(volts, ghz, marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(2.4, 3.6, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Ring tuning at tt, schematic, trim 32", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock(wave, vdd, out):
    data = waves.read_wrdata(wave)
    t = data["time"]
    ref = clock.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = clock.crossings(t, data["v(fb)"], vdd / 2, "rise")
    release, step = loop.release_and_step(t, ref, data["v(cp_en)"], vdd)
    ref = ref[ref > release]
    errors = clock.edge_errors(ref, fb)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    top.plot((ref - release) * 1e9, errors * 1e12, marker=".", markersize=3)
    top.axhspan(-100, 100, color="0.9", zorder=0)
    top.axvline((step - release) * 1e9, color="0.5", linestyle="--", linewidth=0.8)
    top.set_ylabel("phase error at PFD (ps)")
    top.set_title("Whole transistor loop at tt, n = 12, schematic", fontsize=9)
    top.grid(alpha=0.3)
    keep = t > release
    bottom.plot((t[keep] - release) * 1e9, data["v(vctrl)"][keep], linewidth=0.6)
    bottom.set_xlabel("time after release (ns)")
    bottom.set_ylabel("vctrl (V)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tuning", help="ring_tuning.csv of the ring bench at tt")
    parser.add_argument("--wave", help="loop_wave.txt of the loop bench at tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()
    if not (args.tuning or args.wave):
        parser.error("give --tuning, --wave or both")
    if args.tuning:
        tuning(args.tuning, HERE / "ring_tuning_tt.png")
    if args.wave:
        lock(args.wave, args.vdd, HERE / "lock_transient_tt.png")


if __name__ == "__main__":
    main()
