#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py    Datasheet curves from signoff sim runs
# ==============================================================================
"""Runs the response and noise-density benches through signoff sim on the
extracted cells and writes the datasheet's PNG curves into doc/."""

import argparse
import pathlib
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = '''include = "signoff/alembic.toml"

[[bench]]
name = "response"
deck = "benches/response.sp"

[[bench]]
name = "noise_density"
deck = "benches/noise_density.sp"
'''


def run(out, bench, corner, codes, again=True):
    if not again and (out / bench / "spec" / bench).is_dir():
        return out / bench / "spec" / bench
    command = ["signoff", "sim", str((out / "config.toml").relative_to(ROOT)), bench,
               "--corner", corner, "--samples", "0", "--at", "code=" + ",".join(map(str, codes)),
               "--out", str((out / bench).relative_to(ROOT)), "-j", "4"]
    subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return out / bench / "spec" / bench


def read(folder, name):
    data = numpy.loadtxt(folder / name)
    if data.ndim != 2 or data.shape[1] < 2:
        sys.exit(f"{folder / name}: expected two columns")
    return data[:, 0], data[:, 1]


def figure():
    plt.rcParams.update({"font.size": 8})
    return plt.subplots(figsize=(4.0, 2.6), dpi=150)


def save(fig, axes, path, title):
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/plots")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--reuse", action="store_true", help="plot runs already in --out")
    arguments = parser.parse_args()
    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "config.toml").write_text(BENCHES)
    doc = ROOT / arguments.doc
    corner = arguments.corner

    # Response at codes 0, 16 and 31
    folder = run(out, "response", corner, range(32), not arguments.reuse)
    fig, axes = figure()
    for code in (0, 16, 31):
        frequency, level = read(folder / f"{corner}_code_{code}.0", "response.txt")
        axes.semilogx(frequency, level - level[0], label=f"code {code}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain re 1 kHz (dB)")
    axes.set_ylim(-40, 3)
    axes.legend()
    save(fig, axes, doc / "response.png", f"Response, both banks at one code ({corner}, extracted)")

    # Corner against the code of both banks
    codes, corners = [], []
    for code in range(32):
        log = (folder / f"{corner}_code_{code}.0" / "run.log").read_text()
        values = [line.split("=")[1] for line in log.splitlines() if line.startswith("f3db_khz")]
        if not values:
            sys.exit(f"no f3db_khz for code {code}")
        codes.append(code)
        corners.append(float(values[-1]))
    fig, axes = figure()
    axes.plot(codes, corners, marker=".")
    axes.axhline(400, color="grey", linewidth=0.5)
    axes.set_xlabel("code of both banks")
    axes.set_ylabel("-3 dB corner (kHz)")
    save(fig, axes, doc / "corner_vs_code.png", f"Corner against the code ({corner}, extracted)")

    # Output noise density at the nominal code
    folder = run(out, "noise_density", corner, [13], not arguments.reuse)
    frequency, density = read(folder / f"{corner}_code_13.0", "density.txt")
    fig, axes = figure()
    axes.loglog(frequency, density * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    save(fig, axes, doc / "noise_density.png", f"Output noise at code 13 ({corner}, extracted)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
