#!/usr/bin/env python3
"""The merged-gate prescaler against the gated-feedback reference, same bench, each corner, to a CSV."""

import argparse
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "prescaler.py"
DESIGNS = {
    "merged": [],
    "gated": ["--netlist", str(ROOT / "benches" / "prescaler_gated.sp"), "--cell", "prescaler34_gated"],
}
FIGURES = ["fmax_ghz", "fmin_ghz", "power_mw", "device_count"]


def measure(design, corner):
    result = subprocess.run([sys.executable, str(BENCH), "--corner", corner] + DESIGNS[design],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise sim.SimulationError(f"{design} at {corner}: bench exit {result.returncode}: "
                                  f"{result.stderr.strip()[-400:]}")
    return sim.printed(result.stdout, FIGURES)


def table(rows, command):
    lines = [f"# made by {command} on {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}",
             "design,corner," + ",".join(FIGURES)]
    for (design, corner), values in rows:
        lines.append(f"{design},{corner}," + ",".join(f"{values[name]:g}" for name in FIGURES))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--jobs", type=int, default=2, help="benches side by side, one ngspice each")
    parser.add_argument("--csv", default=str(ROOT / "doc" / "prescaler_compare.csv"))
    args = parser.parse_args()

    runs = [(design, corner) for corner in args.corners for design in DESIGNS]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        results = list(pool.map(lambda run: measure(*run), runs))
    rows = list(zip(runs, results))
    for (design, corner), values in rows:
        print(f"{design} {corner}: " + " ".join(f"{name} = {values[name]:g}" for name in FIGURES))

    command = "python3 benches/prescaler_compare.py --corners " + " ".join(args.corners)
    Path(args.csv).write_text(table(rows, command))
    print(f"wrote {args.csv}")


if __name__ == "__main__":
    try:
        main()
    except sim.SimulationError as error:
        print(f"prescaler comparison failed: {error}", file=sys.stderr)
        sys.exit(1)
