"""Phase noise by source at the ring output, from jitter_spectra.txt of the jitter bench."""

import argparse
import pathlib

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
LABELS = {"ring": "ring", "pump": "pump and PFD", "filter": "filter resistor", "control": "V-to-I and bias",
          "reference": "reference (assumed)", "total": "total"}


def read_spectra(path):
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no spectrum")
    names = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    if data.shape[1] != len(names) or names[0] != "offset_hz" or any(name not in names for name in LABELS):
        raise ValueError(f"{path}: expected offset_hz and {', '.join(LABELS)}")
    return {name: data[:, index] for index, name in enumerate(names)}


def plot(spectra, title, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for name, label in LABELS.items():
        style = dict(color="black", linewidth=1.2, linestyle="--") if name == "total" else dict(linewidth=0.9)
        axes.semilogx(spectra["offset_hz"], spectra[name], label=label, **style)
    axes.set_xlabel("offset from 3.6 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectra", help="jitter_spectra.txt of the jitter bench at tt")
    parser.add_argument("--out", default=HERE / "phase_noise_tt.png")
    arguments = parser.parse_args()
    plot(read_spectra(arguments.spectra), "Phase noise estimate at tt, closed loop, extracted ring stage", arguments.out)


if __name__ == "__main__":
    main()
