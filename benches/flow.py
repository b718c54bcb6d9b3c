#!/usr/bin/env python3
"""Controller flow bench: the stock ORFS flow on mbatspc_ctrl, then routed slack at each corner."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbatspc import sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RUN = ROOT / "flow" / "run.sh"
SLACK_TCL = ROOT / "flow" / "slack.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "mbatspc_ctrl"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
PLOT = ROOT / "build" / "plots" / "controller.png"
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
# OpenSTA reports INF slack (1e30 s) where nothing is constrained
SLACK_BOUND_NS = 1e3


class FlowError(RuntimeError):
    pass


# report parsing

def route_violations(log_text):
    """Violations left by the last detailed-routing pass in the route log."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("no violation count in the route log")
    return int(counts[-1])


def design_metrics(text):
    """Cell count, cell area and core area (um2) from the flow's final metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics unreadable: {error}") from None
    keys = {"cell_count": "finish__design__instance__count",
            "area_um2": "finish__design__instance__area",
            "core_area_um2": "finish__design__core__area"}
    missing = [key for key in keys.values() if key not in metrics]
    if missing:
        raise FlowError(f"final metrics lack {missing}")
    values = {name: float(metrics[key]) for name, key in keys.items()}
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise FlowError(f"final metrics out of range: {values}")
    values["cell_count"] = int(values["cell_count"])
    return values


def corner_slacks(text):
    """setup_slack_ns and hold_slack_ns printed by slack.tcl at one corner."""
    if "[ERROR" in text:
        raise FlowError(f"timing run failed: {[line for line in text.splitlines() if '[ERROR' in line][:3]}")
    values = sim.printed(text, ["setup_slack_ns", "hold_slack_ns"], error=FlowError)
    for name, value in values.items():
        if not math.isfinite(value) or abs(value) > SLACK_BOUND_NS:
            raise FlowError(f"{name} = {value}: no constrained path")
    return values


def read_reports(logs):
    """Text of the route log and of the final metrics in an ORFS log folder."""
    try:
        return (logs / "5_2_route.log").read_text(errors="replace"), (logs / "6_report.json").read_text()
    except OSError as error:
        raise FlowError(f"flow report missing: {error}") from None


def worst_slacks(by_corner):
    """The smaller setup and hold slack over the corners."""
    if not by_corner:
        raise FlowError("no corner timed")
    return {name: min(values[name] for values in by_corner.values())
            for name in ("setup_slack_ns", "hold_slack_ns")}


# runs

def orfs(arguments, log):
    with open(log, "w") as out:
        result = subprocess.run([str(RUN), *arguments], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"flow/run.sh {' '.join(arguments)} exit {result.returncode}:\n" + "\n".join(tail))
    return log.read_text(errors="replace")


def orfs_variable(name):
    text = subprocess.run([str(RUN), f"print-{name}"], cwd=ROOT, capture_output=True, text=True).stdout
    for line in text.splitlines():
        if line.startswith(f"{name}:"):
            value = line.split(":", 1)[1].strip()
            if value:
                return value
    raise FlowError(f"ORFS did not print {name}")


def time_corner(corner, results):
    report = WORK / f"sta_{corner}.rpt"
    env = dict(os.environ, FLOW_LIBERTY=orfs_variable(CORNERS[corner]), FLOW_ODB=str(results / "6_final.odb"),
               FLOW_SDC=str(SDC), FLOW_SPEF=str(results / "6_final.spef"), FLOW_REPORT=str(report))
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"missing {env[name]}")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(SLACK_TCL)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    (WORK / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad at {corner} exit {result.returncode}; see {WORK / f'sta_{corner}.log'}")
    return corner_slacks(result.stdout)


def plot(results, metrics, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    layers = Path(orfs_variable("PLATFORM_DIR")) / "KLayout" / "asap7.lyp"
    title = f"{DESIGN}: {metrics['cell_count']} cells, core {metrics['core_area_um2']:.0f} um2"
    # The script runs as a file, so that klayout's Python needs none of the package's imports.
    result = subprocess.run([python, str(ROOT / "mbatspc" / "plot_layout.py"), str(results / "6_final.gds"),
                             str(layers), str(target), "--title", title], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"layout plot failed: {(result.stdout + result.stderr).strip()[-500:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="time the routed design already in build/flow")
    parser.add_argument("--plot", type=Path, default=PLOT)
    args = parser.parse_args(argv)
    started = time.time()

    results = WORK / "results" / "asap7" / DESIGN / "base"
    logs = WORK / "logs" / "asap7" / DESIGN / "base"
    flow_seconds = None
    if not args.reuse:
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        orfs(["finish"], WORK / "flow.log")
        flow_seconds = time.time() - started

    route_log, metrics_text = read_reports(logs)
    figures = worst_slacks({corner: time_corner(corner, results) for corner in CORNERS})
    figures["route_violations"] = route_violations(route_log)
    metrics = design_metrics(metrics_text)
    figures.update(metrics)
    if flow_seconds is not None:
        figures["wall_s"] = round(flow_seconds)
    plot(results, metrics, args.plot)
    sim.print_figures(figures, started)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
