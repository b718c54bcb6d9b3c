"""Phase-noise budget of the locked loop at 4.5 GHz by source, an estimate (see doc/noise.rst)."""

import argparse
import csv
import importlib.util
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import fit as fitting
from . import measure, model, ring, sim
from .waves import WaveError, read_waves

RATIO = 18
LOW, HIGH = 1e4, 1e8
NOISE_SWEEP = "dec 10 1e3 1e9"
# the pump source gate, which its balance sets between pulses
HOLD_NODE = "xcp.vbp"

# kicks: p1, then a rail, in turn
KICKS = 48
KICK_ORDER = ("p1", "rail_p", "p1", "rail_n")
KICK_CHARGE = {"p1": 3e-15, "rail_p": 5e-15, "rail_n": 5e-15}
KICK_SPACING = 6
KICK_SETTLE = 2.5
KICK_EDGE = 1e-12
KICK_FLAT = 2e-12
KICK_START = 2e-9
KICK_STEP = 1e-12
GOLDEN = (np.sqrt(5) - 1) / 2

RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")
RAILS = ("rail_p", "rail_n")
BIAS_POINTS = 32

# restoring stages, buffer, prescaler: nodes whose edges the ring run records
EDGE_NODES = {"rp": "v(xvco.rp)", "rn": "v(xvco.rn)", "ckp": "v(ckp)", "ckn": "v(ckn)",
              "buf_n1": "v(xbuf.n1)", "buf_n2": "v(xbuf.n2)", "buf_n3": "v(xbuf.n3)", "out": "v(out)",
              "pre_n2b": "v(xpre.n2b)", "pre_b": "v(xpre.b)", "pre_bb": "v(xpre.bb)", "pout": "v(pout)"}

# One edge of each stage that times an output or divided edge: (node, direction, device
# flavour, conducting fins). A stack counts as its series fins. The counter and PFD are
# not in the ring run, so their stages take the edge rate of the prescaler's bb.
BUFFER_CHAIN = [("rn", "fall", "nmos_slvt", 4), ("ckn", "rise", "pmos_slvt", 8),
                ("buf_n1", "fall", "nmos_lvt", 2 / 3), ("buf_n2", "rise", "pmos_lvt", 5),
                ("buf_n3", "fall", "nmos_lvt", 14), ("out", "rise", "pmos_lvt", 54)]
DIVIDER_CHAIN = [("rp", "fall", "nmos_slvt", 4), ("ckp", "rise", "pmos_slvt", 8),
                 ("pre_n2b", "fall", "nmos_rvt", 1), ("pre_b", "rise", "pmos_rvt", 1),
                 ("pre_bb", "fall", "nmos_rvt", 1), ("pout", "rise", "pmos_rvt", 2),
                 ("pre_bb", "fall", "nmos_rvt", 1), ("pre_bb", "rise", "pmos_rvt", 3),
                 ("pre_bb", "fall", "nmos_rvt", 1 / 3), ("pre_bb", "rise", "pmos_rvt", 2)]
PFD_CHAIN = [("pre_bb", "fall", "nmos_slvt", 1), ("pre_bb", "rise", "pmos_slvt", 1),
             ("pre_bb", "fall", "nmos_slvt", 1), ("pre_bb", "rise", "pmos_slvt", 1),
             ("pre_bb", "fall", "nmos_slvt", 2), ("pre_bb", "rise", "pmos_slvt", 2)]
FLAVOURS = ("nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt")

SOURCES = ("ring", "bias", "filter", "pump", "divider", "buffer")
REFERENCE_SIDE = ("pump", "divider")


class NoiseError(RuntimeError):
    pass


def _bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", sim.ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bias_noise = _bench("bias_noise")


# integration and shaping

def jitter(frequencies, phase_noise, carrier, low=LOW, high=HIGH):
    """rms jitter in s of a one-sided phase noise S_phi (rad^2/Hz) from low to high."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(phase_noise, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise NoiseError(f"bad phase-noise grid: {f.shape} and {s.shape}")
    try:
        return bias_noise.loop_jitter(f, s * f ** 2, carrier, bandwidth=0.0, low=low, high=high)
    except bias_noise.NoiseError as error:
        raise NoiseError(str(error)) from None


def loop_transfer(fit, band, ratio, code, frequencies):
    """Complex H from reference phase to divided phase, from the fit's own values.

    Checked against fit.closed_loop, which gives |H| only."""
    magnitude, point = fitting.closed_loop(fit, band, ratio, code, frequencies)
    resistance = fit.get("filter_ohm", fitting.R * fit.get("rscale", 1.0))
    c1, c2 = fitting.filter_caps(fit)
    c2 += 2e-15
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    gain = point["icp"] * point["kvco"] * impedance / (ratio * s)
    closed = gain / (1 + gain)
    if not np.allclose(np.abs(closed), magnitude, rtol=1e-9):
        raise NoiseError("the loop transfer does not match fit.closed_loop")
    return closed, point


def switched(white, flicker, duty):
    """Mean spectrum of a noise current that flows for a fraction duty of each cycle.

    White noise keeps duty of its power, slow (flicker) noise duty squared."""
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty} outside (0, 1]")
    return duty * np.asarray(white, dtype=float) + duty ** 2 * np.asarray(flicker, dtype=float)


def split(total, flicker):
    """(white, flicker) power from ngspice's amplitude densities of a device and its 1/f part."""
    total, flicker = np.asarray(total, dtype=float) ** 2, np.asarray(flicker, dtype=float) ** 2
    return np.clip(total - flicker, 0.0, None), flicker


# impulse sensitivity

def kick_plan(period, first=KICK_START, count=KICKS):
    """(centre time, node, charge) of every kick, a node's kicks spread over its cycle by the golden ratio."""
    seen, plan = {}, []
    for k in range(count):
        node = KICK_ORDER[k % len(KICK_ORDER)]
        index = seen.get(node, 0)
        seen[node] = index + 1
        offset = (index * GOLDEN) % 1.0
        plan.append((first + (k * KICK_SPACING + offset) * period, node, KICK_CHARGE[node]))
    return plan


def kick_sources(plan):
    """One PWL current source a node, a trapezoid of the kick's charge at each kick."""
    height = {}
    points = {}
    for centre, node, charge in plan:
        amplitude = charge / (KICK_FLAT + KICK_EDGE)
        height[node] = amplitude
        start = centre - KICK_FLAT / 2 - KICK_EDGE
        points.setdefault(node, ["0 0"]).extend(
            f"{t:.6e} {v:.6e}" for t, v in ((start, 0.0), (start + KICK_EDGE, amplitude),
                                              (start + KICK_EDGE + KICK_FLAT, amplitude),
                                              (start + 2 * KICK_EDGE + KICK_FLAT, 0.0)))
    return "\n".join(f"ikick_{node} 0 {node} pwl({' '.join(values)})" for node, values in points.items())


def kick_response(clean, kicked, plan, period, p1_rises):
    """(phase of p1, node, delay per charge in s/C) of every kick, from paired edge times.

    The delay of a kick is the step in the kicked run's lag behind the clean run,
    averaged over the edges from KICK_SETTLE periods after the kick to the next one."""
    clean, kicked = np.asarray(clean, dtype=float), np.asarray(kicked, dtype=float)
    count = min(clean.size, kicked.size)
    if count < 10 or abs(clean.size - kicked.size) > 1:
        raise NoiseError(f"{clean.size} clean and {kicked.size} kicked edges")
    clean, lag = clean[:count], kicked[:count] - clean[:count]
    times = [centre for centre, _, _ in plan] + [clean[-1] + period]
    level, spread, rows = 0.0, 0.0, []
    before = clean < times[0] - 0.2 * period
    if before.any():
        level = float(np.mean(lag[before]))
    for k, (centre, node, charge) in enumerate(plan):
        window = (clean > centre + KICK_SETTLE * period) & (clean < times[k + 1] - 0.2 * period)
        if np.count_nonzero(window) < 2:
            raise NoiseError(f"kick {k} at {centre:.4e} s has {np.count_nonzero(window)} settled edges")
        after = float(np.mean(lag[window]))
        spread = max(spread, float(np.ptp(lag[window])))
        last = p1_rises[np.searchsorted(p1_rises, centre) - 1]
        if not 0 <= centre - last < 1.5 * period:
            raise NoiseError(f"no p1 edge in the period before the kick at {centre:.4e} s")
        rows.append((((centre - last) / period) % 1.0, node, (after - level) / charge))
        level = after
    return rows, spread


def periodic(phases, values):
    """Linear interpolation over one cycle of samples at scattered phases."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    x, y = phases[order], np.asarray(values, dtype=float)[order]
    if x.size < 4 or np.any(np.diff(x) <= 0):
        raise NoiseError(f"{x.size} samples, or two at one phase")
    x = np.concatenate((x[-1:] - 1, x, x[:1] + 1))
    y = np.concatenate((y[-1:], y, y[:1]))
    return lambda theta: np.interp(np.asarray(theta, dtype=float) % 1.0, x, y)


def device_frequency_noise(weights, white, flicker, carrier):
    """S_f in Hz^2/Hz of one device from its delay per charge and its noise at each bias point.

    weights holds the delay per charge (s/C) at the M bias points, white and flicker
    the device's current noise power there (M rows of the frequency grid). White noise
    adds up as its mean power, flicker as the square of its mean amplitude."""
    weights = np.asarray(weights, dtype=float)[:, None]
    white, flicker = np.asarray(white, dtype=float), np.asarray(flicker, dtype=float)
    if white.shape != flicker.shape or white.shape[0] != weights.shape[0]:
        raise NoiseError(f"{weights.shape[0]} weights for noise of shape {white.shape}")
    return carrier ** 2 * (np.mean(weights ** 2 * white, axis=0)
                           + np.mean(weights * np.sqrt(flicker), axis=0) ** 2)


# edges

def edge_rate(t, v, vdd, direction):
    """Mean slope in V/s between 30 % and 70 % of vdd over every edge of one direction."""
    low = measure.crossings(t, v, 0.3 * vdd, direction, 0.05 * vdd)
    high = measure.crossings(t, v, 0.7 * vdd, direction, 0.05 * vdd)
    first, second = (low, high) if direction == "rise" else (high, low)
    if first.size < 2 or second.size < 2:
        raise NoiseError(f"{first.size} and {second.size} {direction} crossings")
    index = np.searchsorted(second, first)
    keep = index < second.size
    spans = second[index[keep]] - first[keep]
    spans = spans[(spans > 0) & (spans < np.median(np.diff(first)) / 2)]
    if spans.size < 2:
        raise NoiseError(f"no {direction} edges with both crossings")
    return float(0.4 * vdd / np.mean(spans))


def chain_time_noise(chain, rates, units, vdd, edge_rate_hz):
    """S of one edge's time (s^2/Hz) after a chain of stages.

    Each stage adds S_i t / (2 I^2) of white variance a edge, t being the time its
    output takes to reach mid-swing, and t^2 S_flicker / I^2 of slow noise."""
    total = 0.0
    for node, direction, flavour, fins in chain:
        rate = rates[node, direction]
        current, white, flicker = units[flavour]
        delay = 0.5 * vdd / rate
        drive = fins * current
        variance = fins * white * delay / (2 * drive ** 2)
        total = total + 2 * variance / edge_rate_hz + delay ** 2 * fins * flicker / drive ** 2
    return total


# decks

def ring_lines(netlist_text):
    """The ring's stage devices: every device of the vco whose nodes are ring nodes, rails and supplies."""
    allowed = set(RING_NODES) | set(RAILS) | {"vdd", "vss"}
    lines = []
    for line in bias_noise.subckt(netlist_text, "vco")[1:-1]:
        words = line.split()
        if words and words[0][0].lower() == "n" and set(w.lower() for w in words[1:5]) <= allowed:
            lines.append(line)
    if len(lines) != 32:
        raise NoiseError(f"found {len(lines)} stage devices in the vco, expected 32")
    return lines


def ring_noise_deck(header, lines, points, vdd):
    """The stage devices with every node held, one .noise a bias point.

    fout adds the currents into the ring nodes, so each device's listed noise is its
    channel current noise in A/rtHz."""
    first = points[0]
    held = [f"vs_{node} {node} 0 dc {first[node]:.6f}" + (" ac 1" if node == "rail_p" else "")
            for node in RING_NODES + RAILS]
    control = ["set filetype=ascii"]
    for m, point in enumerate(points):
        control += [f"alter vs_{node} dc = {point[node]:.6f}" for node in RING_NODES + RAILS]
        control += [f"noise v(fout) vs_rail_p {NOISE_SWEEP} 1", f"setplot noise{2 * m + 1}",
                    f"write ring_noise_{m}.raw"]
    return "\n".join([f"* ring stage devices held at {len(points)} points of the cycle",
                      f".include {header}", "vsupply vdd 0 {vdd}", "vground vss 0 0"] + held + lines
                     + ["bfout fout 0 v = " + " + ".join(f"i(vs_{node})" for node in RING_NODES),
                        ".control"] + control + [".endc", ".end"]) + "\n"


def unit_deck(header, vdd):
    """One fin of each flavour, fully on with half the supply across it."""
    lines = [f"* unit devices at vgs = vdd, vds = vdd/2", f".include {header}", "vsupply vdd 0 {vdd}",
             "vground vss 0 0", "vmid mid 0 {vdd/2}", "vin in 0 dc 0 ac 1", "rin in 0 {1k*rscale}"]
    for flavour in FLAVOURS:
        if flavour.startswith("n"):
            lines += [f"vs_{flavour} d_{flavour} mid 0", f"N{flavour} d_{flavour} vdd vss vss {flavour} l=20n nfin=1"]
        else:
            lines += [f"vs_{flavour} d_{flavour} mid 0", f"N{flavour} d_{flavour} vss vdd vdd {flavour} l=20n nfin=1"]
    lines += ["bfout fout 0 v = " + " + ".join(f"i(vs_{flavour})" for flavour in FLAVOURS),
              ".control", "set filetype=ascii", "op"]
    lines += [f"print i(vs_{flavour})" for flavour in FLAVOURS]
    lines += [f"noise v(fout) vin {NOISE_SWEEP} 1", "setplot noise1", "write unit_noise.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(header, netlist, vdd, vctrl, code, on):
    """Pump, bias and filter at the lock point.

    on: up and dn both on, vctrl held, fout is the current into vctrl. The balance samples the
    pump only between pulses and holds vbp through them, so vbp is held for AC here (1 F), and
    its own noise comes from balance_deck. Otherwise the pump idles and vctrl is fed by a
    1 GH choke, so fout is the open-circuit noise voltage there."""
    if on:
        line = f"Vvc vctrl 0 dc {vctrl:.6f} ac 1"
        switches = [f"Vup up 0 {vdd}", "Vupb upb 0 0", f"Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
                    "bfout fout 0 v = i(vvc)", f"Chold {HOLD_NODE} vddp 1"]
        raw = "pump_on.raw"
    else:
        line = f"Vvc vfeed 0 dc {vctrl:.6f} ac 1\nLfeed vfeed vctrl 1e9"
        switches = ["Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}",
                    "bfout fout 0 v = v(vctrl)"]
        raw = "filter.raw"
    body = fitting._pump_circuit(header, netlist, line, code, "\n".join(
        switches + ["Vprelo pre_lo 0 0", "Vpremid pre_mid 0 0", "Vprehi pre_hi 0 0"]))
    return body + f""".control
set filetype=ascii
op
print v(vctrl) i(vvc) v({HOLD_NODE})
noise v(fout) vvc {NOISE_SWEEP} 1
setplot noise1
write {raw}
.endc
.end
"""


def balance_deck(header, netlist, vdd, vctrl, code, balance):
    """The pump's balance at the lock point. balance "noise" idles the pump with vctrl held and
    fout = v(vbp), the balance loop closed; a float drives vbp at that on-state operating point
    and reads the pump's current against it."""
    if balance == "noise":
        switches = ["Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}",
                    f"bfout fout 0 v = v({HOLD_NODE})"]
        analysis = f"noise v(fout) vvc {NOISE_SWEEP} 1\nsetplot noise1\nwrite balance_noise.raw"
    else:
        switches = [f"Vup up 0 {vdd}", "Vupb upb 0 0", f"Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
                    f"Vhold {HOLD_NODE} 0 dc {balance:.6f} ac 1"]
        analysis = f"ac {NOISE_SWEEP}\nlet gain = abs(i(vvc))\nwrdata balance_gain.txt gain"
    # the noise run names vvc as its input, which needs an AC value; the gain run drives vbp alone
    stimulus = " ac 1" if balance == "noise" else ""
    body = fitting._pump_circuit(header, netlist, f"Vvc vctrl 0 dc {vctrl:.6f}{stimulus}", code, "\n".join(
        switches + ["Vprelo pre_lo 0 0", "Vpremid pre_mid 0 0", "Vprehi pre_hi 0 0"]))
    return body + f".control\nset filetype=ascii\nop\n{analysis}\n.endc\n.end\n"


def fresh(*paths):
    """Remove the outputs of an earlier run, so that a run that writes nothing cannot pass on old files."""
    for path in paths:
        Path(path).unlink(missing_ok=True)


def devices(spectra, select):
    """{device: (white, flicker)} of the noise listing for devices whose name passes select."""
    found = {}
    for name, values in spectra.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if device.rsplit("_", 1)[-1] in bias_noise.SUFFIXES or not select(device):
            continue
        flicker = spectra.get(f"{name}_1overf", np.zeros_like(values))
        found[device] = split(values, flicker)
    return found


def read_spectra(path):
    try:
        spectra = bias_noise.read_noise(path)
    except bias_noise.NoiseError as error:
        raise NoiseError(str(error)) from None
    if "frequency" not in spectra or "onoise_spectrum" not in spectra:
        raise NoiseError(f"{path}: no noise spectrum")
    return spectra


def regrid(source_frequencies, values, frequencies):
    """Log-log interpolation of a positive spectrum onto another grid inside its span."""
    f, s = np.asarray(source_frequencies, dtype=float), np.asarray(values, dtype=float)
    if f[0] > frequencies[0] * 1.0001 or f[-1] < frequencies[-1] * 0.9999:
        raise NoiseError(f"spectrum covers {f[0]:.3g} to {f[-1]:.3g} Hz, not {frequencies[0]:.3g} "
                         f"to {frequencies[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(frequencies), np.log(f), np.log(np.maximum(s, 1e-300))))


# runs

def ring_pair(band, vctrl, entry, period, fixture, jobs, log):
    """The ring with its loads at the lock point, once clean and once with the kicks, side by side."""
    plan = kick_plan(period)
    stop = plan[-1][0] + (KICK_SPACING + 1) * period
    signals = (["v(ckp)", "i(vring)", "v(p1)", "v(rail_p)", "v(rail_n)"]
               + [f"v(xvco.{node})" for node in RING_NODES[1:]] + list(EDGE_NODES.values()))
    signals = list(dict.fromkeys(signals))

    def one(label):
        _, header, netlist, folder = ring.worker("noise_ring", entry["name"], f"noise_{label}")
        extra = f".include {fixture}\n" + (kick_sources(plan) if label == "kicked" else "")
        text = ring.deck_text(band, [vctrl], header, netlist, f"{label}.txt", [(KICK_START, stop)],
                              cell="vco_probe", ports="p1 rail_p rail_n", extra=extra,
                              signals=signals if label == "clean" else ["v(ckp)", "i(vring)"],
                              nodeset=ring.bias_nodeset(header, netlist, folder))
        step = f" 0 {ring.STEP:.0e}\n"
        if step not in text:
            raise NoiseError("the ring deck's time step line has changed")
        (folder / f"{label}.sp").write_text(text.replace(step, f" 0 {KICK_STEP:.0e}\n"))
        fresh(folder / f"{label}.txt")
        sim.ngspice(folder / f"{label}.sp", folder)
        return read_waves(folder / f"{label}.txt", signals if label == "clean" else ["v(ckp)"])

    log(f"# ring at band {band}, {vctrl:.4f} V: {len(plan)} kicks over {stop * 1e9:.1f} ns, clean and kicked")
    with ThreadPoolExecutor(max(1, min(jobs, 2))) as pool:
        clean, kicked = pool.map(one, ("clean", "kicked"))
    return clean, kicked, plan


def bias_path(band, vctrl, entry, log):
    """Frequency noise of the ring's bias path, from benches/bias_noise.py run at this band and vctrl."""
    command = [sys.executable, str(sim.ROOT / "benches" / "bias_noise.py"), "--corner", entry["name"],
               "--band", str(band), "--vctrl", f"{vctrl:.6f}"]
    raw = sim.workdir("bias_noise", entry["name"]) / "noise_iosc.raw"
    fresh(raw)
    result = subprocess.run(command, capture_output=True, text=True, cwd=sim.ROOT)
    if result.returncode != 0:
        raise NoiseError(f"bias_noise failed ({result.returncode}): {result.stderr.strip()[-400:]}")
    figures = sim.printed(result.stdout, ["bias_jitter_ps", "f0_ghz", "bias_pn_dbc"], NoiseError)
    log(f"# bias path (benches/bias_noise.py --band {band} --vctrl {vctrl:.6f}): ring at "
        f"{figures['f0_ghz']:.4f} GHz, {figures['bias_pn_dbc']:.1f} dBc/Hz at 1 MHz, "
        f"{figures['bias_jitter_ps']:.3f} ps in its own 5 MHz first-order loop")
    spectra = read_spectra(raw)
    return spectra["frequency"], spectra["onoise_spectrum"] ** 2


def bias_points(clean, period, p1_rises, count=BIAS_POINTS):
    """Node voltages at count phases of p1, over its last whole cycle but one."""
    base = p1_rises[-3]
    t = clean["time"]
    points = []
    for m in range(count):
        at = base + m / count * period
        points.append({node: float(np.interp(at, t, clean[name])) for node, name in node_signals().items()})
    return points


def node_signals():
    return {"p1": "v(p1)", "rail_p": "v(rail_p)", "rail_n": "v(rail_n)",
            **{node: f"v(xvco.{node})" for node in RING_NODES[1:]}}


def rises(t, v, after=KICK_START / 2):
    """Rising crossings of a ring node at the middle of its own swing, after the start."""
    keep = t > after
    middle = 0.5 * (np.max(v[keep]) + np.min(v[keep]))
    return measure.crossings(t[keep], v[keep], middle, "rise", 0.1 * np.ptp(v[keep]))


def budget(fit, entry, jobs=2, log=print, table=None):
    """The budget at N = 18: {jitter_ps, jitter_<source>_ps, ...}, every figure an estimate."""
    started = time.time()
    vdd = entry["vdd"]
    _, header, netlist, folder = sim.context("noise", entry["name"])
    folder = Path(folder) / "noise_budget"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spiceinit").mkdir(exist_ok=True)
    (folder / "spiceinit" / ".spiceinit").write_text(sim.spiceinit_text())
    text = Path(netlist).read_text()

    # lock point and loop
    band = fitting.search_band(fit, RATIO)
    code, _ = fitting.trim_code(fit, band, RATIO)
    vctrl = fitting.lock_point(fit, band, RATIO)
    if vctrl is None:
        raise NoiseError(f"band {band} does not reach {RATIO} x 250 MHz")
    carrier = RATIO * model.FREF
    reference = model.FREF
    fixture = folder / "ring_probe.spice"
    fixture.write_text(bias_noise.probe_copy(text, ["p1", "rail_p", "rail_n"]))
    log(f"# noise budget (an estimate): N = {RATIO}, band {band}, trim code {code}, vctrl {vctrl:.4f} V")
    # the bias path's own ring runs need only the lock point, so they run beside the ring
    # pair; the pool takes no more work, and its one job is read where the bias path is used
    side = ThreadPoolExecutor(1)
    bias_job = side.submit(bias_path, band, vctrl, entry, log)
    side.shutdown(wait=False)

    # pump, filter and unit devices at the lock point
    logs = {}
    for name, deck in (("pump_on", pump_deck(header, netlist, vdd, vctrl, code, True)),
                       ("filter", pump_deck(header, netlist, vdd, vctrl, code, False)),
                       ("unit", unit_deck(header, vdd))):
        (folder / f"{name}.sp").write_text(deck)
        fresh(folder / f"{name}.raw", folder / "unit_noise.raw")
        logs[name] = sim.ngspice(folder / f"{name}.sp", folder)
    unit_log = logs["unit"]
    # the balance's noise on vbp between pulses, and vbp's gain to the pump current
    held = sim.printed(logs["pump_on"], [f"v({HOLD_NODE})"], NoiseError)[f"v({HOLD_NODE})"]
    for name, kind in (("balance_noise", "noise"), ("balance_gain", held)):
        (folder / f"{name}.sp").write_text(balance_deck(header, netlist, vdd, vctrl, code, kind))
        fresh(folder / f"{name}.raw", folder / f"{name}.txt")
        sim.ngspice(folder / f"{name}.sp", folder)
    balance_v = read_spectra(folder / "balance_noise.raw")
    try:
        balance_gain = np.loadtxt(folder / "balance_gain.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"balance gain: {error}") from None
    pump = read_spectra(folder / "pump_on.raw")
    frequencies = pump["frequency"]
    filt = read_spectra(folder / "filter.raw")
    units_raw = read_spectra(folder / "unit_noise.raw")
    for spectra in (filt, units_raw, balance_v):
        if spectra["frequency"].shape != frequencies.shape or not np.allclose(spectra["frequency"], frequencies):
            raise NoiseError("noise runs on different grids")

    # ring, clean and kicked
    clean, kicked, plan = ring_pair(band, vctrl, entry, 1 / carrier, fixture, jobs, log)
    t = clean["time"]
    edges_clean = measure.crossings(t, clean["v(ckp)"], vdd / 2, "rise", 0.1 * vdd)
    edges_kicked = measure.crossings(kicked["time"], kicked["v(ckp)"], vdd / 2, "rise", 0.1 * vdd)
    steady = edges_clean[edges_clean > KICK_START / 2]
    period = float((steady[-1] - steady[0]) / (steady.size - 1))
    f0 = 1 / period
    p1_rises = rises(t, clean["v(p1)"])
    rows, spread = kick_response(edges_clean, edges_kicked, plan, period, p1_rises)
    largest = max(abs(h) * KICK_CHARGE[node] for _, node, h in rows)
    log(f"# ring runs at {f0 / 1e9:.4f} GHz; largest kick delay {largest * 1e12:.3f} ps, "
        f"largest spread within a settled window {spread * 1e12:.3f} ps")
    if spread > 0.25 * largest:
        raise NoiseError(f"kick responses have not settled: spread {spread * 1e12:.3f} ps "
                         f"against {largest * 1e12:.3f} ps")
    sensitivity = {node: periodic([r[0] for r in rows if r[1] == node], [r[2] for r in rows if r[1] == node])
                   for node in ("p1",) + RAILS}
    offsets = {}
    for node, name in node_signals().items():
        if node in RAILS:
            continue
        own = rises(t, clean[name])
        own = own[own > p1_rises[1]]
        before = p1_rises[np.searchsorted(p1_rises, own) - 1]
        offsets[node] = float(np.median(((own - before) / period) % 1.0))

    # ring devices along the cycle
    points = bias_points(clean, period, p1_rises)
    lines = ring_lines(text)
    deck = folder / "ring_noise.sp"
    deck.write_text(ring_noise_deck(header, lines, points, vdd))
    fresh(*(folder / f"ring_noise_{m}.raw" for m in range(len(points))))
    sim.ngspice(deck, folder)
    listing = [read_spectra(folder / f"ring_noise_{m}.raw") for m in range(len(points))]
    phases = np.arange(len(points)) / len(points)
    ring_sf = np.zeros_like(frequencies)
    ring_white = np.zeros_like(frequencies)
    for line in lines:
        name, drain, _, source = (w.lower() for w in line.split()[:4])
        weights = sensitivity[source](phases) - sensitivity["p1"](phases - offsets[drain])
        white, flicker = [], []
        for spectra in listing:
            if f"onoise_{name}" not in spectra:
                raise NoiseError(f"no noise listed for {name}")
            w, fl = split(spectra[f"onoise_{name}"], spectra.get(f"onoise_{name}_1overf", 0.0))
            white.append(w)
            flicker.append(fl)
        ring_sf += device_frequency_noise(weights, white, flicker, f0)
        ring_white += device_frequency_noise(weights, white, np.zeros_like(white), f0)

    # bias path
    bias_f, bias_sf = bias_job.result()
    bias_sf = regrid(bias_f, bias_sf, frequencies)

    # pump: on for the reset pulse of every cycle, referred to phase by the pump gain
    duty = fit["pfd"]["reset"] * reference
    pump_parts = devices(pump, lambda d: ".xcp." in f".{d}" or "xbias." in d)
    if not pump_parts:
        raise NoiseError("no pump or bias device in the pump's noise listing")
    pump_current = sum(switched(w, fl, duty) for w, fl in pump_parts.values())
    # vbp moves only between pulses, far slower than a cycle, so it weighs as slow noise
    if balance_gain.shape[0] != frequencies.size or not np.allclose(balance_gain[:, 0], frequencies, rtol=1e-6):
        raise NoiseError("the balance gain run is on another grid")
    balance_current = balance_gain[:, 1] ** 2 * balance_v["onoise_spectrum"] ** 2
    pump_current = pump_current + switched(np.zeros_like(balance_current), balance_current, duty)
    closed, point = loop_transfer(fit, band, RATIO, code, frequencies)
    gain = point["icp"] / (2 * np.pi)

    # filter with the idle pump: open-circuit noise at vctrl through the ring's gain
    if not devices(filt, lambda d: "xlpf." in d):
        raise NoiseError("no filter device in the filter's noise listing")
    filter_v = filt["onoise_spectrum"] ** 2

    # divider, PFD and buffer edges
    currents = sim.printed(unit_log, [f"i(vs_{flavour})" for flavour in FLAVOURS], NoiseError)
    units = {}
    for flavour in FLAVOURS:
        w, fl = split(units_raw[f"onoise_n{flavour}"], units_raw.get(f"onoise_n{flavour}_1overf", 0.0))
        units[flavour] = (abs(currents[f"i(vs_{flavour})"]), w, fl)
    rates = {}
    for node, name in EDGE_NODES.items():
        for direction in ("rise", "fall"):
            rates[node, direction] = edge_rate(t[t > KICK_START], clean[name][t > KICK_START], vdd, direction)
    divider_time = (chain_time_noise(DIVIDER_CHAIN, rates, units, vdd, reference)
                    + 2 * chain_time_noise(PFD_CHAIN, rates, units, vdd, reference))
    buffer_time = chain_time_noise(BUFFER_CHAIN, rates, units, vdd, carrier)

    # phase noise at the output by source
    rejection = np.abs(1 - closed) ** 2
    passed = np.abs(closed) ** 2
    f2 = frequencies ** 2
    spectra = {
        "ring": rejection * ring_sf / f2,
        "bias": rejection * bias_sf / f2,
        "filter": rejection * point["kvco"] ** 2 * filter_v / f2,
        "pump": passed * RATIO ** 2 * pump_current / gain ** 2,
        "divider": passed * (2 * np.pi * carrier) ** 2 * divider_time,
        "buffer": (2 * np.pi * carrier) ** 2 * buffer_time * np.ones_like(frequencies),
    }
    figures = {f"jitter_{source}_ps": jitter(frequencies, spectra[source], carrier) * 1e12 for source in SOURCES}
    total = sum(spectra.values())
    figures["jitter_ps"] = jitter(frequencies, total, carrier) * 1e12
    figures["jitter_ring_white_ps"] = jitter(frequencies, rejection * ring_white / f2, carrier) * 1e12
    at = int(np.argmin(np.abs(frequencies - 1e6)))
    figures["ring_pn_1mhz_dbc"] = bias_noise.phase_noise_dbc(ring_sf[at], frequencies[at])
    figures["ring_bias_pn_1mhz_dbc"] = bias_noise.phase_noise_dbc(ring_sf[at] + bias_sf[at], frequencies[at])
    figures.update(noise_band=band, noise_code=code, noise_vctrl_v=vctrl, noise_f0_ghz=f0 / 1e9,
                   noise_duty_pct=100 * duty, noise_s=time.time() - started)

    table = Path(table) if table else folder / f"phase_noise_{entry['name']}.csv"
    with open(table, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["# phase noise at the output by source, L(f) in dBc/Hz, an estimate; "
                      f"N = {RATIO}, band {band}, code {code}, {entry['name']}"])
        out.writerow(["frequency_hz"] + list(SOURCES) + ["total"])
        for k, f in enumerate(frequencies):
            out.writerow([f"{f:.6e}"] + [f"{10 * np.log10(max(spectra[s][k], 1e-300) / 2):.3f}" for s in SOURCES]
                         + [f"{10 * np.log10(total[k] / 2):.3f}"])
    log(f"# phase noise by source: {table}")
    return figures


def report(figures, log=print):
    """The budget's lines, each an estimate."""
    log("# jitter at 4.5 GHz, 10 kHz to 100 MHz, by source (an estimate)")
    for name, value in figures.items():
        log(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes side by side, at most 2 here")
    parser.add_argument("--plot", type=Path, default=None, help="default build/plots/phase_noise_CORNER.png")
    args = parser.parse_args()
    started = time.time()
    entry = sim.corner(args.corner)
    jobs = max(1, min(args.jobs, 2))
    # the fit runs its pump sweeps beside its ring runs, so it gets one job fewer
    fit, _ = fitting.measure(entry["name"], max(1, jobs - 1), log=lambda line: print(line, flush=True))
    print(f"fit_s = {time.time() - started:.0f}", flush=True)
    table = sim.workdir("noise", entry["name"]) / f"phase_noise_{entry['name']}.csv"
    figures = budget(fit, entry, jobs, log=lambda line: print(line, flush=True), table=table)
    report(figures)
    from . import plot_noise
    target = args.plot or sim.ROOT / "build" / "plots" / f"phase_noise_{entry['name']}.png"
    target.parent.mkdir(parents=True, exist_ok=True)
    plot_noise.main(table, target, f"python3 -m mbatspc.noise --corner {entry['name']}, "
                    f"{time.strftime('%Y-%m-%d')}")
    print(f"# plot {target}")
    print(f"run_s = {time.time() - started:.0f}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, fitting.FitError, ring.RingError, sim.SimulationError, measure.MeasureError,
            WaveError, model.ModelError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
