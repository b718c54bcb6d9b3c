"""Static phase error and reference spur of the PFD and pump in lock, with a threshold draw on every device."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import fit as fitting
from . import model, sim
from .measure import MeasureError, crossings
from .waves import WaveError, read_waves

FREF = model.FREF
PERIOD = 1 / FREF
SIGMA = 10e-3
SEEDS = (11, 12, 13, 14, 15, 16, 17, 18, 19, 20)
CELLS = {"bias": "xbias", "pfd": "xpfd", "cp": "xcp", "lpf": "xlpf"}
RATIOS = range(10, 19)
START = 1.5e-9
WARMUP = 3
SWEEP_PS = (-80, -40, -20, -10, 0, 10, 20, 40, 80)
# div's two-inverter driver is about 10 ps slower than ref's resistor; pin offsets are read back
DRIVER_SKEW = 10e-12
# Gear with chgtol near the node charges (1e-16 C) lets the step grow between the pulses:
# 10 ps moved each of ten seeds' static phase by 0.7 ps at most and every spur above -120 dBc
# by 0.15 dB against trap at 2 ps at ss, in a quarter of the time; trap at 4 and 10 ps stopped with
# "timestep too small" (doc/mismatch.rst)
MAX_STEP = 10e-12
SIGNALS = ["v(refpin)", "v(divpin)", "i(vsense)", "v(vctrl)", "@c.xlpf.c1[i]", "@c.xlpf.c2[i]"]
# the ring's vctrl-to-current stage with its diode, which is all that vctrl drives in the ring
RING_INPUT = ["Nven", "Nvn", "Rvn", "Nvp", "Rvp", "Npb"]


class MismatchError(RuntimeError):
    pass


# netlist with one draw a device

def subcircuits(text):
    """{name: (port line, body lines)} of every .subckt, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            if name is not None:
                raise MismatchError(f"nested .subckt {words[1]} inside {name}")
            name = words[1].lower()
            cells[name] = (line, [])
        elif words[0].lower() == ".ends":
            if name is None:
                raise MismatchError(".ends with no .subckt")
            name = None
        elif name is not None:
            cells[name][1].append(line)
    if name is not None:
        raise MismatchError(f".subckt {name} has no .ends")
    return cells


def instance_cell(words, cells):
    """The subcircuit an X line calls: its last word that is not a parameter."""
    plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if not plain or plain[-1].lower() not in cells:
        raise MismatchError(f"{' '.join(words)}: calls no known subcircuit")
    return plain[-1]


def with_mismatch(text, tops, seed, sigma=SIGMA):
    """Copies of the cells in tops ({cell: instance}) with a delvtrand on every device.

    Each instance of a subcircuit below them gets a copy of its own, so every device
    draws once. Returns (netlist text, {cell: copy name}, [(device path, volts)])."""
    cells = subcircuits(text)
    rng = np.random.default_rng(seed)
    out, draws, count = [], [], [0]

    def copy(cell, path):
        count[0] += 1
        name = f"{cell}_mm{count[0]}"
        ports, body = cells[cell]
        header = ports.split()
        lines = [" ".join([header[0], name, *header[2:]])]
        for line in body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "n":
                value = float(rng.normal(0.0, sigma))
                draws.append((f"{path}.{words[0].lower()}", value))
                words = [w for w in words if not w.lower().startswith("delvtrand=")] + [f"delvtrand={value:.6e}"]
            elif kind == "x":
                child = instance_cell(words, cells)
                index = len(words) - 1 - words[::-1].index(child)
                words[index] = copy(child.lower(), f"{path}.{words[0].lower()}")
            lines.append(" ".join(words))
        lines.append(f".ends {name}")
        out.append("\n".join(lines))
        return name

    names = {}
    for cell, instance in tops.items():
        if cell not in cells:
            raise MismatchError(f"no .subckt {cell} in the netlist")
        names[cell] = copy(cell, instance.lower())
    if not draws:
        raise MismatchError("no device found to draw a mismatch for")
    return "\n\n".join(out) + "\n", names, draws


def ring_input(text):
    """The ring's vctrl input stage, copied from the vco as mm_ring_in."""
    cells = subcircuits(text)
    if "vco" not in cells:
        raise MismatchError("no .subckt vco in the netlist")
    found = {line.split()[0]: line for line in cells["vco"][1] if line.split()[0] in RING_INPUT}
    missing = [name for name in RING_INPUT if name not in found]
    if missing:
        raise MismatchError(f"the vco has no {missing}")
    body = "\n".join(found[name] for name in RING_INPUT)
    nodes = set(re.findall(r"\b(vd|vsn|vsp|pb)\b", body))
    if nodes != {"vd", "vsn", "vsp", "pb"}:
        raise MismatchError(f"the vco's input stage does not use vd, vsn, vsp and pb: {sorted(nodes)}")
    wires = "\n".join(f"Cw_{node} {node} vss {{0.15f*wire}}" for node in ("vd", "vsn", "vsp", "pb"))
    return f".subckt mm_ring_in vctrl en vdd vss\n{body}\n{wires}\n.ends mm_ring_in\n"


# deck

def deck_text(header, netlist, copies, names, vdd, code, vctrl, advances, waves):
    """PFD, pump, bias and filter with their draws; advances are div's source delays behind ref, one a cycle."""
    ref_rises = [START + k * PERIOD for k in range(len(advances))]
    div_rises = [rise + advance - DRIVER_SKEW for rise, advance in zip(ref_rises, advances)]
    stop = ref_rises[-1] + PERIOD - 0.5e-9
    bits = "\n".join(f"Vicp{k} icp{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(4))
    return f"""* PFD and pump in lock with mismatch
.include {header}
.include {netlist}
.include {copies}
{ring_input(Path(netlist).read_text())}
.options method=gear chgtol=1e-16 itl1=500 rshunt=1e12

{sim.driver("mm_drv")}

Vbias vddb 0 {{vdd}}
Vpump vddp 0 {{vdd}}
Vpfd vddf 0 {{vdd}}
Vbench vddd 0 {{vdd}}
Vring vddr 0 {{vdd}}

* ref from off chip through 1 kOhm, div from the counter's output stage
Vref refsrc 0 pwl({fitting._clock_pwl(ref_rises, vdd)})
Rref refsrc refpin {{1k*rscale}}
Vdiv divsrc 0 pwl({fitting._clock_pwl(div_rises, vdd)})
Xdivdrv divsrc divpin vddd 0 mm_drv
Vpfd_en pfd_en 0 pwl(0 0 0.5n 0 0.52n {{vdd}})
Xpfd refpin divpin pfd_en up upb dn dnb vddf 0 {names['pfd']}

Ven en 0 {{vdd}}
Xbias en icp_ref iamp iosc vlo vmid vhi vddb 0 {names['bias']}
Nosc iosc iosc 0 0 nmos_lvt l=40n nfin=4
{bits}
Vprelo pre_lo 0 0
Vpremid pre_mid 0 0
Vprehi pre_hi 0 0
Xcp up upb dn dnb icp0 icp1 icp2 icp3 pre_lo pre_mid pre_hi vlo vmid vhi icp_ref iamp vcp vddp 0 {names['cp']}

* pump current into the filter and the ring's input
Vsense vcp vctrl 0
Vcal cal 0 0
Vcalb calb 0 {{vdd}}
Xlpf vctrl cal calb vmid vddp 0 {names['lpf']}
Xring vctrl en vddr 0 mm_ring_in

Cw_refpin refpin 0 {{1f*wire}}
Cw_divpin divpin 0 {{1f*wire}}
Cw_up up 0 {{1f*wire}}
Cw_upb upb 0 {{1f*wire}}
Cw_dn dn 0 {{1f*wire}}
Cw_dnb dnb 0 {{1f*wire}}
Cw_icp_ref icp_ref 0 {{1f*wire}}
Cw_iamp iamp 0 {{1f*wire}}
Cw_iosc iosc 0 {{1f*wire}}
Cw_vlo vlo 0 {{1f*wire}}
Cw_vmid vmid 0 {{1f*wire}}
Cw_vhi vhi 0 {{1f*wire}}
Cw_vctrl vctrl 0 {{1f*wire}}

.ic v(vctrl)={vctrl:.6f} v(xlpf.nc1)={vctrl:.6f}
.tran 0.5p {stop:.6e} 0 {MAX_STEP:.3e}
.control
save all @c.xlpf.c1[i] @c.xlpf.c2[i]
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {waves} {' '.join(SIGNALS)}
.endc
.end
"""


# measurements

def fundamental(t, wave, start, period=PERIOD):
    """Complex amplitude (peak) of the component at 1/period over [start, start + period].

    The samples may be unevenly spaced; the integral is trapezoidal with both ends
    interpolated, so a record that does not cover the whole window fails."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t.ndim != 1 or t.shape != wave.shape or t.size < 8:
        raise MeasureError(f"a cycle needs matching time and signal arrays, got {t.shape} and {wave.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(wave))) or np.any(np.diff(t) <= 0):
        raise MeasureError("a cycle's record holds a value that is not finite, or time that does not rise")
    stop = start + period
    if t[0] > start or t[-1] < stop:
        raise MeasureError(f"the record ({t[0]:.4e} to {t[-1]:.4e} s) does not cover {start:.4e} to {stop:.4e} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, wave)], wave[inside], [np.interp(stop, t, wave)]))
    if times.size < 8:
        raise MeasureError(f"{times.size} samples in a cycle")
    phase = np.exp(-2j * np.pi * (times - start) / period)
    return 2 / period * np.trapezoid(values * phase, times)


def charge(t, current, start, stop):
    """Integral of current from start to stop, ends interpolated."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t[0] > start or t[-1] < stop:
        raise MeasureError(f"the record does not cover {start:.4e} to {stop:.4e} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    return float(np.trapezoid(values, times))


def zero_advance(advances, charges):
    """The advance at which the net charge crosses zero, linear between the two points around it.

    Charge must rise with the advance (ref ahead of div gives up current); the crossing must
    lie inside the points given, so a sweep that misses it fails."""
    advances = np.asarray(advances, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if advances.ndim != 1 or advances.shape != charges.shape or advances.size < 2:
        raise MeasureError(f"need two or more (advance, charge) pairs, got {advances.shape} and {charges.shape}")
    if not (np.all(np.isfinite(advances)) and np.all(np.isfinite(charges))):
        raise MeasureError("a advance or charge is not finite")
    order = np.argsort(advances)
    advances, charges = advances[order], charges[order]
    if np.any(np.diff(advances) <= 0):
        raise MeasureError("two points have the same advance")
    if np.any(np.diff(charges) <= 0):
        raise MeasureError(f"net charge does not rise with the advance: {charges}")
    if charges[0] > 0 or charges[-1] < 0:
        raise MeasureError(f"no zero of the net charge between {advances[0]:.4e} and {advances[-1]:.4e} s")
    k = int(np.flatnonzero(charges >= 0)[0])
    if k == 0:
        return float(advances[0]), 0
    slope = (charges[k] - charges[k - 1]) / (advances[k] - advances[k - 1])
    return float(advances[k - 1] - charges[k - 1] / slope), int(k - 1)


def filter_impedance(frequency, resistance, c1, c2):
    """Impedance on vctrl: C2 across the series R and C1."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (s * c2 + 1 / (resistance + 1 / (s * c1)))


def sideband_dbc(kvco, volts, fref=FREF):
    """Each first sideband against the carrier for narrow-band FM: Kvco |V(fref)| / (2 fref).

    kvco in Hz/V at the oscillator, volts the peak amplitude of vctrl's component at fref."""
    if not (np.isfinite(kvco) and np.isfinite(volts)) or kvco <= 0 or volts <= 0 or fref <= 0:
        raise MeasureError(f"a spur needs positive Kvco, ripple and reference, got {kvco}, {volts}, {fref}")
    return float(20 * np.log10(kvco * volts / (2 * fref)))


def worst(rows, key, magnitude=False):
    """The row with the largest key (or largest |key|)."""
    if not rows:
        raise MeasureError("no rows to pick the worst from")
    values = [row[key] for row in rows]
    if not all(np.isfinite(values)):
        raise MeasureError(f"{key} holds a value that is not finite: {values}")
    return max(rows, key=lambda row: abs(row[key]) if magnitude else row[key])


def cycles(waves, vdd, count):
    """Per cycle: advance at the pins, net charge into C1 and C2, pump current phasor, quiet current."""
    t = waves["time"]
    ref = crossings(t, waves["v(refpin)"], vdd / 2, "rise", 0.1 * vdd)
    div = crossings(t, waves["v(divpin)"], vdd / 2, "rise", 0.1 * vdd)
    if ref.size != count or div.size != count:
        raise MeasureError(f"{ref.size} ref and {div.size} div edges at the pins for {count} cycles")
    stored = waves["@c.xlpf.c1[i]"] + waves["@c.xlpf.c2[i]"]
    rows = []
    for k in range(count):
        start = ref[k] - PERIOD / 4
        if k + 1 < count and not ref[k + 1] - PERIOD / 4 > start + PERIOD - 5e-12:
            raise MeasureError(f"cycle {k}: ref edges {ref[k]:.6e} and {ref[k + 1]:.6e} s are not a period apart")
        quiet = (t > ref[k] + 1e-9) & (t < ref[k] + 1.5e-9)
        rows.append(dict(advance=float(div[k] - ref[k]), charge=charge(t, stored, start, start + PERIOD),
                         current=fundamental(t, waves["i(vsense)"], start),
                         vctrl=fundamental(t, waves["v(vctrl)"], start),
                         leak=float(np.mean(waves["i(vsense)"][quiet]))))
    return rows


# runs

def spur_ratio(fit):
    """Among N = 10 to 18, the lock point with the largest Kvco x Icp after trim.

    The pump's ripple grows with Icp, and the trim holds Kvco Icp / N about constant,
    so the top ratios are expected to be worst."""
    rows = []
    for ratio in RATIOS:
        band = fitting.search_band(fit, ratio)
        vctrl = fitting.lock_point(fit, band, ratio)
        if vctrl is None:
            rows.append(dict(ratio=ratio, band=band, vctrl=None))
            continue
        code, _ = fitting.trim_code(fit, band, ratio)
        kvco = float(model.ring_gain(fit["ring"][band], vctrl))
        icp = fitting.pump_current(fit, code, vctrl)
        rows.append(dict(ratio=ratio, band=band, vctrl=vctrl, code=code, kvco=kvco, icp=icp, product=kvco * icp))
    usable = [row for row in rows if row["vctrl"] is not None]
    if not usable:
        raise MismatchError("no ratio from 10 to 18 has a lock point in its band")
    return worst(usable, "product"), rows


def transient(name, folder, header, netlist, copies, names, entry, point, advances):
    deck = folder / f"{name}.sp"
    waves = folder / f"{name}.txt"
    deck.write_text(deck_text(header, netlist, copies.name, names, entry["vdd"], point["code"], point["vctrl"],
                              advances, waves.name))
    sim.ngspice(deck, folder)
    return cycles(read_waves(waves, SIGNALS), entry["vdd"], len(advances))


def one_seed(seed, base, header, netlist, entry, point, impedance):
    folder = base / f"seed{seed:03d}"
    folder.mkdir(parents=True, exist_ok=True)
    text, names, draws = with_mismatch(Path(netlist).read_text(), CELLS, seed)
    copies = folder / "mismatch_cells.sp"
    copies.write_text(text)
    (folder / "draws.txt").write_text("".join(f"{path} {value:.6e}\n" for path, value in draws))

    # offsets a cycle at a time, then the zero held
    advances = [0.0] * WARMUP + [ps * 1e-12 for ps in SWEEP_PS]
    sweep = transient("sweep", folder, header, netlist, copies, names, entry, point, advances)[WARMUP:]
    skew = float(np.mean([row["advance"] - advance for row, advance in zip(sweep, advances[WARMUP:])]))
    advance, k = zero_advance([row["advance"] for row in sweep], [row["charge"] for row in sweep])
    low, high = sorted(sweep, key=lambda row: row["advance"])[k:k + 2]
    slope = (high["charge"] - low["charge"]) / (high["advance"] - low["advance"])
    turn = (high["current"] - low["current"]) / (high["advance"] - low["advance"])
    held = transient("hold", folder, header, netlist, copies, names, entry, point,
                     [advance - skew] * (WARMUP + 1))[-1]

    # one step on from the held cycle with the sweep's local slopes
    final = held["advance"] - held["charge"] / slope
    current = held["current"] + turn * (final - held["advance"])
    ripple = abs(current * impedance)
    return dict(seed=seed, devices=len(draws), static=final, residual=held["charge"], slope=slope,
                current=abs(current), ripple=ripple, direct=abs(held["vctrl"]), leak=held["leak"],
                moved=final - held["advance"])


def run(fit, entry, jobs=2, log=print):
    """spur_dbc and static_phase_ps over the fixed seeds at the fit's corner, with the figures behind them."""
    began = time.time()
    _, header, netlist, folder = sim.context("mismatch", entry["name"])
    point, rows = spur_ratio(fit)
    for row in rows:
        if row["vctrl"] is None:
            log(f"# mismatch: N = {row['ratio']} has no lock point in band {row['band']}")
        else:
            log(f"# mismatch: N = {row['ratio']}: band {row['band']}, code {row['code']}, lock point "
                f"{row['vctrl']:.4f} V, Kvco {row['kvco'] / 1e9:.3f} GHz/V, Icp {row['icp'] * 1e6:.2f} uA")
    log(f"# mismatch: spur taken at N = {point['ratio']}, the largest Kvco x Icp")

    resistance = fit.get("filter_ohm", fitting.R * fit.get("rscale", 1.0))
    c1, c2 = fitting.filter_caps(fit)
    c2 += 1e-15 * entry["params"].get("wire", 1.0)
    impedance = filter_impedance(FREF, resistance, c1, c2)
    base = Path(folder) / "mismatch"
    base.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(lambda seed: one_seed(seed, base, header, netlist, entry, point, impedance), SEEDS))

    for row in results:
        row["spur"] = sideband_dbc(point["kvco"], row["ripple"])
        log(f"# seed {row['seed']}: static phase {row['static'] * 1e12:+.3f} ps (held cycle "
            f"{row['residual'] * 1e18:+.1f} aC, moved {row['moved'] * 1e12:+.3f} ps), pump "
            f"{row['slope'] * 1e6:.2f} uA per unit advance, quiet current {row['leak'] * 1e9:+.3f} nA, "
            f"I(fref) {row['current'] * 1e9:.2f} nA, ripple {row['ripple'] * 1e6:.3f} uV "
            f"(vctrl read directly {row['direct'] * 1e6:.3f} uV), spur {row['spur']:.2f} dBc")
    spread = np.std([row["static"] for row in results])
    if spread < 1e-14:
        raise MismatchError(f"the seeds' static phases differ by {spread:.3e} s: the draws did not act")
    spur = worst(results, "spur")
    static = worst(results, "static", magnitude=True)
    log(f"# mismatch: {len(SEEDS)} seeds, {results[0]['devices']} devices each, sigma {SIGMA * 1e3:.0f} mV; "
        f"worst spur seed {spur['seed']}, worst static phase seed {static['seed']}; "
        f"|Z(fref)| {abs(impedance):.1f} ohm")
    return dict(spur_dbc=spur["spur"], static_phase_ps=abs(static["static"]) * 1e12,
                spur_ratio=point["ratio"], ripple_uv_max=max(row["ripple"] for row in results) * 1e6,
                mismatch_run_s=time.time() - began)


def main():
    global MAX_STEP
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None, help="corner name when signoff does not set one")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP * 1e12, help="largest transient step")
    args = parser.parse_args()
    MAX_STEP = args.max_step_ps * 1e-12
    started = time.time()
    entry = sim.corner(args.corner)

    # A standalone run takes a folder of its own, as under signoff, so that a model
    # bench at the same corner never shares its fit folders with this one.
    if not os.environ.get("SIGNOFF_DIR"):
        folder = sim.ROOT / "build" / "run" / "mismatch" / entry["name"]
        init = folder / "init"
        init.mkdir(parents=True, exist_ok=True)
        (init / ".spiceinit").write_text(sim.spiceinit_text())
        os.environ["SIGNOFF_DIR"] = str(folder)
        os.environ["SPICE_USERINIT_DIR"] = str(init)

    # the fit runs its pump beside the ring runs, so it gets one job fewer
    fit, _ = fitting.measure(entry["name"], max(1, args.jobs - 1), log=lambda line: print(line, flush=True))
    print(f"fit_s = {time.time() - started:.0f}", flush=True)
    figures = run(fit, entry, args.jobs, log=lambda line: print(line, flush=True))
    sim.print_figures(figures, started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MismatchError, fitting.FitError, model.ModelError, sim.SimulationError, MeasureError, WaveError) as error:
        print(f"mismatch failed: {error}", file=sys.stderr)
        sys.exit(1)
