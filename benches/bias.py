#!/usr/bin/env python3
"""Bias block at one corner: output currents and their compliance, taps, start-up, power and off current."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import sim  # noqa: E402

DRAIN = np.round(np.arange(0.15, 0.4501, 0.025), 4)
TAPS = {"vlo": 5 / 14, "vmid": 7 / 14, "vhi": 9 / 14}
OUTPUTS = ["icp_ref", "iosc", "iamp"]
RAMP = 1e-6
EN_RISE = 10e-9
EDGE = 15e-12
STOP = 2.5e-6
SETTLE_TOL = 0.01
STARTED = 0.5


class BenchError(RuntimeError):
    pass


def circuit(header, netlist, supply, enable, loads):
    return f"""* bias bench
.include {header}
.include {netlist}
.options method=trap itl1=500 rshunt=1e12

{supply}
{enable}
Xbias en icp_ref iamp iosc vlo vmid vhi vdd 0 bias
{loads}
Cw_icp_ref icp_ref 0 {{1f*wire}}
Cw_iamp iamp 0 {{1f*wire}}
Cw_iosc iosc 0 {{1f*wire}}
Cw_vlo vlo 0 {{1f*wire}}
Cw_vmid vmid 0 {{1f*wire}}
Cw_vhi vhi 0 {{1f*wire}}
"""


# the receiving diodes: the pump's unit reference and amplifier tail, the ring's reference
DIODES = """Vmicp icp_ref icpd 0
Ndicp icpd icpd 0 0 nmos_lvt l=100n nfin=10
Vmiamp iamp iampd 0
Ndiamp iampd iampd 0 0 nmos_lvt l=100n nfin=4
Vmiosc iosc ioscd 0
Ndiosc ioscd ioscd 0 0 nmos_lvt l=40n nfin=4
"""


def static_deck(header, netlist):
    loads = "\n".join(f"Vd{name} {name} 0 0.3" for name in OUTPUTS)
    lines = [circuit(header, netlist, "Vsup vdd 0 {vdd}", "Ven en 0 {vdd}", loads), ".control"]
    for name in OUTPUTS:
        lines += [f"dc vd{name} {DRAIN[0]} {DRAIN[-1]} {DRAIN[1] - DRAIN[0]:.4f}", f"wrdata hold_{name}.txt i(vd{name})"]
    lines += ["op", "print v(vlo) v(vmid) v(vhi)", "alter ven dc = 0", "op", "let off = i(vsup)", "print off",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nominal_deck(header, netlist):
    lines = [circuit(header, netlist, "Vsup vdd 0 {vdd}", "Ven en 0 {vdd}", DIODES), ".control", "op",
             "print i(vmicp) i(vmiosc) i(vmiamp) i(vsup)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_deck(header, netlist, ramp):
    """Every node at 0. With ramp, supply and en rise together; else en steps up at EN_RISE."""
    if ramp:
        supply = f"Vsup vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})"
        enable = "Ren vdd en {1k*rscale}"
    else:
        supply = "Vsup vdd 0 {vdd}"
        enable = f"Ven en 0 pwl(0 0 {EN_RISE:.3e} 0 {EN_RISE + EDGE:.4e} {{vdd}})"
    deck = circuit(header, netlist, supply, enable, DIODES)
    # Trap stalls on the enable inverter when every node starts at 0, so these runs use gear.
    deck = deck.replace(".options method=trap", ".options method=gear")
    return deck + f".control\ntran 0.1n {STOP:.3e} uic\nwrdata start.txt i(vmicp)\n.endc\n.end\n"


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise BenchError(f"{path}: {data.shape} is too short")
    return data


def run(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return sim.ngspice(deck, folder)


def settle_time(folder, start, nominal):
    data = load(folder / "start.txt")
    time, current = data[:, 0], np.abs(data[:, 1])
    final = current[-1]
    if final < STARTED * nominal:
        raise BenchError(f"icp_ref did not start: {final * 1e6:.3g} uA against {nominal * 1e6:.3g} uA")
    outside = np.nonzero(np.abs(current - final) > SETTLE_TOL * final)[0]
    if time[outside[-1]] > 0.8 * time[-1]:
        raise BenchError("icp_ref still moving at the end of the run")
    return (time[outside[-1] + 1] - start) * 1e9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name when signoff does not set one")
    args = parser.parse_args()
    entry, header, netlist, folder = sim.context("bias", args.corner)
    vdd = entry["vdd"]
    figures = {}

    log = run("nominal", nominal_deck(header, netlist), folder)
    values = sim.printed(log, ["i(vmicp)", "i(vmiosc)", "i(vmiamp)", "i(vsup)"], BenchError)
    for name, probe in (("icp_ref", "i(vmicp)"), ("iosc", "i(vmiosc)"), ("iamp", "i(vmiamp)")):
        figures[f"{name}_ua"] = values[probe] * 1e6
    figures["power_mw"] = -vdd * values["i(vsup)"] * 1e3

    log = run("static", static_deck(header, netlist), folder)
    worst = 0.0
    for name in OUTPUTS:
        data = load(folder / f"hold_{name}.txt")
        if len(data) != len(DRAIN):
            raise BenchError(f"hold_{name}: {len(data)} points")
        current = data[:, 1]
        middle = current[len(current) // 2]
        if middle <= 0:
            raise BenchError(f"{name} is not sourced ({middle} A)")
        worst = max(worst, float(np.max(np.abs(current - middle)) / middle))
    figures["hold_pct_max"] = 100 * worst
    values = sim.printed(log, ["v(vlo)", "v(vmid)", "v(vhi)", "off"], BenchError)
    figures["tap_error_mv_max"] = 1e3 * max(abs(values[f"v({name})"] - ratio * vdd) for name, ratio in TAPS.items())
    figures["off_na"] = 1e9 * abs(values["off"])

    nominal = figures["icp_ref_ua"] * 1e-6
    run("start", start_deck(header, netlist, False), folder)
    figures["settle_ns"] = settle_time(folder, EN_RISE, nominal)
    run("start", start_deck(header, netlist, True), folder)
    figures["ramp_settle_ns"] = settle_time(folder, RAMP, nominal)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sim.SimulationError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
