#!/usr/bin/env python3
"""3/4 prescaler alone, both moduli, input frequency swept, one corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import ring, sim  # noqa: E402
from mbatspc.measure import MeasureError, crossings  # noqa: E402
from mbatspc.waves import WaveError, read_waves  # noqa: E402
from bias_noise import NoiseError, subckt  # noqa: E402

GRID_GHZ = [0.5, 1.0, 2.0, 3.0, 4.0, 5.5, 7.0, 9.0, 11.0, 13.0, 16.0, 20.0, 25.0, 30.0]
REFERENCE_GHZ = 2.0
BISECTIONS = 4
CYCLES = 40
SETTLE = 2
TOLERANCE = 0.02        # output period against the modulus, in input periods
EDGE_MAX = 50e-12       # ring node edges, a quarter period at most
SOURCE_OHMS = 2e3
CLOCK_START = 100e-12
POWER_GHZ = 5.5
SIGNALS = ["v(ck)", "v(pout)", "i(vpre)"]
CELL = "prescaler34"
# maximum step as a fraction of the input period, coarse first
STEPS_PER_PERIOD = [200, 400]


def deck_text(header, netlist, frequency, modulus, waves, steps, cell=CELL, extra=None):
    period = 1 / frequency
    edge = min(EDGE_MAX, period / 4)
    stop = CLOCK_START + CYCLES * period
    mc = "{vdd}" if modulus == 4 else "0"
    include = f".include {extra}\n" if extra else ""
    return f"""* prescaler bench, {frequency / 1e9:.4g} GHz, divide by {modulus}
.include {header}
.include {netlist}
{include}* Gear, and chgtol near the node charges here (1e-16 C): with trap, or with the
* default chgtol of 1e-14 that leaves the step unchecked, Newton fails on a
* clock edge now and then (timestep too small).
.options method=gear chgtol=1e-16

.subckt bench_inv a y vdd vss nf=1
Np y a vdd vdd pmos_rvt l=20n nfin={{nf}}
Nn y a vss vss nmos_rvt l=20n nfin={{nf}}
.ends bench_inv

{ring.output_stage(Path(netlist).read_text())}
* every node starts at zero under full supply (uic), since the dynamic nodes
* have no operating point
Vpre vddp 0 {{vdd}}
Vbench vddb 0 {{vdd}}

* ring node p4 through the stage's source resistance, then the ring's own output stage
Vck cksrc 0 pulse(0 {{vdd}} {CLOCK_START:.3e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
Rsrc cksrc p4 {{{SOURCE_OHMS:.0f}*rscale}}
Cw_p4 p4 0 {{0.15f*wire}}
xout p4 ck vddb 0 ring_out
Cw_ck ck 0 {{1f*wire}}

Vmc mc 0 {mc}
Cw_mc mc 0 {{1f*wire}}

xdut ck mc pout vddp 0 {cell}

* counter clock input: its 1-fin buffer inverter
xload pout poutb vddb 0 bench_inv nf=1
Cw_pout pout 0 {{1f*wire}}
Cw_poutb poutb 0 {{0.15f*wire}}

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


def divides(t, pout, vdd, period, modulus, tolerance=TOLERANCE):
    """Every output period after the first SETTLE is modulus input periods within tolerance, full swing.

    The output must also keep running to the end of the record, so a divider that
    stops part-way fails."""
    rises = crossings(t, pout, vdd / 2, "rise", 0.3 * vdd)
    expected = (t[-1] - t[0]) / (modulus * period)
    if rises.size < max(SETTLE + 3, 0.8 * expected):
        return False
    if t[-1] - rises[-1] > 1.5 * modulus * period:
        return False
    lengths = np.diff(rises[SETTLE:]) / period
    return bool(np.all(np.abs(lengths - modulus) <= tolerance))


def device_count(text, cell, callers=()):
    """Transistors (N lines) that one instance of cell expands to, through the subcircuits it calls."""
    text = text.replace("\n+", " ")
    try:
        lines = subckt(text, cell)
    except NoiseError as error:
        raise MeasureError(str(error)) from None
    count = 0
    for line in lines[1:-1]:
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Nn":
            count += 1
        elif words[0][0] in "Xx":
            name = [word for word in words[1:] if "=" not in word][-1]
            if name in callers + (cell,):
                raise MeasureError(f"{cell} calls itself through {name}")
            count += device_count(text, name, callers + (cell,))
    return count


class Sweep:
    def __init__(self, entry, header, netlist, folder, cell=CELL, extra=None):
        self.entry, self.header, self.netlist, self.folder = entry, header, netlist, folder
        self.cell, self.extra = cell, extra
        self.results = {}
        self.power = {}

    def run(self, ghz):
        """Whether both moduli divide at this input frequency."""
        if ghz in self.results:
            return self.results[ghz]
        vdd = self.entry["vdd"]
        frequency = ghz * 1e9
        good = True
        for modulus in (4, 3):
            name = f"f{ghz:.4f}_m{modulus}".replace(".", "p")
            deck = self.folder / f"{name}.sp"
            waves = self.folder / f"{name}.txt"
            for steps in STEPS_PER_PERIOD:
                deck.write_text(deck_text(self.header, self.netlist, frequency, modulus, waves.name, steps,
                                           self.cell, self.extra))
                try:
                    sim.ngspice(deck, self.folder)
                    break
                except sim.SimulationError as error:
                    if "timestep too small" not in str(error).lower() or steps == STEPS_PER_PERIOD[-1]:
                        raise
                    print(f"# {ghz:.4g} GHz, divide by {modulus}: Newton failed at a maximum step "
                          f"of T/{steps}, run again finer")
            data = read_waves(waves, SIGNALS)
            t = data["time"]
            good &= divides(t, data["v(pout)"], vdd, 1 / frequency, modulus)
            if ghz == POWER_GHZ:
                window = t > t[-1] / 2
                current = -data["i(vpre)"][window]
                self.power[modulus] = np.trapezoid(current, t[window]) / (t[window][-1] - t[window][0]) * vdd * 1e3
        self.results[ghz] = good
        print(f"# {ghz:.4g} GHz: {'divides' if good else 'fails'}")
        return good

    def edge(self, inside, outside):
        """Bisect between a passing and a failing frequency, return the last passing one."""
        for _ in range(BISECTIONS):
            middle = round((inside + outside) / 2, 4)
            if self.run(middle):
                inside = middle
            else:
                outside = middle
        return inside


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--netlist", default=None, help="extra netlist holding the cell, included after the leaf cells")
    parser.add_argument("--cell", default=CELL, help="prescaler subcircuit to measure (ck mc pout vdd vss)")
    args = parser.parse_args()
    entry, header, netlist, folder = sim.context("prescaler" if args.cell == CELL else f"prescaler_{args.cell}",
                                                 args.corner)
    extra = Path(args.netlist).resolve() if args.netlist else None
    text = Path(netlist).read_text() + ("\n" + extra.read_text() if extra else "")
    devices = device_count(text, args.cell)
    sweep = Sweep(entry, header, netlist, folder, args.cell, extra)
    if not sweep.run(REFERENCE_GHZ):
        raise MeasureError(f"the prescaler does not divide at {REFERENCE_GHZ} GHz")

    # upward from the reference
    above = [g for g in GRID_GHZ if g > REFERENCE_GHZ]
    fmax, last = None, REFERENCE_GHZ
    for ghz in above:
        if not sweep.run(ghz):
            fmax = sweep.edge(last, ghz)
            break
        last = ghz
    if fmax is None:
        fmax = last
        print(f"# divides up to the highest frequency swept, {last:g} GHz")

    # downward from the reference
    below = [g for g in reversed(GRID_GHZ) if g < REFERENCE_GHZ]
    fmin, last = None, REFERENCE_GHZ
    for ghz in below:
        if not sweep.run(ghz):
            fmin = sweep.edge(last, ghz)
            break
        last = ghz
    if fmin is None:
        fmin = last
        print(f"# divides down to the lowest frequency swept, {last:g} GHz")

    if POWER_GHZ not in sweep.results:
        sweep.run(POWER_GHZ)
    print(f"fmax_ghz = {fmax:.3f}")
    print(f"fmin_ghz = {fmin:.3f}")
    if sweep.power:
        print(f"power_mw = {max(sweep.power.values()):.4f}")
    print(f"device_count = {devices}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasureError, WaveError, ring.RingError, OSError) as error:
        print(f"prescaler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
