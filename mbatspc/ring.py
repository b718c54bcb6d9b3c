"""The ring oscillator with its loop loads: tuning curves, the vctrl for a frequency, the band for a frequency."""

import itertools
import os
import re
from pathlib import Path

import numpy as np

from . import measure, sim
from .waves import read_waves

VMIN, VMID, VMAX = 0.20, 0.35, 0.50
WINDOW = (0.20, 0.275, 0.35, 0.425, 0.50)
BANDS = range(16)
STEP = 2e-12            # larger steps stop converging on the loads' fast edges at ff
START = 0.3e-9          # bias start after en rises at 50 ps, then START_CYCLES periods
START_CYCLES = 3
SETTLE = 0.6e-9         # after each vctrl step, about five bias time constants
CYCLES = 4
ATTEMPTS = 4

# First guess of band 0 at 0.20 V, for sizing the windows of a band with no measured
# floor. A run whose windows turn out to hold too few measured periods is run again
# with the floor taken from what it measured.
FLOOR_GUESS = 1.0e9
BAND_RATIO = 1.09
GAIN_PER_VOLT = 0.6     # least relative rise in frequency per volt of vctrl, from the corners
FLOOR_MARGIN = 0.9

_runs = itertools.count()


class RingError(RuntimeError):
    pass


OUTPUT_STAGE = ["Nrp1", "Nrn1", "Nckp1", "Nckn1"]


def output_stage(netlist_text):
    """The ring's restoring inverters on ckp, copied from the vco as ring_out."""
    lines = {}
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vco"]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and words[0] in OUTPUT_STAGE:
            lines[words[0]] = line
    missing = [name for name in OUTPUT_STAGE if name not in lines]
    if missing:
        raise RingError(f"the vco has no {missing}")
    body = "\n".join(lines[name] for name in OUTPUT_STAGE)
    nodes = set(re.findall(r"\b(p4|rp|ckp)\b", body))
    if nodes != {"p4", "rp", "ckp"}:
        raise RingError(f"the vco's output stage does not run p4 to rp to ckp: {sorted(nodes)}")
    return f".subckt ring_out p4 ckp vdd vss\n{body}\nCw_rp rp vss {{0.15f*wire}}\n.ends ring_out\n"


def bits(value, width=4):
    return [(value >> k) & 1 for k in range(width)]


def floor_guess(band):
    return FLOOR_GUESS * BAND_RATIO ** band


def schedule(vctrls, floor, cycles=CYCLES, settle=SETTLE):
    """(start of measurement, end) of each vctrl step, the first one after the start-up.

    floor is the lowest frequency expected at VMIN."""
    windows, t = [], 0.0
    for k, vctrl in enumerate(vctrls):
        expected = floor * (1 + GAIN_PER_VOLT * max(0.0, vctrl - VMIN))
        begin = t + (START + START_CYCLES / floor if k == 0 else settle)
        windows.append((begin, begin + cycles / expected))
        t = windows[-1][1]
    return windows


BIAS_LOADS = """Nicp_load icp_ref icp_ref vss vss nmos_lvt l=100n nfin=10
Niamp_load iamp iamp vss vss nmos_lvt l=100n nfin=4
cw_icp_ref icp_ref vss {1f*wire}
cw_iamp iamp vss {1f*wire}
cw_vlo vlo vss {1f*wire}
cw_vmid vmid vss {1f*wire}
cw_vhi vhi vss {1f*wire}
"""


def bias_op(header, netlist, folder, load=""):
    """{node: volts} of the bias block alone at its operating point, with the ring's iosc diode.

    load adds test currents on iosc."""
    diode = re.search(r"^Nosc iosc iosc vss vss (.+)$", Path(netlist).read_text(), re.M)
    if not diode:
        raise RingError(f"no iosc diode (Nosc) in {netlist}")
    deck = Path(folder) / "bias_op.sp"
    deck.write_text(f"""* bias block alone, for the ring's operating point
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vground vss 0 0
vbias_en bias_en 0 {{vdd}}
xbias bias_en icp_ref iamp iosc vlo vmid vhi vdd vss bias
{BIAS_LOADS}Nosc_load iosc iosc vss vss {diode.group(1)}
{load}
.options rshunt=1e9
.control
op
print all
.endc
.end
""")
    log = sim.ngspice(deck, folder)
    nodes = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0] and (
                words[0].startswith("xbias.") or words[0] in ("iosc", "icp_ref", "iamp", "vlo", "vmid", "vhi")):
            nodes[words[0]] = float(words[2])
    if "iosc" not in nodes or not any(name.startswith("xbias.") for name in nodes):
        raise RingError(f"no bias block node in the operating point of {deck}")
    return nodes


def filter_ic(netlist, nodes, instance="xvco"):
    """.ic that starts the ring's filtered fixed-bias node at the iosc diode's voltage.

    The node sits behind 40 Mohm, so rshunt's 1 Gohm would hold it 4 % low in the
    operating point. Empty for a ring with no such filter."""
    if not re.search(r"^Rfix iosc fg ", Path(netlist).read_text(), re.M):
        return ""
    return f".ic v({instance}.fg)={nodes['iosc']:.6e}"


def bias_nodeset(header, netlist, folder, load="", instance="xvco"):
    """.nodeset lines for the bias block, and the filter's .ic for the ring instance if given.

    Newton finds the beta multiplier beside the stopped ring only now and then
    (it failed at 0.344224 V on vctrl and passed at 0.344 V), so every ring deck
    starts it from the block's own solution."""
    nodes = bias_op(header, netlist, folder, load)
    # iosc is left to the ring, whose own off state may hold it low
    lines = [f".nodeset v({name})={value:.6e}" for name, value in nodes.items() if name != "iosc"]
    if instance:
        lines.append(filter_ic(netlist, nodes, instance))
    return "\n".join(lines)


def deck_text(band, vctrls, header, netlist, wave_file, windows, cell="vco", ports="", extra="",
              signals=("v(ckp)", "i(vring)"), nodeset=""):
    """The ring with the loads it sees in the loop, vctrl stepped through vctrls.

    cell and ports name a probe copy of the ring with extra ports, and extra adds
    lines such as its definition and test currents."""
    cells = Path(netlist).read_text()
    points = [f"0 {vctrls[0]:.6f}"]
    for k in range(1, len(vctrls)):
        edge = windows[k - 1][1]
        points += [f"{edge:.6e} {vctrls[k - 1]:.6f}", f"{edge + 20e-12:.6e} {vctrls[k]:.6f}"]
    tstop = windows[-1][1]
    codes = "\n".join(f"vband{k} band{k} 0 {{{b}*vdd}}" for k, b in enumerate(bits(band)))

    # next stages: the real blocks once they exist, else inverters of about their input
    if ".subckt prescaler34 " in cells:
        ckp_load = "xpre ckp vss pout vdd vss prescaler34\ncpout pout vss {3f*wire}"
    else:
        ckp_load = "xpre ckp pout vdd vss osc_load"
    if ".subckt outbuf " in cells:
        ckn_load = "xbuf ckn vdd out vdd vss outbuf\ncout out vss 20f"
    else:
        ckn_load = "xbuf ckn out vdd vss osc_load"

    return f"""* ring band {band} with its loop loads
.include {header}
.include {netlist}

.subckt osc_load a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=4
Nn y a vss vss nmos_rvt l=20n nfin=4
Cy y vss 2f
.ends osc_load

* supplies, the ring on its own so its power can be read
vsupply vdd 0 {{vdd}}
vring vdd_ring 0 {{vdd}}
vground vss 0 0

* bias block, on from the start so the operating point holds it settled
vbias_en bias_en 0 {{vdd}}
xbias bias_en icp_ref iamp iosc vlo vmid vhi vdd vss bias
{BIAS_LOADS}{nodeset}

* codes and control
* The ring is enabled 50 ps in, so the operating point is the stopped state. The ring's
* own balanced point has too much gain for the operating-point solver at ss.
ven en 0 pwl(0 0 50p 0 70p {{vdd}})
{codes}
vctrl vctrl 0 pwl({' '.join(points)})

xvco vctrl band0 band1 band2 band3 en iosc ckp ckn vdd_ring vss {ports} {cell}

* loads: prescaler dividing by 3 on ckp, output buffer into 20 fF on ckn
{ckp_load}
{ckn_load}

* wires between blocks
cw_ckp ckp vss {{1f*wire}}
cw_ckn ckn vss {{1f*wire}}
cw_vctrl vctrl vss {{1f*wire}}
cw_iosc iosc vss {{1f*wire}}
{extra}

* 1 Gohm from every node gives the prescaler's dynamic nodes a DC path for the
* operating point, where ckp sits still.
.options method=trap rshunt=1e9
.tran 1p {tstop:.6e} 0 {STEP:.0e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave_file} {' '.join(signals)}
.endc
.end
"""


def worker(name, corner_name, stem):
    """Corner, header, netlist and a run folder of this run's own.

    Parallel runs must never share a folder, since ngspice reads the folder's
    .spiceinit and a run that met one half written ran with no device models."""
    entry = sim.corner(corner_name)
    folder = sim.workdir(name, entry["name"]) / stem
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        return entry, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), folder
    header = folder / "header.spice"
    header.write_text(sim.header_text(entry))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((sim.ROOT / "spice" / f"{leaf}.sp").read_text() + "\n"
                               for leaf in sim.LEAVES if (sim.ROOT / "spice" / f"{leaf}.sp").exists()))
    (folder / "spiceinit").mkdir(exist_ok=True)
    (folder / "spiceinit" / ".spiceinit").write_text(sim.spiceinit_text())
    return entry, header, netlist, folder


def short_windows(windows, frequencies, cycles):
    """Indices of windows that hold fewer than cycles periods at their measured frequency."""
    return [k for k, ((begin, end), f) in enumerate(zip(windows, frequencies))
            if f is None or (end - begin) * f < cycles]


def run_band(band, vctrls, corner_name=None, name="ring", cycles=CYCLES, floor=None, **deck):
    """Frequency, duty and ring power at each vctrl of one band, from one transient.

    floor, the lowest frequency expected at VMIN, sizes the windows. When a window
    holds fewer than cycles measured periods the band runs again with the floor
    lowered to what it measured, so the windows follow the ring and not a guess.
    deck passes cell, ports, extra and signals on to deck_text; extra may be a function
    of the windows, for test currents stepped between them. bias_load puts a test current
    on iosc into the bias block's operating point as well."""
    if band not in BANDS:
        raise RingError(f"band {band} outside 0 to 15")
    vctrls = [float(v) for v in vctrls]
    floor = floor or floor_guess(band)
    signals = list(deck.get("signals", ("v(ckp)", "i(vring)")))
    for attempt in range(ATTEMPTS):
        stem = f"{name}_b{band:02d}_{next(_runs)}"
        entry, header, netlist, folder = worker(name, corner_name, stem)
        windows = schedule(vctrls, floor, cycles)
        wave_file = folder / f"{stem}.txt"
        lines = dict(deck)
        lines["nodeset"] = bias_nodeset(header, netlist, folder, lines.pop("bias_load", ""))
        if callable(lines.get("extra")):
            lines["extra"] = lines["extra"](windows)
        text = deck_text(band, vctrls, header, netlist, wave_file.name, windows, **lines)
        (folder / f"{stem}.sp").write_text(text)
        sim.ngspice(folder / f"{stem}.sp", folder)

        waves = read_waves(wave_file, signals)
        t, ckp, supply = waves["time"], waves["v(ckp)"], -waves["i(vring)"]
        vdd = entry["vdd"]
        rows, measured = [], []
        for vctrl, (begin, end) in zip(vctrls, windows):
            keep = (t >= begin) & (t <= end)
            try:
                result = measure.frequency_and_duty(t[keep], ckp[keep], vdd, min_cycles=cycles - 1)
            except measure.MeasureError:
                measured.append(None)
                continue
            measured.append(result.frequency)
            power = np.trapezoid(supply[keep], t[keep]) / (t[keep][-1] - t[keep][0]) * vdd
            row = dict(band=band, vctrl=vctrl, frequency=result.frequency, duty=result.duty,
                       power=float(power))
            row.update({signal: float(np.mean(waves[signal][keep])) for signal in signals[2:]})
            rows.append(row)
        short = short_windows(windows, measured, cycles - 1)
        if not short:
            return rows
        seen = [f for f in measured if f]
        floor = FLOOR_MARGIN * min(seen) if seen else floor / 2
        print(f"# band {band} ({entry['name']}): window(s) {short} too short, "
              f"again with a floor of {floor / 1e9:.3f} GHz")
    raise RingError(f"band {band} at {vctrls} ({entry['name']}): windows still too short "
                    f"after {ATTEMPTS} runs")


def tuning(band, vctrls, corner_name=None):
    """Frequencies in Hz of one band at the given vctrl values."""
    return [row["frequency"] for row in run_band(band, vctrls, corner_name)]


def _crossing(vctrls, frequencies, f_hz):
    """vctrl where a rising curve passes f_hz, linear between points, or None outside."""
    v, f = np.asarray(vctrls), np.asarray(frequencies)
    if np.any(np.diff(f) <= 0):
        raise RingError(f"tuning curve does not rise with vctrl: {list(zip(v, f))}")
    if not f[0] <= f_hz <= f[-1]:
        return None
    return float(np.interp(f_hz, f, v))


def vctrl_for(band, f_hz, corner_name=None, tolerance=0.3e-3):
    """vctrl at which one band runs at f_hz, refined with short runs around the answer."""
    curve = tuning(band, WINDOW, corner_name)
    guess = _crossing(WINDOW, curve, f_hz)
    if guess is None:
        raise RingError(f"band {band} spans {curve[0]:.6e} to {curve[-1]:.6e} Hz, "
                        f"not {f_hz:.6e} Hz ({corner_name or 'corner in force'})")

    # secant refinement on a pair of close points
    span = 3e-3
    for _ in range(3):
        pair = [max(VMIN - 0.02, guess - span), min(VMAX + 0.02, guess + span)]
        low, high = run_band(band, pair, corner_name, cycles=2 * CYCLES)
        slope = (high["frequency"] - low["frequency"]) / (pair[1] - pair[0])
        if slope <= 0:
            raise RingError(f"band {band} does not speed up near {guess:.4f} V")
        better = pair[0] + (f_hz - low["frequency"]) / slope
        if abs(better - guess) < tolerance:
            return better
        guess, span = better, max(1e-3, abs(better - guess))
    return guess


def best_band(f_hz, corner_name=None):
    """The band whose tuning curve passes f_hz nearest vmid."""
    points = (VMIN, VMID, VMAX)
    curves = {}

    def curve(band):
        if band not in curves:
            curves[band] = tuning(band, points, corner_name)
        return curves[band]

    # start from the nominal plan, then walk until f lies inside and neighbours are known
    band = int(np.clip(round(np.log(f_hz / 1.85e9) / np.log(BAND_RATIO)), 0, 15))
    for _ in range(16):
        low, mid, high = curve(band)
        if f_hz > high and band < 15:
            band += 1
        elif f_hz < low and band > 0:
            band -= 1
        else:
            break
    for neighbour in (band - 1, band + 1):
        if neighbour in BANDS:
            curve(neighbour)

    distance = {}
    for candidate, values in curves.items():
        crossing = _crossing(points, values, f_hz)
        if crossing is not None:
            distance[candidate] = abs(crossing - VMID)
    if not distance:
        raise RingError(f"no band reaches {f_hz:.6e} Hz ({corner_name or 'corner in force'})")
    return min(distance, key=distance.get)


def curves(rows):
    """{band: (vctrls, frequencies)} sorted by vctrl, from rows of run_band."""
    table = {}
    for row in rows:
        table.setdefault(int(row["band"]), []).append((float(row["vctrl"]), float(row["frequency"])))
    out = {}
    for band, points in table.items():
        points.sort()
        v = np.array([p[0] for p in points])
        f = np.array([p[1] for p in points])
        if np.any(np.diff(v) <= 0):
            raise RingError(f"band {band} has vctrl {v} twice")
        if not (np.isfinite(f).all() and (f > 0).all()):
            raise RingError(f"band {band} has a missing or bad frequency: {f}")
        out[band] = (v, f)
    return out


def band_plan(rows, bands=BANDS, low=VMIN, high=VMAX):
    """The oscillator bench's figures from the tuning rows of every band.

    Every band must hold points at low and high. Overlap of bands k and k+1 is
    f_k(high) - f_k+1(low) in percent of the narrower span f(high) - f(low)."""
    table = curves(rows)
    missing = [band for band in bands if band not in table]
    if missing:
        raise RingError(f"no tuning curve for band(s) {missing}")
    ends = {}
    for band in bands:
        v, f = table[band]
        if not (np.isclose(v[0], low) and np.isclose(v[-1], high)):
            raise RingError(f"band {band} covers {v[0]} to {v[-1]} V, not {low} to {high} V")
        ends[band] = (f[0], f[-1])

    bands = list(bands)
    spans = {band: ends[band][1] - ends[band][0] for band in bands}
    tuning_pct = {band: 100 * spans[band] / ends[band][0] for band in bands}
    overlap_pct = {}
    for below, above in zip(bands[:-1], bands[1:]):
        if ends[above][0] <= ends[below][0]:
            raise RingError(f"band {above} starts at {ends[above][0]:.6e} Hz, not above band {below} "
                            f"at {ends[below][0]:.6e} Hz: frequency must rise with the code")
        narrower = min(spans[below], spans[above])
        if narrower <= 0:
            raise RingError(f"band {below} or {above} does not rise over the window")
        overlap_pct[below] = 100 * (ends[below][1] - ends[above][0]) / narrower
    monotonic = all(np.all(np.diff(table[band][1]) > 0) for band in bands)
    return dict(fmin=min(table[bands[0]][1]), fmax=max(table[bands[-1]][1]),
                overlap_pct=overlap_pct, tuning_pct=tuning_pct, monotonic=monotonic)


def gain_at(rows, f_hz, mid=VMID):
    """(band, vctrl, Kvco in Hz/V) where a band's curve passes f_hz nearest mid.

    Kvco is the slope of the segment of that curve which holds f_hz."""
    best = None
    for band, (v, f) in curves(rows).items():
        inside = np.flatnonzero((f[:-1] <= f_hz) & (f[1:] >= f_hz))
        for k in inside:
            slope = (f[k + 1] - f[k]) / (v[k + 1] - v[k])
            vctrl = v[k] + (f_hz - f[k]) / slope
            if best is None or abs(vctrl - mid) < abs(best[1] - mid):
                best = (band, float(vctrl), float(slope))
    if best is None:
        raise RingError(f"no band passes {f_hz:.6e} Hz")
    return best
