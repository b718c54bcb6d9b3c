#!/usr/bin/env python3
"""Whole transistor loop at one corner: preset from the ring's own tuning, 100 ps phase step, lock error."""

import argparse
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import measure, sim, trim  # noqa: E402
from mbatspc.waves import read_waves  # noqa: E402

RATIO = 10
FREF = 250e6
PHASE_STEP = 100e-12
SETTLE_NS = 8.0           # ring start and divider reset before anything is measured
OPEN_NS = 20.0            # open-loop runs that read the ring's frequency at the preset
LOCK_CYCLES = 50          # reference cycles after the phase step
PROBE_MV = 4.0
# A 2 ps step served at N = 10 within 0.13 ps of 1 ps in half the time (doc/run_time.rst).
STEP_PS = 2


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def deck(folder, header, netlist, band, vctrl, tstop, ref_delay, pfd_on, saves, name, ratio=RATIO, vdd=0.7,
         code=5, step_ps=1, extra=""):
    """The analog top with bench drivers; vctrl and C1 are preset by .ic."""
    root = sim.ROOT
    prescale, swallow = divmod(ratio, 3)
    ties = {}
    for k, b in enumerate(bits(band, 4)):
        ties[f"band{k}"] = b
    for k, b in enumerate(bits(code, 4)):
        ties[f"icp{k}"] = b
    for k, b in enumerate(bits(prescale, 4)):
        ties[f"p{k}"] = b
    for k, b in enumerate(bits(swallow, 2)):
        ties[f"s{k}"] = b
    ties.update(pre_lo=0, pre_mid=0, pre_hi=0, cal=0, calb=1, en=1)
    tie_lines = "\n".join(f"v{net} {net} 0 {{{b}*vdd}}" for net, b in ties.items())
    period = 1 / FREF
    pfd_line = (f"vpfd_en pfd_en_src 0 pwl(0 0 {pfd_on:.6e} 0 {pfd_on + 20e-12:.6e} {{vdd}})"
                if pfd_on is not None else "vpfd_en pfd_en_src 0 0")
    text = f"""* mbatspc loop {name}
.include {header}
.include {netlist}
.include {root / 'spice' / 'divider.sp'}
.include {root / 'spice' / 'mbatspc.sp'}

.subckt loopbench_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=4
Nn y a vss vss nmos_rvt l=20n nfin=4
.ends

* supply and static codes
vsupply vdd 0 {{vdd}}
{tie_lines}

* reference through a driver pair with real edges
vref_src ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})
rref ref_src ref_r 1k
xref1 ref_r ref_b vdd 0 loopbench_inv
xref2 ref_b ref vdd 0 loopbench_inv
cref ref 0 {{1f*wire}}

* loop controls through 1 kOhm
{pfd_line}
rpfd_en pfd_en_src pfd_en 1k
vdiv_rst div_rst_src 0 pwl(0 0 1n 0 1.02n {{vdd}})
rdiv_rst div_rst_src div_rst_n 1k

xtop ref band0 band1 band2 band3 icp0 icp1 icp2 icp3 p0 p1 p2 p3 s0 s1
+ pre_lo pre_mid pre_hi cal calb pfd_en div_rst_n en clk_out div_out vdd 0 mbatspc
cload clk_out 0 20f

* vctrl and C1 at the preset; one ring stage held apart so the ring leaves the
* operating point at once instead of from numerical noise
.ic v(xtop.vctrl)={vctrl:.6f} v(xtop.xlpf.nc1)={vctrl:.6f}
.ic v(xtop.xvco.p1)=0 v(xtop.xvco.n1)={vdd}
{extra}
* A 1 GOhm shunt on every node gives the operating point a path at dynamic
* nodes; its 0.35 nA on vctrl moves the phase by under 0.1 ps.
.options method=trap itl1=500 rshunt=1e9
.tran {step_ps}p {tstop:.6e}
.control
save {' '.join(saves)}
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata {name}.dat {' '.join(saves)}
rusage all
.endc
.end
"""
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def ring_start(header, netlist, folder):
    """.ic for the ring's filtered bias node, from the bias block's own operating point.

    The node sits behind 40 Mohm, so rshunt's 1 Gohm would otherwise hold it about
    4 % low and slow the ring by several percent."""
    from mbatspc import ring
    return ring.filter_ic(netlist, ring.bias_op(header, netlist, folder), "xtop.xvco")


def open_loop(folder, header, netlist, band, vctrl, vdd, name, step_ps, extra):
    """Ring frequency and divided edges with the pump off, preset at vctrl."""
    saves = ["v(ref)", "v(div_out)", "v(xtop.ckp)"]
    path = deck(folder, header, netlist, band, vctrl, OPEN_NS * 1e-9, 0.0, None, saves, name, vdd=vdd,
                step_ps=step_ps, extra=extra)
    sim.ngspice(path, folder)
    waves = read_waves(folder / f"{name}.dat", saves)
    ring = measure.frequency_and_duty(waves["time"], waves["v(xtop.ckp)"], vdd, min_cycles=20,
                                      after=SETTLE_NS * 1e-9)
    divided = measure.edges(waves["time"], waves["v(div_out)"], vdd).rises
    reference = measure.edges(waves["time"], waves["v(ref)"], vdd).rises
    return ring.frequency, divided, reference


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--vctrl", type=float, default=None, help="first guess of the preset")
    parser.add_argument("--step-ps", type=int, default=STEP_PS, help="maximum transient step")
    args = parser.parse_args()

    started = time.time()
    entry, header, netlist, folder = sim.context("loop", args.corner)
    vdd = entry["vdd"]
    target = RATIO * FREF

    # band and first guess from the ring bench
    band, guess = args.band, args.vctrl
    if band is None or guess is None:
        from mbatspc import ring
        if band is None:
            band = ring.best_band(target, entry["name"])
        if guess is None:
            # coarse guess from the ring bench; the open-loop runs below refine it
            guess = ring._crossing(ring.WINDOW, ring.tuning(band, ring.WINDOW, entry["name"]), target)
            if guess is None:
                raise sim.SimulationError(f"band {band} does not reach {target:.4e} Hz")

    # preset from two open-loop runs of this very deck
    extra = ring_start(header, netlist, folder)
    probes = [guess, guess + PROBE_MV * 1e-3]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda item: open_loop(folder, header, netlist, band, item[1], vdd,
                                                       f"open{item[0]}", args.step_ps, extra),
                                enumerate(probes)))
    (f0, div0, ref0), (f1, div1, _) = results
    if f1 <= f0:
        raise sim.SimulationError(f"ring does not speed up with vctrl: {f0:.6e} Hz then {f1:.6e} Hz")
    vctrl = probes[0] + (target - f0) * (probes[1] - probes[0]) / (f1 - f0)

    # pump code from the gain the pair measured, by the controller's trim rule
    kvco = (f1 - f0) / (probes[1] - probes[0])
    code = trim.code_for_gain(kvco, RATIO, vdd)
    weight = (vctrl - probes[0]) / (probes[1] - probes[0])
    count = min(div0.size, div1.size)
    predicted = div0[:count] + weight * (div1[:count] - div0[:count])

    # phase step: first reference edge at the pin 100 ps before a divided edge
    late = ref0[ref0 > SETTLE_NS * 1e-9][0]
    driver_delay = late - (round(late * FREF) / FREF + 20e-12 / 2)
    after = predicted[predicted > SETTLE_NS * 1e-9]
    if after.size < 2:
        raise sim.SimulationError("too few divided edges in the open-loop run to place the phase step")
    # Source corners sit on the 1 ps grid; an odd breakpoint close to a time point
    # stopped ngspice with "timestep too small" at the pfd_en corner.
    pfd_on = round((after[0] + 0.5e-9) * 1e12) * 1e-12
    first_edge = after[1] - PHASE_STEP
    ref_delay = round((first_edge - driver_delay - 10e-12) * 1e12) * 1e-12
    tstop = first_edge + LOCK_CYCLES / FREF + 0.5e-9

    saves = ["v(ref)", "v(div_out)", "v(xtop.vctrl)", "v(xtop.xlpf.nc1)", "i(vsupply)"]
    path = deck(folder, header, netlist, band, vctrl, tstop, ref_delay, pfd_on, saves, "lock", vdd=vdd,
                code=code, step_ps=args.step_ps, extra=extra)
    log = sim.ngspice(path, folder)
    waves = read_waves(folder / "lock.dat", saves)
    ref = measure.edges(waves["time"], waves["v(ref)"], vdd)
    div = measure.edges(waves["time"], waves["v(div_out)"], vdd)
    trace = measure.phase_trace(ref, div)
    error = measure.lock_error(ref, div, cycles=10)

    # lock transient for the plot
    with open(folder / "lock.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["# generated by benches/loop.py; ratio", RATIO, "band", band, "icp code", code,
                      "corner", entry["name"]])
        out.writerow(["time_s", "phase_error_s", "vctrl_v"])
        for when, value in zip(trace.divided, trace.error):
            k = min(int(abs(waves["time"] - when).argmin()), waves["time"].size - 1)
            out.writerow([f"{when:.6e}", f"{value:.6e}", f"{waves['v(xtop.vctrl)'][k]:.6f}"])

    first = trace.error[0]
    cpu = [line for line in log.splitlines() if line.startswith("Total analysis time")]
    print(f"ratio = {RATIO}")
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.6f}")
    print(f"ring_open_ghz = {f0 / 1e9:.6f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"gain_count = {trim.gain_count(kvco, RATIO, vdd):.2f}")
    print(f"icp_code = {code}")
    print(f"step_ps = {args.step_ps}")
    print(f"initial_error_ps = {first * 1e12:.2f}")
    print(f"cycles = {trace.error.size}")
    print(f"lock_error_ps = {error * 1e12:.3f}")
    print(f"wall_s = {time.time() - started:.0f}")
    if cpu:
        print(f"# {cpu[0]}")


if __name__ == "__main__":
    main()
