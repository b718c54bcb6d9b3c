#!/usr/bin/env python3
"""Supply power of the whole analog top running at 4.5 GHz."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop import FREF, deck, ring_start  # noqa: E402
from mbatspc import measure, ring, sim  # noqa: E402
from mbatspc.waves import read_waves  # noqa: E402

RATIO = 18
# The ring is steady 6 ns after the start; a window of 10 to 22 ns read the same power
# as 20 to 32 ns within 0.01 %, and 2 ps the same as 1 ps (doc/run_time.rst).
START_NS = 10.0
STOP_NS = 22.0
STEP_PS = 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--step-ps", type=int, default=STEP_PS, help="maximum transient step")
    args = parser.parse_args()
    entry, header, netlist, folder = sim.context("power", args.corner)
    vdd = entry["vdd"]
    target = RATIO * FREF
    band = ring.best_band(target, entry["name"])
    vctrl = ring.vctrl_for(band, target, entry["name"])

    # The pump stays off (pfd_en low) so that vctrl holds the 4.5 GHz preset; the
    # detector still sees both clocks, and the pump's idle current is counted.
    saves = ["v(xtop.ckp)", "v(clk_out)", "i(vsupply)"]
    path = deck(folder, header, netlist, band, vctrl, STOP_NS * 1e-9, 0.0, None, saves, "power", ratio=RATIO, vdd=vdd,
                step_ps=args.step_ps, extra=ring_start(header, netlist, folder))
    sim.ngspice(path, folder)
    waves = read_waves(folder / "power.dat", saves)
    time = waves["time"]
    ring_clock = measure.frequency_and_duty(time, waves["v(xtop.ckp)"], vdd, min_cycles=20, after=START_NS * 1e-9)
    output = measure.frequency_and_duty(time, waves["v(clk_out)"], vdd, min_cycles=20, after=START_NS * 1e-9)

    # mean supply current over whole ring cycles in the window
    rises = measure.edges(time, waves["v(xtop.ckp)"], vdd).rises
    rises = rises[rises >= START_NS * 1e-9]
    begin, end = rises[0], rises[-1]
    inside = (time >= begin) & (time <= end)
    current = -waves["i(vsupply)"]
    charge = float(((current[inside][1:] + current[inside][:-1]) / 2 * (time[inside][1:] - time[inside][:-1])).sum())
    power = vdd * charge / (end - begin)

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"fout_ghz = {ring_clock.frequency / 1e9:.4f}")
    print(f"clk_out_duty_pct = {output.duty * 100:.2f}")
    print(f"total_mw = {power * 1e3:.4f}")
    print(f"step_ps = {args.step_ps}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
