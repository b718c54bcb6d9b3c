"""Write doc/datasheet.rst from a signoff run's report and values."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from mbatspc import sim

CONFIG = sim.ROOT / "signoff" / "mbatspc.toml"
TARGET = sim.ROOT / "doc" / "datasheet.rst"
CORNERS = ("tt", "ss", "ff")

# What each bench's figures are measured on, by the bench that makes the row. The model bench
# also holds the lock runs with the controller inside and the mismatch runs of the schematic PFD
# and pump, so those figures are named on their own.
SOURCES = {
    "osc": "schematic",
    "prescaler": "schematic",
    "divider": "schematic",
    "divider_ends": "schematic",
    "divider_frac": "schematic",
    "pump": "schematic",
    "loop": "schematic",
    "power": "schematic",
    "lockc": "schematic",
    "lockc.lock_error_ps": "model with the schematic PFD, pump and filter",
    "agree": "model against the schematic",
    "model": "model",
    "model.lock_us": "model with the RTL",
    "model.detect_us": "model with the RTL",
    "model.false_flags": "model with the RTL",
    "model.frac_lock_us": "model with the RTL",
    "model.frac_error_ps": "model with the RTL",
    "model.frac_wrong_cycles": "model with the RTL",
    "model.static_phase_ps": "schematic",
    "model.spur_dbc": "schematic",
    "logic": "RTL",
    "flow": "routed layout",
}

PINS = [
    ("ref", "in", "250 MHz reference, CMOS levels"),
    ("clk_out", "out", "2.5 to 4.5 GHz output from the buffer, 20 fF load"),
    ("rst_n", "in", "asynchronous reset, active low"),
    ("addr[3:0], wdata[7:0], write", "in", "register write port, synchronous to ref"),
    ("rdata[7:0]", "out", "registered read data"),
    ("lock", "out", "loop locked (five clean 256-cycle windows)"),
    ("cal_fail", "out", "calibration found no band or gain for N"),
    ("ref_lost", "out", "reference missing, from the watchdog on div_out"),
    ("mon_flag", "out", "monitor count 4 or more away from 256"),
    ("vdd, vss", "supply", "0.7 V ±5 %"),
]

PLOTS = [
    ("plots/tuning_tt.png", "Tuning curves of the 16 bands at tt (osc bench, schematic)"),
    ("plots/lock_tt.png", "Lock transient of the whole loop on transistors at tt (loop bench, schematic)"),
    ("plots/model_lock_tt.png",
     "Lock from reset on the model at tt, N = 18, with the start-up steps marked (model with the RTL)"),
    ("plots/phase_noise_tt.png", "Phase noise at 4.5 GHz by source at tt (noise budget, an estimate)"),
    ("plots/controller.png", "The routed controller (OpenROAD flow, asap7)"),
]


class DatasheetError(RuntimeError):
    pass


def rows():
    """Every row of the locked limits and of the project's own configuration, in order."""
    with open(sim.LIMITS, "rb") as handle:
        locked = tomllib.load(handle).get("spec", [])
    with open(CONFIG, "rb") as handle:
        own = tomllib.load(handle).get("spec", [])
    return [dict(row, own=False) for row in locked] + [dict(row, own=True) for row in own]


def read_run(folder):
    """(values {(row, corner): value}, statuses {row: status}, faults [(name, status, text)])."""
    folder = Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
        with open(folder / "spec" / "values.csv", newline="") as handle:
            values = {(entry["row"], entry["where"]): float(entry["value"]) for entry in csv.DictReader(handle)}
        statuses = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
        table = (folder / "spec" / "table.md").read_text()
        faults = [(item["name"], item["status"], item.get("text", ""))
                  for item in report["checks"].get("faults", {}).get("items", [])]
    except (OSError, KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{folder}: unreadable signoff run ({error})") from error
    if not values or not statuses:
        raise DatasheetError(f"{folder}: the run holds no spec values")
    return values, statuses, table_statuses(table), faults, report.get("verdict", "")


def table_statuses(text):
    """[(about, status)] in order from signoff's spec/table.md."""
    found = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            found.append((cells[0], cells[7]))
    return found


def wire_one(text):
    """{(row, corner): wire = 1 figure} from the list-table of doc/margins.rst."""
    cells = re.findall(r"^\s+(?:\* )?- (.*)$", text, flags=re.MULTILINE)
    width = 6
    if len(cells) < width or cells[:2] != ["Row", "Corner"]:
        raise DatasheetError("doc/margins.rst: no margins table")
    found = {}
    for k in range(width, len(cells) - width + 1, width):
        row, corner, _, wire1 = cells[k:k + 4]
        try:
            found[(row, corner)] = float(wire1)
        except ValueError:
            continue
    return found


def section(text, title):
    """The body of one section of a reST file, up to the next heading of the same level."""
    lines = text.splitlines()
    for k, line in enumerate(lines[:-1]):
        if line.strip() == title and set(lines[k + 1].strip()) == {"-"}:
            body = []
            for j in range(k + 2, len(lines)):
                if j + 1 < len(lines) and lines[j + 1].strip() and set(lines[j + 1].strip()) == {"-"} \
                        and len(lines[j + 1].strip()) >= len(lines[j].strip()) > 0:
                    break
                body.append(lines[j])
            return "\n".join(body).strip("\n")
    raise DatasheetError(f"no section '{title}'")


def benches():
    with open(CONFIG, "rb") as handle:
        return {bench["name"] for bench in tomllib.load(handle).get("bench", [])}


def about_source(row):
    """The closing parenthesis of a row's about, where the configuration names its netlist."""
    found = re.findall(r"\(([^()]*)\)\s*$", row.get("about", ""))
    return found[-1] if found else ""


def source(row, configured=None):
    """What a row's figure is measured on, from the bench that makes it."""
    configured = benches() if configured is None else configured
    bench = row["figure"].split(".")[0]
    if bench not in configured:
        raise DatasheetError(f"row {row['name']}: no bench {bench} in {CONFIG.name}")
    kind = SOURCES.get(row["figure"], SOURCES.get(bench))
    if kind is None:
        raise DatasheetError(f"row {row['name']}: bench {bench} has no source in mbatspc.datasheet.SOURCES")
    return kind + (", an estimate" if "estimate" in about_source(row) else "")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def status_text(row, status):
    # signoff says "on the schematic" of every row whose bench holds cells, model rows too, so the
    # netlist is dropped here and the From column names the source
    words = re.sub(r"\s*\(stretch\)", "", row["printed"])
    words = re.sub(r" on the [a-z ]+$", "", words)
    if status == "open":
        words += ", listed as pending"
    if row.get("stretch"):
        words += ", gates nothing"
    return words


def number(value):
    return f"{value:.4g}"


def results_table(all_rows, values, statuses, wire1):
    configured = benches()
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 14 12 9 9 9 12 10 16 9", "",
             "   * - Row", "     - Limit", "     - tt", "     - ss", "     - ff", "     - Worst margin",
             "     - Margin at wire = 1", "     - From", "     - Status"]
    for row in all_rows:
        name = row["name"]
        present = {corner: values[(name, corner)] for corner in CORNERS if (name, corner) in values}
        worst = min((margin(row, value) for value in present.values()), default=None)
        loose = [margin(row, wire1[(name, corner)]) for corner in present if (name, corner) in wire1]
        cells = [name + (" (own)" if row["own"] else ""), limit_text(row)]
        cells += [number(present[corner]) if corner in present else "" for corner in CORNERS]
        cells += [f"{worst:+.4g}" if worst is not None else "not measured",
                  f"{min(loose):+.4g}" if loose else "", source(row, configured),
                  status_text(row, statuses.get(name))]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def pending_rows(text):
    found = []
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            found.append((key, reason.strip()))
    return found


def comparison_rows(path):
    """(rows, the CSV's made-by line) of doc/prescaler_compare.csv."""
    with open(path, newline="") as handle:
        lines = handle.readlines()
    made = [line[1:].strip() for line in lines if line.startswith("#")]
    entries = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not entries:
        raise DatasheetError(f"{path}: no rows")
    return entries, made[0] if made else ""


def comparison_summary(entries):
    """One sentence on the merged design's highest input against the reference's, corner by corner."""
    found = {(entry["design"], entry["corner"]): entry for entry in entries}
    corners = [entry["corner"] for entry in entries if entry["design"] == "merged"]
    parts = []
    for corner in corners:
        if ("gated", corner) not in found:
            raise DatasheetError(f"no gated row at {corner}")
        merged = float(found[("merged", corner)]["fmax_ghz"])
        gated = float(found[("gated", corner)]["fmax_ghz"])
        parts.append(f"{100 * (merged / gated - 1):+.1f} % at {corner} ({merged:g} against {gated:g} GHz)")
    if not parts:
        raise DatasheetError("no merged rows in the comparison")
    listed = parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]
    devices = (found[("merged", corners[0])]["device_count"], found[("gated", corners[0])]["device_count"])
    return (f"Against the reference, the merged design's highest input is {listed}, with {devices[0]} "
            f"devices against {devices[1]}.")


def comparison_table(path):
    entries, _ = comparison_rows(path)
    keys = list(entries[0].keys())
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines.append(f"   * - {keys[0]}")
    lines += [f"     - {key}" for key in keys[1:]]
    for entry in entries:
        lines.append(f"   * - {entry[keys[0]]}")
        lines += [f"     - {entry[key]}" for key in keys[1:]]
    return "\n".join(lines)


def diagram(readme):
    found = re.search(r"```\n(.*?)```", readme, flags=re.DOTALL)
    if not found:
        raise DatasheetError("README.md: no block diagram")
    return "::\n\n" + "\n".join("    " + line for line in found.group(1).rstrip().splitlines())


def write(folder, run_name, comparison, intro_extra=""):
    values, statuses, printed, faults, verdict = read_run(folder)
    all_rows = rows()
    if [about for about, _ in printed] != [row.get("about", "") for row in all_rows]:
        raise DatasheetError("spec/table.md does not list the configuration's rows in order")
    for row, (_, status) in zip(all_rows, printed):
        row["printed"] = status
    wire1 = wire_one((sim.ROOT / "doc" / "margins.rst").read_text())
    registers = (sim.ROOT / "doc" / "registers.rst").read_text()
    pending = pending_rows((sim.ROOT / "signoff" / "pending").read_text())
    missing = [row["name"] for row in all_rows if row["name"] not in statuses and not row.get("stretch")]
    if missing:
        raise DatasheetError(f"the run has no status for {', '.join(missing)}")

    out = ["mbatspc datasheet", "=================", "",
           f".. Generated by python3 -m mbatspc.datasheet from {run_name}; do not edit by hand.", "",
           "mbatspc is a 2.5 to 4.5 GHz integer-N clock generator for a system-on-chip, on the ASAP7 FinFET "
           "models. It multiplies a 250 MHz reference by N = 10 to 18 (the divider takes 9 to 31), calibrates "
           "its own band and loop gain from reset, and watches its output with a frequency monitor and a "
           "reference watchdog. It runs from 0.7 V ±5 % over -40 to 125 °C. In fractional mode a third-order "
           "MASH 1-1-1 modulator gives (N + F / 65536) x 250 MHz with a 16-bit fraction F, for N = 12 to 18 "
           "(3.0 to 4.75 GHz) within the ring's bands.", ""]
    if intro_extra:
        out += [intro_extra, ""]
    out += [diagram((sim.ROOT / "README.md").read_text()), "",
            "Pins", "----", "", ".. list-table::", "   :header-rows: 1", "",
            "   * - Pin", "     - Dir", "     - Function"]
    for pin, direction, function in PINS:
        out += [f"   * - ``{pin}``", f"     - {direction}", f"     - {function}"]

    out += ["", "Results", "-------", "",
            f"Every figure below comes from {run_name}, which ended ``SIGNOFF {verdict.upper()}``. "
            "The limits are the specification's, and rows marked own are the project's. The From column "
            "names what the bench that makes the row measures: the schematic (transistor netlists with "
            "doubled wire loads in place of layout, since no analog block is drawn), the behavioural model "
            "fitted at the corner, the model with the controller's RTL inside, the RTL alone, or the routed "
            "layout of the controller. The worst margin is taken over the corners at which the row is set, "
            "and the margin at wire = 1 is that of the same rows with the wire loads as estimated, from "
            "``doc/margins.rst``, where it was run.", "",
            results_table(all_rows, values, statuses, wire1), ""]

    out += ["Open items", "----------", "",
            "Every item below is still open in ``signoff/pending``, with its reason as written there.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 30 70", "", "   * - Item", "     - Reason"]
    for key, reason in pending:
        out += [f"   * - ``{key}``", f"     - {reason}"]
    if not pending:
        out += ["   * - (none)", "     - "]

    out += ["", "Planted faults", "--------------", "",
            "Each fault is a deliberate slip applied as a patch to a copy of the project, and must turn a "
            "passing row into a failing one. Their outcome in the same run:", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 25 10 65", "",
            "   * - Fault", "     - Status", "     - What the run printed"]
    for name, status, text in faults:
        out += [f"   * - {name}", f"     - {'caught' if status == 'pass' else status}", f"     - {text}"]
    if not faults:
        out += ["   * - (none in the run)", "     - ", "     - "]

    out += ["", "Register map", "------------", "", section(registers, "Registers"), "",
            "Start-up sequence", "-----------------", "", section(registers, "Start-up sequence"), ""]

    entries, made = comparison_rows(comparison)
    out += ["Merged and gated-feedback prescalers", "------------------------------------", "",
            "The product's 3/4 prescaler merges its modulus gate into the first flip-flop. The reference "
            "(``benches/prescaler_gated.sp``) is two plain TSPC flip-flops, each a copy of the product's "
            "second flip-flop with the same devices and sizes, with two NAND2 gates in front of the first. "
            "Both are measured by the same prescaler bench with the same sweep and loads. The figures are "
            f"from ``{Path(comparison).resolve().relative_to(sim.ROOT)}``, which ``make prescaler-compare`` "
            f"generates ({made or 'no made-by line'}). " + comparison_summary(entries), "",
            comparison_table(comparison), ""]

    out += ["Plots", "-----", ""]
    for image, caption in PLOTS:
        if not (sim.ROOT / "doc" / image).exists():
            raise DatasheetError(f"doc/{image} is missing")
        out += [f".. figure:: {image}", "   :width: 90%", "", f"   {caption}", ""]

    TARGET.write_text("\n".join(out).rstrip() + "\n")
    return TARGET


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff run's folder, holding report.json and spec/values.csv")
    parser.add_argument("--run-name", required=True, help="the run's name as the datasheet gives it")
    parser.add_argument("--comparison", default=str(sim.ROOT / "doc" / "prescaler_compare.csv"))
    args = parser.parse_args()
    try:
        target = write(args.folder, args.run_name, args.comparison)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
