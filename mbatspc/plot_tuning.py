"""Tuning curves of every band from the oscillator bench's tuning.csv, as a small PNG."""

import argparse
import csv
import sys
from pathlib import Path


def read_curves(path):
    """{band: ([vctrl], [frequency in Hz])} sorted by vctrl."""
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        need = {"band", "vctrl_v", "frequency_hz"}
        if not reader.fieldnames or not need <= set(reader.fieldnames):
            raise ValueError(f"{path}: expected columns {sorted(need)}, got {reader.fieldnames}")
        for row in reader:
            curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["frequency_hz"])))
    if not curves:
        raise ValueError(f"{path}: no rows")
    return {band: tuple(map(list, zip(*sorted(points)))) for band, points in sorted(curves.items())}


def plot(csv_path, png_path, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = read_curves(csv_path)
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    colours = plt.get_cmap("viridis")
    for band, (vctrl, frequency) in curves.items():
        axes.plot(vctrl, [f / 1e9 for f in frequency], marker=".", linewidth=1,
                  color=colours(band / 15), label=str(band))

    # the loop's range and the control window
    axes.axhspan(2.5, 4.5, color="0.9", zorder=0)
    axes.axvline(0.35, color="0.6", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title or "Ring tuning curves, bands 0 to 15")
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="upper left",
                bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="tuning.csv from benches/osc.py")
    parser.add_argument("png", help="output image, e.g. doc/plots/tuning_tt.png")
    parser.add_argument("--title", default=None)
    args = parser.parse_args()
    plot(args.csv, args.png, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
