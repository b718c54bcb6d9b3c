#!/usr/bin/env python3
"""Noise of the ring's bias path at 4.5 GHz: gain from each part to frequency, its noise, and the jitter it leaves in a 5 MHz loop."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import ring, sim  # noqa: E402
from mbatspc.waves import WaveError, read_waves  # noqa: E402

TARGET = 4.5e9
LOOP_BANDWIDTH = 5e6
BAND_LOW, BAND_HIGH = 1e4, 1e8
OFFSET = 1e6
CYCLES = 12
PROBE_VCTRLS = (0.25, 0.35, 0.45)

# test currents, each moving the frequency by about 1 %
STEPS = {"iosc": 0.5e-6, "pb": 5e-6, "rail_p": 40e-6, "rail_n": 40e-6}
PROBES = ["pb", "rail_p", "rail_n"]

# parts of the bias path, by device name inside the ring (the bias block is its own part)
PARTS = {
    "fixed": {"nosc", "nfix", "nfixen", "nfixoff", "rfix", "nfixsu", "rsu", "nsup1", "nsup2", "nsun1", "nsun2"},
    "vctrl": {"nven", "nvn", "nvp", "rvn", "rvp"},
    "mirrors": {"npb", "npr", "nnb", "nhead", "ntail", "npboff", "nnboff"},
}
NODES = {"iosc": "iosc", "fixed": "pb", "vctrl": "pb", "mirrors": "pb"}
LOUDEST = 8
FIXTURE_AGREEMENT = (0.85, 1.15)
EN_RISE = 10e-9
STARTUP_STOP = 3e-6
STARTUP_TOLERANCE = 3e-3
# ngspice's parts of one device's noise, left out since the device's own total is listed
SUFFIXES = {"1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal"}

# nodes of the stages, the bank, the decoder and the restoring inverters
RING_NODE = re.compile(r"^(p\d|n\d|rp|rn|ckp|ckn|band\d|sel\d+|d\d+[pn]\d+)$")


class NoiseError(RuntimeError):
    pass


def subckt(text, name):
    """Lines of one .subckt, header and .ends included."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise NoiseError(f"found {len(starts)} definitions of {name}")
    for end in range(starts[0], len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[starts[0]:end + 1]
    raise NoiseError(f"{name} has no .ends")


def probe_copy(text, probes=PROBES):
    """The ring with some inner nodes brought out as extra ports, as vco_probe."""
    lines = subckt(text, "vco")
    head = lines[0].split()
    return "\n".join([" ".join(["*", "probe copy of the ring"]),
                      " ".join([head[0], "vco_probe"] + head[2:] + list(probes))] + lines[1:]) + "\n"


def element_nodes(line):
    words = line.split()
    kind = words[0][0].lower()
    if kind == "n":
        return words[1:5]
    if kind in "rcl":
        return words[1:3]
    if kind == "x":
        return [w for w in words[1:-1] if "=" not in w]
    raise NoiseError(f"unexpected element in the ring: {line}")


def bias_copy(text):
    """The ring cut where its bias path meets the stages, as vco_bias with the rails as ports.

    Every element whose nodes all lie off the stages, the bank, the decoder and the
    output inverters is kept, so the copy follows spice/vco.sp as it changes."""
    lines = subckt(text, "vco")
    ports = lines[0].split()[2:]
    keep = []
    for line in lines[1:-1]:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if not any(RING_NODE.match(node.lower()) for node in element_nodes(line)):
            keep.append(line)
    kept_ports = [p for p in ports if not RING_NODE.match(p)]
    body = "\n".join(keep)
    for node in ("pb", "rail_p", "rail_n"):
        if not re.search(rf"\b{node}\b", body):
            raise NoiseError(f"the ring's bias path has no node {node}")
    return "\n".join([f".subckt vco_bias {' '.join(kept_ports)} pb rail_p rail_n", body, ".ends vco_bias"]) + "\n"


def part_of(device):
    """Part of the bias path that a device of the noise listing belongs to."""
    name = device.lower()
    if "xbias." in name:
        return "iosc"
    leaf = name.split(".")[-1]
    for part, names in PARTS.items():
        if leaf in names:
            return part
    return "other"


def phase_noise_dbc(frequency_noise, offset):
    """L(f) in dBc/Hz from the one-sided frequency noise S_f in Hz^2/Hz."""
    return 10 * np.log10(frequency_noise / (2 * offset ** 2))


def loop_jitter(frequencies, frequency_noise, carrier, bandwidth=LOOP_BANDWIDTH, low=BAND_LOW, high=BAND_HIGH):
    """rms jitter in s from S_f (Hz^2/Hz on a rising grid), high-passed by a first-order loop.

    The phase noise S_f/f^2 times f^2/(f^2 + bandwidth^2) is integrated from low to high,
    log-log interpolated between the given points."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(frequency_noise, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise NoiseError(f"bad noise grid: {f.shape} and {s.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s)) and np.all(s >= 0) and np.all(np.diff(f) > 0)):
        raise NoiseError("noise spectrum not finite, negative or not on a rising grid")
    if f[0] > low or f[-1] < high:
        raise NoiseError(f"noise grid {f[0]:.3g} to {f[-1]:.3g} Hz does not cover {low:.3g} to {high:.3g} Hz")
    grid = np.logspace(np.log10(low), np.log10(high), 2001)
    density = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, 1e-300))))
    variance = np.trapezoid(density / (grid ** 2 + bandwidth ** 2), grid)
    return float(np.sqrt(variance) / (2 * np.pi * carrier))


def read_noise(path):
    """{vector name: values} of an ascii raw file with one plot."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    if "\nVariables:" not in text or "\nValues:" not in text:
        raise NoiseError(f"{path}: not an ascii raw file")
    head, values = text.split("\nValues:", 1)
    match = re.search(r"No\. Points:\s*(\d+)", head)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("\nVariables:", 1)[1], re.M)
    if not match or not names:
        raise NoiseError(f"{path}: no points or variables")
    points = int(match.group(1))
    numbers = []
    for word in values.split():
        try:
            numbers.append(float(word.split(",")[0]))
        except ValueError:
            continue
    # each point starts with its index
    per_point = len(names) + 1
    if points < 2 or len(numbers) != points * per_point:
        raise NoiseError(f"{path}: {len(numbers)} numbers for {points} points of {len(names)} vectors")
    table = np.array(numbers).reshape(points, per_point)[:, 1:]
    return {name: table[:, k] for k, name in enumerate(names)}


def noise_deck(header, netlist, fixture, vctrl, rails, gains, raw_names, nodeset=""):
    """The bias block and the ring's bias path, rails held at their mean in oscillation.

    fout reads frequency in Hz from the two rail currents, weighted by the gains
    measured on the oscillating ring, so every device's output noise is its
    frequency noise."""
    rail_p, rail_n = rails
    return f"""* bias path noise at {vctrl:.4f} V
.include {header}
.include {netlist}
.include {fixture}
vsupply vdd 0 {{vdd}}
vground vss 0 0
vbias_en bias_en 0 {{vdd}}
ven en 0 {{vdd}}
vctrl vctrl 0 {vctrl:.6f}
xbias bias_en icp_ref iamp iosc vlo vmid vhi vdd vss bias
{ring.BIAS_LOADS}{nodeset}
cw_iosc iosc vss {{1f*wire}}
cw_vctrl vctrl vss {{1f*wire}}
xpath vctrl en iosc vdd vss pb rail_p rail_n vco_bias
vrail_p rail_p 0 {rail_p:.6f}
vrail_n rail_n 0 {rail_n:.6f}
bfout fout 0 v = {gains['rail_p']:.6e}*i(vrail_p) - {gains['rail_n']:.6e}*i(vrail_n)
iac_iosc vdd iosc dc 0 ac 1
iac_pb pb 0 dc 0 ac 0
iac_rail_p vdd rail_p dc 0 ac 0
.control
set filetype=ascii
op
print v(iosc) v(pb) v(xpath.nb) i(vrail_p) i(vrail_n)
noise v(fout) iac_iosc dec 10 10 1e9 1
setplot noise1
write {raw_names[0]}
alter iac_iosc ac = 0
alter iac_pb ac = 1
noise v(fout) iac_pb dec 10 10 1e9 1
setplot noise3
write {raw_names[1]}
.endc
.end
"""


def startup_deck(header, netlist, fixture, vctrl, rails, waves):
    """The bias block and the ring's bias path from every node at 0, en rising for both as in the top."""
    rail_p, rail_n = rails
    return f"""* bias path start-up at {vctrl:.4f} V
.include {header}
.include {netlist}
.include {fixture}
vsupply vdd 0 {{vdd}}
vground vss 0 0
ven en 0 pwl(0 0 {EN_RISE:.3e} 0 {EN_RISE + 20e-12:.4e} {{vdd}})
vctrl vctrl 0 {vctrl:.6f}
xbias en icp_ref iamp iosc vlo vmid vhi vdd vss bias
{ring.BIAS_LOADS}cw_iosc iosc vss {{1f*wire}}
cw_vctrl vctrl vss {{1f*wire}}
xpath vctrl en iosc vdd vss pb rail_p rail_n vco_bias
vrail_p rail_p 0 {rail_p:.6f}
vrail_n rail_n 0 {rail_n:.6f}
* gear and a 0.1 ns step carry the enable edge, which trap stalls on
.options method=gear itl1=500 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
tran 0.1n {STARTUP_STOP:.3e} uic
wrdata {waves} i(vrail_p)
.endc
.end
"""


def settle_time(t, current, tolerance=STARTUP_TOLERANCE):
    """(time after EN_RISE from which current stays within tolerance of its final value, that value).

    The final value is the mean of the record's last tenth, which must itself hold
    still to a third of the tolerance."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size < 20 or t.shape != current.shape or not np.all(np.isfinite(current)):
        raise NoiseError("start-up record is empty or garbled")
    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    final = float(np.mean(current[tail]))
    if final == 0 or np.ptp(current[tail]) > tolerance / 3 * abs(final):
        raise NoiseError(f"rail current still moving at the end ({np.ptp(current[tail]):.3e} A over the last tenth)")
    outside = np.flatnonzero(np.abs(current - final) > tolerance * abs(final))
    if outside.size == 0:
        return 0.0, final
    return float(t[outside[-1] + 1] - EN_RISE), final


def step_lines(windows, vdd_node="vdd"):
    """Test currents, each on for one window after the first, then off again."""
    lines = []
    ramp = 20e-12
    for k, node in enumerate(PROBES, start=1):
        on, off = windows[k - 1][1], windows[k][1]
        level = STEPS[node]
        shape = f"pwl(0 0 {on:.6e} 0 {on + ramp:.6e} {level:.3e} {off:.6e} {level:.3e} {off + ramp:.6e} 0)"
        if node == "rail_p":
            lines.append(f"itest_{node} {vdd_node} {node} {shape}")
        else:
            lines.append(f"itest_{node} {node} vss {shape}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--band", type=int, default=None, help="band to run (default: nearest 4.5 GHz at vmid)")
    parser.add_argument("--vctrl", type=float, default=None, help="vctrl of the band at 4.5 GHz, with --band")
    args = parser.parse_args()
    entry, header, netlist, folder = sim.context("bias_noise", args.corner)
    text = Path(netlist).read_text()
    fixture = folder / "bias_path.spice"
    fixture.write_text(probe_copy(text) + "\n" + bias_copy(text))

    # band and vctrl for 4.5 GHz
    band = args.band
    if band is None:
        probe = ring.run_band(11, [ring.VMID], entry["name"], name="bias_noise")[0]["frequency"]
        band = int(np.clip(11 + round(np.log(TARGET / probe) / np.log(ring.BAND_RATIO)), 0, 15))
    if args.vctrl is None or args.band is None:
        rows = ring.run_band(band, PROBE_VCTRLS, entry["name"], name="bias_noise")
        vctrl = ring._crossing(PROBE_VCTRLS, [r["frequency"] for r in rows], TARGET)
        if vctrl is None:
            raise NoiseError(f"band {band} does not reach {TARGET:.3e} Hz between {PROBE_VCTRLS[0]} "
                             f"and {PROBE_VCTRLS[-1]} V")
        floor = 0.9 * rows[0]["frequency"]
    else:
        vctrl, floor = args.vctrl, 0.8 * TARGET

    # gains from the oscillating ring: a base window, one test current a window, a base window
    common = dict(cell="vco_probe", ports=" ".join(PROBES),
                  signals=["v(ckp)", "i(vring)", "v(rail_p)", "v(rail_n)", "v(iosc)"])
    vctrls = [vctrl] * (len(PROBES) + 2)
    shift = f"itest_iosc vdd iosc dc {STEPS['iosc']:.3e}"
    with ThreadPoolExecutor(2) as pool:
        stepped = pool.submit(ring.run_band, band, vctrls, entry["name"], name="bias_noise", cycles=CYCLES,
                              floor=floor, extra=lambda windows: f".include {fixture}\n" + step_lines(windows),
                              **common)
        # The fixed branch may be filtered, so iosc carries its test current from the start in a run of its own.
        shifted = pool.submit(ring.run_band, band, [vctrl], entry["name"], name="bias_noise", cycles=CYCLES,
                              floor=floor, extra=f".include {fixture}\n{shift}", bias_load=shift, **common)
        steps, moved = stepped.result(), shifted.result()
    base = steps[0]["frequency"]
    drift = steps[-1]["frequency"] / base - 1
    gains = {"iosc": (moved[0]["frequency"] - base) / STEPS["iosc"]}
    for k, node in enumerate(PROBES, start=1):
        gains[node] = (steps[k]["frequency"] - base) / STEPS[node]
    rails = (steps[0]["v(rail_p)"], steps[0]["v(rail_n)"])

    # noise of the bias path with the rails held
    raws = ["noise_iosc.raw", "noise_pb.raw"]
    deck = folder / "noise.sp"
    deck.write_text(noise_deck(header, netlist, fixture, vctrl, rails, gains, raws,
                               ring.bias_nodeset(header, netlist, folder, instance=None)))
    log = sim.ngspice(deck, folder)
    spectra = {node: read_noise(folder / raw) for node, raw in zip(("iosc", "pb"), raws)}
    frequency = spectra["iosc"]["frequency"]
    total = spectra["iosc"]["onoise_spectrum"] ** 2
    # the transfer from each injection node to fout, from output over input noise
    transfer = {node: data["onoise_spectrum"] / data["inoise_spectrum"] for node, data in spectra.items()}
    at_offset = int(np.argmin(np.abs(frequency - OFFSET)))
    if abs(frequency[at_offset] / OFFSET - 1) > 1e-6:
        raise NoiseError(f"no noise point at {OFFSET:.0e} Hz")

    # the fixture with held rails must agree with the oscillating ring at low frequency
    for node in ("iosc", "pb"):
        ratio = transfer[node][0] / gains[node]
        if not FIXTURE_AGREEMENT[0] < ratio < FIXTURE_AGREEMENT[1]:
            raise NoiseError(f"the noise fixture's gain from {node} is {ratio:.3f} of the ring's")

    groups, devices = {}, {}
    for name, values in spectra["iosc"].items():
        if name.startswith("onoise_") and name != "onoise_spectrum" and name.rsplit("_", 1)[-1] not in SUFFIXES:
            groups.setdefault(part_of(name[len("onoise_"):]), []).append(values ** 2)
            devices[name[len("onoise_"):]] = values ** 2
    if "iosc" not in groups or "fixed" not in groups:
        raise NoiseError(f"noise listing has no bias block or fixed branch devices: {sorted(spectra['iosc'])[:8]}")
    parts = {part: np.sum(values, axis=0) for part, values in groups.items()}
    listed = np.sum(list(parts.values()), axis=0)
    if not np.allclose(listed, total, rtol=0.02):
        raise NoiseError("device contributions do not add up to the total noise")

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"f0_ghz = {base / 1e9:.4f}")
    print(f"drift_ppm = {drift * 1e6:.1f}")
    print(f"rail_p_v = {rails[0]:.4f}")
    print(f"rail_n_v = {rails[1]:.4f}")
    for node, gain in gains.items():
        print(f"dfdi_{node}_mhz_per_ua = {gain * 1e-12:.3f}")
    for node in ("iosc", "pb"):
        print(f"fixture_dfdi_{node}_mhz_per_ua = {transfer[node][0] * 1e-12:.3f}")
    for part, density in sorted(parts.items()):
        node = NODES.get(part, "iosc")
        node = node if node in transfer else "iosc"
        current = np.sqrt(density[at_offset]) / transfer[node][at_offset]
        print(f"{part}_inoise_pa_per_rthz = {current * 1e12:.4f}")
        print(f"{part}_sf_hz2_per_hz = {density[at_offset]:.4e}")
        print(f"{part}_pn_dbc = {phase_noise_dbc(density[at_offset], OFFSET):.1f}")
        print(f"{part}_jitter_ps = {loop_jitter(frequency, density, base) * 1e12:.3f}")
    loudest = sorted(devices, key=lambda d: -loop_jitter(frequency, devices[d], base))[:LOUDEST]
    for device in loudest:
        print(f"# {device} ({part_of(device)}): {loop_jitter(frequency, devices[device], base) * 1e12:.3f} ps")
    print(f"bias_pn_dbc = {phase_noise_dbc(total[at_offset], OFFSET):.1f}")
    print(f"bias_jitter_ps = {loop_jitter(frequency, total, base) * 1e12:.3f}")
    # start-up from en, with the rails held
    held = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] == "i(vrail_p)":
            held.setdefault("op", float(words[2]))
    if "op" not in held:
        raise NoiseError("the noise run printed no rail current")
    start = folder / "startup.sp"
    start.write_text(startup_deck(header, netlist, fixture, vctrl, rails, "startup.txt"))
    sim.ngspice(start, folder)
    record = read_waves(folder / "startup.txt", ["i(vrail_p)"])
    startup, final = settle_time(record["time"], record["i(vrail_p)"])
    print(f"startup_us = {startup * 1e6:.3f}")
    print(f"startup_offset_pct = {100 * (final / held['op'] - 1):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, ring.RingError, sim.SimulationError, WaveError) as error:
        print(f"bias_noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
