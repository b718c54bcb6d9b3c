#!/usr/bin/env python3
"""Oscillator bench: every band of the ring over the control window, with its loop loads."""

import argparse
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import fit as fitting  # noqa: E402
from mbatspc import ring, sim  # noqa: E402

TARGET = 4.5e9


def sweep(bands, corner_name, jobs):
    """Tuning rows of the given bands, one transient per band.

    All 16 bands are the model's fit runs, so that the two benches run them once at a
    corner under signoff (fit.ring_runs); a subset walks its bands one after another."""
    if bands == list(fitting.model.BANDS):
        return fitting.ring_runs(corner_name, max(1, jobs))
    if jobs <= 1:
        rows, floor = [], None
        for band in bands:
            found = ring.run_band(band, ring.WINDOW, corner_name, name="osc", floor=floor)
            rows += found
            # the next band starts about 9 % higher, so this one bounds its windows
            floor = 0.97 * found[0]["frequency"]
        return rows
    with ThreadPoolExecutor(jobs) as pool:
        found = pool.map(lambda band: ring.run_band(band, ring.WINDOW, corner_name, name="osc"), bands)
        return [row for rows in found for row in rows]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner name (default: signoff's, else tt)")
    parser.add_argument("--bands", default="0-15", help="bands to run, e.g. 0-15 or 0,15")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes side by side")
    args = parser.parse_args()

    if "-" in args.bands:
        first, last = (int(x) for x in args.bands.split("-"))
        bands = list(range(first, last + 1))
    else:
        bands = [int(x) for x in args.bands.split(",")]
    try:
        entry, _, _, folder = sim.context("osc", args.corner)
    except sim.SimulationError as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    start = time.time()
    try:
        rows = sweep(bands, entry["name"], args.jobs)
    except (sim.SimulationError, ring.RingError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1

    # tuning curves for the plots
    with open(Path(folder) / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_hz", "duty", "power_mw"])
        for row in sorted(rows, key=lambda r: (r["band"], r["vctrl"])):
            writer.writerow([row["band"], f"{row['vctrl']:.4f}", f"{row['frequency']:.6e}",
                             f"{row['duty']:.4f}", f"{row['power'] * 1e3:.4f}"])

    # figures
    try:
        plan = ring.band_plan(rows, bands)
    except ring.RingError as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    print(f"fmin_ghz = {plan['fmin'] / 1e9:.4f}")
    print(f"fmax_ghz = {plan['fmax'] / 1e9:.4f}")
    if len(bands) > 1 and bands == list(range(bands[0], bands[-1] + 1)):
        print(f"overlap_min_pct = {min(plan['overlap_pct'].values()):.2f}")
    print(f"tuning_min_pct = {min(plan['tuning_pct'].values()):.2f}")
    print(f"monotonic = {int(plan['monotonic'])}")
    print(f"duty_min = {min(r['duty'] for r in rows):.4f}")
    print(f"duty_max = {max(r['duty'] for r in rows):.4f}")
    try:
        band, vctrl, gain = ring.gain_at(rows, TARGET)
        print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")
        print(f"kvco_band = {band}")
        print(f"kvco_vctrl_v = {vctrl:.4f}")
    except ring.RingError as error:
        print(f"osc: {error}", file=sys.stderr)
    nearest = min(rows, key=lambda r: abs(r["frequency"] - TARGET))
    print(f"power_mw = {nearest['power'] * 1e3:.4f}")
    print(f"power_ghz = {nearest['frequency'] / 1e9:.4f}")
    print(f"run_s = {time.time() - start:.0f}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
