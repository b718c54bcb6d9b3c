#!/usr/bin/env python3
"""PFD transfer, reset pulse and power at 250 MHz, one corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import sim  # noqa: E402
from mbatspc.measure import MeasureError, crossings  # noqa: E402
from mbatspc.waves import WaveError, read_waves  # noqa: E402

PERIOD = 4e-9
EDGE = 20e-12
START = 1e-9
ENABLE = 0.5e-9
WARMUP = 3
OFFSETS_PS = [-200, -150, -100, -50, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, 50, 100, 150, 200]
DISABLED = 2
RECOVERY = 2
RECOVERY_PS = 100
NEAR_ZERO_PS = 20
GAIN_SPAN_PS = 100
TMAX = "1p"
SIGNALS = ["v(refpin)", "v(divpin)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(en)", "i(vpfd)"]


def clock_pwl(rises, vdd):
    """Rising edges at the given times, falling half a period later."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck_text(header, netlist, entry, ref_rises, div_rises, en_low, stop, waves):
    vdd = entry["vdd"]
    # en starts low so that the operating point finds both flip-flops reset
    en_points = [(0.0, 0.0), (ENABLE, 0.0), (ENABLE + EDGE, vdd)]
    if en_low:
        en_points += [(en_low[0], vdd), (en_low[0] + EDGE, 0.0), (en_low[1], 0.0), (en_low[1] + EDGE, vdd)]
    en_pwl = " ".join(f"{t:.6e} {v:.4g}" for t, v in en_points)
    return f"""* pfd bench
.include {header}
.include {netlist}
.options method=trap reltol=1e-4 rshunt=1e14

* counter-style driver for div and en
{sim.driver("bench_drv")}

* pump switch gates: 6 + 6 fins, 0.5 fF over a full swing
.subckt bench_switch g vdd vss mid
Nn mid g vss vss nmos_slvt l=20n nfin=6
Np mid g vdd vdd pmos_slvt l=20n nfin=6
.ends bench_switch

Vpfd vddp 0 {{vdd}}
Vbench vddb 0 {{vdd}}
Vmid mid 0 {{vdd/2}}

* ref from off chip through 1 kOhm
Vref refsrc 0 pwl({clock_pwl(ref_rises, vdd)})
Rref refsrc refpin {{1k*rscale}}
Cw_refpin refpin 0 {{1f*wire}}

Vdiv divsrc 0 pwl({clock_pwl(div_rises, vdd)})
xdivdrv divsrc divpin vddb 0 bench_drv
Cw_divpin divpin 0 {{1f*wire}}

Ven ensrc 0 pwl({en_pwl})
xendrv1 ensrc enb vddb 0 bench_drv
xendrv2 enb en vddb 0 bench_drv
Cw_enb enb 0 {{0.15f*wire}}
Cw_en en 0 {{1f*wire}}

xdut refpin divpin en up upb dn dnb vddp 0 pfd

xlup up vddb 0 mid bench_switch
xlupb upb vddb 0 mid bench_switch
xldn dn vddb 0 mid bench_switch
xldnb dnb vddb 0 mid bench_switch
Cw_up up 0 {{1f*wire}}
Cw_upb upb 0 {{1f*wire}}
Cw_dn dn 0 {{1f*wire}}
Cw_dnb dnb 0 {{1f*wire}}

.tran 0.2p {stop:.6e} 0 {TMAX}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {waves} {' '.join(SIGNALS)}
.endc
.end
"""


def run(entry, header, netlist, folder, name, ref_rises, div_rises, en_low, stop):
    deck = folder / f"{name}.sp"
    waves = folder / f"{name}.txt"
    deck.write_text(deck_text(header, netlist, entry, ref_rises, div_rises, en_low, stop, waves.name))
    sim.ngspice(deck, folder)
    return read_waves(waves, SIGNALS)


def rises_in(t, v, vdd, start, stop):
    found = crossings(t, v, vdd / 2, "rise", 0.1 * vdd)
    return found[(found >= start) & (found < stop)]


def pulse(t, v, vdd, start, stop):
    """The one high interval of an output within a window, or None when it never crosses vdd/2."""
    rise = crossings(t, v, vdd / 2, "rise", 0.1 * vdd)
    fall = crossings(t, v, vdd / 2, "fall", 0.1 * vdd)
    rise = rise[(rise >= start) & (rise < stop)]
    fall = fall[(fall >= start) & (fall < stop)]
    if rise.size == 0 and fall.size == 0:
        return None
    if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
        raise MeasureError(f"expected one pulse between {start:.4e} and {stop:.4e} s, "
                           f"found {rise.size} rises and {fall.size} falls")
    return rise[0], fall[0]


def width(interval):
    return 0.0 if interval is None else (interval[1] - interval[0]) * 1e12


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    entry, header, netlist, folder = sim.context("pfd", args.corner)
    vdd = entry["vdd"]

    # pin skew of the two input paths
    probe = [START + k * PERIOD for k in range(2)]
    waves = run(entry, header, netlist, folder, "skew", probe, probe, None, START + 2 * PERIOD)
    t = waves["time"]
    ref_pin = rises_in(t, waves["v(refpin)"], vdd, START, START + 2 * PERIOD)
    div_pin = rises_in(t, waves["v(divpin)"], vdd, START, START + 2 * PERIOD)
    if ref_pin.size != 2 or div_pin.size != 2:
        raise MeasureError("input pins did not switch in the skew run")
    skew = float(np.mean(div_pin - ref_pin))

    # offset sweep, then en low and recovery
    offsets = [0] * WARMUP + OFFSETS_PS + [RECOVERY_PS] * (DISABLED + RECOVERY)
    cycles = len(offsets)
    ref_rises = [START + k * PERIOD for k in range(cycles)]
    div_rises = [r - skew + o * 1e-12 for r, o in zip(ref_rises, offsets)]
    first_off = WARMUP + len(OFFSETS_PS)
    en_low = (ref_rises[first_off] - PERIOD / 2, ref_rises[first_off + DISABLED] - PERIOD / 2)
    stop = START + cycles * PERIOD
    waves = run(entry, header, netlist, folder, "sweep", ref_rises, div_rises, en_low, stop)
    t = waves["time"]

    # per-cycle pulse widths
    rows = []
    for k, rise in enumerate(ref_rises):
        start, end = rise - PERIOD / 4, rise + 3 * PERIOD / 4
        pin_ref = rises_in(t, waves["v(refpin)"], vdd, start, end)
        pin_div = rises_in(t, waves["v(divpin)"], vdd, start, end)
        up = pulse(t, waves["v(up)"], vdd, start, end)
        dn = pulse(t, waves["v(dn)"], vdd, start, end)
        if pin_ref.size != 1 or pin_div.size != 1:
            raise MeasureError(f"cycle {k}: {pin_ref.size} ref and {pin_div.size} div edges at the pins")
        rows.append((k, (pin_div[0] - pin_ref[0]) * 1e12, up, dn))

    # transfer
    sweep = rows[WARMUP:first_off]
    offset = np.array([row[1] for row in sweep])
    difference = np.array([width(row[2]) - width(row[3]) for row in sweep])
    zero = OFFSETS_PS.index(0)
    static = difference[zero]
    follow = difference - static
    nominal = np.array(OFFSETS_PS, dtype=float)

    # reset pulse at zero offset
    up, dn = sweep[zero][2], sweep[zero][3]
    if up is None or dn is None:
        raise MeasureError("no up or dn pulse at zero offset")
    reset = (min(up[1], dn[1]) - max(up[0], dn[0])) * 1e12

    # dead zone: the largest offset near zero that the output does not follow within 20 %
    dead = 0.0
    for x, y, n in zip(offset - offset[zero], follow, nominal):
        if n != 0 and abs(n) <= NEAR_ZERO_PS and abs(y - x) > 0.2 * abs(x):
            dead = max(dead, abs(n))

    # slope between neighbouring offsets within the gain span
    inside = np.abs(nominal) <= GAIN_SPAN_PS
    x, y = offset[inside], follow[inside]
    slope = np.diff(y) / np.diff(x)
    gain_error = float(np.max(np.abs(slope - 1))) * 100

    # en low holds both outputs low, and the first cycle after it works
    held = (t > en_low[0] + PERIOD / 4) & (t < en_low[1])
    disabled_mv = float(max(waves["v(up)"][held].max(), waves["v(dn)"][held].max())) * 1e3
    after = rows[first_off + DISABLED]
    recovered = width(after[2]) - width(after[3]) - static - RECOVERY_PS

    # complement timing of up/upb and dn/dnb at vdd/2
    skews = []
    for true, comp in (("v(up)", "v(upb)"), ("v(dn)", "v(dnb)")):
        for direction, other in (("rise", "fall"), ("fall", "rise")):
            a = crossings(t, waves[true], vdd / 2, direction, 0.1 * vdd)
            b = crossings(t, waves[comp], vdd / 2, other, 0.1 * vdd)
            if a.size != b.size:
                raise MeasureError(f"{true} and {comp} have different edge counts")
            skews.append(np.max(np.abs(a - b)))
    complement = float(max(skews)) * 1e12

    # supply power over the zero-offset warm-up cycles after the first
    window = (t >= ref_rises[1] - PERIOD / 4) & (t < ref_rises[WARMUP] - PERIOD / 4)
    current = -waves["i(vpfd)"]
    power = np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0]) * vdd * 1e3

    for n, x, y in zip(nominal, offset, difference):
        print(f"# offset {n:+5.0f} ps at pins {x:+9.3f} ps  up-dn {y:+9.3f} ps")
    print(f"reset_ps = {reset:.2f}")
    print(f"deadzone_ps = {dead:.1f}")
    print(f"gain_error_pct = {gain_error:.2f}")
    print(f"offset_ps = {static:.3f}")
    print(f"complement_skew_ps = {complement:.2f}")
    print(f"disabled_max_mv = {disabled_mv:.2f}")
    print(f"recovery_error_ps = {recovered:.2f}")
    print(f"power_mw = {power:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasureError, WaveError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
