"""Each block's shortest bench at the crossings that the locked corners leave out."""

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import sim

# Each crossing changes only what it names from its base corner (ss: 0.665 V, 125 C,
# passives 1.2; ff: 0.735 V, -40 C, passives 0.8). wire = 2 everywhere.
CROSSINGS = {
    "slow_cold": dict(corner="ss", vdd=0.665, temp=-40),
    "fast_hot": dict(corner="ff", vdd=0.665, temp=125),
    "slow_passives_low": dict(corner="ss", rscale=0.8, cscale=0.8),
    "fast_passives_high": dict(corner="ff", rscale=1.2, cscale=1.2),
}

BENCHES = {
    "osc": ["benches/osc.py", "--bands", "0,15"],
    "bias": ["benches/bias.py"],
    "prescaler": ["benches/prescaler.py"],
    "pump": ["benches/pump.py"],
    "divider_ends": ["benches/divider.py", "--ends-only"],
    # every band, for the overlap row where bands 0 and 15 raise a doubt
    "osc_all": ["benches/osc.py"],
}
SHORTEST = ["osc", "bias", "prescaler", "pump", "divider_ends"]

# rows held at every crossing, with the tuning and pump matching budgets of the
# block plan: (bench, figure, min, max)
ROWS = [
    ("osc", "fmin_ghz", None, 2.5),
    ("osc", "fmax_ghz", 4.5, None),
    ("osc", "tuning_min_pct", 12.0, None),
    ("osc_all", "fmin_ghz", None, 2.5),
    ("osc_all", "fmax_ghz", 4.5, None),
    ("osc_all", "overlap_min_pct", 15.0, None),
    ("osc_all", "tuning_min_pct", 12.0, None),
    ("prescaler", "fmax_ghz", 5.5, None),
    ("prescaler", "fmin_ghz", None, 2.0),
    ("divider_ends", "ends_ok", 46, None),
    ("pump", "mismatch_max_pct", None, 5.0),
]


class CrossingError(RuntimeError):
    pass


def environment(crossing):
    """The environment through which sim.corner sees a crossing."""
    settings = CROSSINGS[crossing]
    env = dict(os.environ)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_SEED"):
        env.pop(key, None)
    env["SIGNOFF_WIRE"] = "2"
    for key in ("vdd", "temp", "rscale", "cscale"):
        if key in settings:
            env[f"SIGNOFF_{key.upper()}"] = str(settings[key])
        else:
            env.pop(f"SIGNOFF_{key.upper()}", None)
    return env


def conditions(crossing):
    """The corner as the benches will see it, for the record."""
    settings = CROSSINGS[crossing]
    entry = sim.corners()[settings["corner"]]
    found = dict(process=entry["process"], vdd=entry["vdd"], temp=entry["temp"], **entry["params"])
    found["wire"] = 2.0
    found.update({key: value for key, value in settings.items() if key != "corner"})
    return found


def figures(text):
    values = {}
    for line in text.splitlines():
        if line.startswith("#") or "=" not in line:
            continue
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            continue
    return values


def run(crossing, bench, out):
    """One bench at one crossing, in a folder of its own. Returns its record."""
    folder = out / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    env = environment(crossing)

    # The benches take SIGNOFF_DIR as their run folder, as under signoff, and then
    # leave the start-up file to the caller, so it is written here once.
    init = folder / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(sim.spiceinit_text())
    env["SIGNOFF_DIR"] = str(folder)
    env["SPICE_USERINIT_DIR"] = str(init)
    env["PYTHONPATH"] = str(sim.ROOT)

    command = [sys.executable, *BENCHES[bench], "--corner", CROSSINGS[crossing]["corner"]]
    shown = " ".join(f"SIGNOFF_{k.upper()}={v}" for k, v in CROSSINGS[crossing].items() if k != "corner")
    shown = f"{shown} SIGNOFF_WIRE=2 python3 {' '.join(command[1:])}".strip()
    began = time.time()
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    done = subprocess.run(command, cwd=sim.ROOT, env=env, capture_output=True, text=True)
    (folder / "stdout.txt").write_text(done.stdout)
    (folder / "stderr.txt").write_text(done.stderr)
    record = dict(crossing=crossing, bench=bench, command=shown, started=stamp, rc=done.returncode,
                  wall_s=round(time.time() - began), figures=figures(done.stdout),
                  comments=[line for line in done.stdout.splitlines() if line.startswith("#")],
                  error=done.stderr.strip().splitlines()[-1] if done.returncode and done.stderr.strip() else "")
    (folder / "record.json").write_text(json.dumps(record, indent=1))
    return record


def judge(records):
    """(misses, failures): rows missed and runs that did not finish."""
    found = {(r["crossing"], r["bench"]): r for r in records}
    misses, failures = [], []
    for r in records:
        if r["rc"] != 0:
            failures.append(f"{r['crossing']} {r['bench']}: exit {r['rc']}, {r['error']}")
    for crossing in sorted({r["crossing"] for r in records}):
        for bench, name, low, high in ROWS:
            record = found.get((crossing, bench))
            if record is None or record["rc"] != 0:
                continue
            value = record["figures"].get(name)
            if value is None:
                failures.append(f"{crossing} {bench}: {name} not printed")
            elif (low is not None and value < low) or (high is not None and value > high):
                misses.append(f"{crossing} {bench}.{name} = {value:g}, limit "
                              + (f">= {low:g}" if low is not None else f"<= {high:g}"))

        # the prescaler must divide the fastest band the search can try
        osc, pre = found.get((crossing, "osc")), found.get((crossing, "prescaler"))
        if osc and pre and osc["rc"] == 0 and pre["rc"] == 0:
            fastest, limit = osc["figures"].get("fmax_ghz"), pre["figures"].get("fmax_ghz")
            if fastest is None or limit is None:
                failures.append(f"{crossing}: osc or prescaler fmax_ghz not printed")
            elif limit < fastest:
                misses.append(f"{crossing} prescaler.fmax_ghz = {limit:g} below osc.fmax_ghz = {fastest:g}")
    return misses, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossings", default=",".join(CROSSINGS), help="comma-separated names")
    parser.add_argument("--benches", default=",".join(SHORTEST), help=f"comma-separated, of {', '.join(BENCHES)}")
    parser.add_argument("--jobs", type=int, default=2, help="benches side by side, one ngspice each")
    parser.add_argument("--out", default=str(sim.ROOT / "build" / "crossings"))
    args = parser.parse_args()
    crossings = args.crossings.split(",")
    benches = args.benches.split(",")
    unknown = [c for c in crossings if c not in CROSSINGS] + [b for b in benches if b not in BENCHES]
    if unknown:
        raise CrossingError(f"unknown crossing or bench {unknown}")
    out = Path(args.out).resolve()

    for crossing in crossings:
        print(f"# {crossing}: {conditions(crossing)}", flush=True)
    pairs = [(c, b) for b in benches for c in crossings]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        for record in pool.map(lambda pair: run(*pair, out), pairs):
            shown = ", ".join(f"{k} = {v:g}" for k, v in record["figures"].items())
            print(f"# {record['crossing']} {record['bench']} (exit {record['rc']}, {record['wall_s']} s, "
                  f"{record['started']}): {shown or record['error']}", flush=True)
            print(f"#   {record['command']}", flush=True)

    # judge every record in the folder, so that runs made in parts add up
    records = [json.loads(path.read_text()) for path in sorted(out.glob("*/*/record.json"))]
    records = [r for r in records if r["crossing"] in CROSSINGS and r["bench"] in BENCHES]
    (out / "summary.json").write_text(json.dumps(dict(conditions={c: conditions(c) for c in CROSSINGS},
                                                      records=records), indent=1))
    misses, failures = judge(records)
    for line in misses:
        print(f"miss: {line}")
    for line in failures:
        print(f"failed: {line}")
    print(f"misses = {len(misses)}")
    print(f"failed_runs = {len(failures)}")
    return 1 if misses or failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, sim.SimulationError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
