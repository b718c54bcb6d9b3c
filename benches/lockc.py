#!/usr/bin/env python3
"""lockc bench: the split settling run, then ten reference cycles on the transistor top with +d and -d offsets."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import fit as fitting  # noqa: E402
from mbatspc import lockrun, model, sim, trim  # noqa: E402
from mbatspc.lockrun import RATIO, say  # noqa: E402


def main():
    args = lockrun.arguments(__doc__)
    started = time.time()
    entry, header, netlist, folder = sim.context("lockc", args.corner)
    vdd = entry["vdd"]
    cscale = entry["params"].get("cscale", 1.0)

    # band at the lock point, then the top's own open-loop pair
    band = lockrun.ring_band(entry["name"], args.jobs, "lockc_ring", log=say)
    setup = lockrun.top_setup(entry["name"], vdd, header, netlist, folder, band.band, lockrun.lock_guess(band),
                              log=say)
    preset = setup.preset
    code = lockrun.code_for(preset.kvco, vdd)
    bench_gain = float(model.ring_gain(band.coefficients, preset.vctrl))
    say(f"# open-loop pair: {preset.frequency / 1e9:.6f} GHz at the guess, {preset.kvco / 1e9:.4f} GHz/V; "
        f"the ring bench's cubic gives {bench_gain / 1e9:.4f} GHz/V at the preset")

    # the split loop's ring runs where the top's ring runs, with the top's gain
    coefficients = lockrun.matched_curve(band.coefficients, preset)
    split = lockrun.split_fit(entry["name"], vdd, coefficients)
    point = fitting.lock_point(split, band.band, RATIO)
    if point is None:
        raise lockrun.BenchError(f"the matched band {band.band} does not reach {RATIO} x 250 MHz")

    with ThreadPoolExecutor(args.jobs) as pool:
        offsets, window = lockrun.offset_runs(setup, code, pool)
        settle = pool.submit(lockrun.settling, split, band.band, code, point, vdd, setup.header, setup.netlist,
                             setup.folder, say)
        runs = {}
        for label, job in offsets.items():
            runs[label], analysis = job.result()
            say(f"# offset run {label}: {analysis}")
        settled = settle.result()
    count, charges, sign = lockrun.offset_figures(setup, runs, window, cscale)

    print(f"ratio = {RATIO}")
    print(f"band = {band.band}")
    print(f"vctrl_preset_v = {preset.vctrl:.6f}")
    print(f"kvco_ghz_per_v = {preset.kvco / 1e9:.4f}")
    print(f"gain_count = {trim.gain_count(preset.kvco, RATIO, vdd):.2f}")
    print(f"icp_code = {code}")
    print(f"settle_initial_error_ps = {settled['first'] * 1e12:.2f}")
    print(f"settle_cycles = {settled['cycles']}")
    if settled["settled"] is None:
        say("# the settling run's last error lies outside 20 ps")
    else:
        print(f"settle_within_20ps_ns = {settled['settled'] * 1e9:.1f}")
    print(f"lock_error_ps = {settled['error'] * 1e12:.3f}")
    print(f"offset_ps = {lockrun.OFFSET * 1e12:.1f}")
    print(f"charge_plus_fc = {charges['plus'] * 1e15:.4f}")
    print(f"charge_minus_fc = {charges['minus'] * 1e15:.4f}")
    print(f"count_error = {count}")
    print(f"sign_ok = {sign}")
    print(f"run_s = {time.time() - started:.0f}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    lockrun.run_bench(main, "lockc")
