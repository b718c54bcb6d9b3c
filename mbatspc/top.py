"""The whole transistor top with bench drivers, as the loop, lockc and agree benches run it."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import measure, sim
from .waves import read_waves

RATIO = 10
FREF = 250e6
SETTLE_NS = 8.0           # ring start and divider reset before anything is measured
OPEN_NS = 20.0            # open-loop runs that read the ring's frequency at the preset
PROBE_MV = 4.0
SOURCE_EDGE = 20e-12


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def reference_pwl(rises, period=1 / FREF):
    """The reference source as a PWL with the pulse's own 20 ps edges, one rise a line."""
    lines = ["0 0"]
    for rise in rises:
        fall = rise + period / 2
        lines.append(f"{rise:.6e} 0 {rise + SOURCE_EDGE:.6e} {{vdd}} {fall:.6e} {{vdd}} "
                     f"{fall + SOURCE_EDGE:.6e} 0")
    return "pwl(" + "\n+ ".join(lines) + ")"


def deck(folder, header, netlist, band, vctrl, tstop, ref_delay, pfd_on, saves, name, ratio=RATIO, vdd=0.7,
         code=5, step_ps=1, extra="", rises=None):
    """The analog top with bench drivers; vctrl and C1 are preset by .ic.

    The reference is a pulse from ref_delay on, or a PWL with a rise at each of rises."""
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
    source = (reference_pwl(rises, period) if rises is not None else
              f"pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})")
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
vref_src ref_src 0 {source}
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
* KLU prints "singular matrix" warnings during gmin stepping, which are harmless here.
* It is only for transients, since it breaks .noise.
.options klu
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


def run_folder(folder, name):
    """A folder of the run's own, since two ngspice jobs must never share one."""
    path = folder / name
    path.mkdir(parents=True, exist_ok=True)
    return path


@dataclass
class Preset:
    """What the open-loop pair read: the preset, the ring's gain there, and the divided
    edges and reference driver delay that the closed-loop runs are placed from."""
    vctrl: float
    kvco: float
    frequency: float
    predicted: np.ndarray
    driver_delay: float


def open_pair(folder, header, netlist, band, guess, vdd, target, step_ps, extra, workers=2):
    """Two open-loop runs of this very deck, at guess and PROBE_MV above, side by side."""
    probes = [guess, guess + PROBE_MV * 1e-3]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda item: open_loop(run_folder(folder, f"open{item[0]}"), header, netlist,
                                                       band, item[1], vdd, f"open{item[0]}", step_ps, extra),
                                enumerate(probes)))
    (f0, div0, ref0), (f1, div1, _) = results
    if f1 <= f0:
        raise sim.SimulationError(f"ring does not speed up with vctrl: {f0:.6e} Hz then {f1:.6e} Hz")
    vctrl = probes[0] + (target - f0) * (probes[1] - probes[0]) / (f1 - f0)
    kvco = (f1 - f0) / (probes[1] - probes[0])
    weight = (vctrl - probes[0]) / (probes[1] - probes[0])
    count = min(div0.size, div1.size)
    predicted = div0[:count] + weight * (div1[:count] - div0[:count])
    late = ref0[ref0 > SETTLE_NS * 1e-9][0]
    driver_delay = late - (round(late * FREF) / FREF + 20e-12 / 2)
    return Preset(vctrl, kvco, f0, predicted, driver_delay)


def source_time(pin_time, driver_delay):
    """Start of the source's rise that puts a reference edge at the pin at pin_time.

    Source corners sit on the 1 ps grid; an odd breakpoint close to a time point
    stopped ngspice with "timestep too small" at the pfd_en corner."""
    return round((pin_time - driver_delay - SOURCE_EDGE / 2) * 1e12) * 1e-12
