#!/usr/bin/env python3
"""Writes doc/datasheet_results.rst, the datasheet's results table, from one sign-off run of each configuration."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]

# Where each bench's figure comes from. The sign-off tool's own word (met, or met on the
# schematic) stands in the status column beside it.
COLUMN = "extracted column"
LEAVES = "extracted leaves, joining loads from the assemblies"
SOURCES = {
    "column": COLUMN, "tester": COLUMN + ", sequencer in Icarus", "settle": COLUMN, "offset": COLUMN,
    "xcouple": COLUMN, "test_edge": COLUMN, "noise": LEAVES + ", estimate from .noise", "gain": "extracted OTA",
    "loop_compute": LEAVES, "loop_test": LEAVES, "loop_reset": LEAVES,
    "switches": "extracted leaves", "plate": "extracted array", "mux": "extracted mux",
    "model": "model against the extracted column", "logic": "RTL against the model",
    "flow": "routed sequencer, OpenROAD", "rules": "drawn GDS", "antenna": "drawn GDS, kit's antenna deck",
    "sequencer_reset": "RTL in Icarus",
}


class TableError(Exception):
    pass


def spec_rows(config):
    settings = tomllib.loads(config.read_text())
    rows = []
    if "include" in settings:
        rows += tomllib.loads((ROOT / settings["include"]).read_text()).get("spec", [])
    return rows + settings.get("spec", [])


def values(run, config_name):
    path = run / config_name / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    table = {}
    for row in csv.DictReader(path.open()):
        # A mismatch row gives two values, the mean less and plus 3 sigma, at "corner, 3sigma of N samples".
        corner = row["where"].split(",")[0].strip()
        table.setdefault(row["row"], {}).setdefault(corner, []).append(float(row["value"]))
    return table


def statuses(run, config_name):
    path = run / config_name / "spec" / "table.md"
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            found[cells[0]] = cells[7]
    return found


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def number(value):
    return "0" if value == 0 else f"{value:.4g}"


def table(run, config_name):
    config = ROOT / "signoff" / f"{config_name}.toml"
    measured, status = values(run, config_name), statuses(run, config_name)
    lines = []
    for row in spec_rows(config):
        bench = row["figure"].split(".")[0]
        found = measured.get(row["name"], {})
        cells = [" to ".join(number(value) for value in sorted(found[corner])) if corner in found else "" for corner in CORNERS]
        about = row.get("about", row["name"])
        if row.get("stretch") and "stretch" not in about:
            about += " (stretch)"
        verdict = status.get(row.get("about", row["name"]), "")
        if not verdict:
            raise TableError(f"{config_name}: no status for row {row['name']}")
        lines.append([about, limit(row), *cells, SOURCES.get(row["name"], SOURCES.get(bench, bench)), verdict])
    return lines


MODEL_FIGURES = [("step_per_count_mv", "Step per count, Cu/Cf times VREF", "mV"), ("offset_mv", "Offset at count 0, Vos", "mV"),
                 ("loop_gain", "Loop gain at DC, OUT at 0.55 V", ""),
                 ("settling_compute_ns", "Slowest settling constant, compute", "ns"),
                 ("settling_test_ns", "Slowest settling constant, test", "ns"),
                 ("settling_reset_ns", "Slowest settling constant, reset", "ns"),
                 ("slew_fall_v_per_us", "Falling slew", "V/us"), ("feedthrough_mv", "Kick through Cf per count", "mV"),
                 ("slew_delay_ns", "Build-up of the slew", "ns"), ("mux_ron_max_ohm", "Mux R_on, largest", "Ohm"),
                 ("feedback_ff", "Cf, with its wiring", "fF"), ("col_total_ff", "COL's total capacitance", "fF"),
                 ("sample_error_mv", "Largest difference 45 ns after X", "mV"),
                 ("settling_error_mv", "Largest difference 15 ns after X", "mV"),
                 ("pad_strobe_error_mv", "Largest PAD difference at the strobes", "mV"),
                 ("worst_count", "at count", "")]


def model_table(run):
    columns = {}
    for corner in CORNERS:
        path = run / "column" / "spec" / "model" / corner / "command.log"
        if not path.is_file():
            raise TableError(f"{path} does not exist")
        text = path.read_text()
        figures = {}
        for name, _, _ in MODEL_FIGURES:
            match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if not match:
                raise TableError(f"{path}: no {name}")
            figures[name] = float(match.group(1))
        columns[corner] = figures
    lines = [".. list-table:: Model parameters from the block runs, and the model's agreement",
             "   :header-rows: 1", "", "   * - Parameter", *[f"     - {corner}" for corner in CORNERS]]
    for name, label, unit in MODEL_FIGURES:
        lines.append(f"   * - {label}" + (f" ({unit})" if unit else ""))
        lines += [f"     - {number(columns[corner][name])}" for corner in CORNERS]
    return lines + [""]


def write(lines_by_config, model_lines, run_name, out):
    text = [
        ".. Generated by tools/datasheet_table.py from the sign-off run folders; edit that script, not this file.",
        "",
        f"Figures from {run_name}.",
        "",
    ]
    for title, lines in lines_by_config:
        text += [
            f".. list-table:: {title}",
            "   :header-rows: 1",
            "",
            "   * - Row",
            "     - Limit",
            *[f"     - {corner}" for corner in CORNERS],
            "     - From",
            "     - Status",
        ]
        for line in lines:
            text.append(f"   * - {line[0]}")
            text += [f"     - {cell}" for cell in line[1:]]
        text.append("")
    out.write_text("\n".join(text + model_lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff, holding one folder a configuration")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_results.rst")
    arguments = parser.parse_args()
    if not re.search(r"\S", arguments.name):
        print("datasheet_table: --name is empty", file=sys.stderr)
        return 1
    try:
        lines = [("Column, signoff/column.toml", table(arguments.run, "column")),
                 ("Charge amplifier, signoff/charge_amp.toml", table(arguments.run, "charge_amp")),
                 ("Column array, signoff/column_array.toml", table(arguments.run, "column_array")),
                 ("Test mux, signoff/test_mux.toml", table(arguments.run, "test_mux")),
                 ("Top assembly, signoff/column_top.toml", table(arguments.run, "column_top"))]
        model_lines = model_table(arguments.run)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    write(lines, model_lines, arguments.name, arguments.out)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
