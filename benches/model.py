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


def rtl_codes(lock_job, ratio):
    """Band and pump code that the RTL held at its lock flag in the lock run at this ratio."""
    result = lock_job.result()
    flags = result.rises("lock", after=RELEASE)
    if not flags.size:
        raise BenchError(f"N = {ratio}: the RTL's lock run never locked, so it chose no code")
    band, code = result.bus("band", flags[0]), result.bus("icp", flags[0])
    if band is None or code is None:
        raise BenchError(f"N = {ratio}: band or pump code unknown at the lock flag")
    return band, code


def bandwidth_run(fit, ratio, lock_job):
    """Paired runs from lock, with and without a 20 ps reference step, and |H| from their difference.

    The band and pump code are those that the RTL chose in its own lock run at this ratio."""
    band, code = rtl_codes(lock_job, ratio)
    rule, difference = fitting.trim_code(fit, band, ratio)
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
    return dict(ratio=ratio, band=band, code=code, rule=rule, difference=difference, vctrl=vctrl, bandwidth=bandwidth,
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


def lock_steps(result):
    """Start times of the controller's start-up steps in one lock run, from its outputs."""
    def first(times):
        return float(times[0]) if times.size else None

    held = first(result.falls("div_rst_n", after=RELEASE))
    search = first(result.rises("div_rst_n", after=held)) if held is not None else None
    release = first(result.rises("pfd_en", after=RELEASE))
    counts = np.concatenate([result.rises(name, after=RELEASE) for name in ("pre_lo", "pre_hi")])
    count_ends = np.concatenate([result.falls(name, after=RELEASE) for name in ("pre_lo", "pre_hi")])
    if release is not None:
        count_ends = count_ends[count_ends <= release]
    return dict(bias=RELEASE, search=search, counts=float(counts.min()) if counts.size else None,
                counts_end=float(count_ends.max()) if count_ends.size else None, release=release,
                lock=first(result.rises("lock", after=RELEASE)))


def lock_plot(result, ratio, corner_name, label, target, clip_ps=400):
    """The lock transient of one RTL run with its start-up steps marked: a PNG and a CSV beside it."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    steps = lock_steps(result)
    times, errors = fitting.nearest_errors(result.ref, result.div, steps["release"] or RELEASE)
    bands = [result.bus("band", when) for when in result.time]
    codes = [result.bus("icp", when) for when in result.time]
    locks = [result.level("lock", when) for when in result.time]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    table = target.with_suffix(".csv")
    with open(table, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["# " + label])
        out.writerow(["time_s", "vctrl_v", "band", "icp", "lock", "phase_error_s"])
        for when, vctrl, band, code, lock in zip(result.time, result.analog["vctrl"], bands, codes, locks):
            k = min(np.searchsorted(times, when), times.size - 1)
            error = f"{errors[k]:.6e}" if times.size and abs(times[k] - when) < 2e-9 else ""
            out.writerow([f"{when:.6e}", f"{vctrl:.6f}", band, code, lock, error])

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 6.4), dpi=90)
    micro = result.time * 1e6
    spans = [("bias wait", "bias", "search", "tab:gray"), ("band search", "search", "counts", "tab:blue"),
             ("gain counts (trim)", "counts", "counts_end", "tab:orange")]
    for axis in axes:
        for name, start, end, colour in spans:
            if steps[start] is not None and steps[end] is not None:
                axis.axvspan(steps[start] * 1e6, steps[end] * 1e6, color=colour, alpha=0.18,
                             label=name if axis is axes[0] else None)
        for name, colour in (("release", "tab:purple"), ("lock", "tab:green")):
            if steps[name] is not None:
                axis.axvline(steps[name] * 1e6, color=colour, linestyle="--", linewidth=1,
                             label=("release" if name == "release" else "lock flag") if axis is axes[0] else None)
        axis.grid(alpha=0.3)

    axes[0].plot(micro, result.analog["vctrl"] * 1e3, color="tab:red", linewidth=0.8)
    axes[0].set_ylabel("vctrl (mV)")
    axes[0].legend(fontsize=6, loc="lower right", ncol=2)
    axes[1].step(micro, bands, where="post", label="band")
    axes[1].step(micro, codes, where="post", color="tab:brown", label="trim code (icp)")
    axes[1].set_ylabel("code")
    axes[1].set_ylim(-0.5, 15.5)
    axes[1].legend(fontsize=6, loc="upper left")
    if steps["release"] is not None:
        band, code = result.bus("band", steps["release"]), result.bus("icp", steps["release"])
        axes[1].annotate(f"band {band}, trim code {code}", (steps["release"] * 1e6, code), fontsize=7,
                         xytext=(4, 4), textcoords="offset points")

    # Errors beyond the clip are drawn on its edge as triangles so the settling stays readable.
    error_ps = errors * 1e12
    inside = np.abs(error_ps) <= clip_ps
    axes[2].plot(times[inside] * 1e6, error_ps[inside], ".", markersize=1.5)
    axes[2].plot(times[~inside] * 1e6, np.sign(error_ps[~inside]) * clip_ps, "v", markersize=2, color="tab:gray")
    axes[2].axhline(LOCK_WINDOW * 1e12, color="grey", linestyle=":")
    axes[2].axhline(-LOCK_WINDOW * 1e12, color="grey", linestyle=":")
    axes[2].annotate(f"±{LOCK_WINDOW * 1e12:g} ps", (1, LOCK_WINDOW * 1e12), xycoords=("axes fraction", "data"),
                     ha="right", va="bottom", fontsize=7, color="grey")
    axes[2].set_ylim(-1.05 * clip_ps, 1.05 * clip_ps)
    axes[2].set_ylabel(f"phase error (ps)\nclipped at ±{clip_ps:g} ps")
    axes[2].set_xlabel("time from start (µs)")
    axes[0].set_title(f"Model lock from reset, N = {ratio}, {corner_name}: {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return table


def lock_job(fit, ratio, corner_name, target):
    """The main job: one lock from reset, its verdict against the lock_time row and its plot."""
    import tomllib

    with open(sim.LIMITS, "rb") as handle:
        limit = next(row["max"] for row in tomllib.load(handle)["spec"] if row["name"] == "lock_time") * 1e-6
    stop = 16e-6
    print(f"# lock from reset at N = {ratio}, {stop * 1e6:.0f} us on the model with the RTL", flush=True)
    result = lock_run(fit, ratio, tstop=stop, name=f"lock_plot{ratio}")
    try:
        locked, detail = lock_time(result, ratio)
    except BenchError as error:
        print(f"# {error}")
        locked, detail = None, {}
    steps = lock_steps(result)
    if steps["release"] is not None:
        band, code = result.bus("band", steps["release"]), result.bus("icp", steps["release"])
        print(f"band {band}, trim code {code}, loop released at {(steps['release'] - RELEASE) * 1e6:.2f} us")
    tail = result.time > result.time[-1] - 1e-6
    point = float(np.mean(result.analog["vctrl"][tail]))
    expected = fitting.lock_point(fit, band, ratio) if steps["release"] is not None else None
    print(f"lock point vctrl {point:.3f} V (mean of the last us" +
          (f", the fit's {expected:.3f} V)" if expected is not None else ")"))
    label = f"benches/model.py --lock-plot --ratio {ratio} --corner {corner_name}, {time.strftime('%Y-%m-%d')}"
    table = lock_plot(result, ratio, corner_name, label, target)
    shown = [path.resolve().relative_to(sim.ROOT) if path.resolve().is_relative_to(sim.ROOT) else path
             for path in (Path(target), table)]
    print(f"plot {shown[0]}, table {shown[1]}")
    if locked is None:
        print(f"no lock within {stop * 1e6:.0f} us, limit {limit * 1e6:g} us: not met")
        return 1
    print(f"lock flag at {detail['flag'] * 1e6:.2f} us, phase error within {LOCK_WINDOW * 1e12:g} ps "
          f"from {detail['settled'] * 1e6:.2f} us")
    verdict = "met" if locked <= limit else "not met"
    print(f"lock time {locked * 1e6:.2f} us, limit {limit * 1e6:g} us: {verdict}")
    return 0 if locked <= limit else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner name when signoff does not set one")
    # ngspice runs wait for a machine-wide slot (sim.machine_slot), so a busy machine keeps
    # one a core while an idle one, as in the faults check, runs the fit's bands six at once
    parser.add_argument("--jobs", type=int, default=6, help="ngspice processes side by side")
    parser.add_argument("--lock-plot", action="store_true",
                        help="only the main job: lock from reset at --ratio, its verdict and plot")
    parser.add_argument("--ratio", type=int, default=18, choices=range(9, 32), metavar="N",
                        help="N of the --lock-plot run, 9 to 31 (default 18)")
    parser.add_argument("--plot", default=None,
                        help="PNG of the --lock-plot run (default build/plots/model_lock_CORNER_nN.png)")
    parser.add_argument("--preset-study", action="store_true",
                        help="only the loop bench's 100 ps step on the model, with C1 preset errors")
    args = parser.parse_args()
    started = time.time()
    try:
        entry = sim.corner(args.corner)
    except sim.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    if args.lock_plot:
        print(f"# fitting the model at {entry['name']} from its block runs (ring, pump, filter, detector)",
              flush=True)
    fit, report = fitting.measure(entry["name"], args.jobs, log=lambda line: print(line, flush=True))
    print(f"fit_s = {time.time() - started:.0f}", flush=True)
    if args.lock_plot:
        target = args.plot or sim.ROOT / "build" / "plots" / f"model_lock_{entry['name']}_n{args.ratio}.png"
        return lock_job(fit, args.ratio, entry["name"], target)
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
        bandwidths = [pool.submit(bandwidth_run, fit, ratio, locks[ratio]) for ratio in RATIOS]
        quiet = waiting.submit(quiet_and_detect, fit, locks[QUIET_RATIO])
        lost = waiting.submit(lost_reference, fit, locks[QUIET_RATIO])

        figures = dict(figures_early)
        for job in bandwidths:
            found = job.result()
            n = found["ratio"]
            print(f"# bw at N = {n} with band {found['band']} and code {found['code']} from the RTL's lock run "
                  f"(the trim rule on the fit gives code {found['rule']}): Kvco {found['kvco'] / 1e9:.3f} GHz/V, "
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
        for row, pick in (("bw_min_mhz", min), ("bw_max_mhz", max), ("peaking_db", max)):
            key = "peaking_n{}_db" if row == "peaking_db" else "bw_n{}_mhz"
            n = pick(RATIOS, key=lambda ratio: figures[key.format(ratio)])
            print(f"# {row} at N = {n} with code {figures[f'code_n{n}']} from the RTL's lock run")

        worst = 0.0
        for ratio, job in locks.items():
            result = job.result()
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
