#!/usr/bin/env python3
"""Divider ratios 9 to 31 at five input frequencies, loaded by the PFD, one corner."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import fractional, ring, sim  # noqa: E402
from mbatspc.measure import MeasureError, crossings  # noqa: E402
from mbatspc.waves import WaveError, read_waves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES_GHZ = [2.0, 2.875, 3.75, 4.625, 5.5]
RATIOS = list(range(9, 32))
# the slowest and fastest inputs that the band search can present
ENDS = {"low": (0, ring.VMIN), "high": (15, ring.VMAX)}
EDGE_MAX = 50e-12       # ring node edges, a quarter period at most
SOURCE_OHMS = 2e3
BIT_EDGE = 20e-12
CLOCK_START = 100e-12
RELEASE = 1.0e-9
# about the middle of the 2.4 to 5.4 input periods from release to the first divided rise
FIRST_LOAD = 4
SIGNALS = ["v(ck)", "v(dout)", "v(xdut.pout)", "v(xdut.mc)", "i(vdiv)"]
# maximum step as a fraction of the input period, coarse first
STEPS_PER_PERIOD = [50, 200]
BITS = ["p0", "p1", "p2", "p3", "s0", "s1"]
# fractional mode: one stretch of the modulator's output that holds both -3 and +4,
# around the lowest and highest integer parts that the registers accept
FRACTIONAL_GHZ = [3.5625, 5.5]
FRACTION_WORD = 0xA5C3
FRACTION_SKIP = 172
FRACTION_CYCLES = 16


def ratio_bits(ratio):
    program, swallow = divmod(ratio, 3)
    return [(program >> k) & 1 for k in range(4)] + [(swallow >> k) & 1 for k in range(2)]


def fractional_ratios():
    return [int(ratio) for integer in (fractional.INTEGER_MIN, fractional.INTEGER_MAX)
            for ratio in fractional.ratio_sequence(integer, FRACTION_WORD, FRACTION_CYCLES, FRACTION_SKIP)]


def schedule(period, ratios=RATIOS):
    """Times at which each ratio's bits are applied, and the end of the run.

    The counters leave reset on the first falling pout edge after release and
    load on the next rising one, so the first load is known to within one
    prescaler cycle. Each later ratio is applied half-way through the output
    period before its own, where the counter reads neither P nor S, so that
    uncertainty is far inside the window."""
    first_load = RELEASE + FIRST_LOAD * period
    starts = [0.0]
    load = first_load
    for ratio in ratios[:-1]:
        starts.append(load + ratio * period / 2)
        load += ratio * period
    return starts, load + (ratios[-1] + 3) * period


def bit_pwl(index, starts, vdd, ratios=RATIOS):
    points = [(0.0, vdd * ratio_bits(ratios[0])[index])]
    for start, ratio in zip(starts[1:], ratios[1:]):
        level = vdd * ratio_bits(ratio)[index]
        points += [(start, points[-1][1]), (start + BIT_EDGE, level)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck_text(header, netlist, entry, frequency, starts, stop, waves, pfd, steps, ratios=RATIOS):
    vdd = entry["vdd"]
    period = 1 / frequency
    edge = min(EDGE_MAX, period / 4)
    sources = "\n".join(f"V{name} {name} 0 pwl({bit_pwl(k, starts, vdd, ratios)})" for k, name in enumerate(BITS))
    if pfd:
        # dout sees the PFD's div input buffer whatever en is. en is held low
        # because with it high the dn output stage switches on the first dout edge,
        # and at ff that switching stops Newton even at a 2.5 ps step.
        load = "xpfd ref dout en up upb dn dnb vddb 0 pfd\nVref ref 0 0\nVen en 0 0"
    else:
        load = "xload dout doutb vddb 0 bench_inv nf=2"
    return f"""* divider bench, {frequency / 1e9:.4g} GHz
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'divider.sp'}
* Gear, and chgtol near the node charges here (1e-16 C): with trap, or with the
* default chgtol of 1e-14 that leaves the step unchecked, Newton fails on a
* clock edge within a few hundred cycles (timestep too small).
.options method=gear chgtol=1e-16
.options klu

.subckt bench_inv a y vdd vss nf=1
Np y a vdd vdd pmos_rvt l=20n nfin={{nf}}
Nn y a vss vss nmos_rvt l=20n nfin={{nf}}
.ends bench_inv

{ring.output_stage(Path(netlist).read_text())}
* every node starts at zero under full supply (uic), since the dynamic nodes
* have no operating point
Vdiv vddd 0 {{vdd}}
Vbench vddb 0 {{vdd}}

* ring node p4 through the stage's source resistance, then the ring's own output stage
Vck cksrc 0 pulse(0 {{vdd}} {CLOCK_START:.3e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
Rsrc cksrc p4 {{{SOURCE_OHMS:.0f}*rscale}}
Cw_p4 p4 0 {{0.15f*wire}}
xout p4 ck vddb 0 ring_out
Cw_ck ck 0 {{1f*wire}}

Vrst rst_n 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + BIT_EDGE:.6e} {{vdd}})
{sources}

xdut ck p0 p1 p2 p3 s0 s1 rst_n dout vddd 0 divider
{load}
Cw_dout dout 0 {{1f*wire}}

.tran {min(period / 200, 1e-12):.3e} {stop:.6e} 0 {period / steps:.3e} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {waves} {' '.join(SIGNALS)}
.endc
.end
"""


def judge(t, dout, vdd, period, starts, stop, ratios=RATIOS):
    """Per ratio, whether exactly one output period starts inside its window and lasts N input periods.

    Edges need a full swing (a band of 30 % of vdd around vdd/2), so a runt
    pulse at the PFD input counts as an extra edge or as none."""
    rises = crossings(t, dout, vdd / 2, "rise", 0.3 * vdd)
    falls = crossings(t, dout, vdd / 2, "fall", 0.3 * vdd)
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges on dout, the divider never ran")
    windows = list(zip(starts, starts[1:] + [stop]))
    results, highs = [], []
    for ratio, (begin, end) in zip(ratios, windows):
        # a period starts at every rise but the last
        inside = np.flatnonzero((rises[:-1] >= max(begin, RELEASE)) & (rises[:-1] < end))
        good = inside.size == 1
        if good:
            k = inside[0]
            length = (rises[k + 1] - rises[k]) / period
            good = abs(length - ratio) < 0.25
            fall = falls[np.searchsorted(falls, rises[k])] if falls[-1] > rises[k] else np.inf
            highs.append((fall - rises[k]) / period)
        results.append(good)
    return results, (min(highs) if highs else 0.0)


def mc_delay(t, ck, pout, mc, vdd):
    """Longest time from a prescaler sampling edge to the next mc crossing, and its pout part.

    The prescaler reads mc on the input edge that raises pout, and next reads it
    three or four input periods later."""
    ck_rises = crossings(t, ck, vdd / 2, "rise", 0.3 * vdd)
    pout_rises = crossings(t, pout, vdd / 2, "rise", 0.3 * vdd)
    mc_edges = np.sort(np.concatenate([crossings(t, mc, vdd / 2, "rise", 0.3 * vdd),
                                       crossings(t, mc, vdd / 2, "fall", 0.3 * vdd)]))
    mc_edges = mc_edges[mc_edges > pout_rises[0]]
    if not mc_edges.size:
        raise MeasureError("mc never switched")
    launch = pout_rises[np.searchsorted(pout_rises, mc_edges) - 1]
    sample = ck_rises[np.searchsorted(ck_rises, launch) - 1]
    return float(np.max(mc_edges - sample)), float(np.max(mc_edges - launch))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--frequencies", default=None, help="comma-separated GHz, for a quick look")
    parser.add_argument("--no-ends", action="store_true", help="leave out the band search's two ends")
    parser.add_argument("--ends-only", action="store_true", help="run the band search's two ends alone")
    parser.add_argument("--jobs", type=int, default=3, help="inputs run side by side, each in a folder of its own")
    parser.add_argument("--fractional", action="store_true",
                        help="run only the fractional-mode sequence, a new ratio every output cycle")
    args = parser.parse_args()
    entry, header, netlist, folder = sim.context("divider", args.corner)
    vdd = entry["vdd"]
    frequencies = FREQUENCIES_GHZ if args.frequencies is None else [float(f) for f in args.frequencies.split(",")]
    if args.ends_only and args.no_ends:
        raise MeasureError("--ends-only and --no-ends leave nothing to run")
    if args.ends_only:
        frequencies = []
    if args.fractional:
        frequencies = []
        args.no_ends = True
    pfd = ".subckt pfd " in Path(netlist).read_text().lower()
    if not pfd:
        print("# spice/pfd.sp not found, dout loaded by a 2-fin inverter")

    began_all = time.time()

    # the grid or fractional inputs, then the band search's two ends, from the ring at this corner
    inputs = [(f"f{ghz:g}".replace(".", "p"), ghz, "grid") for ghz in frequencies]
    if args.fractional:
        inputs = [(f"frac{ghz:g}".replace(".", "p"), ghz, "fractional") for ghz in FRACTIONAL_GHZ]
    if not args.no_ends:
        inputs += [(f"end_{end}", None, end) for end in ENDS]

    def run_input(item):
        """One input's deck in a folder of its own, so that inputs can run side by side."""
        name, ghz, kind = item
        lines = []
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        if ghz is None:
            band, vctrl = ENDS[kind]
            row = ring.run_band(band, [vctrl], entry["name"], name=f"divider_{kind}")[0]
            ghz = row["frequency"] / 1e9
            lines.append(f"# band {band} at {vctrl:.2f} V: {ghz:.4f} GHz")
        frequency = ghz * 1e9
        period = 1 / frequency
        ratios = fractional_ratios() if kind == "fractional" else RATIOS
        starts, stop = schedule(period, ratios)
        deck = place / f"{name}.sp"
        waves = place / f"{name}.txt"
        began = time.time()
        for steps in STEPS_PER_PERIOD:
            deck.write_text(deck_text(header, netlist, entry, frequency, starts, stop, waves.name, pfd, steps, ratios))
            try:
                sim.ngspice(deck, place)
                break
            except sim.SimulationError as error:
                if "timestep too small" not in str(error).lower() or steps == STEPS_PER_PERIOD[-1]:
                    raise
                lines.append(f"# {ghz:.4g} GHz: Newton failed at a maximum step of T/{steps}, run again finer")
        data = read_waves(waves, SIGNALS)
        t = data["time"]
        results, high = judge(t, data["v(dout)"], vdd, period, starts, stop, ratios)
        from_sample, from_pout = mc_delay(t, data["v(ck)"], data["v(xdut.pout)"], data["v(xdut.mc)"], vdd)
        # reset holds dout low and mc low, with the prescaler running
        held = (t > 0.5 * RELEASE) & (t < RELEASE)
        fault = int(np.any(data["v(dout)"][held] > 0.2 * vdd) or np.any(data["v(xdut.mc)"][held] > 0.2 * vdd))
        missed = [r for r, ok in zip(ratios, results) if not ok]
        lines.append(f"# {ghz:.4g} GHz ({kind}): {sum(results)} of {len(ratios)} ratios"
                     + (f", missed {missed}" if missed else "")
                     + f", mc {from_pout * 1e12:.0f} ps after pout, {from_sample * 1e12:.0f} ps after the"
                     f" sampling edge, {time.time() - began:.0f} s")
        power = None
        if kind == "grid" and ghz == max(frequencies):
            window = t > starts[1]
            current = -data["i(vdiv)"][window]
            power = np.trapezoid(current, t[window]) / (t[window][-1] - t[window][0]) * vdd * 1e3
        return dict(ghz=ghz, kind=kind, results=results, high=high, slack=3 * period - from_sample, fault=fault,
                    power=power, lines=lines)

    with ThreadPoolExecutor(max(1, min(args.jobs, len(inputs)))) as pool:
        done = list(pool.map(run_input, inputs))

    total, ends_ok, high_min, power, mc_slack, reset_faults = 0, 0, np.inf, None, np.inf, 0
    frac_ok, frac_cycles = 0, 0
    ends = {}
    for result in done:
        for line in result["lines"]:
            print(line)
        kind, results = result["kind"], result["results"]
        if kind in ("grid", "fractional"):
            mc_slack = min(mc_slack, result["slack"])
        reset_faults += result["fault"]
        if kind == "grid":
            total += sum(results)
        elif kind == "fractional":
            frac_ok += sum(results)
            frac_cycles += len(results)
        else:
            ends_ok += sum(results)
            ends[kind] = result["ghz"]
        high_min = min(high_min, result["high"])
        if result["power"] is not None:
            power = result["power"]

    if args.fractional:
        print(f"# ratios applied: {' '.join(map(str, fractional_ratios()))}")
        print(f"frac_ok = {frac_ok}")
        print(f"frac_cycles = {frac_cycles}")
    if frequencies:
        print(f"ratios_ok = {total}")
    if not args.no_ends:
        print(f"ends_ok = {ends_ok}")
        print(f"end_low_ghz = {ends['low']:.4f}")
        print(f"end_high_ghz = {ends['high']:.4f}")
    print(f"dout_high_min_periods = {high_min:.2f}")
    if frequencies:
        print(f"mc_slack_ps = {mc_slack * 1e12:.1f}")
        print(f"power_mw = {power:.4f}")
    if args.fractional:
        print(f"frac_mc_slack_ps = {mc_slack * 1e12:.1f}")
    print(f"reset_faults = {reset_faults}")
    print(f"run_s = {time.time() - began_all:.0f}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasureError, WaveError, ring.RingError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
