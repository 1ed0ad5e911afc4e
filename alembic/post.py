# ==============================================================================
# post.py    Bench figures from a run folder's data files
# ==============================================================================

import argparse
import os
import sys

from alembic import measure


def run_folder_path(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def read_scalars(path):
    """Lines of 'name = value' written by ngspice's print into a file."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot read ({error.strerror})") from error

    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        if not equals:
            raise measure.MeasureError(f"{path}:{number}: no '=' in {line.strip()!r}")
        try:
            values[name.strip()] = float(text)
        except ValueError as error:
            raise measure.MeasureError(f"{path}:{number}: not a number: {text.strip()!r}") from error
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def thd_figure(arguments):
    table = measure.read_columns(run_folder_path(arguments.data), 2)
    value = measure.thd_dbc(table[:, 0], table[:, 1], arguments.frequency, arguments.periods)
    print(f"thd_dbc = {value:.3f}")


def loop_figure(arguments):
    table = measure.read_columns(run_folder_path(arguments.data), 9)
    frequency = table[:, 0]
    voltage_run_v = table[:, 1] + 1j * table[:, 2]
    voltage_run_i = table[:, 3] + 1j * table[:, 4]
    current_run_v = table[:, 5] + 1j * table[:, 6]
    current_run_i = table[:, 7] + 1j * table[:, 8]
    gain = measure.tian_loop_gain(voltage_run_v, voltage_run_i, current_run_v, current_run_i)
    margin, crossing = measure.phase_margin(frequency, gain)
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_gain_mhz = {crossing / 1e6:.4f}")


def range_figure(arguments):
    values = read_scalars(run_folder_path(arguments.data))
    for name in ("noise_vrms", "transimpedance_ohm"):
        if name not in values:
            raise measure.MeasureError(f"{arguments.data}: no {name}")
    value = measure.dynamic_range_db(arguments.full_scale, values["transimpedance_ohm"], values["noise_vrms"])
    print(f"dr_db = {value:.2f}")


def thermal_figure(arguments):
    values = read_scalars(run_folder_path(arguments.data))
    for name in ("resistance_ohm", "density_v"):
        if name not in values:
            raise measure.MeasureError(f"{arguments.data}: no {name}")
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    try:
        temperature = float(text)
    except ValueError as error:
        raise measure.MeasureError(f"SIGNOFF_TEMP is not a number: {text!r}") from error
    ratio = measure.thermal_ratio(values["density_v"], values["resistance_ohm"], temperature)
    print(f"thermal_ratio = {ratio:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alembic.post")
    commands = parser.add_subparsers(dest="figure", required=True)

    thd = commands.add_parser("thd", help="THD of a transient record")
    thd.add_argument("data")
    thd.add_argument("frequency", type=float)
    thd.add_argument("--periods", type=int, default=2)
    thd.set_defaults(handler=thd_figure)

    loop = commands.add_parser("loop", help="phase margin from the two runs of Tian's probe")
    loop.add_argument("data")
    loop.set_defaults(handler=loop_figure)

    dynamic = commands.add_parser("dr", help="dynamic range from integrated output noise")
    dynamic.add_argument("data")
    dynamic.add_argument("--full-scale", type=float, default=8e-6)
    dynamic.set_defaults(handler=range_figure)

    thermal = commands.add_parser("thermal", help="noise density against 4kTR")
    thermal.add_argument("data")
    thermal.set_defaults(handler=thermal_figure)

    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
