#!/usr/bin/env python3
"""Charge pump with its bias and filter at one corner: currents, matching, presets, settling, short pulses."""

import argparse
import sys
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


class BenchError(RuntimeError):
    pass


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


def circuit(header, netlist, vctrl_line, en_line="Ven en 0 {vdd}", extra=""):
    """Bias feeding the pump, filter on vctrl, the ring's diode on iosc."""
    return f"""* pump bench
.include {header}
.include {netlist}
* The first operating point at ff stalls on the enable inverter without a shunt. 1 Tohm on
* every node moves no figure.
.options method=trap itl1=500 rshunt=1e12

Vbias vddb 0 {{vdd}}
Vpump vddp 0 {{vdd}}
{en_line}

Xbias en icpb iampb iosc vlo vmid vhi vddb 0 bias
Vicp icpb icp_ref 0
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
    for code in CODES:
        lines.append(set_code(code, vdd))
        for state in ("up", "dn"):
            lines += [set_state(state, vdd),
                      f"dc vvc {WINDOW[0]} {WINDOW[-1]} {WINDOW[1] - WINDOW[0]:.4f}",
                      f"wrdata dc_{code}_{state}.txt i(vvc)"]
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


def pulse_deck(header, netlist, vdd):
    """Up and dn from the PFD's output stage: PWL edges behind two inverters each."""
    ups = [(start, up) for start, up, _ in PULSES.values()]
    dns = [(start, dn) for start, _, dn in PULSES.values() if dn]
    drivers = f"""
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
    deck = circuit(header, netlist, f"Vvc vctrl 0 {PULSE_VCTRL}", extra=drivers)
    deck += ".control\n" + set_code(NOMINAL_CODE, vdd) + f"\ntran 0.5p {PULSE_STOP:.3e}\nwrdata pulse.txt i(vvc)\n.endc\n.end\n"
    return deck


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


def dc_figures(folder, log, entry):
    # i(vvc) is the current the pump pushes into vctrl: up positive, dn negative
    currents = {}
    for code in CODES:
        for state in ("up", "dn"):
            data = load(folder / f"dc_{code}_{state}.txt", 1)
            if len(data) != len(WINDOW) or not np.allclose(data[:, 0], WINDOW, atol=1e-6):
                raise BenchError(f"dc_{code}_{state}: sweep points {data[:, 0]}")
            currents[code, state] = data[:, 1] if state == "up" else -data[:, 1]
    figures = {}
    vmid_index = int(np.argmin(np.abs(WINDOW - 0.35)))
    up5, dn5 = currents[NOMINAL_CODE, "up"], currents[NOMINAL_CODE, "dn"]
    figures["icp_up_ua"] = up5[vmid_index] * 1e6
    figures["icp_dn_ua"] = dn5[vmid_index] * 1e6
    worst = 0.0
    for code in CODES:
        up, dn = currents[code, "up"], currents[code, "dn"]
        if np.any(up <= 0) or np.any(dn <= 0):
            raise BenchError(f"code {code}: a current has the wrong sign")
        worst = max(worst, float(np.max(np.abs(up - dn) / (0.5 * (up + dn)))))
    figures["mismatch_max_pct"] = 100 * worst
    for code in (0, 15):
        figures[f"icp_code{code}_ua"] = 0.5 * (currents[code, "up"][vmid_index] + currents[code, "dn"][vmid_index]) * 1e6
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name when signoff does not set one")
    args = parser.parse_args()
    entry, header, netlist, folder = sim.context("pump", args.corner)
    vdd = entry["vdd"]
    figures = {}
    log = run("dc", dc_deck(header, netlist, vdd, 0.5 * vdd), folder)
    figures.update(dc_figures(folder, log, entry))
    run("preset", preset_deck(header, netlist, vdd), folder)
    figures["preset_ohm_max"] = preset_figure(folder)
    log = run("filter", filter_deck(header, netlist, vdd), folder)
    figures["lpf_switch_ohm_max"] = filter_figure(log, entry)
    run("settle", settle_deck(header, netlist, vdd), folder)
    figures["bias_settle_ns"] = settle_figure(folder)
    run("vmid", vmid_deck(header, netlist, vdd), folder)
    figures["vmid_settle_ns"] = vmid_figure(folder)
    run("step", step_deck(header, netlist, vdd), folder)
    figures["preset_step_ns"] = step_figure(folder)
    run("pulse", pulse_deck(header, netlist, vdd), folder)
    figures.update(pulse_figures(folder))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sim.SimulationError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
