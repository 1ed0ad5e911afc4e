#!/usr/bin/env python3
# ==============================================================================
# results_table.py    Results tables from two signoff sim runs
# ==============================================================================
"""Reads values.csv of a schematic run and of an extracted run and writes the
README's results table (between its marker lines) and the datasheet's table of
electrical characteristics."""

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


def cell(values, row, corner, worst, digits):
    found = values.get((row, corner))
    return f"{worst(found):.{digits}f}" if found else ""


def markdown(schematic, extracted):
    header = "| Figure | " + " | ".join(f"{c} sch | {c} ext" for c in CORNERS) + " | Limit | Bench |"
    lines = [header, "|---|" + "---|" * (2 * len(CORNERS)) + "---|---|"]
    for row, label, worst, limit, bench, digits in ROWS:
        cells = [cell(view, row, corner, worst, digits) for corner in CORNERS for view in (schematic, extracted)]
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {limit} | `{bench}` |")
    return "\n".join(lines)


def rst(extracted, run):
    lines = [".. Written by tools/results_table.py from " + run + "; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 40 10 10 10 18", "",
             "   * - Parameter", "     - Min", "     - Typ (tt)", "     - Max", "     - Limit"]
    for row, label, worst, limit, bench, digits in ROWS:
        found = [value for corner in CORNERS for value in extracted.get((row, corner), [])]
        typical = extracted.get((row, "tt"))
        if not found:
            continue
        lines += [f"   * - {label}", f"     - {min(found):.{digits}f}",
                  f"     - {worst(typical):.{digits}f}" if typical else "     -",
                  f"     - {max(found):.{digits}f}", f"     - {limit}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", help="values.csv of the --schematic run")
    parser.add_argument("extracted", help="values.csv of the extracted run")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--rst", default="doc/characteristics.rst")
    arguments = parser.parse_args()
    schematic, extracted = load(arguments.schematic), load(arguments.extracted)

    readme = ROOT / arguments.readme
    text = readme.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{readme}: no results table markers")
    text = pattern.sub(lambda _: BEGIN + "\n" + markdown(schematic, extracted) + "\n" + END, text)
    readme.write_text(text)
    (ROOT / arguments.rst).write_text(rst(extracted, "make results, the extracted run"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
