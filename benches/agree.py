#!/usr/bin/env python3
"""agree bench: the model fitted at the corner against the transistor top, on a 20 ps reference step from lock."""

import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import fit as fitting  # noqa: E402
from mbatspc import lockrun, model, paired, sim  # noqa: E402
from mbatspc.lockrun import RATIO, say  # noqa: E402


def figures(errors):
    return paired.far_peak(errors, lockrun.AFTER), paired.residual(errors, 40)


def main():
    args = lockrun.arguments(__doc__)
    started = time.time()
    entry, header, netlist, folder = sim.context("agree", args.corner)
    vdd = entry["vdd"]
    pump_folder = Path(folder) / "pump"

    # band at the lock point; the top's open-loop pair beside the pump's DC runs
    band = lockrun.ring_band(entry["name"], args.jobs, "agree_ring", log=say)
    guess = lockrun.lock_guess(band)
    with ThreadPoolExecutor(2) as side:
        pair = side.submit(lockrun.top_setup, entry["name"], vdd, header, netlist, folder, band.band, guess,
                           log=say)
        if args.jobs < 3:
            pair.result()
        static = side.submit(lockrun.pump_static, header, netlist, pump_folder, vdd)
        setup, static = pair.result(), static.result()
    preset = setup.preset
    code = lockrun.code_for(preset.kvco, vdd)
    bench_gain = float(model.ring_gain(band.coefficients, preset.vctrl))
    say(f"# open-loop pair: preset {preset.vctrl:.6f} V, {preset.kvco / 1e9:.4f} GHz/V; the ring bench's "
        f"cubic gives {bench_gain / 1e9:.4f} GHz/V there; pump code {code}")

    def model_side():
        pump, pulse, branch, statics = lockrun.pump_fit(static, header, netlist, pump_folder, vdd, preset.vctrl,
                                                        code)
        say(f"# pump code {code} at {preset.vctrl:.4f} V: static up {statics['up'] * 1e6:.3f} uA, "
            f"dn {statics['dn'] * 1e6:.3f} uA; charge per phase error up {pulse['gain_up'] * 1e6:.3f} uA, "
            f"dn {pulse['gain_dn'] * 1e6:.3f} uA; reset {pulse['reset'] * 1e12:.2f} ps; "
            f"filter branch {branch:.1f} ohm")
        delay = fitting.divider_delay(header, netlist, pump_folder, vdd, RATIO)
        say(f"# divider delay {delay * 1e12:.1f} ps from ckp to dout")
        base = {"corner": entry["name"], "vdd": vdd, "rscale": entry["params"].get("rscale", 1.0),
                "cscale": entry["params"].get("cscale", 1.0), "pump": pump, "pfd": {"reset": pulse["reset"]},
                "filter_ohm": branch, "divider": {"delay": delay}}
        fits = {"matched": dict(base, ring=lockrun.ring_fit(lockrun.matched_curve(band.coefficients, preset))),
                "bench": dict(base, ring=lockrun.ring_fit(band.coefficients))}
        out = {}
        for label, fit in fits.items():
            model.check_fit(fit)
            point = fitting.lock_point(fit, band.band, RATIO)
            if point is None:
                raise lockrun.BenchError(f"the {label} ring fit does not reach {RATIO} x 250 MHz")
            out[label] = lockrun.model_step_error(fit, band.band, code, point)[0]
        return out

    with ThreadPoolExecutor(args.jobs) as pool:
        modelled = pool.submit(model_side)
        runs = lockrun.step_runs(setup, code, pool)
        done = {}
        for label, job in runs.items():
            done[label], analysis = job.result()
            say(f"# transistor run {label}: {analysis}")
        modelled = modelled.result()
    measured, _ = lockrun.top_step_error(setup, done)

    side_figures = {"transistors": figures(measured), "model": figures(modelled["matched"])}
    static_peak, static_residual = figures(modelled["bench"])
    say(f"# model with the ring bench's curve unmatched: peak {static_peak * 1e12:.3f} ps, "
        f"residual {static_residual * 1e12:.3f} ps")

    table = Path(folder) / f"agree_{entry['name']}.csv"
    with open(table, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow([f"# benches/agree.py, corner {entry['name']}, {time.strftime('%Y-%m-%d')}, band {band.band}, "
                      f"icp code {code}"])
        out.writerow(["k", "e_transistors_ps", "e_model_ps"])
        for k in range(min(measured.size, modelled["matched"].size)):
            out.writerow([k, f"{measured[k] * 1e12:.4f}", f"{modelled['matched'][k] * 1e12:.4f}"])
    say(f"# e(k) table {table}")

    print(f"ratio = {RATIO}")
    print(f"band = {band.band}")
    print(f"vctrl_preset_v = {preset.vctrl:.6f}")
    print(f"kvco_ghz_per_v = {preset.kvco / 1e9:.4f}")
    print(f"icp_code = {code}")
    for side, (peak, residual) in side_figures.items():
        print(f"{side}_peak_ps = {peak * 1e12:.3f}")
        print(f"{side}_residual_ps = {residual * 1e12:.3f}")
    (model_peak, model_residual), (top_peak, top_residual) = side_figures["model"], side_figures["transistors"]
    print(f"peak_error_pct = {paired.percent_error(model_peak, top_peak):.2f}")
    print(f"residual_error_pct = {paired.percent_error(model_residual, top_residual):.2f}")
    print(f"run_s = {time.time() - started:.0f}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    lockrun.run_bench(main, "agree")
