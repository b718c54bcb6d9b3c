"""Fit of the behavioural model from the corner's own block runs, and the loop figures that follow from it."""

import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, ring, sim

FREF = model.FREF
RING_POINTS = np.array(ring.WINDOW)
# the cells a ring band's deck instantiates: the ring, its bias, and its loads
RING_CELLS = ("bias", "vco", "prescaler34", "outbuf")
PUMP_CODES = (0, 5, 15)
NOMINAL_CODE = 5
TRIM_TARGET = 1044
TRIM_CYCLES = 512
# the filter as drawn, which sizes the bandwidth runs; the fit reads its own from the netlist
R, C1, C2 = 8.7e3, 70e-12, 2.3e-12
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
PFD_PERIOD = 4e-9
PFD_EDGE = 20e-12
# offsets of div against ref at the detector's pins, one a cycle after three at zero
PFD_OFFSETS = (0.0, 0.0, 0.0, 40e-12, -40e-12, 120e-12, -120e-12, 0.0)


class FitError(RuntimeError):
    pass


# filter

def filter_values(text):
    """R1, C1 and C2 of the lpf subcircuit before scaling, from a netlist's text."""
    block = re.search(r"^\.subckt\s+lpf\b(.*?)^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise FitError("no lpf subcircuit in the netlist")
    values = {}
    for name in ("R1", "C1", "C2"):
        line = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{?\s*([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?\s*"
                         r"(?:\*\s*[rc]scale\s*)?\}?\s*$", block.group(1), flags=re.MULTILINE | re.IGNORECASE)
        if not line:
            raise FitError(f"no readable {name} in the lpf subcircuit")
        values[name] = float(line.group(1)) * SUFFIXES.get((line.group(2) or "").lower(), 1.0)
    return dict(r=values["R1"], c1=values["C1"], c2=values["C2"])


def filter_caps(fit):
    """C1 and C2 at the fit's corner, from the netlist the fit was made on."""
    values = fit.get("filter", dict(c1=C1, c2=C2))
    return values["c1"] * fit.get("cscale", 1.0), values["c2"] * fit.get("cscale", 1.0)


# ring

def fit_band(vctrls, frequencies):
    """Cubic in x = (vctrl - 0.35) / 0.15 through one band's points, least squares."""
    x = (np.asarray(vctrls, dtype=float) - model.VCENTER) / model.VSPAN
    f = np.asarray(frequencies, dtype=float)
    if x.size < 5 or x.size != f.size or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise FitError(f"a band needs five or more good points, got {list(zip(vctrls, frequencies))}")
    coefficients = np.polyfit(x, f, 3)[::-1]
    residual = float(np.max(np.abs(np.polyval(coefficients[::-1], x) - f) / f))
    return [float(c) for c in coefficients], residual


def ring_runs(corner_name, jobs=3, points=RING_POINTS, log=print):
    """Rows of ring.run_band for all 16 bands, up to jobs transients side by side, one folder each.

    Bands 0, 8 and 15 run first, and the others take their window floor from a geometric
    line through those three, which keeps their windows near four measured periods. The
    osc and model benches both need these rows at a corner, so they run once for both
    (sim.shared); jobs sets only how many run at once."""
    entry = sim.corner(corner_name)
    return sim.shared("ring_runs", entry["name"], [float(p) for p in points], sim.corner_texts(entry, RING_CELLS),
                      lambda: _ring_runs(corner_name, jobs, points), log)


def _ring_runs(corner_name, jobs, points):
    lock = threading.Lock()
    free = list(range(jobs))

    def one(band, floor=None):
        with lock:
            worker = free.pop()
        try:
            return ring.run_band(band, points, corner_name, name=f"fit_ring{worker}", floor=floor)
        finally:
            with lock:
                free.append(worker)

    anchors = (0, 8, 15)
    with ThreadPoolExecutor(jobs) as pool:
        first = dict(zip(anchors, pool.map(one, anchors)))
        lowest = {band: min(row["frequency"] for row in rows) for band, rows in first.items()}
        logs = np.interp(range(16), anchors, [np.log(lowest[band]) for band in anchors])
        rest = [band for band in model.BANDS if band not in anchors]
        later = dict(zip(rest, pool.map(lambda band: one(band, 0.9 * float(np.exp(logs[band]))), rest)))
    rows = {**first, **later}
    return [row for band in model.BANDS for row in rows[band]]


def fit_ring(rows):
    """{band: coefficients} and the worst relative residual of the cubic fits."""
    curves = ring.curves(rows)
    missing = [band for band in model.BANDS if band not in curves]
    if missing:
        raise FitError(f"no ring run for band(s) {missing}")
    coefficients, worst = {}, 0.0
    for band in model.BANDS:
        coefficients[band], residual = fit_band(*curves[band])
        worst = max(worst, residual)
    return coefficients, worst


# pump and detector

def _pump_circuit(header, netlist, vctrl_line, code, extra=""):
    bits = "\n".join(f"Vicp{k} icp{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(4))
    return f"""* pump and bias for the model fit
.include {header}
.include {netlist}
.options method=trap itl1=500 rshunt=1e12
Vbias vddb 0 {{vdd}}
Vpump vddp 0 {{vdd}}
Ven en 0 {{vdd}}
Xbias en icp_ref iamp iosc vlo vmid vhi vddb 0 bias
Nosc iosc iosc 0 0 nmos_lvt l=40n nfin=4
Xcp up upb dn dnb icp0 icp1 icp2 icp3 pre_lo pre_mid pre_hi vlo vmid vhi icp_ref iamp vctrl vddp 0 cp
Xlpf vctrl cal calb vmid vddp 0 lpf
{bits}
Vcal cal 0 0
Vcalb calb 0 {{vdd}}
Cw_icp_ref icp_ref 0 {{1f*wire}}
Cw_iamp iamp 0 {{1f*wire}}
Cw_iosc iosc 0 {{1f*wire}}
Cw_vlo vlo 0 {{1f*wire}}
Cw_vmid vmid 0 {{1f*wire}}
Cw_vhi vhi 0 {{1f*wire}}
Cw_vctrl vctrl 0 {{1f*wire}}
{vctrl_line}
{extra}
"""


def pump_static(header, netlist, folder, vdd):
    """Up and down currents over 0 to vdd at three codes, the taps and the preset resistance."""
    sweep = np.round(np.arange(0.0, vdd + 1e-9, 0.025), 4)
    currents = {}
    for code in PUMP_CODES:
        lines = [_pump_circuit(header, netlist, "Vvc vctrl 0 0.35", code),
                 "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
                 "Vprelo pre_lo 0 0", "Vpremid pre_mid 0 0", "Vprehi pre_hi 0 0", ".control"]
        # Downward: the first point at vctrl = 0 stalled at ff, with the pump's amplifiers off.
        for state, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            lines += [f"alter vup dc = {up * vdd}", f"alter vupb dc = {(1 - up) * vdd}",
                      f"alter vdn dc = {dn * vdd}", f"alter vdnb dc = {(1 - dn) * vdd}",
                      f"dc vvc {sweep[-1]} 0 -0.025", f"wrdata fit_dc_{code}_{state}.txt i(vvc)"]
        if code == NOMINAL_CODE:
            lines += ["alter vup dc = 0", f"alter vupb dc = {vdd}", "alter vdn dc = 0", f"alter vdnb dc = {vdd}",
                      "op", "print v(vlo) v(vmid) v(vhi)"]
        lines += [".endc", ".end"]
        deck = folder / f"fit_dc_{code}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log = sim.ngspice(deck, folder)
        if code == NOMINAL_CODE:
            taps = sim.printed(log, ["v(vlo)", "v(vmid)", "v(vhi)"], FitError)
        for state in ("up", "dn"):
            data = np.loadtxt(folder / f"fit_dc_{code}_{state}.txt", ndmin=2)[::-1]
            if data.shape[0] != sweep.size or not np.allclose(data[:, 0], sweep, atol=1e-6):
                raise FitError(f"pump sweep at code {code} ({state}) has points {data[:, 0]}")
            # i(vvc) is the current the pump pushes into vctrl
            currents[code, state] = data[:, 1] if state == "up" else -data[:, 1]

    # preset switches: a probe current either way on vctrl
    lines = [_pump_circuit(header, netlist, "Itest 0 vctrl dc 0", NOMINAL_CODE),
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             "Vprelo pre_lo 0 0", "Vpremid pre_mid 0 0", "Vprehi pre_hi 0 0", ".control"]
    for name in ("prelo", "premid", "prehi"):
        lines.append(f"alter v{name} dc = {vdd}")
        for sign, label in ((1, "p"), (-1, "m")):
            lines += [f"alter itest dc = {sign * 2e-6}", "op", f"let {name}_{label} = v(vctrl)", f"print {name}_{label}"]
        lines.append(f"alter v{name} dc = 0")
    lines += [".endc", ".end"]
    deck = folder / "fit_preset.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = sim.ngspice(deck, folder)
    names = [f"{n}_{s}" for n in ("prelo", "premid", "prehi") for s in ("p", "m")]
    volts = sim.printed(log, names, FitError)
    preset = max((volts[f"{n}_p"] - volts[f"{n}_m"]) / 4e-6 for n in ("prelo", "premid", "prehi"))
    if not 0 < preset < 1e4:
        raise FitError(f"preset switch resistance {preset} ohm")

    # filter branch at 100 MHz, where C1 is a short: R plus the series switch
    lines = [_pump_circuit(header, netlist, f"Vvc vctrl 0 dc {taps['v(vmid)']:.4f} ac 1", NOMINAL_CODE),
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             "Vprelo pre_lo 0 0", "Vpremid pre_mid 0 0", "Vprehi pre_hi 0 0", ".control",
             "ac lin 1 100meg 100meg", "let branch = real(i(vvc))", "print branch", ".endc", ".end"]
    deck = folder / "fit_filter.sp"
    deck.write_text("\n".join(lines) + "\n")
    branch = abs(sim.printed(sim.ngspice(deck, folder), ["branch"], FitError)["branch"])
    if branch <= 0:
        raise FitError("no conductance through the filter branch")
    return sweep, currents, [taps["v(vlo)"], taps["v(vmid)"], taps["v(vhi)"]], preset, 1 / branch


def fit_pump(sweep, currents, vmid):
    """Current per code at vmid (a + b code) and the compliance shape, for up and down."""
    k = int(np.argmin(np.abs(sweep - vmid)))
    out = {}
    for state in ("up", "dn"):
        at_mid = np.array([np.interp(vmid, sweep, currents[code, state]) for code in PUMP_CODES])
        if np.any(at_mid <= 0):
            raise FitError(f"{state} current at vmid has the wrong sign: {at_mid}")
        slope, base = np.polyfit(PUMP_CODES, at_mid, 1)
        shape = currents[NOMINAL_CODE, state] / currents[NOMINAL_CODE, state][k]
        out[state] = [float(base), float(slope)]
        out[f"{state}_shape"] = (sweep.tolist(), np.clip(shape, 0.0, 2.0).tolist())
    return out


def _clock_pwl(rises, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + PFD_PERIOD / 2
        points += [(rise, 0.0), (rise + PFD_EDGE, vdd), (fall, vdd), (fall + PFD_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def detector_pump(header, netlist, folder, vdd, vctrl, code=NOMINAL_CODE):
    """PFD into pump with vctrl held: reset width, and charge against phase error each cycle.

    The same drivers as the PFD bench feed ref (1 kOhm) and div (two inverters), so the
    pin offsets are measured rather than assumed."""
    start = 1e-9
    ref_rises = [start + k * PFD_PERIOD for k in range(len(PFD_OFFSETS))]
    # div's driver is about 10 ps slower than ref's resistor; the pin offsets are read back anyway
    div_rises = [r + o - 10e-12 for r, o in zip(ref_rises, PFD_OFFSETS)]
    stop = ref_rises[-1] + PFD_PERIOD
    extra = f"""
{sim.driver("fit_drv")}
Vpfd vddf 0 {{vdd}}
Vref refsrc 0 pwl({_clock_pwl(ref_rises, vdd)})
Rref refsrc refpin {{1k*rscale}}
Cw_refpin refpin 0 {{1f*wire}}
Vdiv divsrc 0 pwl({_clock_pwl(div_rises, vdd)})
Xdivdrv divsrc divpin vddf 0 fit_drv
Cw_divpin divpin 0 {{1f*wire}}
Vpfd_en pfd_en 0 pwl(0 0 0.5n 0 0.52n {{vdd}})
Xpfd refpin divpin pfd_en up upb dn dnb vddf 0 pfd
Cw_up up 0 {{1f*wire}}
Cw_upb upb 0 {{1f*wire}}
Cw_dn dn 0 {{1f*wire}}
Cw_dnb dnb 0 {{1f*wire}}
Vprelo pre_lo 0 0
Vpremid pre_mid 0 0
Vprehi pre_hi 0 0
"""
    deck = folder / "fit_pulse.sp"
    signals = ["v(refpin)", "v(divpin)", "v(up)", "v(dn)", "i(vvc)"]
    deck.write_text(_pump_circuit(header, netlist, f"Vvc vctrl 0 {vctrl:.4f}", code, extra)
                    + f".tran 0.5p {stop:.4e} 0 1p\n.control\nrun\nset wr_singlescale\nset wr_vecnames\n"
                    + f"option numdgt=9\nwrdata fit_pulse.txt {' '.join(signals)}\n.endc\n.end\n")
    sim.ngspice(deck, folder)
    from .waves import read_waves
    from .measure import crossings
    waves = read_waves(folder / "fit_pulse.txt", signals)
    t = waves["time"]
    half = vdd / 2

    def rises(name):
        return crossings(t, waves[name], half, "rise", 0.1 * vdd)

    def falls(name):
        return crossings(t, waves[name], half, "fall", 0.1 * vdd)

    ref_pin, div_pin, up_rise, dn_rise, up_fall, dn_fall = (
        rises("v(refpin)"), rises("v(divpin)"), rises("v(up)"), rises("v(dn)"), falls("v(up)"), falls("v(dn)"))
    cycles = len(PFD_OFFSETS)
    if min(ref_pin.size, div_pin.size, up_rise.size, dn_rise.size, up_fall.size, dn_fall.size) != cycles:
        raise FitError(f"detector run: {ref_pin.size} ref, {div_pin.size} div, {up_rise.size} up and "
                       f"{dn_rise.size} dn pulses for {cycles} cycles")
    current = waves["i(vvc)"]
    offsets, charges = [], []
    for k, rise in enumerate(ref_rises):
        inside = (t >= rise - 1e-9) & (t < rise + PFD_PERIOD - 1e-9)
        offsets.append(ref_pin[k] - div_pin[k])
        charges.append(np.trapezoid(current[inside], t[inside]))
    offsets, charges = np.array(offsets), np.array(charges)
    zero = 2
    reset = min(up_fall[zero], dn_fall[zero]) - max(up_rise[zero], dn_rise[zero])
    ahead = offsets < -1e-12
    lag = offsets > 1e-12
    # ref ahead of div (offset < 0 here) gives up and charge into vctrl
    gain_up = float(np.polyfit(-offsets[ahead | (np.arange(cycles) == zero)],
                               charges[ahead | (np.arange(cycles) == zero)], 1)[0])
    gain_dn = float(-np.polyfit(offsets[lag | (np.arange(cycles) == zero)],
                                charges[lag | (np.arange(cycles) == zero)], 1)[0])
    offset_charge = float(np.polyval(np.polyfit(offsets, charges, 1), 0.0))
    return dict(reset=float(reset), gain_up=gain_up, gain_dn=gain_dn, offset_charge=offset_charge,
                offsets=offsets.tolist(), charges=charges.tolist())


def divider_delay(header, netlist, folder, vdd, ratio=10):
    """Time from a rise of ckp to the rise of dout that it launches, on the divider bench's circuit.

    The ring's node p4 drives the ring's own output stage through 2 kOhm, as in the divider
    bench, at ratio x 250 MHz with dout loaded by the PFD. The delay is read on the last two
    divided edges of a short run, through the pout edge between."""
    period = 1 / (ratio * FREF)
    edge = min(50e-12, period / 4)
    program, swallow = divmod(ratio, 3)
    bits = [(program >> k) & 1 for k in range(4)] + [(swallow >> k) & 1 for k in range(2)]
    names = ["p0", "p1", "p2", "p3", "s0", "s1"]
    release = 1e-9
    stop = release + (4 * ratio + 6) * period
    sources = "\n".join(f"V{name} {name} 0 {{{bit}*vdd}}" for name, bit in zip(names, bits))
    signals = ["v(ck)", "v(xdut.pout)", "v(dout)"]
    deck = Path(folder) / "fit_divider.sp"
    deck.write_text(f"""* divider delay for the model fit
.include {header}
.include {netlist}
.include {sim.ROOT / 'spice' / 'divider.sp'}
* gear and chgtol near the node charges, as in the divider bench
.options method=gear chgtol=1e-16
{ring.output_stage(Path(netlist).read_text())}
Vdiv vddd 0 {{vdd}}
Vbench vddb 0 {{vdd}}
Vck cksrc 0 pulse(0 {{vdd}} 100p {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
Rsrc cksrc p4 {{2000*rscale}}
Cw_p4 p4 0 {{0.15f*wire}}
xout p4 ck vddb 0 ring_out
Cw_ck ck 0 {{1f*wire}}
Vrst rst_n 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})
{sources}
xdut ck p0 p1 p2 p3 s0 s1 rst_n dout vddd 0 divider
xpfd ref dout en up upb dn dnb vddb 0 pfd
Vref ref 0 0
Ven en 0 0
Cw_dout dout 0 {{1f*wire}}
.tran {min(period / 200, 1e-12):.3e} {stop:.6e} 0 {period / 50:.3e} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata fit_divider.txt {' '.join(signals)}
.endc
.end
""")
    sim.ngspice(deck, folder)
    from .measure import crossings
    from .waves import read_waves
    waves = read_waves(Path(folder) / "fit_divider.txt", signals)
    t = waves["time"]
    ck, pout, dout = (crossings(t, waves[name], vdd / 2, "rise", 0.3 * vdd) for name in signals)
    dout = dout[dout > release]
    if dout.size < 3:
        raise FitError(f"divider delay run: {dout.size} divided edges after release")
    delays = []
    for rise in dout[-2:]:
        launch = pout[pout < rise]
        source = ck[ck < launch[-1]] if launch.size else ck[:0]
        if not source.size:
            raise FitError("divider delay run: no pout or ck edge before a divided edge")
        delays.append(rise - source[-1])
    if abs(delays[0] - delays[1]) > 1e-12 or not 0 < delays[1] < 2 * period:
        raise FitError(f"divider delay run: delays {[d * 1e12 for d in delays]} ps")
    return float(delays[1])


def measure(corner_name=None, jobs=3, log=print):
    """Every block run the model needs at one corner, and the fit made from them.

    Returns (fit, report): fit as model.run takes it, report with the raw figures."""
    entry, header, netlist, folder = sim.context("model_fit", corner_name)
    vdd = entry["vdd"]
    folder = Path(folder) / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(sim.spiceinit_text())

    with ThreadPoolExecutor(2) as side:
        pump_job = side.submit(pump_static, header, netlist, folder, vdd)
        divider = side.submit(divider_delay, header, netlist, folder, vdd)
        rows = ring_runs(entry["name"], jobs, log=log)
        sweep, currents, taps, preset, branch = pump_job.result()
    coefficients, residual = fit_ring(rows)
    log(f"# ring: 16 bands at {len(RING_POINTS)} points, worst cubic residual {residual * 100:.3f} %")

    pump = fit_pump(sweep, currents, taps[1])
    pulse = detector_pump(header, netlist, folder, vdd, taps[1])
    static_up = pump["up"][0] + NOMINAL_CODE * pump["up"][1]
    static_dn = pump["dn"][0] + NOMINAL_CODE * pump["dn"][1]
    log(f"# pump code {NOMINAL_CODE} at vmid: static up {static_up * 1e6:.3f} uA, dn {static_dn * 1e6:.3f} uA; "
        f"charge per phase error up {pulse['gain_up'] * 1e6:.3f} uA, dn {pulse['gain_dn'] * 1e6:.3f} uA")
    log(f"# filter branch {branch:.1f} ohm at 100 MHz, of which {branch - R * entry['params'].get('rscale', 1.0):.1f} "
        "ohm is the series switch")
    log(f"# detector reset width {pulse['reset'] * 1e12:.2f} ps, charge at zero offset "
        f"{pulse['offset_charge'] * 1e15:.3f} fC")

    # The loop sees the charge per unit phase error, so the static currents are scaled to it.
    scale_up, scale_dn = pulse["gain_up"] / static_up, pulse["gain_dn"] / static_dn
    if not (0.5 < scale_up < 2 and 0.5 < scale_dn < 2):
        raise FitError(f"pulse gain is {scale_up:.3f} (up) and {scale_dn:.3f} (down) of the static current")
    pump["up"] = [value * scale_up for value in pump["up"]]
    pump["dn"] = [value * scale_dn for value in pump["dn"]]

    fit = {
        "corner": entry["name"],
        "vdd": vdd,
        "rscale": entry["params"].get("rscale", 1.0),
        "cscale": entry["params"].get("cscale", 1.0),
        "ring": coefficients,
        "pump": dict(pump, preset_ohm=preset, taps=taps),
        "pfd": {"reset": pulse["reset"]},
        "filter_ohm": branch,
        "filter": filter_values(Path(netlist).read_text()),
    }
    fit["divider"] = {"delay": divider.result()}
    log(f"# divider delay {fit['divider']['delay'] * 1e12:.1f} ps from ckp to dout at N = 10")
    model.check_fit(fit)
    report = dict(rows=rows, residual=residual, static_up=static_up, static_dn=static_dn, pulse=pulse,
                  taps=taps, preset_ohm=preset)
    return fit, report


# loop figures from a fit

def lock_point(fit, band, ratio):
    """vctrl at which band runs at ratio x 250 MHz, or None outside 0.2 to 0.5 V."""
    coefficients = fit["ring"][band]
    grid = np.linspace(0.2, 0.5, 601)
    f = model.ring_frequency(coefficients, grid)
    target = ratio * FREF
    if not f[0] <= target <= f[-1]:
        return None
    v = float(np.interp(target, f, grid))
    for _ in range(3):
        v -= (model.ring_frequency(coefficients, v) - target) / model.ring_gain(coefficients, v)
    return float(v)


def search_band(fit, ratio):
    """The band whose count at vmid lies nearest 64, as the band search chooses."""
    vmid = fit["pump"]["taps"][1]
    target = ratio * FREF
    return min(model.BANDS, key=lambda band: abs(model.ring_frequency(fit["ring"][band], vmid) - target))


def trim_code(fit, band, ratio):
    """The trim rule: D = count(vhi) - count(vlo) over 512 cycles; code with (10 + code) D nearest 1044."""
    vlo, _, vhi = fit["pump"]["taps"]
    coefficients = fit["ring"][band]
    difference = TRIM_CYCLES * (model.ring_frequency(coefficients, vhi)
                                - model.ring_frequency(coefficients, vlo)) / (ratio * FREF)
    code = min(range(16), key=lambda c: abs((10 + c) * difference - TRIM_TARGET))
    return code, float(difference)


def pump_current(fit, code, vctrl):
    """Mean of up and down current at a code and vctrl, from the fit."""
    pump = fit["pump"]
    total = 0.0
    for state in ("up", "dn"):
        base, slope = pump[state]
        v, g = pump[f"{state}_shape"]
        total += (base + slope * code) * float(np.interp(vctrl, v, g))
    return total / 2


def closed_loop(fit, band, ratio, code, frequencies):
    """|H| of reference phase to divided phase in the s-domain, from the fit's own values."""
    vctrl = lock_point(fit, band, ratio)
    if vctrl is None:
        raise FitError(f"band {band} does not reach {ratio} x 250 MHz")
    kvco = model.ring_gain(fit["ring"][band], vctrl)
    icp = pump_current(fit, code, vctrl)
    resistance = fit.get("filter_ohm", R * fit.get("rscale", 1.0))
    c1, c2 = filter_caps(fit)
    c2 += 2e-15
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    gain = icp * kvco * impedance / (ratio * s)
    return np.abs(gain / (1 + gain)), dict(vctrl=vctrl, kvco=float(kvco), icp=float(icp))


def bandwidth_and_peak(frequencies, magnitude):
    """(-3 dB frequency, peaking in dB) from |H| on a rising frequency grid."""
    f = np.asarray(frequencies, dtype=float)
    h = np.asarray(magnitude, dtype=float)
    if f.size < 3 or f.size != h.size or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(h)):
        raise FitError("|H| needs three or more finite points on a rising grid")
    db = 20 * np.log10(h)
    below = np.flatnonzero(db < -3.0)
    peak = float(np.max(db))
    top = int(np.argmax(db))
    below = below[below > top]
    if not below.size:
        raise FitError(f"|H| never falls 3 dB below its level up to {f[-1]:.3e} Hz")
    k = below[0]
    crossing = np.exp(np.interp(-3.0, [db[k], db[k - 1]], [np.log(f[k]), np.log(f[k - 1])]))
    return float(crossing), max(peak, 0.0)


# loop measurements on edge times

def nearest_errors(ref, div, after):
    """(time, error) of every divided edge after a time against its nearest reference edge."""
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    div = div[div > after]
    if ref.size < 2 or div.size < 2:
        raise FitError(f"{ref.size} reference and {div.size} divided edges after {after:.3e} s")
    index = np.clip(np.searchsorted(ref, div), 1, ref.size - 1)
    index -= (div - ref[index - 1]) < (ref[index] - div)
    return div, div - ref[index]


def settled_from(times, errors, limit):
    """Time from which |error| stays within limit to the end, or None if the last one is outside."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or errors.size != np.asarray(times).size:
        raise FitError("settling needs one error for each time")
    outside = np.flatnonzero(np.abs(errors) > limit)
    if not outside.size:
        return float(times[0])
    if outside[-1] == errors.size - 1:
        return None
    return float(times[outside[-1] + 1])


def transfer(times, shift, step, frequencies):
    """|H| from the divided edges' shift after a reference phase step (times from the step on).

    The shift's increments are the sampled impulse response, so their transform is H."""
    shift = np.asarray(shift, dtype=float)
    times = np.asarray(times, dtype=float)
    if shift.size < 10 or shift.size != times.size or not np.all(np.isfinite(shift)) or step == 0:
        raise FitError("the step response needs ten or more finite samples and a step")
    increments = np.diff(np.concatenate(([0.0], shift)))
    phase = np.exp(-2j * np.pi * np.outer(frequencies, times - times[0]))
    return np.abs(phase @ increments) / abs(step)
