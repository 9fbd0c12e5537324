"""Datasheet plots: ring tuning, the lock transient, the model's lock from reset and its step against the transistors."""

import argparse
import csv
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import modelsim  # noqa: E402
import split  # noqa: E402
from measure import agree, clock, waves  # noqa: E402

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
    axes.set_title("Ring tuning at tt, trim 32, schematic with the ring stage extracted", fontsize=9)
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
    top.set_title("Whole transistor loop at tt, n = 12, ring stage extracted", fontsize=9)
    top.grid(alpha=0.3)
    keep = t > release
    bottom.plot((t[keep] - release) * 1e9, data["v(vctrl)"][keep], linewidth=0.6)
    bottom.set_xlabel("time after release (ns)")
    bottom.set_ylabel("vctrl (V)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def read_trace(path):
    """Trace of the model bench: time from reset (ns), vctrl (V), band, trim and lock a line."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError
            rows.append((float(fields[0]), float(fields[1]), int(fields[2]), int(fields[3]), int(fields[4])))
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read '{line}'") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two samples")
    return [list(column) for column in zip(*rows)]


def model_lock(trace, out):
    ns, vctrl, band, trim, locked = read_trace(trace)
    us = [t / 1e3 for t in ns]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(8, 5), dpi=100, sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 1, 1]})
    top.plot(us, vctrl, linewidth=0.8)
    top.axhspan(0.45, 0.75, color="0.92", zorder=0, label="lo to hi window")
    top.legend(fontsize=7, loc="lower right")
    top.set_ylabel("vctrl (V)")
    top.set_title("Lock from reset at tt, n = 12, real-number model with the RTL (model bench parameters)", fontsize=9)
    middle.step(us, band, where="post", color="C1")
    middle.set_ylabel("band")
    middle.set_yticks(range(min(band), max(band) + 1))
    bottom.step(us, trim, where="post", color="C2")
    bottom.set_ylabel("trim")
    bottom.set_ylim(min(trim) - 4, max(trim) + 4)
    bottom.set_xlabel("time from reset (us)")
    if 1 in locked:
        t_lock = us[locked.index(1)]
        for axes in (top, middle, bottom):
            axes.axvline(t_lock, color="0.4", linestyle="--", linewidth=0.8)
        top.annotate(f"lock at {t_lock:.1f} us", (t_lock, 0.1), xytext=(-4, 0), textcoords="offset points",
                     ha="right", fontsize=8)
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def transistor_step(wave, vdd):
    """Reference edges, errors, release and step of a loop bench run or a split bench settling run,
    the codes it ran at, and the names of its run and of its transistors."""
    folder = pathlib.Path(wave).parent
    data = waves.read_wrdata(wave)
    ref, errors, release, step = loop.edges(data, vdd)
    every_ref = clock.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    if pathlib.Path(wave).name == "loop_wave.txt":
        output = (folder / "loop.log").read_text(errors="replace")
        codes = {"band": loop.printed(output, "band_code"), "trim": loop.printed(output, "trim_code")}
        run = "loop bench"
        label = "whole loop, schematic transistors"
    else:
        params = split.read_parameters(folder / "blocks" / "model_params.txt")
        band, trim = split.preset_codes(params)
        codes = {"band": band, "trim": trim}
        run = "split bench settling run"
        label = "schematic PFD, pump, filter and V2I, behavioural ring"
    return ref, errors, every_ref, release, step, codes, run, label


def model_step(wave, params, vdd, folder, out):
    ref, errors, every_ref, release, step, codes, run, label = transistor_step(wave, vdd)
    step_cycle = int(np.argmin(np.abs(every_ref - step)))
    scenario = loop.model_scenario(codes, every_ref[0], release, step, step_cycle)
    model = modelsim.run(params, scenario, folder)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    last = len(ref) - 1 - agree.step_response(ref, errors, step)["step_index"]
    for times, values, name, style in ((ref, errors, label, dict(marker="o", markersize=3, linewidth=1.0)),
                                       (model["ref_edges"], model["errors"], "real-number model, same block parameters",
                                        dict(marker="x", markersize=4, linewidth=0.8, linestyle="--"))):
        # each run counted from its own step edge, because the two references may differ in phase
        cycles = np.arange(len(times)) - agree.step_response(times, values, step)["step_index"]
        keep = (cycles >= -5) & (cycles <= last)
        axes.plot(cycles[keep], np.asarray(values)[keep] * 1e12, label=name, **style)
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.set_xlabel("reference cycles after the step")
    axes.set_ylabel("phase error at PFD (ps)")
    axes.set_title(f"1 ns reference phase step at tt, n = {loop.N_RATIO}, band {int(codes['band'])}, "
                   f"trim {int(codes['trim'])}: {run} and the model on the same step", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tuning", help="ring_tuning.csv of the ring bench at tt")
    parser.add_argument("--wave", help="loop_wave.txt of the loop bench at tt")
    parser.add_argument("--trace", help="model lock trace at tt from benches/modelsim.py")
    parser.add_argument("--step", help="loop_wave.txt of the loop bench or settle_wave.txt of the split bench at tt")
    parser.add_argument("--params", help="model_params.txt for the step; blocks/model_params.txt beside --step if not given")
    parser.add_argument("--work", default=ROOT / "build" / "plots", help="folder for the model's step run")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()
    if not (args.tuning or args.wave or args.trace or args.step):
        parser.error("give one or more of --tuning, --wave, --trace and --step")
    if args.tuning:
        tuning(args.tuning, HERE / "ring_tuning_tt.png")
    if args.wave:
        lock(args.wave, args.vdd, HERE / "lock_transient_tt.png")
    if args.trace:
        model_lock(args.trace, HERE / "model_lock_tt.png")
    if args.step:
        params = args.params or pathlib.Path(args.step).parent / "blocks" / "model_params.txt"
        model_step(args.step, params, args.vdd, pathlib.Path(args.work) / "model_step", HERE / "model_step_tt.png")


if __name__ == "__main__":
    main()
