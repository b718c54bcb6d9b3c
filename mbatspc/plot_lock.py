"""Lock transient plot: phase error and vctrl against time, from the loop bench's lock.csv."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    with open(source) as handle:
        rows = list(csv.reader(handle))
    title = " ".join(rows[0][1:]).replace("  ", " ")
    data = [[float(x) for x in row] for row in rows[2:]]
    if len(data) < 10:
        raise SystemExit(f"{source}: {len(data)} phase samples, too few to plot")
    time_ns = [row[0] * 1e9 for row in data]
    error_ps = [row[1] * 1e12 for row in data]
    vctrl_mv = [row[2] * 1e3 for row in data]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    top.plot(time_ns, error_ps, ".-", markersize=3)
    top.axhline(20, color="grey", linestyle=":")
    top.axhline(-20, color="grey", linestyle=":")
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Lock transient, transistors: {title}", fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(time_ns, vctrl_mv, ".-", markersize=3, color="tab:red")
    bottom.set_ylabel("vctrl at divided edge (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m mbatspc.plot_lock LOCK_CSV PNG")
    main(*sys.argv[1:])
