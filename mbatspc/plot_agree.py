"""e(k) of the model and the transistors after a 20 ps reference step, from the agree bench's CSV."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    with open(source) as handle:
        rows = list(csv.reader(handle))
    title = rows[0][0].lstrip("# ")
    data = [[float(x) for x in row] for row in rows[2:]]
    if len(data) < 41:
        raise SystemExit(f"{source}: {len(data)} values of e(k), need 41 or more")
    k = [row[0] for row in data]

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=80)
    axis.plot(k, [row[1] for row in data], ".-", markersize=3, label="transistors")
    axis.plot(k, [row[2] for row in data], ".-", markersize=3, label="model")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.axvline(40, color="grey", linestyle=":")
    axis.set_xlabel("reference cycle k after the step")
    axis.set_ylabel("e(k) (ps)")
    axis.set_title(f"20 ps reference step: {title}", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m mbatspc.plot_agree AGREE_CSV PNG")
    main(*sys.argv[1:])
