"""Runs of the lockc and agree benches at N = 10: the ring band and pump fitted at the lock
point, the split settling run, and paired runs of the transistor top and of the model."""

import argparse
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fit as fitting
from . import measure, model, paired, ring, sim, top, trim
from .waves import read_waves

RATIO = top.RATIO
FREF = top.FREF
PERIOD = 1 / FREF
STEP_PS = 2               # 2 ps served the whole loop at N = 10 (doc/run_time.rst)
C1, C2 = fitting.C1, fitting.C2

SETTLE_ERROR = 100e-12    # phase error at the start of the settling run
SETTLE_CYCLES = 120
OFFSET = 20e-12           # lockc's reference offset, each way
LOCK_CYCLES = 10
PHASE_STEP = 20e-12
# The agreement's model runs step at 5 ps, not the model's usual 50 ps. Their figures still
# drift by about 0.05 ps each time the step is halved below 5 ps (doc/agreement.rst).
AGREE_STEP = 5e-12
STEP_EDGE = 2             # reference edges in lock before the step
# divided edges kept from the step on: the residual is e(40), and the far-side peak lay at
# k = 32 to 40 on both sides at every corner in the CI run of 33bff0d, each side's e(k)
# lower at k = 41 than at its peak (doc/agreement.rst)
AFTER = 42
SPLIT_SAMPLE = 2e-12
# With the transistor pump on vctrl, maximum steps of 50, 10 and 5 ps each stopped some
# trial run with "timestep too small" at the end of a pump pulse, with trap or gear at the
# default chgtol. Gear with chgtol near the node charges (1e-16 C) passes at 10 ps: over
# 28 cycles of the ss settling run its phase errors lay within 0.15 ps of trap at 2 ps,
# in under half the time (doc/run_time.rst).
SPLIT_MAX_STEP = 10e-12
SPLIT_OPTIONS = ".options method=gear chgtol=1e-16"


class BenchError(RuntimeError):
    pass


# ring band at the lock point

@dataclass
class Band:
    band: int
    coefficients: list
    residual: float
    rows: list
    runs: list


def nominal_band(target):
    return int(np.clip(round(np.log(target / 1.85e9) / np.log(ring.BAND_RATIO)), 0, 15))


def ring_band(corner_name, jobs, name, target=RATIO * FREF, log=print):
    """The band whose curve passes target nearest vmid, with its neighbours run, and its cubic.

    Each band runs at the ring bench's five points with its loop loads and the bias block.
    lockc and agree ask for the same band at a corner, so it runs once for both (shared)."""
    entry = sim.corner(corner_name)
    band = sim.shared("ring_band", entry["name"], (target, jobs), sim.corner_texts(entry),
                      lambda: _ring_band(corner_name, jobs, name, target), log)
    log(f"# ring: bands {sorted(band.runs)} run, band {band.band} chosen, cubic residual "
        f"{band.residual * 100:.3f} %")
    return band


def _ring_band(corner_name, jobs, name, target):
    rows = {}

    def run(bands):
        bands = [b for b in bands if b in ring.BANDS and b not in rows]
        with ThreadPoolExecutor(max(1, min(jobs, len(bands) or 1))) as pool:
            for band, found in zip(bands, pool.map(lambda b: ring.run_band(b, ring.WINDOW, corner_name,
                                                                           name=name), bands)):
                rows[band] = found

    centre = nominal_band(target)
    run([centre - 1, centre, centre + 1])
    for _ in range(16):
        curves = ring.curves([row for found in rows.values() for row in found])
        # walk a band per process at once, since a far corner (ss) lies four bands off
        if all(f[-1] < target for _, f in curves.values()) and max(rows) < 15:
            run([max(rows) + 1 + k for k in range(max(1, jobs))])
            continue
        if all(f[0] > target for _, f in curves.values()) and min(rows) > 0:
            run([min(rows) - 1 - k for k in range(max(1, jobs))])
            continue
        band, _, _ = ring.gain_at([row for found in rows.values() for row in found], target)
        missing = [b for b in (band - 1, band + 1) if b in ring.BANDS and b not in rows]
        if not missing:
            break
        run(missing)
    v, f = ring.curves(rows[band])[band]
    coefficients, residual = fitting.fit_band(v, f)
    return Band(band, coefficients, residual, rows[band], sorted(rows))


def lock_guess(band):
    vctrl = fitting.lock_point({"ring": {band.band: band.coefficients}}, band.band, RATIO)
    if vctrl is None:
        raise BenchError(f"band {band.band} does not reach {RATIO * FREF:.4e} Hz over 0.20 to 0.50 V")
    return vctrl


def matched_curve(coefficients, preset):
    """The band's cubic moved by a straight line so that it runs at N x 250 MHz at the pair's
    preset with the pair's gain there, keeping the ring bench's curvature."""
    middle = preset.vctrl
    extra = (preset.kvco - float(model.ring_gain(coefficients, middle))) * model.VSPAN
    moved = [coefficients[0], coefficients[1] + extra, coefficients[2], coefficients[3]]
    moved[0] += RATIO * FREF - float(model.ring_frequency(moved, preset.vctrl))
    return [float(c) for c in moved]


def ring_fit(coefficients):
    """All 16 entries of a fit's ring. Only the band in use is fitted; the fixed codes of
    these runs never select another, so the rest repeat it."""
    return {band: list(coefficients) for band in model.BANDS}


# pump and detector at the lock point

def pump_static(header, netlist, folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    return fitting.pump_static(header, netlist, folder, vdd)


def pump_fit(static, header, netlist, folder, vdd, vctrl, code):
    """The model's pump from the DC sweeps, scaled to the charge per phase error that the
    transistor PFD and pump give at the lock point's vctrl and code."""
    sweep, currents, taps, preset_ohm, branch = static
    pump = fitting.fit_pump(sweep, currents, taps[1])
    pulse = fitting.detector_pump(header, netlist, folder, vdd, vctrl, code)
    statics = {}
    for state in ("up", "dn"):
        base, slope = pump[state]
        v, g = pump[f"{state}_shape"]
        statics[state] = (base + slope * code) * float(np.interp(vctrl, v, g))
        scale = pulse[f"gain_{state}"] / statics[state]
        if not 0.5 < scale < 2:
            raise BenchError(f"{state} charge per phase error is {scale:.3f} of the static current")
        pump[state] = [base * scale, slope * scale]
    return dict(pump, preset_ohm=preset_ohm, taps=taps), pulse, branch, statics


# transistor top

@dataclass
class TopSetup:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    band: int
    preset: top.Preset
    extra: str

    def after(self):
        edges = self.preset.predicted[self.preset.predicted > top.SETTLE_NS * 1e-9]
        if edges.size < 2:
            raise BenchError("too few divided edges in the open-loop pair to place the reference")
        return edges


def top_setup(corner_name, vdd, header, netlist, folder, band, guess, workers=2, log=print):
    """The open-loop pair on the whole top, from a guess of the lock point; lockc and agree
    place the same pair at a corner, so it runs once for both (shared)."""
    def compute():
        extra = top.ring_start(header, netlist, folder)
        return top.open_pair(folder, header, netlist, band, guess, vdd, RATIO * FREF, STEP_PS, extra,
                             workers=workers), extra

    parts = (vdd, band, guess, float(STEP_PS), workers)
    preset, extra = sim.shared("open_pair", corner_name, parts, sim.corner_texts(sim.corner(corner_name)), compute,
                               log)
    return TopSetup(header, netlist, folder, vdd, band, preset, extra)


def grid(times):
    return [round(t * 1e12) * 1e-12 for t in times]


def top_run(setup, name, code, pin_rises, tstop, saves):
    """One closed-loop run of the whole top from the pair's preset, the detector on just
    after the first divided edge past the start, a reference edge at each of pin_rises."""
    after = setup.after()
    pfd_on = round((after[0] + 0.5e-9) * 1e12) * 1e-12
    rises = [top.source_time(t, setup.preset.driver_delay) for t in pin_rises]
    folder = top.run_folder(setup.folder, name)
    path = top.deck(folder, setup.header, setup.netlist, setup.band, setup.preset.vctrl, tstop, 0.0,
                    pfd_on, saves, name, vdd=setup.vdd, code=code, step_ps=STEP_PS, extra=setup.extra,
                    rises=rises)
    log = sim.ngspice(path, folder)
    waves = read_waves(folder / f"{name}.dat", saves)
    analysis = [line for line in log.splitlines() if line.startswith("Total analysis time")]
    return waves, analysis[0] if analysis else ""


def offset_runs(setup, code, pool):
    """lockc: two runs from one state in lock, the reference offset by +OFFSET and -OFFSET."""
    after = setup.after()
    first = after[1]
    tstop = first + LOCK_CYCLES * PERIOD + 1e-9
    saves = ["v(ref)", "v(div_out)", "v(xtop.ckp)", "v(xtop.vctrl)", "v(xtop.xlpf.nc1)"]
    jobs = {}
    for sign, label in ((1, "plus"), (-1, "minus")):
        pins = grid([first + k * PERIOD + sign * OFFSET for k in range(LOCK_CYCLES + 1)])
        jobs[label] = pool.submit(top_run, setup, f"offset_{label}", code, pins, tstop, saves)
    return jobs, (first - 2e-9, first + (LOCK_CYCLES - 0.5) * PERIOD)


def offset_figures(setup, runs, window, cscale):
    """count_error over both runs, each run's net pump charge and sign_ok."""
    vdd = setup.vdd
    worst, charges = 0, {}
    for label, waves in runs.items():
        t = waves["time"]
        ckp = measure.edges(t, waves["v(xtop.ckp)"], vdd).rises
        div = measure.edges(t, waves["v(div_out)"], vdd).rises
        div = div[div > top.SETTLE_NS * 1e-9]
        error, _ = paired.count_error(ckp, div, RATIO)
        worst = max(worst, error)
        charges[label] = paired.net_charge(t, waves["v(xtop.xlpf.nc1)"], waves["v(xtop.vctrl)"],
                                           C1 * cscale, C2 * cscale, *window)
    return worst, charges, paired.sign_ok(charges["plus"], charges["minus"], OFFSET)


def step_pins(setup, shifted):
    after = setup.after()
    first = after[1]
    tstop = first + (STEP_EDGE + AFTER - 1) * PERIOD + 1e-9
    pins = [first + k * PERIOD + (PHASE_STEP if shifted and k >= STEP_EDGE else 0.0)
            for k in range(STEP_EDGE + AFTER)]
    return grid(pins), tstop


def step_runs(setup, code, pool):
    """agree: two runs from one state in lock, without and with the 20 ps reference step."""
    saves = ["v(ref)", "v(div_out)", "v(xtop.vctrl)", "v(xtop.xlpf.nc1)"]
    jobs = {}
    for label, shifted in (("plain", False), ("step", True)):
        pins, tstop = step_pins(setup, shifted)
        jobs[label] = pool.submit(top_run, setup, f"step_{label}", code, pins, tstop, saves)
    return jobs


def top_step_error(setup, runs):
    edges = {}
    for label, waves in runs.items():
        t = waves["time"]
        edges[label] = (measure.edges(t, waves["v(ref)"], setup.vdd).rises,
                        measure.edges(t, waves["v(div_out)"], setup.vdd).rises)
    (ref_plain, div_plain), (ref_step, div_step) = edges["plain"], edges["step"]
    return paired.step_error(ref_plain, div_plain, ref_step, div_step), ref_plain


# model

def model_step_error(fit, band, code, vctrl):
    """agree: the model from lock at vctrl, twice, without and with the 20 ps step."""
    probe = model.run(fit, model.Fixed(band, code, RATIO, pfd_on=None), 60e-9, vctrl0=vctrl, name="agree_open")
    late = probe.div[probe.div > 20e-9]
    if late.size < 2:
        raise BenchError(f"open-loop model run gave {probe.div.size} divided edges")
    start = float(late[1])
    tstop = start + (STEP_EDGE + AFTER) * PERIOD + 1e-9
    mode = model.Fixed(band, code, RATIO, pfd_on=float(late[0]) + 0.5e-9)
    runs = {}
    for label, steps in (("plain", ()), ("step", [(start + (STEP_EDGE - 0.25) * PERIOD, PHASE_STEP)])):
        reference = model.Reference(start=start, phase_steps=steps)
        runs[label] = model.run(fit, mode, tstop, reference=reference, vctrl0=vctrl, name=f"agree_{label}",
                                max_step=AGREE_STEP)
    plain, step = runs["plain"], runs["step"]
    return paired.step_error(plain.ref, plain.div, step.ref, step.div), plain.ref


# split settling run: fitted ring and divider, transistor detector, pump and bias

def split_text(netlist):
    """control.sp lines that put the transistor PFD, pump and bias on the model's vctrl."""
    diode = re.search(r"^Nosc iosc iosc vss vss (.+)$", Path(netlist).read_text(), re.M)
    if not diode:
        raise BenchError(f"no iosc diode (Nosc) in {netlist}")
    return f"""
* transistor detector, pump and bias
.subckt split_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=4
Nn y a vss vss nmos_rvt l=20n nfin=4
.ends split_inv

* reference through 1 kOhm and a driver pair, divided clock through a driver pair
* the bridges give 10 ps edges where the model's own give 1 ps
.model split_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=10p t_fall=10p)
aref_src [ref_d] [ref_src] split_dac
rref ref_src ref_r {{1k*rscale}}
xref1 ref_r ref_b vdd 0 split_inv
xref2 ref_b ref vdd 0 split_inv
adiv_src [div_d] [div_src] split_dac
xdiv1 div_src div_b vdd 0 split_inv
xdiv2 div_b div vdd 0 split_inv
aen_src [pfd_en] [pfd_en_src] split_dac
rpfd_en pfd_en_src pfd_en_t {{1k*rscale}}

xpfd ref div pfd_en_t up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp0_a icp1_a icp2_a icp3_a pre_lo_a pre_mid_a pre_hi_a vlo_t vmid_t vhi_t icp_ref iamp vctrl
+ vdd 0 cp
xbias en_a icp_ref iamp iosc vlo_t vmid_t vhi_t vdd 0 bias
Nosc_load iosc iosc 0 0 {diode.group(1)}

cw_ref_r ref_r 0 {{0.15f*wire}}
cw_ref_b ref_b 0 {{0.15f*wire}}
cw_div_b div_b 0 {{0.15f*wire}}
cw_ref ref 0 {{1f*wire}}
cw_div div 0 {{1f*wire}}
cw_pfd_en pfd_en_t 0 {{1f*wire}}
cw_up up 0 {{1f*wire}}
cw_upb upb 0 {{1f*wire}}
cw_dn dn 0 {{1f*wire}}
cw_dnb dnb 0 {{1f*wire}}
cw_icp_ref icp_ref 0 {{1f*wire}}
cw_iamp iamp 0 {{1f*wire}}
cw_iosc iosc 0 {{1f*wire}}
cw_vlo_t vlo_t 0 {{1f*wire}}
cw_vmid_t vmid_t 0 {{1f*wire}}
cw_vhi_t vhi_t 0 {{1f*wire}}
"""


_split_runs = iter(range(1 << 30))


def without_pump(text):
    """fit.sp with the model's pump source taken out, so the transistor pump alone drives vctrl."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("bpump"):
            inside = True
            continue
        if inside and line.startswith("+"):
            continue
        inside = False
        lines.append(line)
    if len(lines) == len(text.splitlines()):
        raise BenchError("no model pump (bpump) in the fit text")
    return "\n".join(lines) + "\n"


def split_run(fit, band, code, reference, tstop, pfd_on, vctrl, base, nodeset, name):
    """One run of the split loop in a folder of its own; returns the Result with the pins."""
    entry = sim.corner(fit.get("corner"))
    build = sim.ROOT / "build" / "model"
    build.mkdir(parents=True, exist_ok=True)
    osdi = model._compile_ring(build)
    folder = Path(base) / f"{name}_{next(_split_runs)}"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = model.run_cells(entry, folder)

    mode = model.Fixed(band, code, RATIO, pfd_on=pfd_on)
    (folder / "fit.sp").write_text(without_pump(model.fit_text(fit)))
    control = model.control_text(folder, fit, mode, reference, tstop, None, (), 0.0, (), vctrl, vctrl, None)
    (folder / "control.sp").write_text(control + split_text(netlist) + nodeset + "\n")
    vectors = ["v(ref)", "v(div)", "v(vctrl)", "v(xlpf.nc1)"]
    deck = folder / "run.sp"
    deck.write_text("\n".join([
        f"* mbatspc split loop, {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {model.MODEL / 'loop.sp'}",
        SPLIT_OPTIONS,
        f".tran {SPLIT_SAMPLE:.4e} {tstop:.6e} 0 {SPLIT_MAX_STEP:.4e}",
        ".control",
        f"save {' '.join(vectors)}",
        "* loop.sp's interp option wrote edges of the pins as values beyond +-1 kV",
        "unset interp",
        "run",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        f"wrdata analog.txt {' '.join(vectors)}",
        "eprint ref_d div_d > digital.txt",
        "rusage all",
        ".endc", ".end", ""]))
    model.launch(folder, deck, osdi, "split run")
    return model.read_run(folder, ["ref_d", "div_d"], vectors)


def split_fit(corner_name, vdd, coefficients):
    """A fit for the split deck: the fitted ring, with the example pump and detector values
    that the fit's format needs. The deck drops that pump, and its detector drives nothing."""
    example = model.example_fit(corner_name, vdd)
    return model.check_fit(dict(example, ring=ring_fit(coefficients)))


def settling(fit, band, code, vctrl, vdd, header, netlist, folder, log=print):
    """The split loop from the lock point with a 100 ps phase error, run SETTLE_CYCLES."""
    nodes = ring.bias_op(header, netlist, folder)
    nodeset = "\n".join(f".nodeset v({name})={value:.6e}" for name, value in nodes.items()
                        if name.startswith("xbias."))
    base = Path(folder) / "split"

    # open loop: the reference driver's delay and the divided edges at the pins
    opened = split_run(fit, band, code, model.Reference(start=20e-9), 40e-9, None, vctrl, base, nodeset,
                       "open")
    ref_pin = measure.edges(opened.time, opened.analog["ref"], vdd).rises
    div_pin = measure.edges(opened.time, opened.analog["div"], vdd).rises
    delay = float(ref_pin[0] - opened.ref[0])
    late = div_pin[div_pin > 24e-9]
    if late.size < 2 or not 0 < delay < 1e-9:
        raise BenchError(f"open split run: {late.size} divided edges, reference driver delay {delay:.3e} s")

    start = float(late[1]) - SETTLE_ERROR - delay
    tstop = start + SETTLE_CYCLES * PERIOD + 1e-9
    closed = split_run(fit, band, code, model.Reference(start=start), tstop, float(late[0]) + 0.5e-9, vctrl,
                       base, nodeset, "settle")
    ref = measure.edges(closed.time, closed.analog["ref"], vdd)
    div = measure.edges(closed.time, closed.analog["div"], vdd)
    trace = measure.phase_trace(ref, div)
    error = measure.lock_error(ref, div, cycles=10)
    settled = fitting.settled_from(trace.divided, trace.error, 20e-12)
    log(f"# settling run: reference driver {delay * 1e12:.1f} ps, first error {trace.error[0] * 1e12:.2f} ps, "
        f"{trace.error.size} cycles")
    return dict(error=error, first=float(trace.error[0]), cycles=int(trace.error.size),
                settled=None if settled is None else settled - trace.divided[0], trace=trace)


def code_for(kvco, vdd):
    return trim.code_for_gain(kvco, RATIO, vdd)


_print_lock = threading.Lock()

FAILURES = (BenchError, model.ModelError, fitting.FitError, sim.SimulationError, measure.MeasureError,
            measure.WaveError, ring.RingError)


def arguments(description):
    global STEP_PS
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=None, help="corner name when signoff does not set one")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes side by side (2 or 3)")
    parser.add_argument("--step-ps", type=float, default=STEP_PS, help="maximum step of the whole-top runs")
    args = parser.parse_args()
    STEP_PS = args.step_ps
    if args.jobs < 2:
        parser.error("the open-loop pair and the paired runs need two processes")
    return args


def run_bench(main, name):
    """Exit with main's code, or print why the bench failed and exit 1."""
    try:
        sys.exit(main())
    except FAILURES as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def say(line):
    with _print_lock:
        print(line, flush=True)
