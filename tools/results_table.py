#!/usr/bin/env python3
# ==============================================================================
# results_table.py    Results tables from two signoff sim runs
# ==============================================================================
"""Reads values.csv of a schematic run and of an extracted run, and the figures
that the model bench printed, and writes the README's results table (between
its marker lines) and the datasheet's table of electrical characteristics."""

import argparse
import collections
import csv
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
BEGIN = "<!-- results table, written by tools/results_table.py -->"
END = "<!-- end of results table -->"

# row, label, worst, limit, bench, digits
ROWS = (
    ("channel_typical", "-3 dB corner at the nominal code 13 (kHz)", max, "388 to 412 at tt", "channel", 1),
    ("channel_gain", "Transimpedance, 8 uA peak at 20 kHz (kOhm)", max, "40 to 60", "channel", 1),
    ("thd", "THD, worst of codes 0, 16, 31 (dBc)", max, "-46", "thd", 1),
    ("dynamic_range", "Dynamic range, worst of codes 0, 16, 31 (dB)", min, "57", "noise", 2),
    ("supply_vs_code", "Supply current spread over 32 codes (%)", max, "1", "supply", 3),
    ("tia_phase_margin", "TIA phase margin (deg)", min, "55", "tia_loop", 1),
    ("vcm_phase_margin", "Mid-rail buffer phase margin (deg)", min, "55", "vcm_loop", 1),
    ("follower_phase_margin", "Reference follower phase margin (deg)", min, "55", "follower_loop", 1),
    ("startup", "Start-up from a 10 us ramp to within 1 mV (us)", max, "50", "startup", 1),
    ("power", "Power (mW)", max, "0.8 at tt", "power", 3),
    ("output_offset", "Idle vout - vrefo (mV)", max, "20 (own row)", "power", 1),
    ("z_gain_plus", "Z+ gain I_Z+ / I_X", min, "0.98 to 1.02 (own row)", "ccii", 4),
    ("z_gain_minus", "Z- gain -I_Z- / I_X", min, "0.98 to 1.02 (own row)", "ccii", 4),
    ("z_overshoot", "Z overshoot for an X current step, codes 0 and 31 (%)", max, "12 (own row)", "zstep", 2),
    ("ccii_tracking", "Y-to-X gain error, code 31 (%)", max, "1 (own row)", "ccii", 1),
    ("rx_drift", "R_X,int spread from -40 C to 125 C (%)", max, "5 (own row)", "ccii", 1),
)


def load(path):
    values = collections.defaultdict(list)
    with open(path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            try:
                values[(record["row"], corner)].append(float(record["value"]))
            except ValueError:
                sys.exit(f"{path}: not a number in row {record['row']}: {record['value']!r}")
    if not values:
        sys.exit(f"{path}: no values")
    return values


# Rows that the model bench's channel and fit give, by the figure it prints
MODEL_FIGURES = {
    "channel_typical": "f3db_model_khz_13",
    "z_gain_plus": "a_p",
    "z_gain_minus": "a_n",
}
TYPICAL_ONLY = ("channel_typical",)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def load_model(folder):
    """Model figures from each point's command.log of a model bench run at code 13."""
    values = collections.defaultdict(list)
    logs = sorted(pathlib.Path(folder).glob("spec/model/*/command.log"))
    if not logs:
        sys.exit(f"{folder}: no model bench logs")
    for log in logs:
        corner = next((name for name in CORNERS if log.parent.name.startswith(name + "_")), None)
        if corner is None:
            sys.exit(f"{log}: no sign-off corner in the point's name")
        printed = {match[1]: float(match[2]) for line in log.read_text().splitlines()
                   if (match := FIGURE.match(line))}
        for row, figure in MODEL_FIGURES.items():
            if figure not in printed:
                sys.exit(f"{log}: no {figure}")
            if row in TYPICAL_ONLY and corner != "tt":
                continue
            values[(row, corner)].append(printed[figure])
    return values


def load_thd(path):
    """Model THD at 8 uA and 20 kHz, one value a corner and code, from the model-thd record."""
    values = collections.defaultdict(list)
    text = pathlib.Path(path).read_text()
    section = re.search(r"^## 1\. THD against amplitude\n(.*?)^## ", text, re.S | re.M)
    if not section:
        sys.exit(f"{path}: no amplitude table")
    lines = [line for line in section[1].splitlines() if line.startswith("|")]
    heads = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "8 uA" not in heads:
        sys.exit(f"{path}: no 8 uA column")
    column = heads.index("8 uA")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        try:
            values[("thd", cells[0])].append(float(cells[column].split()[0]))
        except (IndexError, ValueError):
            sys.exit(f"{path}: unparsed line {line!r}")
    if not values:
        sys.exit(f"{path}: no values")
    return values


def cell(values, row, corner, worst, digits):
    found = values.get((row, corner))
    return f"{worst(found):.{digits}f}" if found else ""


def markdown(schematic, extracted, model):
    header = "| Figure | " + " | ".join(f"{c} sch | {c} ext | {c} model" for c in CORNERS) + " | Limit | Bench |"
    lines = [header, "|---|" + "---|" * (3 * len(CORNERS)) + "---|---|"]
    for row, label, worst, limit, bench, digits in ROWS:
        cells = [cell(view, row, corner, worst, digits) for corner in CORNERS
                 for view in (schematic, extracted, model)]
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {limit} | `{bench}` |")
    return "\n".join(lines)


def rst(views):
    """One line a row and view: minimum and maximum over the corners, typical at tt."""
    lines = [".. Written by tools/results_table.py from make results; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 34 10 8 8 8 14 18", "",
             "   * - Parameter", "     - View", "     - Min", "     - Typ (tt)", "     - Max", "     - Limit",
             "     - Run"]
    for row, label, worst, limit, bench, digits in ROWS:
        for view, values, run in views:
            found = [value for corner in CORNERS for value in values.get((row, corner), [])]
            typical = values.get((row, "tt"))
            if not found:
                continue
            lines += [f"   * - {label}", f"     - {view}", f"     - {min(found):.{digits}f}",
                      f"     - {worst(typical):.{digits}f}" if typical else "     -",
                      f"     - {max(found):.{digits}f}", f"     - {limit}", f"     - {run.format(bench=bench)}"]
    return "\n".join(lines) + "\n"

# Model parameters for the datasheet: label, printed figure, digits
PARAMETERS = (
    ("R_X,int (Ohm)", "r_int_ohm", 0),
    ("R_min (Ohm)", "r_min_ohm", 0),
    ("Bit weights 0 to 4 (Ohm)", ("w0_ohm", "w1_ohm", "w2_ohm", "w3_ohm", "w4_ohm"), 0),
    ("Y-to-X gain", "x_gain", 4),
    ("a_p", "a_p", 4),
    ("a_n", "a_n", 4),
    ("X, Z+ and Z- lags (ns)", ("lag_x_ns", "lag_p_ns", "lag_n_ns"), 1),
    ("Z cubic at 8 uA (%)", "cubic_pct", 3),
    ("X square and cube terms at 8 uA (% of R_Xdig at code 16)", ("x_square_pct", "x_cube_pct"), 2),
)


def printed_figures(folder):
    """Every figure that the model bench printed, by corner."""
    found = {}
    for log in sorted(pathlib.Path(folder).glob("spec/model/*/command.log")):
        corner = next((name for name in CORNERS if log.parent.name.startswith(name + "_")), None)
        if corner is not None:
            found[corner] = {match[1]: float(match[2]) for line in log.read_text().splitlines()
                             if (match := FIGURE.match(line))}
    if set(found) != set(CORNERS):
        sys.exit(f"{folder}: model logs for {sorted(found)}, not every corner")
    return found


def parameters_rst(folder):
    found = printed_figures(folder)
    lines = [".. Written by tools/results_table.py from make results, the model run; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 36 16 16 16 16", "",
             "   * - Parameter"] + [f"     - {corner}" for corner in CORNERS]
    for label, names, digits in PARAMETERS:
        names = names if isinstance(names, tuple) else (names,)
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            missing = [name for name in names if name not in found[corner]]
            if missing:
                sys.exit(f"{folder}: no {missing[0]} at {corner}")
            lines.append("     - " + ", ".join(f"{found[corner][name]:.{digits}f}" for name in names))
    return "\n".join(lines) + "\n"


def frequency_rst(path, code=16):
    """THD at 8 uA against frequency at one code, one line a corner, from the model-thd record."""
    text = pathlib.Path(path).read_text()
    section = re.search(r"^## 2\. THD against frequency\n(.*?)(^## |\Z)", text, re.S | re.M)
    if not section:
        sys.exit(f"{path}: no frequency table")
    rows = [line for line in section[1].splitlines() if line.startswith("|")]
    heads = [cell.strip() for cell in rows[0].strip("|").split("|")][2:]
    lines = [f".. Written by tools/results_table.py from {path}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Corner"] + [f"     - {head}" for head in heads]
    for row in rows[2:]:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        if len(cells) != len(heads) + 2:
            sys.exit(f"{path}: unparsed line {row!r}")
        if cells[1] == str(code):
            # The row's -46 dBc holds at 20 kHz only, so the record's marks are dropped
            lines += [f"   * - {cells[0]}"] + [f"     - {cell.removesuffix(' (miss)')}" for cell in cells[2:]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", help="values.csv of the --schematic run")
    parser.add_argument("extracted", help="values.csv of the extracted run")
    parser.add_argument("model", help="folder of the model bench's run at code 13")
    parser.add_argument("thd", help="the model-thd record, runs/model_thd.md")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--rst", default="doc/characteristics.rst")
    arguments = parser.parse_args()
    schematic, extracted = load(arguments.schematic), load(arguments.extracted)
    model = load_model(arguments.model) | load_thd(arguments.thd)

    readme = ROOT / arguments.readme
    text = readme.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{readme}: no results table markers")
    text = pattern.sub(lambda _: BEGIN + "\n" + markdown(schematic, extracted, model) + "\n" + END, text)
    readme.write_text(text)
    views = (("schematic", schematic, "``{bench}``, make results, schematic run"),
             ("extracted", extracted, "``{bench}``, make results, extracted run"),
             ("model", model, "``model`` at code 13 and make model-thd"))
    (ROOT / arguments.rst).write_text(rst(views))
    (ROOT / "doc" / "model_parameters.rst").write_text(parameters_rst(arguments.model))
    (ROOT / "doc" / "thd_frequency.rst").write_text(frequency_rst(arguments.thd))
    return 0


if __name__ == "__main__":
    sys.exit(main())
