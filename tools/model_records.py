#!/usr/bin/env python3
# ==============================================================================
# model_records.py    Long records on the Verilog-A conveyor model
# ==============================================================================

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

# numpy's BLAS would otherwise spread its small solves over every core, where
# the records may take two
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy  # noqa: E402
from numpy.polynomial import polynomial  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import synthetic_part  # noqa: E402
from alembic import measure, ngspice, procedure  # noqa: E402

# ==============================================================================
# Settings
# ==============================================================================

CONFIG              = "signoff/alembic.toml"
CORNERS             = ("tt", "slow_cold", "slow_hot", "fast_hot")
FIT_CODE            = 16
WORKERS             = 3
TOLERANCE           = 0.03

# Distortion
THD_LIMIT_DBC       = -46.0
THD_CODES           = (0, 16, 31)
AMPLITUDES_UA       = (1, 2, 4, 8, 12)
FREQUENCIES_KHZ     = (1, 2, 5, 10, 20, 50, 100)
HELD_AMPLITUDE_UA   = 8
HELD_FREQUENCY_KHZ  = 20
STEPS_PER_PERIOD    = 5000
SPECTRUM_POINT      = ("tt", 16, 8, 20)
SPECTRUM_TOP_HZ     = 1e6

# Code grid
CODES               = 32
AC_SWEEP            = "dec 100 1k 3meg"
Q_FIT_DEGREE        = 4
Q_FIT_TOP_HZ        = 1.5e6

# Virtual parts
PARTS               = 200
PASSIVE_FACTOR      = (0.872, 1.127)
SOURCE_PF           = (0.0, 5.0)

VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

DECK = """* alembic-filter channel with the fitted Verilog-A conveyors, {title}
.include {folder}/header.spice
.include {folder}/cells.spice
.include {folder}/model.spice
.include {root}/cells/filter_core.spice
.include {root}/cells/tia_feedback.spice
.include {root}/cells/alembic_filter.spice
.include {root}/benches/include/surroundings.sp

xdut vdd 0 iin vout vrefo ibias
+    code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+    test tsel0 tsel1 tsel2 atf ats alembic_filter

.control
set num_threads=1
set wr_singlescale
{analysis}
.endc
.end
"""


def relative(path):
    return pathlib.Path(path).resolve().relative_to(ROOT)


def write_record(path, text):
    path = ROOT / path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {relative(path)}")


# ==============================================================================
# Model fit
# ==============================================================================

@dataclasses.dataclass
class Fit:
    corner: str
    out: pathlib.Path
    folder: pathlib.Path = None
    values: dict = dataclasses.field(default_factory=dict)
    error: str = ""

    def command(self):
        return (f"signoff sim {CONFIG} model --corner {self.corner} --at code={FIT_CODE} --samples 0 "
                f"-j 1 --out {relative(self.out)}")


def fit_model(corner, out):
    """The model bench's fit at one corner, or the reason it gave none."""
    fit = Fit(corner, out)
    done = subprocess.run(fit.command().split(), cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.log").write_text(done.stdout + done.stderr)

    folders = sorted(path for path in out.glob("spec/model/*") if path.is_dir())
    if not folders or not (folders[0] / "model.spice").exists():
        fit.error = f"the model bench left no model card (exit {done.returncode}); see {relative(out / 'run.log')}"
        return fit
    fit.folder = folders[0]
    for line in (fit.folder / "command.log").read_text(errors="replace").splitlines():
        if match := VALUE.match(line):
            fit.values[match[1]] = float(match[2])
    missing = [name for name in ("r_int_ohm", "x_gain", "a_p", "a_n", "lag_x_ns", "lag_p_ns", "lag_n_ns",
                                 "cubic_pct", "tia_pole_mhz", "tia_natural_mhz", "tia_q", "x_side_ff_1", "x_side_ff_2") if name not in fit.values]
    if missing:
        fit.error = f"the model bench printed no {missing[0]}; see {relative(fit.folder / 'command.log')}"
    return fit


def fit_corners(corners, out):
    fits = {}
    for corner in corners:
        print(f"fitting the model at {corner}")
        fits[corner] = fit_model(corner, out / f"fit_{corner}")
        if fits[corner].error:
            print(f"{corner}: {fits[corner].error}", file=sys.stderr)
    return fits


FIT_ROWS = (
    ("R_X,int (Ohm)",         "r_int_ohm",     "{:.0f}"),
    ("Bank bits' sum (Ohm)",  None,            "{:.0f}"),
    ("Y-to-X gain",           "x_gain",        "{:.4f}"),
    ("Z+ gain",               "a_p",           "{:.4f}"),
    ("Z- gain",               "a_n",           "{:.4f}"),
    ("X lag (ns)",            "lag_x_ns",      "{:.2f}"),
    ("Z+ lag (ns)",           "lag_p_ns",      "{:.2f}"),
    ("Z- lag (ns)",           "lag_n_ns",      "{:.2f}"),
    ("Cubic at 8 uA (%)",     "cubic_pct",     "{:+.3f}"),
    ("TIA pole (MHz)",        "tia_pole_mhz",  "{:.3f}"),
    ("TIA pair, natural frequency (MHz)", "tia_natural_mhz", "{:.3f}"),
    ("TIA pair, Q",           "tia_q",         "{:.3f}"),
    ("Model against transistors, corner at code 16 (%)", "f3db_error_pct", "{:.2f}"),
)


def fit_table(fits):
    corners = list(fits)
    text = "| Figure | " + " | ".join(corners) + " |\n|---|" + "---|" * len(corners) + "\n"
    for label, key, form in FIT_ROWS:
        cells = []
        for corner in corners:
            values = fits[corner].values
            if key is None and all(f"w{bit}_ohm" in values for bit in range(5)):
                cells.append(form.format(sum(values[f"w{bit}_ohm"] for bit in range(5))))
            elif key in values:
                cells.append(form.format(values[key]))
            else:
                cells.append("no fit")
        text += f"| {label} | " + " | ".join(cells) + " |\n"
    return text


def fit_sources(fits):
    lines = []
    for corner, fit in fits.items():
        where = relative(fit.folder) if fit.folder else relative(fit.out)
        state = f", which failed: {fit.error}" if fit.error else ""
        lines.append(f"- {corner}: `{fit.command()}`, run folder {where}{state}")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Channel runs
# ==============================================================================

def simulate(fit, folder, name, title, analysis):
    """Run one deck of the model channel in its own folder and return its printed values."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(fit.out / "spice" / ".spiceinit", folder / ".spiceinit")
    text = DECK.format(title=title, folder=fit.folder, root=ROOT, analysis=analysis)
    return ngspice.run(text, folder, name)


def in_parallel(jobs):
    """Results of (function, arguments) jobs, at most WORKERS at once, in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


# ==============================================================================
# Distortion
# ==============================================================================

@dataclasses.dataclass
class ThdPoint:
    corner: str
    code: int
    amplitude_ua: float
    frequency_khz: float
    thd_dbc: float = math.nan
    error: str = ""

    def missed(self):
        return bool(self.error) or not self.thd_dbc <= THD_LIMIT_DBC

    def cell(self):
        if self.error:
            return "failed"
        return f"{self.thd_dbc:.1f}" + (" (miss)" if self.missed() else "")


def thd_points(corner, code):
    points = [(amplitude, HELD_FREQUENCY_KHZ) for amplitude in AMPLITUDES_UA]
    points += [(HELD_AMPLITUDE_UA, frequency) for frequency in FREQUENCIES_KHZ
               if (HELD_AMPLITUDE_UA, frequency) not in points]
    return [ThdPoint(corner, code, amplitude, frequency) for amplitude, frequency in points]


def point_folder(out, point):
    return out / point.corner / f"code_{point.code}_{point.amplitude_ua:g}ua_{point.frequency_khz:g}khz"


def spectrum(time_s, value, frequency, periods=2, points=2048):
    """Levels of every bin over the last whole periods, in dB against the fundamental."""
    span = periods / frequency
    samples = points * periods
    grid = time_s[-1] - span + span * numpy.arange(samples) / samples
    bins = numpy.abs(numpy.fft.rfft(numpy.interp(grid, time_s, value)))
    frequencies = numpy.arange(len(bins)) / span
    return frequencies, 20 * numpy.log10(numpy.maximum(bins, 1e-30) / bins[periods])


def run_thd(fit, out, point):
    folder = point_folder(out, point)
    period = 1 / (point.frequency_khz * 1e3)
    step = period / STEPS_PER_PERIOD

    # Three periods as in the transistor bench: the first settles, the last two are read
    analysis = (f"alterparam code = {point.code}\n"
                f"alterparam amp = {point.amplitude_ua:g}u\n"
                f"alterparam fin = {point.frequency_khz:g}k\n"
                f"reset\n"
                f"tran {step:.6g} {3 * period:.6g} 0 {step:.6g}\n"
                f"wrdata thd.dat v(vout)")
    title = f"THD at code {point.code}, {point.amplitude_ua:g} uA at {point.frequency_khz:g} kHz"
    try:
        simulate(fit, folder, "thd", title, analysis)
        table = measure.read_columns(folder / "thd.dat", 2)
        point.thd_dbc = measure.thd_dbc(table[:, 0], table[:, 1], point.frequency_khz * 1e3)
    except (ngspice.RunError, measure.MeasureError) as error:
        point.error = str(error)
    state = point.error or f"{point.thd_dbc:.1f} dBc"
    print(f"thd {point.corner} code {point.code} {point.amplitude_ua:g} uA {point.frequency_khz:g} kHz: {state}")
    return point


def write_spectrum(out, points, record):
    corner, code, amplitude, frequency = SPECTRUM_POINT
    chosen = [point for point in points if (point.corner, point.code, point.amplitude_ua, point.frequency_khz)
              == (corner, code, amplitude, frequency)]
    if not chosen or chosen[0].error:
        print(f"no spectrum: the {corner} point at code {code}, {amplitude} uA, {frequency} kHz did not run",
              file=sys.stderr)
        return None
    folder = point_folder(out, chosen[0])
    table = measure.read_columns(folder / "thd.dat", 2)
    frequencies, levels = spectrum(table[:, 0], table[:, 1], frequency * 1e3)
    keep = (frequencies > 0) & (frequencies <= SPECTRUM_TOP_HZ)
    lines = [f"# Output spectrum of the Verilog-A channel at {corner}, code {code}, {amplitude} uA peak at "
             f"{frequency} kHz, last two periods",
             f"# Generated by `make model-thd` (tools/model_records.py) from {relative(folder / 'thd.dat')}",
             "frequency_khz,level_dbc"]
    lines += [f"{hertz / 1e3:g},{level:.2f}" for hertz, level in zip(frequencies[keep], levels[keep])]
    write_record(record, "\n".join(lines) + "\n")
    return relative(folder)


THD_HEADER = """# Distortion of the channel with the Verilog-A conveyors

Generated by `make model-thd` (tools/model_records.py thd). The model bench fits the conveyor model to the extracted ccii and trim_bank at each corner ({corners}), at that corner's own supply and temperature. The channel then runs with both conveyors replaced by the fitted model, while the TIA, the follower, the bias and the mid-rail buffer stay transistors. Each point is a transient of three periods from {steps} steps a period, and THD is taken of harmonics 2 to 9 over the last two periods, as in the transistor THD bench. The specification's row thd sets {limit:.0f} dBc at 8 uA peak and 20 kHz only. It is applied here to every point as a marker, so a point above it at 50 kHz, at 100 kHz or at 12 uA (beyond the 8 uA full scale) is listed under Misses but is outside the row's conditions. A failed simulation is listed there too. The model's nonlinear terms are a square and a cube in the X voltage and a cubic in the Z currents, fitted to a DC sweep of Y at code 16, so the figures follow the transistor channel's distortion only as far as that fit does. The sign-off thd row judges the transistor channel.

The model parameters come from these runs:

{sources}
The fitted figures at each corner are given in the table below.

{fits}
## 1. THD against amplitude

The table below gives THD in dBc at {held_frequency} kHz.

| Corner | Code | {amplitude_heads} |
|---|---|{amplitude_bars}
"""


def thd_record(fits, points, spectrum_run, elapsed):
    amplitude_heads = " | ".join(f"{amplitude} uA" for amplitude in AMPLITUDES_UA)
    text = THD_HEADER.format(corners=", ".join(fits), steps=STEPS_PER_PERIOD, limit=THD_LIMIT_DBC,
                             sources=fit_sources(fits), fits=fit_table(fits), held_frequency=HELD_FREQUENCY_KHZ,
                             amplitude_heads=amplitude_heads, amplitude_bars="---|" * len(AMPLITUDES_UA))
    found = {(point.corner, point.code, point.amplitude_ua, point.frequency_khz): point for point in points}
    for corner in fits:
        for code in THD_CODES:
            cells = [found[(corner, code, amplitude, HELD_FREQUENCY_KHZ)].cell() for amplitude in AMPLITUDES_UA]
            text += f"| {corner} | {code} | " + " | ".join(cells) + " |\n"

    text += (f"\n## 2. THD against frequency\n\nThe table below gives THD in dBc at {HELD_AMPLITUDE_UA} uA peak.\n\n"
             "| Corner | Code | " + " | ".join(f"{frequency} kHz" for frequency in FREQUENCIES_KHZ) + " |\n"
             "|---|---|" + "---|" * len(FREQUENCIES_KHZ) + "\n")
    for corner in fits:
        for code in THD_CODES:
            cells = [found[(corner, code, HELD_AMPLITUDE_UA, frequency)].cell() for frequency in FREQUENCIES_KHZ]
            text += f"| {corner} | {code} | " + " | ".join(cells) + " |\n"

    measured = [point for point in points if not point.error]
    misses = [point for point in points if point.missed()]
    text += "\n## 3. Summary\n\n"
    if measured:
        worst = max(measured, key=lambda point: point.thd_dbc)
        text += (f"Of {len(points)} points, {len(measured)} ran and {len(misses)} missed the limit or failed. "
                 f"The worst THD is {worst.thd_dbc:.1f} dBc, at {worst.corner}, code {worst.code}, "
                 f"{worst.amplitude_ua:g} uA and {worst.frequency_khz:g} kHz. ")
    else:
        text += f"None of the {len(points)} points ran. "
    text += f"The records took {elapsed / 60:.0f} min on {WORKERS} cores.\n"
    if spectrum_run:
        corner, code, amplitude, frequency = SPECTRUM_POINT
        text += (f"\nThe output spectrum at {corner}, code {code}, {amplitude} uA and {frequency} kHz is kept in "
                 f"runs/model_thd_spectrum.csv, from {spectrum_run}.\n")

    text += "\n## 4. Misses\n\n"
    if not misses:
        text += "No point missed the limit, and every simulation ran.\n"
    else:
        text += "The table below lists every point that missed the limit or failed.\n\n"
        text += "| Corner | Code | Amplitude (uA) | Frequency (kHz) | THD (dBc) | Reason |\n|---|---|---|---|---|---|\n"
        for point in misses:
            value = "" if point.error else f"{point.thd_dbc:.1f}"
            reason = point.error or f"above {THD_LIMIT_DBC:.0f} dBc"
            text += (f"| {point.corner} | {point.code} | {point.amplitude_ua:g} | {point.frequency_khz:g} | "
                     f"{value} | {reason} |\n")
    return text


def record_thd(options):
    started = time.monotonic()
    out = ROOT / options.out
    fits = fit_corners(options.corner, out)

    points, jobs = [], []
    for corner, fit in fits.items():
        for code in THD_CODES:
            for point in thd_points(corner, code):
                points.append(point)
                if fit.error:
                    point.error = f"no model fit at {corner}"
                else:
                    jobs.append((run_thd, (fit, out, point)))
    in_parallel(jobs)

    spectrum_run = write_spectrum(out, points, options.spectrum)
    write_record(options.record, thd_record(fits, points, spectrum_run, time.monotonic() - started))
    return 0


# ==============================================================================
# Code grid
# ==============================================================================

@dataclasses.dataclass
class GridPoint:
    code1: int
    code2: int
    corner_khz: float = math.nan
    quality: float = math.nan
    error: str = ""

    def within(self):
        return (not self.error and abs(self.corner_khz * 1e3 / procedure.TARGET_HZ - 1) <= TOLERANCE
                and abs(self.quality / procedure.TARGET_Q - 1) <= TOLERANCE)


def corner_hz(frequency, response):
    """First fall of |H| through 1/sqrt(2) of its value at the lowest frequency, in log frequency."""
    level = 20 * numpy.log10(numpy.abs(response) / abs(response[0]))
    below = numpy.nonzero(level < -10 * math.log10(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise measure.MeasureError("no -3 dB corner in the sweep")
    upper = below[0]
    share = (-10 * math.log10(2) - level[upper - 1]) / (level[upper] - level[upper - 1])
    return math.exp(math.log(frequency[upper - 1]) + share * math.log(frequency[upper] / frequency[upper - 1]))


def fitted_quality(frequency, response):
    """Q of the two slowest roots of a polynomial fitted to H(0)/H(s) up to Q_FIT_TOP_HZ.

    The zeros of the phase-lead resistors sit above 6 MHz, so below the fit's top
    the inverse response is close to a polynomial, and the fit's slowest pair
    gives the loop's dominant poles.
    """
    unit = 2 * math.pi * procedure.TARGET_HZ
    keep = frequency <= Q_FIT_TOP_HZ
    s = 2j * math.pi * frequency[keep] / unit
    inverse = response[0] / response[keep]
    weight = 1 / numpy.abs(inverse)
    design = numpy.column_stack([s ** power for power in range(Q_FIT_DEGREE + 1)]) * weight[:, None]
    target = inverse * weight
    coefficients, *_ = numpy.linalg.lstsq(numpy.vstack([design.real, design.imag]),
                                          numpy.concatenate([target.real, target.imag]), rcond=None)
    roots = polynomial.polyroots(coefficients)
    first, second = roots[numpy.argsort(numpy.abs(roots))[:2]] * unit
    square, damping = (first * second).real, -(first + second).real
    if square <= 0 or damping <= 0:
        raise measure.MeasureError("the fitted response has no stable pole pair")
    return math.sqrt(square) / damping


def quality_method_error():
    """Worst error of fitted_quality against the synthetic part's own poles, in %."""
    frequency = numpy.logspace(3, math.log10(3e6), 351)
    worst = 0.0
    for factor in PASSIVE_FACTOR:
        for source_pf in SOURCE_PF:
            part = synthetic_part.SyntheticPart(resistor_factor=factor, capacitor_factor=factor,
                                                source_farad=source_pf * 1e-12)
            for code1 in range(0, CODES, 5):
                for code2 in range(0, CODES, 5):
                    found = fitted_quality(frequency, synthetic_part.transfer(part, code1, code2, frequency))
                    true = synthetic_part.true_quality(part, code1, code2)
                    worst = max(worst, abs(100 * (found / true - 1)))
    return worst


def run_grid_row(fit, out, code1):
    folder = out / fit.corner / f"code1_{code1}"
    analysis = (f"alter n.xdut.xcore.xcv1.ncv code={code1}\n"
                f"foreach code2 {' '.join(str(code) for code in range(CODES))}\n"
                f"  alter n.xdut.xcore.xcv2.ncv code=$code2\n"
                f"  ac {AC_SWEEP}\n"
                f"  wrdata ac_{{$code2}}.dat v(vout)\n"
                f"  destroy all\n"
                f"end")
    points = [GridPoint(code1, code2) for code2 in range(CODES)]
    try:
        simulate(fit, folder, "grid", f"AC over code2 at code1 = {code1}", analysis)
    except ngspice.RunError as error:
        for point in points:
            point.error = str(error)
        print(f"grid code1 {code1}: {error}")
        return points
    for point in points:
        try:
            table = measure.read_columns(folder / f"ac_{point.code2}.dat", 3)
            response = table[:, 1] + 1j * table[:, 2]
            point.corner_khz = corner_hz(table[:, 0], response) / 1e3
            point.quality = fitted_quality(table[:, 0], response)
        except measure.MeasureError as error:
            point.error = str(error)
    print(f"grid code1 {code1}: done")
    return points


GRID_HEADER = """# Corner and Q of the channel over every code pair

Generated by `make model-grid` (tools/model_records.py grid) at {corner}. The model bench fits the conveyor model to the extracted ccii and trim_bank (`{command}`, run folder {folder}), and the channel then runs with both conveyors replaced by the fitted model, while the TIA, the follower, the bias and the mid-rail buffer stay transistors. Each conveyor's code is set on its model instance with ngspice's alter, and each pair gets an AC sweep ({sweep}). The -3 dB corner is where the response falls through 1/sqrt(2) of its level at 1 kHz. Q is that of the two slowest roots of a degree-{degree} polynomial fitted to the inverse response up to {top:g} MHz. On the synthetic part model's own transfer, over the passives' spread and 0 to 5 pF of source, this Q is within {method:.2f} % of the true pole pair's.

## 1. Summary

{summary}

## 2. Corner

The table below gives the -3 dB corner in kHz, code1 down and code2 across. A pair whose simulation failed reads "failed".

{corner_table}
## 3. Q

The table below gives Q, code1 down and code2 across.

{quality_table}
## 4. Pairs within the target

The table below lists every pair whose corner is within {tolerance:.0f} % of {target_khz:.0f} kHz and whose Q is within {tolerance:.0f} % of {target_q:.3f}.

{pairs_table}"""


def grid_table(points, value):
    text = "| code1 | " + " | ".join(str(code) for code in range(CODES)) + " |\n|---|" + "---|" * CODES + "\n"
    for code1 in range(CODES):
        cells = ["failed" if points[code1][code2].error else value(points[code1][code2]) for code2 in range(CODES)]
        text += f"| {code1} | " + " | ".join(cells) + " |\n"
    return text


def grid_record(fit, points, method_error, elapsed):
    flat = [point for row in points for point in row]
    measured = [point for point in flat if not point.error]
    failed = [point for point in flat if point.error]
    within = [point for point in flat if point.within()]
    q_within = [point for point in measured if abs(point.quality / procedure.TARGET_Q - 1) <= TOLERANCE]

    summary = f"Of {len(flat)} pairs, {len(measured)} ran and {len(failed)} failed. "
    if measured:
        corners = [point.corner_khz for point in measured]
        qualities = [point.quality for point in measured]
        summary += (f"The corner spans {min(corners):.1f} kHz to {max(corners):.1f} kHz and Q spans "
                    f"{min(qualities):.3f} to {max(qualities):.3f}. {len(q_within)} pairs give Q within "
                    f"{100 * TOLERANCE:.0f} % of {procedure.TARGET_Q:.3f}, and {len(within)} of them give the corner "
                    f"within {100 * TOLERANCE:.0f} % of {procedure.TARGET_HZ / 1e3:.0f} kHz as well. ")
    bench = fit.values.get(f"f3db_model_khz_{FIT_CODE}")
    same = points[FIT_CODE][FIT_CODE]
    if bench is not None and not same.error:
        summary += (f"The pair ({FIT_CODE}, {FIT_CODE}) gives {same.corner_khz:.2f} kHz here, against "
                    f"{bench:.2f} kHz from the model bench's own channel run at code {FIT_CODE}, which reads the corner at "
                    f"-3.00 dB. ")
    summary += f"The grid took {elapsed / 60:.0f} min on {WORKERS} cores."
    if failed:
        summary += "\n\nThe failed pairs and their reasons:\n\n| code1 | code2 | Reason |\n|---|---|---|\n"
        summary += "".join(f"| {point.code1} | {point.code2} | {point.error} |\n" for point in failed)
    summary = summary.rstrip("\n")

    if within:
        pairs = "| code1 | code2 | Corner (kHz) | Q |\n|---|---|---|---|\n"
        pairs += "".join(f"| {point.code1} | {point.code2} | {point.corner_khz:.1f} | {point.quality:.3f} |\n"
                         for point in sorted(within, key=lambda point: (point.code2, point.code1)))
    else:
        pairs = "No pair meets both.\n"

    return GRID_HEADER.format(
        corner=fit.corner, command=fit.command(), folder=relative(fit.folder), sweep=AC_SWEEP, degree=Q_FIT_DEGREE,
        top=Q_FIT_TOP_HZ / 1e6, method=method_error, summary=summary,
        corner_table=grid_table(points, lambda point: f"{point.corner_khz:.0f}"),
        quality_table=grid_table(points, lambda point: f"{point.quality:.3f}"),
        tolerance=100 * TOLERANCE, target_khz=procedure.TARGET_HZ / 1e3, target_q=procedure.TARGET_Q,
        pairs_table=pairs)


def record_grid(options):
    started = time.monotonic()
    out = ROOT / options.out
    corner = options.corner[0]
    fit = fit_corners([corner], out)[corner]
    if fit.error:
        points = [[GridPoint(code1, code2, error=f"no model fit: {fit.error}") for code2 in range(CODES)]
                  for code1 in range(CODES)]
    else:
        points = in_parallel([(run_grid_row, (fit, out, code1)) for code1 in range(CODES)])
    text = grid_record(fit, points, quality_method_error(), time.monotonic() - started)
    write_record(options.record, text)
    return 0


# ==============================================================================
# Trim yield
# ==============================================================================

@dataclasses.dataclass
class Outcome:
    corner: str
    index: int
    resistor_factor: float
    capacitor_factor: float
    source_pf: float
    code1: int = -1
    code2: int = -1
    corner_khz: float = math.nan
    quality: float = math.nan
    rejected: str = ""

    def corner_error(self):
        return 100 * (self.corner_khz * 1e3 / procedure.TARGET_HZ - 1)

    def quality_error(self):
        return 100 * (self.quality / procedure.TARGET_Q - 1)

    def passed(self):
        return (not self.rejected and abs(self.corner_error()) <= 100 * TOLERANCE
                and abs(self.quality_error()) <= 100 * TOLERANCE)


def conveyor_figures(values):
    """SyntheticPart fields that take the corner's fitted figures."""
    return {"internal_ohm": values["r_int_ohm"], "x_gain": values["x_gain"],
            "gain_1p": values["a_p"], "gain_2p": values["a_p"], "gain_1n": values["a_n"], "gain_2n": values["a_n"],
            "lag_x_second": values["lag_x_ns"] * 1e-9, "lag_zp_second": values["lag_p_ns"] * 1e-9,
            "lag_zn_second": values["lag_n_ns"] * 1e-9, "tia_natural_hz": values["tia_natural_mhz"] * 1e6, "tia_q": values["tia_q"],
            "x_side_farad": (values["x_side_ff_1"] + values["x_side_ff_2"]) / 2 * 1e-15}


def draw_parts(seed):
    """Passives and source of each virtual part, the same draws at every corner."""
    random = numpy.random.default_rng(seed)
    low, high = PASSIVE_FACTOR
    return [(float(random.uniform(low, high)), float(random.uniform(low, high)),
             float(random.uniform(*SOURCE_PF))) for _ in range(PARTS)]


def trim_part(corner, figures, index, draw, folder):
    resistor_factor, capacitor_factor, source_pf = draw
    outcome = Outcome(corner, index, resistor_factor, capacitor_factor, source_pf)
    part = synthetic_part.SyntheticPart(resistor_factor=resistor_factor, capacitor_factor=capacitor_factor,
                                        source_farad=source_pf * 1e-12, **figures)
    path = folder / f"part_{index:03d}.txt"
    try:
        synthetic_part.write(path, part, command="tools/model_records.py yield")
        result = procedure.trim(str(path))
    except procedure.ProcedureError as error:
        outcome.rejected = str(error).replace(f"{path}: ", "").replace(str(path), "readings")
        return outcome
    except ValueError as error:
        outcome.rejected = f"no readings: {error}"
        return outcome
    outcome.code1, outcome.code2 = result.code1, result.code2
    outcome.corner_khz = synthetic_part.true_corner_hz(part, result.code1, result.code2) / 1e3
    outcome.quality = synthetic_part.true_quality(part, result.code1, result.code2)
    return outcome


YIELD_HEADER = """# Trim yield of the production procedure on virtual parts

Generated by `make trim-yield` (tools/model_records.py yield --seed {seed}). Each of {parts} virtual parts is a synthetic part (tools/synthetic_part.py) whose res_high_po and MIM factors are drawn uniformly from {low} to {high} each, which spans the specification's +27 % / -24 % in RC, and whose source capacitance is drawn uniformly from 0 to 5 pF. The same {parts} draws, from one fixed seed, are used at every corner. The synthetic part has no notion of a process corner, so at each corner its conveyor and TIA figures (R_X,int, the Y-to-X and Z gains, the three lags, the TIA pole and the X side that the timed charges read) are taken from the model bench's fit at that corner's own supply and temperature. Its banks, leads, MIM, leakage and offsets keep the synthetic part's typical design values, scaled by the drawn factors, and the readings carry no tester noise.

The procedure (alembic/procedure.py) trims each part from its readings with its constants fixed at their typical values. A part passes when its own model, at the chosen codes, gives a corner within {tolerance:.0f} % of {target_khz:.0f} kHz and Q within {tolerance:.0f} % of {target_q:.3f}. A part that the procedure rejects is counted apart from one that it trims outside those bounds (a miss).

The model parameters come from these runs:

{sources}
The fitted figures at each corner are given in the table below.

{fits}
## 1. Yield

The table below gives the count of parts at each corner.

| Corner | Parts | Passed | Missed | Rejected | Yield (%) | Worst corner error (%) | Worst Q error (%) |
|---|---|---|---|---|---|---|---|
"""


def yield_record(options, fits, outcomes, elapsed):
    low, high = PASSIVE_FACTOR
    text = YIELD_HEADER.format(seed=options.seed, parts=PARTS, low=low, high=high, tolerance=100 * TOLERANCE,
                               target_khz=procedure.TARGET_HZ / 1e3, target_q=procedure.TARGET_Q,
                               sources=fit_sources(fits), fits=fit_table(fits))
    for corner, fit in fits.items():
        found = outcomes.get(corner, [])
        if fit.error or not found:
            text += f"| {corner} | {PARTS} | 0 | 0 | 0 | no fit | | |\n"
            continue
        trimmed = [outcome for outcome in found if not outcome.rejected]
        passed = sum(outcome.passed() for outcome in found)
        rejected = len(found) - len(trimmed)
        worst_corner = max((abs(outcome.corner_error()) for outcome in trimmed), default=math.nan)
        worst_quality = max((abs(outcome.quality_error()) for outcome in trimmed), default=math.nan)
        text += (f"| {corner} | {len(found)} | {passed} | {len(trimmed) - passed} | {rejected} | "
                 f"{100 * passed / len(found):.1f} | {worst_corner:.2f} | {worst_quality:.2f} |\n")
    text += f"\nThe parts took {elapsed / 60:.1f} min on one core.\n"

    failures = [outcome for corner in fits for outcome in outcomes.get(corner, []) if not outcome.passed()]
    text += "\n## 2. Misses and rejections\n\n"
    if not failures:
        text += "Every part passed at every corner.\n"
        return text
    text += ("The table below lists every part that missed or was rejected, with the procedure's message for a "
             "rejection.\n\n"
             "| Corner | Part | R factor | C factor | Source (pF) | code1 | code2 | Corner (kHz) | Q | Reason |\n"
             "|---|---|---|---|---|---|---|---|---|---|\n")
    for outcome in failures:
        if outcome.rejected:
            codes, reason = "| | | | |", f"rejected: {outcome.rejected}"
        else:
            codes = (f"| {outcome.code1} | {outcome.code2} | {outcome.corner_khz:.1f} | {outcome.quality:.3f} |")
            reasons = []
            if abs(outcome.corner_error()) > 100 * TOLERANCE:
                reasons.append(f"corner {outcome.corner_error():+.2f} %")
            if abs(outcome.quality_error()) > 100 * TOLERANCE:
                reasons.append(f"Q {outcome.quality_error():+.2f} %")
            reason = "missed: " + " and ".join(reasons)
        text += (f"| {outcome.corner} | {outcome.index} | {outcome.resistor_factor:.3f} | "
                 f"{outcome.capacitor_factor:.3f} | {outcome.source_pf:.2f} {codes} {reason} |\n")
    return text


def record_yield(options):
    started = time.monotonic()
    out = ROOT / options.out
    fits = fit_corners(options.corner, out)
    fitted = time.monotonic()

    draws = draw_parts(options.seed)
    outcomes = {}
    for corner, fit in fits.items():
        if fit.error:
            continue
        folder = out / corner / "readings"
        folder.mkdir(parents=True, exist_ok=True)
        figures = conveyor_figures(fit.values)
        outcomes[corner] = [trim_part(corner, figures, index, draw, folder) for index, draw in enumerate(draws)]
        passed = sum(outcome.passed() for outcome in outcomes[corner])
        print(f"yield {corner}: {passed} of {PARTS} passed")
    write_record(options.record, yield_record(options, fits, outcomes, time.monotonic() - fitted))
    print(f"trim yield took {(time.monotonic() - started) / 60:.1f} min")
    return 0


# ==============================================================================
# Command line
# ==============================================================================

def corner_list(text):
    corners = tuple(name for name in text.split(",") if name)
    unknown = [name for name in corners if name not in CORNERS]
    if unknown or not corners:
        raise argparse.ArgumentTypeError(f"corners are {', '.join(CORNERS)}")
    return corners


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Long records on the Verilog-A conveyor model.")
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD against amplitude and frequency at codes 0, 16 and 31")
    thd.add_argument("--corner", type=corner_list, default=CORNERS)
    thd.add_argument("--out", default="build/records/model_thd")
    thd.add_argument("--record", default="runs/model_thd.md")
    thd.add_argument("--spectrum", default="runs/model_thd_spectrum.csv")
    thd.set_defaults(run=record_thd)

    grid = commands.add_parser("grid", help="corner and Q over all 32 x 32 code pairs")
    grid.add_argument("--corner", type=corner_list, default=("tt",))
    grid.add_argument("--out", default="build/records/model_grid")
    grid.add_argument("--record", default="runs/model_grid.md")
    grid.set_defaults(run=record_grid)

    trim = commands.add_parser("yield", help="trim yield of the procedure over virtual parts")
    trim.add_argument("--corner", type=corner_list, default=CORNERS)
    trim.add_argument("--seed", type=int, default=1)
    trim.add_argument("--out", default="build/records/trim_yield")
    trim.add_argument("--record", default="runs/trim_yield.md")
    trim.set_defaults(run=record_yield)

    options = parser.parse_args(arguments)
    return options.run(options)


if __name__ == "__main__":
    sys.exit(main())
