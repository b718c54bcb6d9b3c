"""Phase noise at the output by source, from the noise budget's CSV (an estimate)."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, label=""):
    with open(source) as handle:
        rows = list(csv.reader(handle))
    names = rows[1][1:]
    data = [[float(x) for x in row] for row in rows[2:]]
    if len(data) < 10 or any(len(row) != len(names) + 1 for row in data):
        raise SystemExit(f"{source}: {len(data)} rows, too few or ragged to plot")
    frequency = [row[0] for row in data]

    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for k, name in enumerate(names, start=1):
        style = dict(color="black", linewidth=2) if name == "total" else dict(linewidth=1)
        axis.semilogx(frequency, [row[k] for row in data], label=name, **style)
    axis.axvspan(1e4, 1e8, color="grey", alpha=0.08)
    axis.set_xlim(1e3, 1e9)
    axis.set_ylim(-170, -60)
    axis.set_xlabel("offset from 4.5 GHz (Hz)")
    axis.set_ylabel("L(f) at the output (dBc/Hz)")
    axis.set_title(f"Phase noise by source, an estimate: {label}", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: python3 -m mbatspc.plot_noise PHASE_NOISE_CSV PNG [LABEL]")
    main(*sys.argv[1:])
