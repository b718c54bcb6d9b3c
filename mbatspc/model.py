"""Behavioural loop in ngspice: build the model deck from a fit, run it, read back edges and codes."""

import os
import re
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path
from typing import Optional, Sequence

import numpy as np

from . import sim

MODEL = sim.ROOT / "model"
RTL = sim.ROOT / "rtl"
FREF = 250e6
VCENTER, VSPAN = 0.35, 0.15
BANDS = range(16)

# the controller's outputs, least significant bit first within a bus
BUSES = {"rdata": 8, "band": 4, "icp": 4, "p": 4, "s": 2}
FLAGS = ["en", "div_rst_n", "pfd_en", "cal", "calb", "pre_lo", "pre_mid", "pre_hi",
         "lock", "cal_fail", "ref_lost", "mon_flag"]

# d_cosim takes its vectors most significant bit first, and the wrapper in
# model/mbatspc_cosim.sv numbers them from the least significant end. Its outputs
# are out[31:0] (the first 32 names) and more[1:0] (ref_lost, mon_flag).
COSIM_IN = ["ref_d", "div_d", "rst_n", "addr0", "addr1", "addr2", "addr3"] + \
    [f"wdata{k}" for k in range(8)] + ["write"]
COSIM_OUT = [f"rdata{k}" for k in range(8)] + \
    ["en", "div_rst_n", "pfd_en", "cal", "calb", "pre_lo", "pre_mid", "pre_hi"] + \
    [f"band{k}" for k in range(4)] + [f"icp{k}" for k in range(4)] + \
    [f"p{k}" for k in range(4)] + ["s0", "s1", "lock", "cal_fail", "ref_lost", "mon_flag"]
STIMULUS = ["ref_d", "rst_n", "addr3", "addr2", "addr1", "addr0"] + \
    [f"wdata{k}" for k in range(7, -1, -1)] + ["write"]
FIXED = ["en", "div_rst_n", "pfd_en", "cal", "calb", "pre_lo", "pre_mid", "pre_hi"] + \
    [f"band{k}" for k in range(4)] + [f"icp{k}" for k in range(4)] + \
    [f"p{k}" for k in range(4)] + ["s0", "s1", "lock", "cal_fail", "ref_lost", "mon_flag"]

# ckp crossing to div_d in the XSPICE divider (model/loop.sp): the bridge's 1 ps and the
# prescaler flop's 10 ps, then the retiming flop's clock delay and 2 ps, which the fit sets
# from the divider's own run; the example fit keeps 93 ps
DIVIDER_FIXED = 1e-12 + 10e-12 + 2e-12
DIVIDER_DELAY = 93e-12

# Each controller output lands this long after the input event that caused it. d_cosim runs
# Icarus only up to a time point that ngspice has accepted, and an output further back than
# this delay makes it cut that step back; when ngspice then rejected the shorter step as
# well, it restarted before the output, where Icarus could not follow (a time reversal).
# A delay above the largest step leaves nothing to cut back.
COSIM_DELAY = 60e-12

REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")

_compile_lock = threading.Lock()
_slots = None
_runs = iter(range(1 << 30))


class ModelError(RuntimeError):
    pass


# fits

def ring_frequency(coefficients, vctrl, offset=0.0):
    """f(vctrl) of one band exactly as model/ring_phase.va computes it (cubic, straight beyond the window)."""
    a0, a1, a2, a3 = coefficients
    x = (np.asarray(vctrl, dtype=float) - VCENTER) / VSPAN
    edge = np.clip(x, -1.0, 1.0)
    f = a0 + a1 * edge + a2 * edge ** 2 + a3 * edge ** 3 + (a1 + 2 * a2 * edge + 3 * a3 * edge ** 2) * (x - edge)
    return np.maximum(f, 1e8) * (1 + offset)


def ring_gain(coefficients, vctrl):
    """df/dvctrl in Hz/V of the same curve."""
    a0, a1, a2, a3 = coefficients
    edge = np.clip((np.asarray(vctrl, dtype=float) - VCENTER) / VSPAN, -1.0, 1.0)
    return (a1 + 2 * a2 * edge + 3 * a3 * edge ** 2) / VSPAN


def example_fit(corner_name="tt", vdd=0.7):
    """A made-up band plan and pump near the design's nominal figures, for tests and logic cases.

    Band k runs at 1.95 GHz x 1.085^k at vmid and tunes about 20 % over the window with an
    S-shaped curve. Every key can be changed by hand; check_fit says what a fit must hold."""
    ring = {}
    for band in BANDS:
        centre = 1.95e9 * 1.085 ** band
        ring[band] = [centre, 0.11 * centre, 0.0, -0.012 * centre]
    return {
        "corner": corner_name,
        "vdd": vdd,
        "ring": ring,
        "pump": {"up": [10e-6, 1e-6], "dn": [10e-6, 1e-6],
                 "up_shape": ([0.0, 0.55, 0.62, vdd], [1.0, 1.0, 0.7, 0.0]),
                 "dn_shape": ([0.0, 0.05, 0.15, vdd], [0.0, 0.6, 1.0, 1.0]),
                 "preset_ohm": 200.0,
                 "taps": [0.25 * vdd / 0.7, 0.35 * vdd / 0.7, 0.45 * vdd / 0.7]},
        "pfd": {"reset": 60e-12},
        "divider": {"delay": DIVIDER_DELAY},
    }


def check_fit(fit):
    """Raise ModelError unless fit holds every key the deck needs, with sane values."""
    try:
        vdd = float(fit["vdd"])
        ring = {int(k): [float(c) for c in v] for k, v in fit["ring"].items()}
        pump = fit["pump"]
        values = [float(x) for x in (*pump["up"], *pump["dn"], pump["preset_ohm"], *pump["taps"],
                                     fit["pfd"]["reset"], fit["divider"]["delay"])]
        shapes = [pump["up_shape"], pump["dn_shape"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"fit is missing or garbles {error}") from None
    if sorted(ring) != list(BANDS) or any(len(c) != 4 for c in ring.values()):
        raise ModelError("fit['ring'] must give four coefficients for each of the 16 bands")
    if not 0.5 < vdd < 0.9 or not all(np.isfinite(values)):
        raise ModelError(f"fit has vdd {vdd} or a value that is not finite")
    for band, coefficients in ring.items():
        f = ring_frequency(coefficients, np.linspace(0.2, 0.5, 7))
        if np.any(np.diff(f) <= 0):
            raise ModelError(f"band {band} of the fit does not rise with vctrl over the window")
    for v, g in shapes:
        if len(v) != len(g) or len(v) < 2 or np.any(np.diff(v) <= 0):
            raise ModelError("a pump shape needs rising vctrl points and one factor for each")
    if float(fit["pfd"]["reset"]) < 4e-12:
        raise ModelError("the detector's reset width must be at least 4 ps")
    if not DIVIDER_FIXED + 1e-12 <= float(fit["divider"]["delay"]) < 1e-9:
        raise ModelError(f"the divider's delay of {float(fit['divider']['delay']) * 1e12:.1f} ps is out of range")
    return fit


# stimulus

@dataclass
class Reference:
    """The reference clock as exact digital edges.

    frequency: nominal, Hz. start: time of the first rising edge.
    changes: (time, percent) pairs; from that time the frequency is nominal x (1 + percent/100).
    stops: (time, level, restart) triples; the clock holds level (0 or 1) from time until
        restart (None: for good), then carries on with its own schedule.
    phase_steps: (time, seconds) pairs; every edge after time moves by seconds.
    tone: (amplitude in seconds, frequency in Hz, start time) of a sinusoidal phase modulation."""
    frequency: float = FREF
    start: float = 2e-9
    changes: Sequence = ()
    stops: Sequence = ()
    phase_steps: Sequence = ()
    tone: Optional[tuple] = None

    def transitions(self, tstop):
        """(time, level) of every edge up to tstop, starting low at time 0."""
        if self.frequency <= 0 or self.start < 0:
            raise ModelError(f"bad reference: {self.frequency} Hz from {self.start} s")
        changes = sorted((float(t), float(p)) for t, p in self.changes)
        times, levels = [], []
        t, level = self.start, 1
        while t <= tstop:
            times.append(t)
            levels.append(level)
            percent = 0.0
            for when, value in changes:
                if when <= t:
                    percent = value
            t += 0.5 / (self.frequency * (1 + percent / 100))
            level ^= 1
        times = np.array(times)
        nominal = times.copy()
        for when, shift in self.phase_steps:
            times[nominal > when] += shift
        if self.tone:
            amplitude, rate, begin = self.tone
            late = nominal >= begin
            times[late] += amplitude * np.sin(2 * np.pi * rate * (nominal[late] - begin))
        edges = list(zip(times.tolist(), levels))
        for when, hold, restart in self.stops:
            before = [e for e in edges if e[0] < when]
            after = [e for e in edges if restart is not None and e[0] >= restart]
            held = before[-1][1] if before else 0
            edges = before + ([(when, int(hold))] if held != int(hold) else []) + after
        out, last = [], 0
        for when, value in edges:
            if value != last:
                out.append((when, value))
                last = value
        return out


@dataclass
class Fixed:
    """Fixed codes in place of the RTL. ratio gives P and S; pfd_on enables the detector."""
    band: int
    icp: int
    ratio: int
    pfd_on: Optional[float] = 0.0
    presets: dict = field(default_factory=dict)


@dataclass
class Result:
    folder: Path
    ref: np.ndarray
    div: np.ndarray
    time: np.ndarray
    analog: dict
    events: dict

    def level(self, name, when):
        """Value (0, 1, or None while unknown) of one digital node at a time."""
        times, values = self.events[name]
        k = np.searchsorted(times, when, side="right") - 1
        return None if k < 0 else values[k]

    def bus(self, name, when):
        """Integer value of a controller bus (band, icp, p, s, rdata) at a time."""
        total = 0
        for k in range(BUSES[name]):
            bit = self.level(f"{name}{k}", when)
            if bit is None:
                return None
            total |= bit << k
        return total

    def rises(self, name, after=0.0):
        """Times at which a digital node goes to 1, after a time."""
        times, values = self.events[name]
        previous = np.concatenate(([0], values[:-1]))
        found = times[(values == 1) & (previous != 1)]
        return found[found > after]

    def falls(self, name, after=0.0):
        """Times at which a digital node goes to 0, after a time."""
        times, values = self.events[name]
        previous = np.concatenate(([1], values[:-1]))
        found = times[(values == 0) & (previous != 0)]
        return found[found > after]


def set_jobs(count):
    """Allow at most count model runs at once across the caller's threads (None: no limit)."""
    global _slots
    _slots = threading.BoundedSemaphore(count) if count else None


# builds

def _compile_ring(build):
    target = build / "ring_phase.osdi"
    source = MODEL / "ring_phase.va"
    with _compile_lock:
        if target.exists() and target.stat().st_mtime >= source.stat().st_mtime:
            return target
        scratch = build / f"ring_phase.{os.getpid()}.osdi"
        done = subprocess.run(["openvaf", str(source), "-o", str(scratch)], capture_output=True, text=True)
        if done.returncode != 0 or not scratch.exists():
            raise ModelError(f"openvaf failed on {source}: {done.stdout[-400:]} {done.stderr[-400:]}")
        os.replace(scratch, target)
    return target


def _compile_rtl(build):
    sources = sorted(RTL.glob("*.sv"))
    if not (RTL / "mbatspc_ctrl.sv").exists():
        raise ModelError(f"no {RTL / 'mbatspc_ctrl.sv'} to run")
    target = build / "mbatspc_cosim.vvp"
    with _compile_lock:
        newest = max(p.stat().st_mtime for p in sources + [MODEL / "mbatspc_cosim.sv"])
        if target.exists() and target.stat().st_mtime >= newest:
            return target
        scratch = build / f"mbatspc_cosim.{os.getpid()}.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-s", "mbatspc_cosim", "-o", str(scratch),
                               str(MODEL / "mbatspc_cosim.sv"), *map(str, sources)],
                              capture_output=True, text=True)
        if done.returncode != 0 or not scratch.exists():
            raise ModelError(f"iverilog failed: {done.stdout[-600:]} {done.stderr[-600:]}")
        os.replace(scratch, target)
    return target


def _state(bit):
    return "1s" if bit else "0s"


def _pwl_pairs(points):
    return " ".join(f"{v:.6g} {g:.6g}" for v, g in zip(*points)).replace(" ", ", ")


def fit_text(fit, phase0=0.0):
    """fit.sp: the ring's model card, the pump source and the detector's reset gate."""
    check_fit(fit)
    vdd = float(fit["vdd"])
    pump = fit["pump"]
    ring = {int(k): v for k, v in fit["ring"].items()}
    cards = [f"+ f{band}_0={c[0]:.9e} f{band}_1={c[1]:.9e} f{band}_2={c[2]:.9e} f{band}_3={c[3]:.9e}"
             for band, c in sorted(ring.items())]
    reset = float(fit["pfd"]["reset"])
    vlo, vmid, vhi = (float(x) for x in pump["taps"])
    return "\n".join([
        f"* fit of corner {fit.get('corner', '?')}",
        f".model ring_fit ring_phase vdd={vdd} vcenter={VCENTER} vspan={VSPAN} phase0={phase0:.12f}",
        *cards,
        f".param vlo={vlo:.6f} vmid={vmid:.6f} vhi={vhi:.6f} preset_ohm={float(pump['preset_ohm']):.4g}",
        "bpump 0 vctrl i = v(pump_on) * (v(up_a) / {vdd} * "
        f"({pump['up'][0]:.6e} + {pump['up'][1]:.6e} * v(code)) * pwl(v(vctrl), {_pwl_pairs(pump['up_shape'])})",
        "+ - v(dn_a) / {vdd} * "
        f"({pump['dn'][0]:.6e} + {pump['dn'][1]:.6e} * v(code)) * pwl(v(vctrl), {_pwl_pairs(pump['dn_shape'])}))",
        "* the reset gate and the flops' own 3 ps make up the measured reset width",
        f".model pfd_reset d_and(rise_delay={reset - 3e-12:.4e} fall_delay=1e-12)",
        "* the retiming flop completes the divider's measured delay",
        f".model divflop d_dff(clk_delay={float(fit['divider']['delay']) - DIVIDER_FIXED:.4e} set_delay=8e-12 "
        "reset_delay=8e-12 ic=0 rise_delay=2e-12 fall_delay=2e-12)",
        "",
    ])


def _write_source(path, names, rows):
    """A d_source file: one row of states for each change time."""
    lines = [f"* {' '.join(names)}"]
    last = None
    for when, states in rows:
        if states != last:
            lines.append(f"{when:.9e} " + " ".join(_state(b) for b in states))
            last = states
    path.write_text("\n".join(lines) + "\n")


def stimulus_rows(reference, tstop, rst_release, writes):
    """Rows of the stimulus d_source: the reference, rst_n and the register port.

    Each write (time, addr, data) is put on the port at the first reference fall after
    its time and held until the next fall, so the controller samples it on one rise."""
    edges = reference.transitions(tstop)
    falls = [t for t, level in edges if level == 0]
    changes = {}

    # times on a 1 fs grid, so that coincident changes share one row
    def at(when):
        return changes.setdefault(round(when * 1e15), {})

    for when, level in edges:
        at(when)["ref_d"] = level
    at(0.0)["rst_n"] = 0
    if rst_release is not None:
        at(float(rst_release))["rst_n"] = 1
    for when, addr, data in writes:
        if not (0 <= addr < 16 and 0 <= data < 256):
            raise ModelError(f"write of {data} to address {addr} is out of range")
        later = [t for t in falls if t > when]
        if len(later) < 2:
            raise ModelError(f"no reference fall after {when:.4e} s to carry a write")
        bits = {f"addr{k}": (addr >> k) & 1 for k in range(4)}
        bits.update({f"wdata{k}": (data >> k) & 1 for k in range(8)})
        bits["write"] = 1
        at(later[0]).update(bits)
        at(later[1]).update({"write": 0})
    state = {name: 0 for name in STIMULUS}
    rows = []
    for tick in sorted(changes):
        state.update(changes[tick])
        rows.append((tick * 1e-15, tuple(state[name] for name in STIMULUS)))
    return rows


def control_text(folder, fit, mode, reference, tstop, rst_release, writes, offset, pump_open,
                 vctrl0, c1_0, vvp):
    """control.sp: stimulus sources, the controller (RTL or fixed) and the initial state."""
    vdd = float(fit["vdd"])
    _write_source(folder / "stimulus.txt", STIMULUS, stimulus_rows(reference, tstop, rst_release, writes))
    lines = ["* stimulus: reference, reset and register port",
             f"astim [{' '.join(STIMULUS)}] stimulus",
             f'.model stimulus d_source(input_file="{folder / "stimulus.txt"}")']

    if isinstance(mode, Fixed):
        prescale, swallow = divmod(int(mode.ratio), 3)
        if not 3 <= prescale <= 15 or swallow > 2:
            raise ModelError(f"ratio {mode.ratio} gives P = {prescale}, S = {swallow}")
        base = {"en": 1, "div_rst_n": 1, "pfd_en": 0, "cal": 0, "calb": 1,
                "pre_lo": 0, "pre_mid": 0, "pre_hi": 0, "lock": 0, "cal_fail": 0, "ref_lost": 0, "mon_flag": 0}
        for bus, value, width in (("band", mode.band, 4), ("icp", mode.icp, 4), ("p", prescale, 4), ("s", swallow, 2)):
            if not 0 <= value < (1 << width):
                raise ModelError(f"{bus} = {value} does not fit {width} bits")
            base.update({f"{bus}{k}": (value >> k) & 1 for k in range(width)})
        base.update(mode.presets)
        rows = [(0.0, tuple(base[name] for name in FIXED))]
        if mode.pfd_on is not None:
            later = dict(base, pfd_en=1)
            rows.append((float(mode.pfd_on), tuple(later[name] for name in FIXED)))
        _write_source(folder / "fixed.txt", FIXED, rows)
        lines += ["* fixed codes", f"afixed [{' '.join(FIXED)}] fixed",
                  f'.model fixed d_source(input_file="{folder / "fixed.txt"}")']
    else:
        inputs = " ".join(reversed(COSIM_IN))
        outputs = " ".join(list(reversed(COSIM_OUT[:32])) + list(reversed(COSIM_OUT[32:])))
        # ngspice lowercases sim_args, so the image is named from the run folder (ngspice's
        # working folder) by a link whose name has no capitals, wherever the tree lies
        link = folder / "controller.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(Path(vvp).resolve())
        lines += ["* controller RTL through Icarus",
                  f"actrl [{inputs}] [{outputs}] controller",
                  '.model controller d_cosim simulation="ivlng" sim_args=["controller.vvp"] '
                  f'delay={COSIM_DELAY:.4e} queue_size=256']

    # fault knobs: oscillator offset and an opened pump, each a list of (time, value)
    lines.append(f"voffset offset 0 pwl({_steps(offset, 0.0)})")
    lines.append(f"vpump_on pump_on 0 pwl({_steps([(t, 0.0 if opened else 1.0) for t, opened in pump_open], 1.0)})")
    vmid = float(fit["pump"]["taps"][1])
    lines.append(f".ic v(vctrl)={vctrl0 if vctrl0 is not None else vmid:.6f} "
                 f"v(xlpf.nc1)={c1_0 if c1_0 is not None else (vctrl0 if vctrl0 is not None else vmid):.6f}")
    return "\n".join(lines) + "\n"


def _steps(value, default):
    """PWL text for a constant or a list of (time, value) steps with 1 ps edges."""
    if isinstance(value, (int, float)):
        return f"0 {float(value):.9g}"
    points, last = [(0.0, default)], default
    for when, level in sorted(value):
        points += [(when, last), (when + 1e-12, float(level))]
        last = float(level)
    return " ".join(f"{t:.6e} {v:.9g}" for t, v in points)


def run(fit, mode, tstop, *, reference=None, rst_release=20e-9, writes=(), offset=0.0,
        pump_open=(), vctrl0=None, c1_0=None, phase0=0.0, sample=1e-9, saves=("vctrl",), max_step=50e-12,
        name="model", folder=None):
    """Run the behavioural loop once and return its edges, analog samples and digital events.

    fit: a fit dict (see example_fit and check_fit), one corner's.
    mode: Fixed(band, icp, ratio, pfd_on) for fixed codes, or "rtl" for rtl/mbatspc_ctrl.sv
        through d_cosim; in RTL mode the reference, rst_n and the register writes drive it.
    tstop: end of the run, s.
    reference: a Reference (default: 250 MHz, first rise at 2 ns).
    rst_release: time at which rst_n rises (RTL mode), or None to hold reset.
    writes: (time, addr, data) register writes, each carried on the next reference cycle.
    offset: relative oscillator frequency offset, a number or (time, value) steps.
    pump_open: (time, True/False) steps; while True the pump's current is cut (a broken loop).
    vctrl0, c1_0: initial vctrl and C1 (default: vmid of the fit).
    phase0: initial ring phase in cycles (its rising crossings sit at whole cycles).
    sample: interval at which analog saves are kept. saves: node names (vctrl, xlpf.nc1, ...).
    max_step: the transient's largest step.
    The run folder is one of its own, so runs can go side by side on separate threads.
    Raises ModelError or sim.SimulationError when the run fails or reads back garbled."""
    if mode != "rtl" and not isinstance(mode, Fixed):
        raise ModelError(f"mode must be 'rtl' or a Fixed, not {mode!r}")
    if mode == "rtl" and max_step >= COSIM_DELAY:
        raise ModelError(f"a maximum step of {max_step * 1e12:g} ps needs a d_cosim delay above it, "
                         f"not {COSIM_DELAY * 1e12:g} ps")
    reference = reference or Reference()
    entry = sim.corner(fit.get("corner"))
    build = sim.ROOT / "build" / "model"
    build.mkdir(parents=True, exist_ok=True)
    osdi = _compile_ring(build)
    vvp = _compile_rtl(build) if mode == "rtl" else None
    base = sim.workdir("model", entry["name"])
    folder = Path(folder) if folder else Path(base) / "runs" / f"{name}_{os.getpid()}_{next(_runs)}"
    folder.mkdir(parents=True, exist_ok=True)

    header, netlist = run_cells(entry, folder)

    (folder / "fit.sp").write_text(fit_text(fit, phase0))
    (folder / "control.sp").write_text(control_text(folder, fit, mode, reference, tstop, rst_release,
                                                     writes, offset, pump_open, vctrl0, c1_0, vvp))
    digital = ["ref_d", "div_d"] + [n for n in COSIM_OUT if not n.startswith("rdata") or mode == "rtl"]
    vectors = [f"v({node})" for node in saves]
    deck = folder / "run.sp"
    deck.write_text("\n".join([
        f"* mbatspc model, {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {MODEL / 'loop.sp'}",
        f".tran {sample:.4e} {tstop:.6e} 0 {max_step:.3e}",
        ".control",
        f"save {' '.join(vectors)}",
        "run",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        f"wrdata analog.txt {' '.join(vectors)}",
        f"eprint {' '.join(digital)} > digital.txt",
        "rusage all",
        ".endc", ".end", ""]))

    launch(folder, deck, osdi, "model run")
    return read_run(folder, digital, vectors)


def run_cells(entry, folder):
    """The header and cells for a run in folder: signoff's own, or copies written there.

    Each run keeps its own copy: runs side by side, in this process or another, must
    never read a file that one of them is rewriting."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(sim.header_text(entry))
    netlist.write_text("".join((sim.ROOT / "spice" / f"{leaf}.sp").read_text() + "\n" for leaf in sim.LEAVES
                               if (sim.ROOT / "spice" / f"{leaf}.sp").exists()))
    return header, netlist


def launch(folder, deck, osdi, label):
    """Run deck in folder with the ring's OSDI model loaded, after waiting for a free slot.

    A failed or garbled run, or one in which Icarus was asked to go back in time, raises ModelError."""
    init = folder / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {sim.OSDI}\nosdi {osdi}\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    log = folder / "run.log"
    slots = _slots
    if slots:
        slots.acquire()
    try:
        with sim.machine_slot(), open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, env=env)
    finally:
        if slots:
            slots.release()
    text = log.read_text(errors="replace")
    reversals = [float(a) - float(b) for a, b in REVERSAL.findall(text)]
    bad = [line for line in text.splitlines()
           if (line.lstrip().lower().startswith("error") and "in Icarus Shim VPI" not in line)
           or "aborted" in line.lower() or "timestep too small" in line.lower() or "cannot" in line.lower()]
    if reversals:
        bad.append(f"{len(reversals)} d_cosim time reversals, the largest {max(reversals) * 1e12:.1f} ps")
    if done.returncode != 0 or bad or "Total analysis time" not in text:
        raise ModelError(f"{label} {folder.name}: ngspice exit {done.returncode}; {bad[:3]}; see {log}")


def read_run(folder, digital=None, vectors=None):
    """The Result of a finished run folder; by default every node its tables hold."""
    folder = Path(folder)
    if digital is None:
        digital = _event_names(folder / "digital.txt")
    if vectors is None:
        try:
            vectors = (folder / "analog.txt").read_text().split("\n", 1)[0].split()[1:]
        except OSError as error:
            raise ModelError(f"{folder}: {error}") from None
    events = read_events(folder / "digital.txt", digital)
    analog = _read_analog(folder / "analog.txt", vectors)
    result = Result(folder, np.array([]), np.array([]), analog.pop("time"), analog, events)
    result.ref = result.rises("ref_d", after=-1.0)
    result.div = result.rises("div_d", after=-1.0)
    return result


def _event_names(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    names, inside = [], False
    for line in lines:
        if line.strip() == "Time or Step":
            inside = True
        elif inside and line.strip():
            if line[0].isdigit():
                break
            names.append(line.strip())
        elif inside and names:
            break
    if not names:
        raise ModelError(f"{path}: no node names")
    return names


def _read_analog(path, vectors):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 1 + len(vectors):
        raise ModelError(f"{path}: {data.shape} does not hold time and {vectors}")
    out = {"time": data[:, 0]}
    for k, name in enumerate(vectors):
        out[name[2:-1]] = data[:, k + 1]
    return out


def read_events(path, names):
    """{name: (times, values)} of one-bit nodes from an eprint table; unknown states read as -1."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    header = [line.strip() for line in lines if line.strip() and not line[0].isdigit()]
    if [n for n in names if n not in header]:
        raise ModelError(f"{path}: no trace of {[n for n in names if n not in header]}")
    rows = []
    for line in lines:
        fields = line.split()
        if not fields or not line[0].isdigit():
            continue
        if len(fields) != 1 + len(names):
            raise ModelError(f"{path}: cannot read {line[:80]!r}")
        try:
            when = float(fields[0])
        except ValueError:
            raise ModelError(f"{path}: cannot read {line[:80]!r}") from None
        rows.append((when, [{"0": 0, "1": 1}.get(field[0], -1) for field in fields[1:]]))
    if not rows:
        raise ModelError(f"{path}: no events")
    times = np.array([row[0] for row in rows])
    values = np.array([row[1] for row in rows], dtype=int)
    if np.any(np.diff(times) < 0):
        raise ModelError(f"{path}: event times go back")
    return {name: (times, values[:, k]) for k, name in enumerate(names)}
