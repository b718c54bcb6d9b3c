#!/usr/bin/env python3
"""Logic bench: mbatspc_ctrl closed around a behavioural loop, case by case, and its reset test."""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import sim  # noqa: E402
from mbatspc.trim import code_for  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = [ROOT / "tests" / "rtl" / name for name in ("plant.sv", "ideal_plant.sv", "logic_tb.sv")]
RESET_BENCH = ROOT / "tests" / "rtl" / "reset_tb.sv"
FREF = 250e6
VMID = 0.35
TAPS = (0.25, 0.45)
WINDOW = (0.20, 0.50)
TRIM_COUNT = 512
# scenarios that the model can run, with their length; the rest need a divided clock of fixed
# phase or the register port, and the calibration cases go on the plant to keep the bench short
MODEL_MICROSECONDS = {"lock": 13.5, "unreachable": 10, "lost_returned": 28, "rewrite": 26, "slow_slip": 19,
                      "no_reference": 3.5}
CASE_LINE = re.compile(r"^case (\w+) (pass|fail)((?:\s.*)?)$")
# cases that drive div_out themselves or need only the sequence run on the ideal loop, which is
# about thirty times cheaper than the plant
IDEAL_SCENARIOS = {"locked_phase", "half_rate", "stopped_high", "stopped_low", "divider_stopped", "refused",
                   "count_read", "rewrite_sweep", "enable_sweep", "rewrite_at", "manual_settings",
                   "enable_in_lock", "run_without_lock", "monitor_relock"}
ENGINES = {"model": "the model (RTL in ngspice)", "plant": "the Icarus plant", "ideal": "the Icarus ideal loop"}


class LogicError(RuntimeError):
    pass


# band plans

@dataclass
class BandPlan:
    """Ring frequency of each band: an S-shaped cubic about its centre at vmid.

    Over the window the curve is centre * (1 + swing * (1.12 x - 0.12 x^3)) with
    x = (vctrl - 0.35) / 0.15, so the gain at the window's ends is 0.68 of that at
    vmid, as in the first transistor ring. Beyond the window it goes on straight,
    as the model's oscillator does."""
    centres: list
    swings: list

    def coefficients(self, band):
        centre, swing = self.centres[band], self.swings[band]
        return [centre, 1.12 * swing * centre, 0.0, -0.12 * swing * centre]

    def frequency(self, band, vctrl):
        a0, a1, a2, a3 = self.coefficients(band)
        x = (vctrl - VMID) / 0.15
        edge = min(1.0, max(-1.0, x))
        inside = a0 + a1 * edge + a2 * edge ** 2 + a3 * edge ** 3
        return inside + (a1 + 2 * a2 * edge + 3 * a3 * edge ** 2) * (x - edge)

    def scaled(self, factor):
        return BandPlan([c * factor for c in self.centres], list(self.swings))

    def text(self):
        return "".join(" ".join(f"{c:.9e}" for c in self.coefficients(band)) + "\n" for band in range(16))


def graded_plan(lowest=1.95e9, step=1.085, swing=0.10):
    """Sixteen bands an equal ratio apart, each tuning 2 * swing of its centre over the window."""
    return BandPlan([lowest * step ** band for band in range(16)], [swing] * 16)


def search_band(plan, ratio):
    """The band whose count at vmid lies nearest the target; a tie goes to the faster band."""
    target = ratio * FREF
    errors = [abs(plan.frequency(band, VMID) - target) for band in range(16)]
    return min(range(16), key=lambda band: (errors[band], -band))


def counts(plan, band, ratio):
    """Divided edges over the trim's 512 reference cycles at vlo and at vhi."""
    return tuple(TRIM_COUNT * plan.frequency(band, v) / (ratio * FREF) for v in TAPS)


def gain(plan, band, ratio):
    low, high = counts(plan, band, ratio)
    return high - low


def reachable(plan, band, ratio):
    """The controller's reach test: both counts extrapolated by D/4 to 0.20 and 0.50 V."""
    low, high = counts(plan, band, ratio)
    d = high - low
    return d > 0 and low - d / 4 <= TRIM_COUNT <= high + d / 4


def scale_to(plan, band, vctrl, frequency):
    """The plan scaled so that band reaches frequency at vctrl."""
    return plan.scaled(frequency / plan.frequency(band, vctrl))


# cases

@dataclass
class Case:
    label: str
    scenario: str
    plan: BandPlan = None
    ratio: int = 10
    args: dict = field(default_factory=dict)
    note: str = ""
    top: float = None
    bands: tuple = ()
    codes: tuple = ()
    engine: str = ""

    def __post_init__(self):
        if not self.engine:
            self.engine = "model" if self.scenario in MODEL_MICROSECONDS else \
                "ideal" if self.scenario in IDEAL_SCENARIOS else "plant"


def expected(case):
    """Fill in the band the search must choose, the gain count and the codes that D +-1.5 allow."""
    band = search_band(case.plan, case.ratio)
    d = gain(case.plan, band, case.ratio)
    case.bands = (band,)
    case.codes = tuple(sorted({code_for(d + shift) for shift in (-1.5, 0.0, 1.5)}))
    case.args = dict(case.args, gain=round(d))
    case.note = case.note or f"band {band}, D = {d:.1f}"
    return case


def settings(case):
    """The expected band, codes and gain handed to the testbench, which checks them itself at every point."""
    expected(case)
    case.args = dict(case.args, band=case.bands[0], code_min=min(case.codes), code_max=max(case.codes))
    case.bands, case.codes = (), ()
    return case


def check_setting(case, band, code):
    """Problems with the band and code that a lock case ended with."""
    problems = []
    if case.bands and band not in case.bands:
        problems.append(f"band {band}, not {'/'.join(map(str, case.bands))}")
    if case.codes and code not in case.codes:
        problems.append(f"code {code}, not {'/'.join(map(str, case.codes))}")
    return problems


def case_list():
    nominal = graded_plan()
    narrow = graded_plan(lowest=3.5e9 / 1.04 ** 8, step=1.04, swing=0.05)
    found = []

    # the trim's counts pass 512 at vhi in each of these
    for ratio in (10, 14, 18):
        case = expected(Case(f"lock_n{ratio}", "lock", nominal, ratio))
        low, high = counts(nominal, case.bands[0], ratio)
        assert high > TRIM_COUNT
        case.note += f", counts {low:.0f} and {high:.0f}"
        found.append(case)

    # calibration limits
    unreachable = scale_to(nominal, 15, WINDOW[1], 4.0e9)
    assert not reachable(unreachable, 15, 18)
    found.append(Case("no_band_reaches", "unreachable", unreachable, 18, note="band 15 at 4.0 GHz at 0.50 V"))
    top = scale_to(nominal, 15, 0.47, 18 * FREF)
    assert search_band(top, 18) == 15 and reachable(top, 15, 18)
    found.append(expected(Case("window_top", "lock", top, 18, note="target at 0.47 V in band 15", engine="plant")))
    bottom = scale_to(nominal, 0, 0.23, 10 * FREF)
    assert search_band(bottom, 10) == 0 and reachable(bottom, 0, 10)
    found.append(expected(Case("window_bottom", "lock", bottom, 10, note="target at 0.23 V in band 0",
                               engine="plant")))

    # trim ends and counts past 512
    steep = expected(Case("trim_code0", "lock", graded_plan(swing=0.16), 14, engine="plant"))
    assert steep.codes == (0,)
    found.append(steep)
    shallow = expected(Case("trim_code15", "lock", narrow, 14, engine="plant"))
    assert shallow.codes == (15,)
    found.append(shallow)

    # watchdog
    for phase in (0.0, 0.7, 1.9, 3.1):
        found.append(Case(f"watchdog_phase_{phase:.1f}ns", "locked_phase", nominal, 10,
                          {"phase": phase}, "div_out at the reference rate"))
    found.append(Case("watchdog_half_rate", "half_rate", nominal, 10, note="div_out at 125 MHz"))
    found.append(Case("reference_stopped_high", "stopped_high", nominal, 10))
    found.append(Case("reference_stopped_low", "stopped_low", nominal, 10))
    found.append(Case("divider_stopped_while_flagged", "divider_stopped", nominal, 10))
    found.append(Case("reference_lost_returned", "lost_returned", nominal, 10))
    found.append(Case("no_reference_from_reset", "no_reference", nominal, 10))

    # registers and sequence
    found.append(Case("ratio_written_in_lock", "rewrite", nominal, 14, note="N = 10, then 14"))
    found.append(Case("ratio_refused", "refused", nominal, 10))
    found.append(Case("count_read_across_update", "count_read", nominal, 10))

    # restarts at every step of the search and the trim: N = 18 written in lock at 14, then 14
    # written again k cycles later, for every k near a step boundary and on a grid
    found.append(settings(Case("restart_sweep", "rewrite_sweep", nominal, 14, {"first": 18, "near": 3, "every": 128},
                               "N = 18, then 14 after k cycles, k over the search and trim")))
    found.append(settings(Case("restart_sweep_manual_band", "rewrite_sweep", nominal, 14,
                               {"first": 14, "near": 3, "every": 128, "manual": None},
                               "band 7 manual, N = 14 again after k cycles of the trim")))
    found.append(settings(Case("restart_stale_search_done", "rewrite_at", nominal, 14,
                               {"from": 10, "first": 14, "every": 286},
                               "lock at 10, N = 14, and 14 again 286 cycles into the search")))

    # the enable
    found.append(settings(Case("enable_sweep", "enable_sweep", nominal, 10, {"near": 1, "every": 128},
                               "CONTROL = 0 in lock and k cycles into the search and trim, 1 a microsecond later")))
    found.append(settings(Case("enable_in_lock", "enable_in_lock", nominal, 10, {"hold": 1250},
                               "CONTROL = 0 in lock at N = 10, 1 again after 5 us")))

    # settings, retries and the monitor
    found.append(settings(Case("manual_settings", "manual_settings", nominal, 14,
                               note="band 7 and code 12 manual at N = 14, then the search again")))
    found.append(Case("run_without_lock", "run_without_lock", unreachable, 18,
                      note="no band reaches N = 18, so every release times out"))
    found.append(Case("monitor_quiet_relock", "monitor_relock", nominal, 10, {"step": 12},
                      "reference 12 % up in lock at N = 10"))

    # slow slip: the band tops 0.2 % above the target, and the reference then steps up 0.5 %
    slip = scale_to(nominal, 15, WINDOW[1], 14 * FREF * 1.002)
    assert search_band(slip, 14) == 15
    found.append(Case("slow_slip", "slow_slip", slip, 14, {"step": 0.5}, "0.3 % short after the step",
                      top=WINDOW[1]))
    return found


# model runs

RELEASE = 20e-9
LOCK_WINDOW = 13.5e-6
RELOCK_WINDOW = 12e-6
EVENT = 14e-6


def phase_error_at(ref, div, when):
    """The last divided rise at or before when, minus the reference rise nearest it."""
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    before = div[div <= when]
    if ref.size < 2 or before.size == 0:
        raise LogicError(f"no divided and reference edges to compare at {when:.4e} s")
    edge = before[-1]
    nearest = ref[np.argmin(np.abs(ref - edge))]
    if abs(edge - nearest) > 1.0 / FREF:
        raise LogicError(f"no reference edge within a period of the divided edge at {edge:.4e} s")
    return edge - nearest


def prepare_model(folder):
    """Typical header and the leaf cells for the model's deck, written in our own folder.

    The bench has no corner and no cells of signoff's, and the model would otherwise
    write these files into a folder that other benches share."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(sim.header_text(sim.corner("tt")))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{leaf}.sp").read_text() + "\n" for leaf in sim.LEAVES))
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(netlist)


def model_fit(case):
    from mbatspc import model
    fit = model.example_fit("tt")
    fit["ring"] = {band: case.plan.coefficients(band) for band in range(16)}
    if case.top is not None:
        # the pump's up current ends at the band's top, so that the top is a hard limit
        fit["pump"]["up_shape"] = ([0.0, case.top - 0.005, case.top, fit["vdd"]], [1.0, 1.0, 0.0, 0.0])
    return fit


def first(times):
    return float(times[0]) if len(times) else None


def model_case(case, folder):
    """Run one case on the model with the RTL inside; (passed, detail)."""
    from mbatspc import model
    fit = model_fit(case)
    writes = [(RELEASE + 10e-9, 0, case.ratio)] if case.ratio != 10 and case.scenario != "rewrite" else []
    reference = model.Reference()
    event = RELEASE + EVENT
    tstop = RELEASE + LOCK_WINDOW
    if case.scenario == "unreachable":
        tstop = RELEASE + 10e-6
    elif case.scenario == "lost_returned":
        reference = model.Reference(stops=[(event, 0, event + 2e-6)])
        tstop = event + 2e-6 + RELOCK_WINDOW
    elif case.scenario == "rewrite":
        writes = [(event, 0, case.ratio)]
        tstop = event + RELOCK_WINDOW
    elif case.scenario == "slow_slip":
        reference = model.Reference(changes=[(event, case.args["step"])])
        tstop = event + 5e-6
    elif case.scenario == "no_reference":
        reference = model.Reference(stops=[(0.0, 0, None)])
        tstop = RELEASE + 3.5e-6
    run = model.run(fit, "rtl", tstop, reference=reference, rst_release=RELEASE, writes=writes,
                    folder=folder, name=case.label)

    problems, figures = [], []
    locks = run.rises("lock")
    fails = run.rises("cal_fail")
    lost = run.rises("ref_lost")
    end = float(run.time[-1])

    def expect(condition, what):
        if not condition:
            problems.append(what)

    if case.scenario == "lock":
        lock = first(locks)
        expect(lock is not None, f"no lock within {LOCK_WINDOW * 1e6:.1f} us")
        if lock is not None:
            error = phase_error_at(run.ref, run.div, lock)
            figures += [f"lock_us = {(lock - RELEASE) * 1e6:.3f}", f"lock_error_ps = {error * 1e12:.1f}"]
            expect(abs(error) <= 20e-12, "phase error at the flag over 20 ps")
        expect(not len(fails), "cal_fail")
        expect(run.level("lock", end) == 1, "lock lost before the end")
        expect(3 * run.bus("p", end) + run.bus("s", end) == case.ratio, "divider ratio")
        problems += check_setting(case, run.bus("band", end), run.bus("icp", end))
        figures.append(f"band = {run.bus('band', end)} code = {run.bus('icp', end)}")
    elif case.scenario == "unreachable":
        expect(len(fails) > 0, "no cal_fail")
        expect(not len(locks), "lock")
        if len(fails):
            figures.append(f"cal_fail_us = {(fails[0] - RELEASE) * 1e6:.3f}")
    elif case.scenario == "lost_returned":
        expect(first(locks) is not None and first(locks) < event, "no first lock")
        flagged = first(lost[lost > event]) if len(lost) else None
        expect(flagged is not None and flagged - event < 1e-6, "flag late or missing")
        back = run.falls("ref_lost", after=event)
        relock = first(locks[locks > event + 2e-6])
        expect(len(back) > 0 and back[0] < event + 2.5e-6, "flag after return")
        expect(relock is not None, "no lock after return")
        if flagged is not None:
            figures.append(f"detect_ns = {(flagged - event) * 1e9:.1f}")
            expect(run.level("pfd_en", flagged + 50e-9) == 0 and run.level("pre_mid", flagged + 50e-9) == 1,
                   "pfd_en or vmid while lost")
        if relock is not None:
            figures.append(f"relock_us = {(relock - event - 2e-6) * 1e6:.3f}")
    elif case.scenario == "rewrite":
        expect(first(locks) is not None and first(locks) < event, "no first lock")
        relock = first(locks[locks > event + 100e-9])
        expect(run.level("lock", event + 100e-9) == 0, "still locked after the write")
        expect(relock is not None, "no lock at the new N")
        expect(3 * run.bus("p", end) + run.bus("s", end) == case.ratio, "divider ratio")
        if relock is not None:
            figures.append(f"relock_us = {(relock - event) * 1e6:.3f}")
    elif case.scenario == "slow_slip":
        expect(first(locks) is not None and first(locks) < event, "no first lock")
        drop = run.falls("lock", after=event)
        expect(len(drop) > 0, "lock held while slipping")
        if len(drop):
            figures.append(f"drop_us = {(drop[0] - event) * 1e6:.3f}")
    elif case.scenario == "no_reference":
        start = first(run.div)
        flagged = first(lost)
        expect(start is not None, "div_out never started")
        expect(flagged is not None and start is not None and flagged - start < 3e-6, "flag late or missing")
        if flagged is not None and start is not None:
            figures.append(f"detect_us = {(flagged - start) * 1e6:.3f}")
            expect(run.level("pfd_en", flagged + 50e-9) == 0 and run.level("pre_mid", flagged + 50e-9) == 1,
                   "pfd_en or vmid")
    else:
        raise LogicError(f"no model form of {case.scenario}")
    return not problems, " ".join([f"[{p}]" for p in problems] + figures)


# Icarus runs

def compile_bench(folder, ideal=False):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / ("logic_tb_ideal.vvp" if ideal else "logic_tb.vvp")
    command = ["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-o", str(image), "-s", "logic_tb",
               f"-Plogic_tb.IDEAL={int(ideal)}"]
    command += [str(p) for p in RTL + BENCH]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise LogicError(f"iverilog failed: {result.stderr.strip()[:400]}")
    return image


def parse_case(text, scenario):
    """The verdict line of one run; a run without exactly one line for its scenario fails."""
    found = [m for m in (CASE_LINE.match(line.strip()) for line in text.splitlines()) if m]
    if len(found) != 1 or found[0].group(1) != scenario:
        raise LogicError(f"no verdict for {scenario}")
    return found[0].group(2) == "pass", found[0].group(3).strip()


def run_case(case, image, folder, timeout=900):
    folder.mkdir(parents=True, exist_ok=True)
    bands = folder / "bands.txt"
    bands.write_text(case.plan.text())
    command = ["vvp", "-n", str(image), f"+case={case.scenario}", f"+bands={bands}", f"+ratio={case.ratio}"]
    command += [f"+{key}" if value is None else f"+{key}={value}" for key, value in case.args.items()]
    start = time.time()
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=timeout)
        text = result.stdout + result.stderr
    except subprocess.TimeoutExpired:
        text = f"timed out after {timeout} s"
    (folder / "run.log").write_text(text)
    try:
        passed, detail = parse_case(text, case.scenario)
    except LogicError as error:
        return False, str(error), time.time() - start, False
    figures = " ".join(line.strip() for line in text.splitlines() if " = " in line)
    setting = re.search(r"^band = (\d+) code = (\d+)$", text, re.M)
    if case.bands or case.codes:
        problems = check_setting(case, *map(int, setting.groups())) if setting else ["no band and code"]
        passed = passed and not problems
        detail = " ".join([detail] + [f"[{p}]" for p in problems]).strip()
    return passed, " ".join(x for x in (detail, figures) if x), time.time() - start, True


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb"] + [str(p) for p in RTL + [RESET_BENCH]]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on the reset test: {result.stderr.strip()[:400]}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise LogicError("the reset test printed no count of unknown outputs")
    for line in result.stdout.splitlines():
        if line.startswith("unknown output:"):
            print(line)
    return int(found[0])


def run_on_model(case, folder):
    """(passed, detail, seconds, ran) of a model case; a run that breaks fails and is reported."""
    from mbatspc.model import ModelError
    start = time.time()
    try:
        passed, detail = model_case(case, folder)
        return passed, detail, time.time() - start, True
    except (ModelError, sim.SimulationError, LogicError, OSError) as error:
        return False, f"[run failed: {str(error)[:300]}]", time.time() - start, False


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="ignored: the logic has no corner")
    parser.add_argument("--jobs", type=int, default=3, help="simulations side by side")
    parser.add_argument("--only", default="", help="comma-separated case labels")
    parser.add_argument("--plant", action="store_true", help="run the model's cases on the Icarus plant too")
    args = parser.parse_args()

    folder = sim.workdir("logic", "tt")
    start = time.time()
    try:
        unknowns = reset_test(folder / "reset")
        images = {"plant": compile_bench(folder / "icarus"), "ideal": compile_bench(folder / "icarus", ideal=True)}
        prepare_model(folder / "model")
    except (LogicError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    cases = case_list()
    if args.only:
        wanted = set(args.only.split(","))
        cases = [c for c in cases if c.label in wanted]
    runs = [(c, c.engine) for c in cases]
    if args.plant:
        runs += [(c, "plant") for c in cases if c.engine == "model"]

    # longest first, so that two workers finish together
    runs.sort(key=lambda item: -MODEL_MICROSECONDS.get(item[0].scenario, 1.0) if item[1] == "model"
              else -0.8 if item[0].scenario.endswith("sweep") else -0.5)

    def work(item):
        case, engine = item
        if engine == "model":
            return run_on_model(case, folder / "model" / case.label)
        return run_case(case, images[engine], folder / "icarus" / case.label)

    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        results = list(pool.map(work, runs))

    failures = 0
    broken = 0
    for (case, engine), (passed, detail, seconds, ran) in sorted(zip(runs, results), key=lambda r: cases.index(r[0][0])):
        failures += not passed
        broken += not ran
        where = ENGINES[engine]
        note = f" ({case.note})" if case.note else ""
        print(f"case {case.label}: {'pass' if passed else 'fail'} on {where}{note}, {seconds:.0f} s; {detail}")
    print(f"failures = {failures}")
    print(f"cases = {len(runs)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"run_s = {time.time() - start:.0f}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
