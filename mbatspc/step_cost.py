"""CPU cost of one BSIM-CMG transient step, from an inverter ring of kit size."""

import argparse
import datetime
import re
import resource
import sys

from mbatspc import sim

STAGES = 51
DEVICES = 2 * STAGES
STOP = 2e-9
LOOP_DEVICES = 400
COUNTERS = {
    "timepoints": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "analysis_s": "Transient analysis time",
    "load_s": "Transient load time",
}


def ring_deck(header, vdd, max_step):
    lines = [f"* {STAGES}-stage inverter ring, maximum step {max_step * 1e12:g} ps",
             f".include {header}",
             "Vdd vdd 0 {vdd}"]
    for stage in range(STAGES):
        node, following = f"n{stage}", f"n{(stage + 1) % STAGES}"
        lines += [f"Nn{stage} {following} {node} 0 0 nmos_rvt l=20n nfin=2",
                  f"Np{stage} {following} {node} vdd vdd pmos_rvt l=20n nfin=2",
                  f"Cw_{node} {node} 0 {{0.15f*wire}}"]

    # An odd ring has one clash in an alternating start, which is the edge that sets it running
    lines.append(".ic " + " ".join(f"v(n{stage})={vdd if stage % 2 else 0:g}"
                                   for stage in range(STAGES)))
    lines += [".options method=trap",
              f".tran {max_step:g} {STOP:g} 0 {max_step:g}",
              ".control",
              "run",
              "rusage all",
              f"meas tran t_first when v(n0)={vdd / 2:g} rise=2",
              f"meas tran t_second when v(n0)={vdd / 2:g} rise=3",
              "let period_ps = (t_second - t_first) * 1e12",
              "print period_ps",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def parse_rusage(text):
    """The transient counters that `rusage all` prints, as numbers."""
    found = {}
    for key, label in COUNTERS.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
        if not match:
            raise sim.SimulationError(f"no '{label}' in the ngspice log")
        found[key] = float(match.group(1))
    if found["timepoints"] <= 0 or found["iterations"] <= 0 or found["analysis_s"] <= 0:
        raise sim.SimulationError(f"ngspice log has empty transient counters: {found}")
    period = re.search(r"^period_ps\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if not period:
        raise sim.SimulationError("ring did not oscillate: no period in the log")
    found["period_ps"] = float(period.group(1))
    return found


def derive(counts, devices=DEVICES, stop=STOP, loop_devices=LOOP_DEVICES):
    seconds = counts["analysis_s"]
    per_step = seconds / (devices * counts["timepoints"])
    per_iteration = seconds / (devices * counts["iterations"])
    steps_per_us = counts["timepoints"] * 1e-6 / stop
    return {
        "us_per_device_step": per_step * 1e6,
        "us_per_device_iteration": per_iteration * 1e6,
        "iterations_per_step": counts["iterations"] / counts["timepoints"],
        "mean_step_ps": stop / counts["timepoints"] * 1e12,
        "loop_s_per_us_1ps": per_step * loop_devices * 1e6,
        "loop_s_per_us_taken": per_step * loop_devices * steps_per_us,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--repeats", type=int, default=2)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    entry, header, _, folder = sim.context("step_cost", args.corner)
    print(f"date = {datetime.date.today().isoformat()}")
    print(f"corner = {entry['name']}")
    print(f"devices = {DEVICES}")
    print(f"stop_ns = {STOP * 1e9:g}")
    for max_step in (1e-12, 4e-12):
        tag = f"{max_step * 1e12:g}ps"
        for repeat in range(1, args.repeats + 1):
            deck = folder / f"ring_{tag}_{repeat}.sp"
            deck.write_text(ring_deck(header, entry["vdd"], max_step))
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            text = sim.ngspice(deck, folder)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            counts = parse_rusage(text)
            counts["process_cpu_s"] = (after.ru_utime + after.ru_stime
                                       - before.ru_utime - before.ru_stime)
            counts.update(derive(counts))
            for key, value in counts.items():
                print(f"step_{tag}_run{repeat}.{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sim.SimulationError as error:
        print(f"step_cost: {error}", file=sys.stderr)
        sys.exit(1)
