#!/usr/bin/env python3
"""Charge pump with its bias and filter at one corner: currents, matching, presets, settling, short pulses."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import sim  # noqa: E402

CODES = [0, 5, 15]
NOMINAL_CODE = 5
WINDOW = np.round(np.arange(0.20, 0.5001, 0.025), 4)
PROBE = 2e-6
SETTLE_TOL = 0.01
VMID_TOL = 1e-3
PULSE_VCTRL = 0.35
EDGE = 15e-12
PULSES = {"up100": (1e-9, 100e-12, None), "updn60": (4e-9, 60e-12, 60e-12), "up1000": (7e-9, 1e-9, None)}
PULSE_WINDOW = 2.5e-9
PULSE_STOP = 10e-9
PROBE_HZ = 100e6
STEP_TIMES = (50e-9, 250e-9, 450e-9)
# currents in pulses: the balance settles with both pairs off, then 2 ns up and 2 ns down
MATCH_SETTLE = 60e-9
MATCH_PULSE = 2e-9
MATCH_GAP = 3e-9
MATCH_POINT = 70e-9
MATCH_SKIP = 0.5e-9
# balance loop: lock pulses at the reference rate, a code step, then long up pulses
PERIOD = 4e-9
RESET = 60e-12
OFFSET = 800e-12
BALANCE_CODES = (5, 15)
BALANCE_STEPS = (100e-9, 300e-9)
BALANCE_PROBES = (500e-9, 900e-9)
SETTLE_PCT = 0.5
HOLD_OHM = 200e3
UNIT_SCALE = 1
# the slow crossing with low passives: code 15 at vctrl 0.5 V left the source the least room
CROSSING_CORNER = "ss"
CROSSING_SCALE = 0.8
LOOP_POINTS = 10
LOOP_START = 1e3
LOOP_STOP = 10e9


class BenchError(RuntimeError):
    pass


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


def circuit(header, netlist, vctrl_line, en_line="Ven en 0 {vdd}", extra=""):
    """Bias feeding the pump, filter on vctrl, the ring's diode on iosc."""
    return f"""* pump bench
.include {header}
.include {netlist}
* The first operating point stalls without a shunt on every node, at ff on the enable
* inverter and at the slow, cold crossing with the pump's balance idle. 10 Gohm moves no figure.
.options method=trap itl1=500 rshunt=1e10

Vbias vddb 0 {{vdd}}
Vpump vddp 0 {{vdd}}
{en_line}

Xbias en icpb iampb iosc vlo vmid vhi vddb 0 bias
{unit_lines()}
Viamp iampb iamp 0
* ring's reference diode
Nosc iosc iosc 0 0 nmos_lvt l=40n nfin=4

Xcp up upb dn dnb icp0 icp1 icp2 icp3 pre_lo pre_mid pre_hi vlo vmid vhi icp_ref iamp vctrl vddp 0 cp
Xlpf vctrl cal calb vmid vddp 0 lpf

* static controls
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 0
Vprelo pre_lo 0 0
Vpremid pre_mid 0 0
Vprehi pre_hi 0 0
Vcal cal 0 0
Vcalb calb 0 {{vdd}}

* wire between blocks
Cw_icp_ref icp_ref 0 {{1f*wire}}
Cw_iamp iamp 0 {{1f*wire}}
Cw_iosc iosc 0 {{1f*wire}}
Cw_vlo vlo 0 {{1f*wire}}
Cw_vmid vmid 0 {{1f*wire}}
Cw_vhi vhi 0 {{1f*wire}}
Cw_vctrl vctrl 0 {{1f*wire}}

{vctrl_line}
{extra}
"""


def unit_lines():
    """The bias block's icp_ref into the pump, or, for a sizing trial, a multiple of it."""
    if UNIT_SCALE == 1:
        return "Vicp icpb icp_ref 0"
    return f"""* sizing trial: the pump's unit current {UNIT_SCALE} times the bias block's
Vicp icpb icpd 0
Nicpd icpd icpd 0 0 nmos_lvt l=100n nfin=10
Ficp 0 icp_ref Vicp {UNIT_SCALE}"""


def static_switches(vdd):
    return f"""Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
"""


def set_code(code, vdd):
    return "\n".join(f"alter vicp{k} dc = {bit * vdd}" for k, bit in enumerate(bits(code)))


def set_state(state, vdd):
    up, dn = {"up": (1, 0), "dn": (0, 1), "off": (0, 0)}[state]
    return "\n".join([f"alter vup dc = {up * vdd}", f"alter vupb dc = {(1 - up) * vdd}",
                      f"alter vdn dc = {dn * vdd}", f"alter vdnb dc = {(1 - dn) * vdd}"])


def dc_deck(header, netlist, vdd, vmid):
    lines = [circuit(header, netlist, "Vvc vctrl 0 0.35") + static_switches(vdd), ".control"]
    # static power: code 5, idle, vctrl at vmid
    lines += [set_code(NOMINAL_CODE, vdd), set_state("off", vdd), f"alter vvc dc = {vmid}", "op",
              "print i(vbias) i(vpump) i(vicp) i(viamp) v(vlo) v(vmid) v(vhi)"]
    # idle current into vctrl: switch and pump leakage
    for label, volts in (("low", WINDOW[0]), ("high", WINDOW[-1])):
        lines += [f"alter vvc dc = {volts}", "op", f"let leak_{label} = i(vvc)", f"print leak_{label}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def preset_deck(header, netlist, vdd):
    lines = [circuit(header, netlist, "Itest 0 vctrl dc 0") + static_switches(vdd), ".control",
             set_code(NOMINAL_CODE, vdd)]
    for name in ("prelo", "premid", "prehi"):
        lines.append(f"alter v{name} dc = {vdd}")
        for sign, label in ((1, "p"), (-1, "m")):
            lines += [f"alter itest dc = {sign * PROBE}", "op", f"print v(vctrl) > {name}_{label}.txt"]
        lines.append(f"alter v{name} dc = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_deck(header, netlist, vdd):
    """vctrl admittance at 100 MHz, where C1 is a short against R and C2 adds only a susceptance."""
    lines = [circuit(header, netlist, "Vvc vctrl 0 dc 0.35 ac 1") + static_switches(vdd), ".control",
             set_code(NOMINAL_CODE, vdd)]
    for index, volts in enumerate(WINDOW):
        lines += [f"alter vvc dc = {volts}", f"ac lin 1 {PROBE_HZ:.3e} {PROBE_HZ:.3e}",
                  f"let g_{index} = real(i(vvc))", f"print g_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_deck(header, netlist, vdd):
    """Bias start from every node at 0 with en rising at 10 ns, and the idle pump on vctrl held at vmid."""
    en = f"Ven en 0 pwl(0 0 10n 0 {10e-9 + EDGE:.4e} {{vdd}})"
    deck = circuit(header, netlist, f"Vvc vctrl 0 {0.5 * vdd}", en_line=en) + static_switches(vdd)
    # Trap stalls on the enable inverter when every node starts at 0, so this run alone uses gear.
    deck = deck.replace(".options method=trap", ".options method=gear")
    deck += ".control\n" + set_code(NOMINAL_CODE, vdd) + "\ntran 0.1n 1.5u uic\nwrdata settle.txt i(vicp)\n.endc\n.end\n"
    return deck


def vmid_deck(header, netlist, vdd):
    """72 pF on vctrl from 0 V, pre_mid closing at 20 ns, C1 already held at vmid."""
    extra = "Cpreset vctrl 0 {70p*cscale}\n.ic v(vctrl)=0 v(xlpf.nc1)=" + f"{0.5 * vdd}\n"
    extra += f"Vpmid pre_mid_src 0 pwl(0 0 20n 0 {20e-9 + EDGE:.4e} {{vdd}})\n"
    deck = circuit(header, netlist, "", extra=extra) + static_switches(vdd)
    deck = deck.replace("Vpremid pre_mid 0 0", "Rpremid pre_mid_src pre_mid {1k*rscale}")
    deck = deck.replace("Vcal cal 0 0", "Vcal cal 0 {vdd}").replace("Vcalb calb 0 {vdd}", "Vcalb calb 0 0")
    deck += ".control\n" + set_code(NOMINAL_CODE, vdd) + "\ntran 0.2n 3u\nwrdata vmid.txt v(vctrl) v(vmid)\n.endc\n.end\n"
    return deck


def step_deck(header, netlist, vdd):
    """Calibration steps on C2 alone: vmid to vlo at 50 ns, vlo to vhi at 250 ns, 50 ps break before make."""
    gap = 50e-12
    switches = {"lo": [(STEP_TIMES[0] + gap, STEP_TIMES[1])], "mid": [(0.0, STEP_TIMES[0])],
                "hi": [(STEP_TIMES[1] + gap, 1.0)]}
    extra = ""
    for name, spans in switches.items():
        points = [(0.0, vdd if spans[0][0] == 0.0 else 0.0)]
        for on, off in spans:
            if on > 0:
                points += [(on, 0.0), (on + EDGE, vdd)]
            if off < 1.0:
                points += [(off, vdd), (off + EDGE, 0.0)]
        extra += f"Vpre{name}src pre_{name}_src 0 pwl({pwl(points)})\n"
    deck = circuit(header, netlist, "", extra=extra) + static_switches(vdd)
    for name in ("lo", "mid", "hi"):
        deck = deck.replace(f"Vpre{name} pre_{name} 0 0", f"Rpre{name} pre_{name}_src pre_{name} {{1k*rscale}}")
    deck = deck.replace("Vcal cal 0 0", "Vcal cal 0 {vdd}").replace("Vcalb calb 0 {vdd}", "Vcalb calb 0 0")
    deck += ".control\n" + set_code(NOMINAL_CODE, vdd) + f"\ntran 0.05n {STEP_TIMES[2]:.3e}\n"
    deck += "wrdata step.txt v(vctrl) v(vlo) v(vhi)\n.endc\n.end\n"
    return deck


def pwl(points):
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def pulse_points(vdd, starts_widths, active_high=True):
    low, high = (0.0, vdd) if active_high else (vdd, 0.0)
    points = [(0.0, low)]
    for start, width in starts_widths:
        points += [(start, low), (start + EDGE, high), (start + width, high), (start + width + EDGE, low)]
    return points


def drivers(vdd, ups, dns):
    """Up and dn from the PFD's output stage: PWL edges behind two inverters each."""
    return f"""
{sim.driver("bench_drv", "lvt", (2, 4))}
Vdrv vddd 0 {{vdd}}
Vsup supsrc 0 pwl({pwl(pulse_points(vdd, ups))})
Vsupb supbsrc 0 pwl({pwl(pulse_points(vdd, ups, False))})
Vsdn sdnsrc 0 pwl({pwl(pulse_points(vdd, dns))})
Vsdnb sdnbsrc 0 pwl({pwl(pulse_points(vdd, dns, False))})
Xdup supsrc up vddd 0 bench_drv
Xdupb supbsrc upb vddd 0 bench_drv
Xddn sdnsrc dn vddd 0 bench_drv
Xddnb sdnbsrc dnb vddd 0 bench_drv
Cw_up up 0 {{1f*wire}}
Cw_upb upb 0 {{1f*wire}}
Cw_dn dn 0 {{1f*wire}}
Cw_dnb dnb 0 {{1f*wire}}
"""


def pulse_deck(header, netlist, vdd):
    ups = [(start, up) for start, up, _ in PULSES.values()]
    dns = [(start, dn) for start, _, dn in PULSES.values() if dn]
    deck = circuit(header, netlist, f"Vvc vctrl 0 {PULSE_VCTRL}", extra=drivers(vdd, ups, dns))
    deck += ".control\n" + set_code(NOMINAL_CODE, vdd) + f"\ntran 0.5p {PULSE_STOP:.3e}\nwrdata pulse.txt i(vvc)\n.endc\n.end\n"
    return deck


def match_starts(index):
    start = index * MATCH_POINT + MATCH_SETTLE
    return start, start + MATCH_PULSE + MATCH_GAP


def match_deck(header, netlist, vdd, code):
    """vctrl stepped over the window; at each point the balance settles, then one up and one down pulse."""
    points = [(0.0, WINDOW[0])]
    for index, volts in enumerate(WINDOW[1:], start=1):
        points += [(index * MATCH_POINT, WINDOW[index - 1]), (index * MATCH_POINT + 1e-9, volts)]
    ups = [(match_starts(index)[0], MATCH_PULSE) for index in range(len(WINDOW))]
    dns = [(match_starts(index)[1], MATCH_PULSE) for index in range(len(WINDOW))]
    deck = circuit(header, netlist, f"Vvc vctrl 0 pwl({pwl(points)})", extra=drivers(vdd, ups, dns))
    # gear as in the mismatch run: trap stopped on a pulse edge at ss with "timestep too small"
    deck = deck.replace(".options method=trap", ".options method=gear chgtol=1e-16")
    # R-C1 opened, as in calibration, so vctrl's steps charge C2 alone and settle before the pulses
    deck = deck.replace("Vcal cal 0 0", "Vcal cal 0 {vdd}").replace("Vcalb calb 0 {vdd}", "Vcalb calb 0 0")
    deck += (".control\n" + set_code(code, vdd) + f"\ntran 1p {len(WINDOW) * MATCH_POINT:.4e} 0 20p\n"
             + f"wrdata match_{code}.txt i(vvc)\n.endc\n.end\n")
    return deck


def match_figures(folder, codes=CODES):
    """Up and down currents in pulses, with the balance settled, over the window at each code."""
    currents = {}
    for code in codes:
        data = load(folder / f"match_{code}.txt", 1)
        time, current = data[:, 0], data[:, 1]
        for index in range(len(WINDOW)):
            # the idle current just before the pulses (switch leakage, C2 settling) is not the pump's
            first = match_starts(index)[0]
            quiet = (time > first - 5e-9) & (time < first - 0.5e-9)
            if np.count_nonzero(quiet) < 3:
                raise BenchError(f"code {code}, {WINDOW[index]} V: no idle points before the pulses")
            baseline = float(np.mean(current[quiet]))
            for state, start in zip(("up", "dn"), match_starts(index)):
                value = pulse_mean(time, current, start, f"code {code}, {WINDOW[index]} V, {state}") - baseline
                currents[code, state, index] = value if state == "up" else -value
    figures, worst = {}, 0.0
    for code in codes:
        for index in range(len(WINDOW)):
            up, dn = currents[code, "up", index], currents[code, "dn", index]
            if up <= 0 or dn <= 0:
                raise BenchError(f"code {code} at {WINDOW[index]} V: a current has the wrong sign")
            worst = max(worst, abs(up - dn) / (0.5 * (up + dn)))
    figures["mismatch_max_pct"] = 100 * worst
    if codes != CODES:
        return figures
    vmid_index = int(np.argmin(np.abs(WINDOW - 0.35)))
    figures["icp_up_ua"] = currents[NOMINAL_CODE, "up", vmid_index] * 1e6
    figures["icp_dn_ua"] = currents[NOMINAL_CODE, "dn", vmid_index] * 1e6
    for code in (0, 15):
        figures[f"icp_code{code}_ua"] = 0.5e6 * (currents[code, "up", vmid_index] + currents[code, "dn", vmid_index])
    return figures


def lock_pulses(start, stop, up_width):
    count = int(round((stop - start) / PERIOD))
    ups = [(start + k * PERIOD, up_width) for k in range(count)]
    dns = [(start + k * PERIOD + up_width - RESET, RESET) for k in range(count)]
    return ups, dns


def probe_pulses(start):
    return [(start, MATCH_PULSE)], [(start + MATCH_PULSE + MATCH_GAP, MATCH_PULSE)]


def balance_deck(header, netlist, vdd):
    """Lock pulses at vmid with the code stepped up and back, then up pulses 800 ps ahead of down.

    Each part ends in a probe (2 ns up, 2 ns down) that reads the currents the balance left."""
    ups, dns = [], []
    for part in (lock_pulses(PERIOD, BALANCE_PROBES[0] - PERIOD, RESET), probe_pulses(BALANCE_PROBES[0]),
                 lock_pulses(BALANCE_PROBES[0] + 3 * PERIOD, BALANCE_PROBES[1] - PERIOD, RESET + OFFSET),
                 probe_pulses(BALANCE_PROBES[1])):
        ups += part[0]
        dns += part[1]
    low, high = BALANCE_CODES
    first, second = BALANCE_STEPS
    deck = circuit(header, netlist, f"Vvc vctrl 0 {PULSE_VCTRL}", extra=drivers(vdd, ups, dns))
    for k in range(4):
        a, b = ((low >> k) & 1) * vdd, ((high >> k) & 1) * vdd
        points = [(0, a), (first, a), (first + EDGE, b), (second, b), (second + EDGE, a)]
        deck = deck.replace(f"Vicp{k} icp{k} 0 0", f"Vicp{k} icp{k} 0 pwl({pwl(points)})")
    deck = deck.replace(".options method=trap", ".options method=gear chgtol=1e-16")
    deck += (f".control\ntran 1p {BALANCE_PROBES[1] + 3 * PERIOD:.4e} 0 20p\n"
             "wrdata balance.txt i(vvc) v(xcp.dump) v(xcp.vbuf) v(xcp.vbp)\n.endc\n.end\n")
    return deck


def loop_cell(netlist, broken):
    """The pump as cp_loop with a test current into dump; broken also opens the balance loop at
    vbp for AC (a large inductor from the amplifier's output), leaving its operating point."""
    text = Path(netlist).read_text()
    start = text.find(".subckt cp ")
    end = text.find(".ends cp", start)
    if start < 0 or end < 0:
        raise BenchError("no .subckt cp in the netlist")
    lines = text[start:end].splitlines()
    lines[0] = lines[0].replace(".subckt cp ", ".subckt cp_loop ", 1)
    outputs = 0
    for index, line in enumerate(lines):
        words = line.split()
        if broken and len(words) > 1 and words[0][0] in "Nn" and words[1] == "vbp":
            words[1] = "vbp_amp"
            lines[index] = " ".join(words)
            outputs += 1
    if broken and outputs == 0:
        raise BenchError("no device drives vbp in the pump")
    extra = ["Iloop vss dump dc 0 ac 1"] + (["Lbreak vbp_amp vbp 1e9"] if broken else [])
    return "\n".join(lines + extra) + "\n.ends cp_loop\n"


def loop_deck(header, netlist, vdd, broken):
    """Both pairs off at vmid, as between pulses: dump's impedance with the balance closed or opened."""
    name = "open" if broken else "closed"
    deck = circuit(header, netlist, f"Vvc vctrl 0 {PULSE_VCTRL}", extra=loop_cell(netlist, broken))
    deck = deck.replace("iamp vctrl vddp 0 cp\n", "iamp vctrl vddp 0 cp_loop\n")
    deck += static_switches(vdd)
    deck += (".control\n" + set_code(NOMINAL_CODE, vdd) + f"\nac dec {LOOP_POINTS} {LOOP_START:.3e} {LOOP_STOP:.3e}\n"
             f"wrdata loop_{name}.txt real(v(xcp.dump)) imag(v(xcp.dump))\n.endc\n.end\n")
    return deck


def loop_figures(folder):
    """Balance loop gain T = Z_open / Z_closed - 1 at dump: DC gain, unity-gain frequency, phase margin."""
    rows = {}
    for name in ("open", "closed"):
        data = load(folder / f"loop_{name}.txt", 2)
        rows[name] = (data[:, 0], data[:, 1] + 1j * data[:, 3])
    frequency = rows["open"][0]
    if frequency.shape != rows["closed"][0].shape or not np.allclose(frequency, rows["closed"][0]):
        raise BenchError("the open and closed loop runs have different frequencies")
    gain = rows["open"][1] / rows["closed"][1] - 1
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 10 or below.size == 0:
        raise BenchError(f"balance loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz has no crossing")
    k = int(below[0])
    crossing = float(np.exp(np.interp(0.0, np.log(magnitude[k - 1:k + 1][::-1]), np.log(frequency[k - 1:k + 1][::-1]))))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margin = 180 + float(np.interp(np.log(crossing), np.log(frequency), phase))
    return {"balance_gain_db": 20 * float(np.log10(magnitude[0])), "balance_ugf_mhz": crossing / 1e6,
            "balance_pm_deg": margin}


def pulse_mean(time, current, start, what):
    """Mean current inside one 2 ns pulse, past its switching edge."""
    inside = (time > start + MATCH_SKIP) & (time < start + MATCH_PULSE - 0.1e-9)
    if np.count_nonzero(inside) < 5:
        raise BenchError(f"{what}: too few points")
    return float(np.mean(current[inside]))


def probe_ratio(time, current, start):
    up, dn = (abs(pulse_mean(time, current, begin, f"probe at {begin * 1e9:.1f} ns"))
              for begin in (start, start + MATCH_PULSE + MATCH_GAP))
    return up / dn - 1


def balance_figures(folder, rscale, icp_max):
    """Settling of the balance after each code step, and the probes' up against down."""
    data = load(folder / "balance.txt", 4)
    time, current, dump, vbuf = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    # mismatch read where dump rests, halfway between lock pulses
    samples = np.arange(1.5 * PERIOD, BALANCE_PROBES[0] - PERIOD, PERIOD)
    mismatch = np.interp(samples, time, dump - vbuf) / (HOLD_OHM * rscale)
    settle = 0.0
    for at, until in ((BALANCE_STEPS[0], BALANCE_STEPS[1]), (BALANCE_STEPS[1], BALANCE_PROBES[0] - PERIOD)):
        after = (samples > at) & (samples < until)
        series = mismatch[after]
        if series.size < 10:
            raise BenchError(f"the balance after {at * 1e9:.0f} ns has {series.size} samples")
        outside = np.nonzero(np.abs(series) > SETTLE_PCT / 100 * icp_max)[0]
        if outside.size and outside[-1] >= series.size - 3:
            raise BenchError(f"the balance did not settle after the step at {at * 1e9:.0f} ns")
        settle = max(settle, (samples[after][outside[-1] + 1] - at) if outside.size else 0.0)
    lock, offset = (probe_ratio(time, current, start) for start in BALANCE_PROBES)
    return {"balance_settle_ns": settle * 1e9, "balance_lock_pct": 100 * lock, "balance_offset_pct": 100 * offset,
            "balance_offset_shift_pct": 100 * (offset - lock)}


def load(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < 2 * columns:
        raise BenchError(f"{path}: {data.shape} is too short")
    return data


def run(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return sim.ngspice(deck, folder)


def dc_figures(log, entry):
    """Idle power and the leakage into vctrl with both switch pairs off."""
    figures = {}
    values = sim.printed(log, ["i(vbias)", "i(vpump)", "leak_low", "leak_high"], BenchError)
    figures["power_mw"] = -entry["vdd"] * (values["i(vbias)"] + values["i(vpump)"]) * 1e3
    figures["leak_na_max"] = 1e9 * max(abs(values["leak_low"]), abs(values["leak_high"]))
    return figures


def preset_figure(folder):
    worst = 0.0
    for name in ("prelo", "premid", "prehi"):
        volts = []
        for label in ("p", "m"):
            text = (folder / f"{name}_{label}.txt").read_text()
            found = [float(line.split("=")[1]) for line in text.splitlines() if "v(vctrl)" in line and "=" in line]
            if not found:
                raise BenchError(f"{name}_{label}: no v(vctrl)")
            volts.append(found[0])
        resistance = (volts[0] - volts[1]) / (2 * PROBE)
        if resistance <= 0:
            raise BenchError(f"{name}: resistance {resistance} is not positive")
        worst = max(worst, resistance)
    return worst


def filter_figure(log, entry):
    # the idle pump adds about 20 nS, 0.01 % of the branch, so it is left in
    values = sim.printed(log, [f"g_{index}" for index in range(len(WINDOW))], BenchError)
    resistor = 8.7e3 * entry["params"]["rscale"]
    worst = 0.0
    for index in range(len(WINDOW)):
        branch = abs(values[f"g_{index}"])
        if branch < 0.5 / resistor:
            raise BenchError(f"filter branch conductance {branch} S at {WINDOW[index]} V")
        worst = max(worst, 1 / branch - resistor)
    return worst


def settle_figure(folder):
    data = load(folder / "settle.txt", 1)
    time, current = data[:, 0], np.abs(data[:, 1])
    final = current[-1]
    if final <= 1e-6:
        raise BenchError(f"icp_ref never started ({final:.3g} A)")
    outside = np.nonzero(np.abs(current - final) > SETTLE_TOL * final)[0]
    if time[outside[-1]] > 0.8 * time[-1]:
        raise BenchError("icp_ref still moving at the end of the run")
    return (time[outside[-1] + 1] - 10e-9) * 1e9


def vmid_figure(folder):
    data = load(folder / "vmid.txt", 2)
    time, vctrl, vmid = data[:, 0], data[:, 1], data[:, 3]
    final = vmid[-1]
    outside = np.nonzero(np.abs(vctrl - final) > VMID_TOL)[0]
    if len(outside) == 0 or time[outside[-1]] > 0.9 * time[-1]:
        raise BenchError("vctrl did not settle to vmid")
    return (time[outside[-1] + 1] - 20e-9) * 1e9


def step_figure(folder):
    data = load(folder / "step.txt", 3)
    time, vctrl, vlo, vhi = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    worst = 0.0
    for start, stop, target in ((STEP_TIMES[0], STEP_TIMES[1], vlo), (STEP_TIMES[1], STEP_TIMES[2], vhi)):
        inside = (time >= start) & (time <= stop)
        span_time, error = time[inside], np.abs(vctrl[inside] - target[inside][-1])
        outside = np.nonzero(error > VMID_TOL)[0]
        if len(outside) == 0 or span_time[outside[-1]] > start + 0.9 * (stop - start):
            raise BenchError(f"vctrl did not settle after the step at {start * 1e9:.0f} ns")
        worst = max(worst, span_time[outside[-1] + 1] - start)
    return worst * 1e9


def pulse_figures(folder):
    data = load(folder / "pulse.txt", 1)
    time, current = data[:, 0], data[:, 1]
    quiet = (time > 0.3e-9) & (time < 0.9e-9)
    baseline = np.mean(current[quiet])
    figures = {}
    for name, (start, _, _) in PULSES.items():
        inside = (time >= start - 0.1e-9) & (time <= start - 0.1e-9 + PULSE_WINDOW)
        if np.count_nonzero(inside) < 20:
            raise BenchError(f"{name}: too few points")
        figures[f"q_{name}_fc"] = np.trapezoid(current[inside] - baseline, time[inside]) * 1e15
    return figures


def crossing_header(folder, entry):
    """The slow corner with its passives 20 % low instead of high, where the source has least room."""
    low = dict(entry, params=dict(entry["params"], rscale=CROSSING_SCALE, cscale=CROSSING_SCALE))
    path = Path(folder) / "crossing_header.spice"
    path.write_text(sim.header_text(low))
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name when signoff does not set one")
    parser.add_argument("--jobs", type=int, default=3, help="decks run side by side")
    parser.add_argument("--unit-scale", type=float, default=1.0,
                        help="sizing trial: the pump's unit current this many times the bias block's")
    args = parser.parse_args()
    global UNIT_SCALE
    UNIT_SCALE = args.unit_scale
    started = time.time()
    entry, header, netlist, folder = sim.context("pump", args.corner)
    vdd = entry["vdd"]
    # every deck is independent of the others: run them side by side, each with its own
    # output files (sim.context has written the folder's spiceinit already)
    decks = [("dc", dc_deck(header, netlist, vdd, 0.5 * vdd), folder)]
    decks += [(f"match_{code}", match_deck(header, netlist, vdd, code), folder) for code in CODES]
    decks += [(f"loop_{'open' if broken else 'closed'}", loop_deck(header, netlist, vdd, broken), folder)
              for broken in (False, True)]
    decks += [("balance", balance_deck(header, netlist, vdd), folder),
              ("preset", preset_deck(header, netlist, vdd), folder),
              ("filter", filter_deck(header, netlist, vdd), folder),
              ("settle", settle_deck(header, netlist, vdd), folder),
              ("vmid", vmid_deck(header, netlist, vdd), folder),
              ("step", step_deck(header, netlist, vdd), folder),
              ("pulse", pulse_deck(header, netlist, vdd), folder)]
    crossing = Path(folder) / "crossing"
    if entry["name"] == CROSSING_CORNER:
        crossing.mkdir(exist_ok=True)
        decks.append(("crossing_match_15", match_deck(crossing_header(folder, entry), netlist, vdd, 15), crossing))
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        jobs = {name: pool.submit(run, name.replace("crossing_", ""), text, where) for name, text, where in decks}
        logs = {name: job.result() for name, job in jobs.items()}

    figures = {}
    figures.update(dc_figures(logs["dc"], entry))
    figures.update(match_figures(folder))
    figures.update(loop_figures(folder))
    figures.update(balance_figures(folder, entry["params"]["rscale"], figures["icp_code15_ua"] * 1e-6))
    figures["preset_ohm_max"] = preset_figure(folder)
    figures["lpf_switch_ohm_max"] = filter_figure(logs["filter"], entry)
    figures["bias_settle_ns"] = settle_figure(folder)
    figures["vmid_settle_ns"] = vmid_figure(folder)
    figures["preset_step_ns"] = step_figure(folder)
    figures.update(pulse_figures(folder))
    if entry["name"] == CROSSING_CORNER:
        figures["crossing_mismatch_pct"] = match_figures(crossing, codes=[15])["mismatch_max_pct"]
    sim.print_figures(figures, started)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sim.SimulationError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
