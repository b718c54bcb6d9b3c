#!/usr/bin/env python3
"""Model bench: fit the behavioural loop from this corner's block runs, then bandwidth, lock and monitor."""

import argparse
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import fit as fitting  # noqa: E402
from mbatspc import fractional, mismatch, model, noise, ring, sim  # noqa: E402
from mbatspc.measure import MeasureError  # noqa: E402
from mbatspc.waves import WaveError  # noqa: E402

RATIOS = (10, 18)
FREF = model.FREF
PHASE_STEP = 20e-12
SETTLE_BEFORE = 0.3e-6
RELEASE = 20e-9
WRITE_AT = 30e-9
LOCK_STOP = 18e-6
LOCK_WINDOW = 20e-12
QUIET = 50e-6
DETECT_AFTER = 4e-6
FREQUENCY_ERROR = 0.02
QUIET_RATIO = 10
GRID = np.logspace(np.log10(0.1e6), np.log10(20e6), 161)


class BenchError(RuntimeError):
    pass


def aligned_reference(fit, band, code, ratio, vctrl, folder_name):
    """Reference start and ring phase that put the first closed-loop edges in lock."""
    probe = model.run(fit, model.Fixed(band, code, ratio, pfd_on=None), 120e-9, vctrl0=vctrl,
                      name=f"{folder_name}_open")
    late = probe.div[probe.div > 60e-9]
    if late.size < 2:
        raise BenchError(f"open-loop run at N = {ratio} gave {probe.div.size} divided edges")
    return float(late[0])


def bandwidth_run(fit, ratio):
    """Paired runs from lock, with and without a 20 ps reference step, and |H| from their difference."""
    band = fitting.search_band(fit, ratio)
    code, difference = fitting.trim_code(fit, band, ratio)
    vctrl = fitting.lock_point(fit, band, ratio)
    if vctrl is None:
        raise BenchError(f"N = {ratio}: band {band} does not reach {ratio * FREF:.4e} Hz")
    start = aligned_reference(fit, band, code, ratio, vctrl, f"bw{ratio}")
    tail = fitting.R * fit["rscale"] * fitting.C1 * fit["cscale"]
    step_at = start + SETTLE_BEFORE
    tstop = step_at + 5 * tail + 0.5e-6
    mode = model.Fixed(band, code, ratio, pfd_on=start - 1e-9)
    runs = {}
    for label, steps in (("plain", ()), ("step", [(step_at, PHASE_STEP)])):
        reference = model.Reference(start=start, phase_steps=steps)
        runs[label] = model.run(fit, mode, tstop, reference=reference, vctrl0=vctrl, name=f"bw{ratio}_{label}")
    plain, stepped = runs["plain"].div, runs["step"].div
    count = min(plain.size, stepped.size)
    if count < 100 or abs(plain.size - stepped.size) > 1:
        raise BenchError(f"N = {ratio}: {plain.size} and {stepped.size} divided edges in the paired runs")
    shift = stepped[:count] - plain[:count]
    after = plain[:count] > step_at
    if np.max(np.abs(shift[~after])) > 1e-15:
        raise BenchError(f"N = {ratio}: the runs differ before the step")
    times, shift = plain[:count][after], shift[after]
    if abs(shift[-1] - PHASE_STEP) > 0.02 * PHASE_STEP:
        raise BenchError(f"N = {ratio}: the step response ends at {shift[-1] * 1e12:.3f} ps, not settled")

    magnitude = fitting.transfer(times, shift, PHASE_STEP, GRID)
    top = int(np.argmax(magnitude))
    fine = np.linspace(GRID[max(top - 2, 0)], GRID[min(top + 2, GRID.size - 1)], 201)
    fine_peak = float(np.max(fitting.transfer(times, shift, PHASE_STEP, fine)))
    bandwidth, peaking = fitting.bandwidth_and_peak(GRID, magnitude)
    peaking = max(peaking, 20 * np.log10(fine_peak))
    s_magnitude, point = fitting.closed_loop(fit, band, ratio, code, GRID)
    s_bandwidth, s_peaking = fitting.bandwidth_and_peak(GRID, s_magnitude)
    return dict(ratio=ratio, band=band, code=code, difference=difference, vctrl=vctrl, bandwidth=bandwidth,
                peaking=peaking, s_bandwidth=s_bandwidth, s_peaking=s_peaking, kvco=point["kvco"],
                icp=point["icp"], overshoot=float(np.max(shift) - PHASE_STEP), samples=int(after.sum()))


def lock_run(fit, ratio, tstop=LOCK_STOP, name=None, **extra):
    """Lock from reset with the RTL, N written in the first reference cycles."""
    return model.run(fit, "rtl", tstop, rst_release=RELEASE, writes=[(WRITE_AT, 0, ratio)],
                     name=name or f"lock{ratio}", **extra)


def lock_time(result, ratio):
    """The later of the lock flag and the time from which the phase error stays within 20 ps."""
    flags = result.rises("lock", after=RELEASE)
    if result.rises("cal_fail", after=RELEASE).size:
        raise BenchError(f"N = {ratio}: cal_fail rose during the lock run")
    enabled = result.rises("pfd_en", after=RELEASE)
    if not flags.size or not enabled.size:
        return None, dict(flag=None, settled=None)
    times, errors = fitting.nearest_errors(result.ref, result.div, enabled[-1])
    settled = fitting.settled_from(times, errors, LOCK_WINDOW)
    if settled is None:
        return None, dict(flag=flags[0], settled=None)
    return max(flags[0], settled) - RELEASE, dict(flag=flags[0] - RELEASE, settled=settled - RELEASE,
                                                   band=result.bus("band", result.time[-1] if result.time.size else flags[0]),
                                                   icp=result.bus("icp", flags[0]))


def far_ratio(fit):
    """Among N = 11 to 17, the ratio whose lock point lies furthest from vmid."""
    vmid = fit["pump"]["taps"][1]
    distance = {}
    for ratio in range(11, 18):
        band = fitting.search_band(fit, ratio)
        point = fitting.lock_point(fit, band, ratio)
        distance[ratio] = abs(point - vmid) if point is not None else 1.0
    return max(distance, key=distance.get)


def locked_at(lock_job):
    """Time at which the N = 10 lock run was locked, from its own job."""
    locked, _ = lock_time(lock_job.result(), QUIET_RATIO)
    if locked is None:
        raise BenchError(f"N = {QUIET_RATIO} did not lock within {LOCK_STOP * 1e6:.0f} us")
    return RELEASE + locked


def quiet_and_detect(fit, lock_job):
    """From the same start as the N = 10 lock run: 50 us of lock counting flags, then a 2 %
    frequency error with the pump cut, since a closed loop would follow and hide it."""
    begin = locked_at(lock_job)
    event = begin + QUIET
    result = lock_run(fit, QUIET_RATIO, tstop=event + DETECT_AFTER, name="quiet",
                      offset=[(event, FREQUENCY_ERROR)], pump_open=[(event, True)])
    false_flags = 0
    for flag in ("mon_flag", "ref_lost"):
        false_flags += int(np.count_nonzero(result.rises(flag, after=begin) < event))
        if result.level(flag, begin) == 1:
            false_flags += 1
    flagged = result.rises("mon_flag", after=event)
    return false_flags, (flagged[0] - event if flagged.size else None)


def lost_reference(fit, lock_job):
    """From the same start as the N = 10 lock run: the reference stops high in lock."""
    stop = locked_at(lock_job) + 0.5e-6 + 1e-9
    result = lock_run(fit, QUIET_RATIO, tstop=stop + DETECT_AFTER, name="lost",
                      reference=model.Reference(stops=[(stop, 1, None)]))
    flagged = result.rises("ref_lost", after=stop)
    return flagged[0] - stop if flagged.size else None


def preset_study(fit, offsets_mv=(0.0, 0.1, 0.17, 0.25), gains=(1.2, 1.3)):
    """The loop bench's case on the model: N = 10, code 5, a 100 ps step, with C1 preset off
    its lock point or the pump scaled, to tell a preset error from a higher loop gain."""
    import copy

    ratio, code = 10, 5
    band = fitting.search_band(fit, ratio)
    vctrl = fitting.lock_point(fit, band, ratio)
    cases = [(mv, 1.0) for mv in offsets_mv] + [(0.0, gain) for gain in gains]
    for mv, gain in cases:
        trial = copy.deepcopy(fit)
        for state in ("up", "dn"):
            trial["pump"][state] = [value * gain for value in trial["pump"][state]]
        c1 = vctrl + mv * 1e-3
        probe = model.run(trial, model.Fixed(band, code, ratio, pfd_on=None), 120e-9, vctrl0=vctrl, c1_0=c1,
                          name="preset_open")
        start = probe.div[probe.div > 60e-9][1] - 100e-12
        result = model.run(trial, model.Fixed(band, code, ratio, pfd_on=start - 1e-9), start + 62 / FREF,
                           reference=model.Reference(start=start), vctrl0=vctrl, c1_0=c1, name="preset")
        times, errors = fitting.nearest_errors(result.ref, result.div, start - 1e-9)
        errors = errors * 1e12
        k = int(np.flatnonzero(errors < 0)[0])
        zero = times[k - 1] + (times[k] - times[k - 1]) * errors[k - 1] / (errors[k - 1] - errors[k]) - times[0]
        print(f"# C1 {mv:+.2f} mV from lock, pump x{gain:.2f}: first {errors[0]:.1f} ps, zero crossing "
              f"{zero * 1e9:.1f} ns, far-side peak {errors[:60].min():.2f} ps, e(40) {errors[40]:.2f} ps", flush=True)


def lock_plot(result, ratio, corner_name, label):
    """The lock transient of one RTL run: CSV under build and a PNG in doc/plots."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    enabled = result.rises("pfd_en", after=RELEASE)
    times, errors = fitting.nearest_errors(result.ref, result.div, enabled[-1] if enabled.size else RELEASE)
    folder = sim.workdir("model", corner_name)
    table = folder / f"model_lock_{corner_name}.csv"
    bands = [result.bus("band", when) for when in result.time]
    locks = [result.level("lock", when) for when in result.time]
    with open(table, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["# " + label])
        out.writerow(["time_s", "vctrl_v", "band", "lock", "phase_error_s"])
        for when, vctrl, band, lock in zip(result.time, result.analog["vctrl"], bands, locks):
            k = min(np.searchsorted(times, when), times.size - 1)
            error = f"{errors[k]:.6e}" if abs(times[k] - when) < 2e-9 else ""
            out.writerow([f"{when:.6e}", f"{vctrl:.6f}", band, lock, error])

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 6.4), dpi=90)
    micro = result.time * 1e6
    axes[0].plot(micro, result.analog["vctrl"] * 1e3, color="tab:red")
    axes[0].set_ylabel("vctrl (mV)")
    axes[1].step(micro, bands, where="post")
    axes[1].set_ylabel("band")
    axes[2].step(micro, locks, where="post", color="tab:green")
    axes[2].set_ylabel("lock")
    axes[3].plot(times * 1e6, np.clip(errors * 1e12, -400, 400), ".", markersize=1.5)
    axes[3].axhline(20, color="grey", linestyle=":")
    axes[3].axhline(-20, color="grey", linestyle=":")
    axes[3].set_ylim(-420, 420)
    axes[3].set_ylabel("phase error (ps)")
    axes[3].set_xlabel("time from start (µs)")
    axes[0].set_title(f"Model lock from reset, N = {ratio}, {corner_name}: {label}", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    target = sim.ROOT / "doc" / "plots" / f"model_lock_{corner_name}.png"
    figure.savefig(target)
    print(f"# lock plot {target}, table {table}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner name when signoff does not set one")
    # ngspice runs wait for a machine-wide slot (sim.machine_slot), so a busy machine keeps
    # one a core while an idle one, as in the faults check, runs the fit's bands six at once
    parser.add_argument("--jobs", type=int, default=6, help="ngspice processes side by side")
    parser.add_argument("--lock-plot", action="store_true", help="only the lock transient plot, N = 18")
    parser.add_argument("--preset-study", action="store_true",
                        help="only the loop bench's 100 ps step on the model, with C1 preset errors")
    args = parser.parse_args()
    started = time.time()
    entry = sim.corner(args.corner)

    fit, report = fitting.measure(entry["name"], args.jobs, log=lambda line: print(line, flush=True))
    print(f"fit_s = {time.time() - started:.0f}", flush=True)
    if args.lock_plot:
        result = lock_run(fit, 18, tstop=16e-6, name="lock_plot")
        locked, _ = lock_time(result, 18)
        print(f"lock_us = {locked * 1e6:.3f}" if locked is not None else "# no lock within the run")
        lock_plot(result, 18, entry["name"], f"benches/model.py --lock-plot, {time.strftime('%Y-%m-%d')}")
        return 0
    if args.preset_study:
        preset_study(fit)
        return 0

    # The mismatch sweep and the noise budget need only the fit, so they run beside
    # the model runs; their lines are printed once each has finished.
    side = ThreadPoolExecutor(2)
    side_logs = {"mismatch": [], "noise": []}
    mismatch_job = side.submit(mismatch.run, fit, entry, min(args.jobs, 4), log=side_logs["mismatch"].append)
    noise_job = None
    if entry["name"] == "tt":
        noise_job = side.submit(noise.budget, fit, entry, min(args.jobs, 2), log=side_logs["noise"].append)
        figures_early = fractional.loop_noise(fit)
    else:
        figures_early = {}

    far = far_ratio(fit)
    model.set_jobs(args.jobs)
    pulse = report["pulse"]
    static = abs(pulse["offset_charge"]) / (0.5 * (pulse["gain_up"] + pulse["gain_dn"]))
    for ratio in (*RATIOS, far):
        band = fitting.search_band(fit, ratio)
        code, difference = fitting.trim_code(fit, band, ratio)
        point = fitting.lock_point(fit, band, ratio)
        print(f"# N = {ratio}: band {band}, trim code {code} (D = {difference:.1f}), lock point "
              f"{point if point is None else round(point, 4)} V")

    # The quiet and lost-reference runs wait on the N = 10 lock run in their own
    # threads, so the pool has a thread for each of them beside the ngspice jobs.
    with ThreadPoolExecutor(args.jobs + 2) as pool, ThreadPoolExecutor(2) as waiting:
        locks = {ratio: pool.submit(lock_run, fit, ratio) for ratio in (*RATIOS, far)}
        frac_lines = []
        frac_job = pool.submit(fractional.run, fit, entry, log=frac_lines.append)
        bandwidths = [pool.submit(bandwidth_run, fit, ratio) for ratio in RATIOS]
        quiet = waiting.submit(quiet_and_detect, fit, locks[QUIET_RATIO])
        lost = waiting.submit(lost_reference, fit, locks[QUIET_RATIO])

        figures = dict(figures_early)
        for job in bandwidths:
            found = job.result()
            n = found["ratio"]
            print(f"# N = {n}: band {found['band']}, code {found['code']}, Kvco {found['kvco'] / 1e9:.3f} GHz/V, "
                  f"Icp {found['icp'] * 1e6:.2f} uA, overshoot {found['overshoot'] * 1e12:.3f} ps "
                  f"after a 20 ps step", flush=True)
            figures[f"band_n{n}"] = found["band"]
            figures[f"code_n{n}"] = found["code"]
            figures[f"bw_n{n}_mhz"] = found["bandwidth"] / 1e6
            figures[f"peaking_n{n}_db"] = found["peaking"]
            figures[f"bw_s_n{n}_mhz"] = found["s_bandwidth"] / 1e6
            figures[f"peaking_s_n{n}_db"] = found["s_peaking"]
        figures["bw_min_mhz"] = min(figures[f"bw_n{n}_mhz"] for n in RATIOS)
        figures["bw_max_mhz"] = max(figures[f"bw_n{n}_mhz"] for n in RATIOS)
        figures["peaking_db"] = max(figures[f"peaking_n{n}_db"] for n in RATIOS)

        worst = 0.0
        for ratio, job in locks.items():
            result = job.result()
            if result.reversals:
                print(f"# N = {ratio}: {len(result.reversals)} d_cosim time reversals, the largest "
                      f"{max(result.reversals) * 1e12:.1f} ps")
            locked, detail = lock_time(result, ratio)
            if locked is None:
                print(f"# N = {ratio}: no lock within {LOCK_STOP * 1e6:.0f} us (flag {detail['flag']})")
                locked = LOCK_STOP - RELEASE
            else:
                print(f"# N = {ratio}: lock flag at {detail['flag'] * 1e6:.3f} us, phase error within 20 ps "
                      f"from {detail['settled'] * 1e6:.3f} us, band {detail['band']}, code {detail['icp']}")
            figures[f"lock_n{ratio}_us"] = locked * 1e6
            worst = max(worst, locked)
        figures["lock_us"] = worst * 1e6
        figures["lock_far_ratio"] = far

        false_flags, frequency_detect = quiet.result()
        lost_detect = lost.result()
        for label, value in (("frequency", frequency_detect), ("lost reference", lost_detect)):
            if value is None:
                print(f"# no flag after the {label} event within {DETECT_AFTER * 1e6:.0f} us")
        detects = [DETECT_AFTER if v is None else v for v in (frequency_detect, lost_detect)]
        figures["detect_freq_us"] = detects[0] * 1e6
        figures["detect_lost_us"] = detects[1] * 1e6
        figures["detect_us"] = max(detects) * 1e6
        figures["false_flags"] = false_flags
        figures["static_phase_nominal_ps"] = static * 1e12

        # fractional mode at N = 14.25 from reset
        try:
            figures.update(frac_job.result())
        finally:
            for line in frac_lines:
                print(line, flush=True)

    # PFD and pump with mismatch at every corner; the jitter estimate at the typical
    # corner only, where the specification sets it
    for label, job in (("mismatch", mismatch_job), ("noise", noise_job)):
        if job is None:
            print("# noise budget: run at tt only, where the jitter row is set")
            continue
        try:
            found = job.result()
        finally:
            for line in side_logs[label]:
                print(line, flush=True)
        figures.update(found)
    side.shutdown()

    sim.print_figures(figures, started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, fitting.FitError, sim.SimulationError, MeasureError, WaveError,
            mismatch.MismatchError, noise.NoiseError, ring.RingError, fractional.FractionalError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
