#!/usr/bin/env python3
# ==============================================================================
# model_plots.py    Datasheet distortion curves from the model-thd run
# ==============================================================================

import argparse
import math
import pathlib
import re
import sys

import numpy

from datasheet_plots import figure, save

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNER = "tt"
LIMIT_DBC = -46.0
RUN = "make model-thd"


# ------------------------------------------------------------------------------
# Run data
# ------------------------------------------------------------------------------

def read_spectrum(path):
    """Frequencies in kHz, levels in dBc and the comment lines of the spectrum CSV."""
    comments, rows = [], []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            comments.append(line.lstrip("# "))
        elif line and not line.startswith("frequency"):
            rows.append([float(field) for field in line.split(",")])
    if len(rows) < 2:
        sys.exit(f"{path}: fewer than two rows")
    data = numpy.array(rows)
    return data[:, 0], data[:, 1], comments


def read_amplitude_table(path):
    """{code: (amplitudes in uA, THD in dBc)} at CORNER from the record's amplitude table."""
    text = path.read_text()
    section = re.search(r"^## 1\. THD against amplitude\n(.*?)^## ", text, re.S | re.M)
    if not section:
        sys.exit(f"{path}: no amplitude table")
    lines = [line for line in section[1].splitlines() if line.startswith("|")]
    amplitudes = [float(cell.split()[0]) for cell in lines[0].strip("|").split("|")[2:]]
    curves = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] != CORNER:
            continue
        values = [float(cell.split()[0]) if cell != "failed" else math.nan for cell in cells[2:]]
        curves[int(cells[1])] = (amplitudes, values)
    if not curves:
        sys.exit(f"{path}: no {CORNER} rows in the amplitude table")
    return curves


def plot_spectrum(source, output):
    frequency, level, comments = read_spectrum(source)
    fig, axes = figure()
    axes.vlines(frequency, -160, level, linewidth=0.8)
    axes.plot(frequency, level, "o", markersize=2)
    axes.set_xlim(0, 10 * frequency[numpy.argmax(level)])
    axes.set_ylim(-160, 10)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBc)")
    save(fig, axes, output, f"Output spectrum, model conveyors, {CORNER}, code 16\n8 uA at 20 kHz ({RUN})")
    print(f"wrote {output.relative_to(ROOT)}")
    print(f"  from {source.relative_to(ROOT)}: {comments[0]}")


def plot_amplitude(source, output):
    curves = read_amplitude_table(source)
    fig, axes = figure()
    for code, (amplitudes, values) in sorted(curves.items()):
        axes.plot(amplitudes, values, "o-", markersize=3, label=f"code {code}")
    axes.axhline(LIMIT_DBC, color="red", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xlabel("Input amplitude (uA peak)")
    axes.set_ylabel("THD at 20 kHz (dBc)")
    axes.legend(loc="upper left")
    save(fig, axes, output, f"THD against amplitude, model conveyors, {CORNER}\n({RUN})")
    print(f"wrote {output.relative_to(ROOT)}")
    print(f"  from {source.relative_to(ROOT)}, amplitude table at {CORNER}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet distortion curves from the model-thd run.")
    parser.add_argument("--record", default="runs/model_thd.md")
    parser.add_argument("--spectrum", default="runs/model_thd_spectrum.csv")
    parser.add_argument("--doc", default="doc")
    options = parser.parse_args(arguments)
    plot_spectrum(ROOT / options.spectrum, ROOT / options.doc / "thd_spectrum.png")
    plot_amplitude(ROOT / options.record, ROOT / options.doc / "thd_amplitude.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
