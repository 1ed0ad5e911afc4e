# ==============================================================================
# model_fit.py    Conveyor model fit and channel comparison
# ==============================================================================

import cmath
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy

from alembic import measure, ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "models" / "ccii.osdi"
SOURCE = ROOT / "models" / "ccii.va"

FREQUENCY = 400e3
LAG_CODES = (0, 16, 31)
BIT_CODES = (1, 2, 4, 8, 16)
FULL_SCALE = 8e-6



class FitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Fitting
# ------------------------------------------------------------------------------

def bank_weights(resistance):
    """Bit weights from the X-pin resistance at code 0 and at each one-bit code."""
    missing = [code for code in (0, *BIT_CODES) if code not in resistance]
    if missing:
        raise FitError(f"no X-pin resistance at code {missing[0]}")
    return [resistance[code] - resistance[0] for code in BIT_CODES]


def excess_phase(model, measured):
    """Phase by which `measured` lags `model`, in radians within (-pi, pi]."""
    if model == 0 or measured == 0:
        raise FitError("a transfer is exactly zero")
    return cmath.phase(model / measured)


def x_transfer(v_y, v_x, i_x, r_x):
    """I(x)/V(y) against R_Xdig in series with the X pin's own load: gain and lag in radians."""
    load = -v_x / i_x
    return abs(i_x / v_y * (r_x + load)), excess_phase(-1 / (r_x + load), i_x / v_y)


def z_lag_phase(i_x, i_z, v_z, admittance, gain):
    """Lag of I(z)/I(x) behind a gain divided by the Z admittance against the load."""
    load = -v_z / i_z
    return excess_phase(gain / (1 + admittance * load), i_z / i_x)


def lag_from_phases(phases, frequency=FREQUENCY):
    """One time constant whose phase at the frequency is the mean of the phases."""
    if not phases:
        raise FitError("no phase to fit a lag to")
    mean = sum(phases) / len(phases)
    if not 0 <= mean < math.pi / 2:
        raise FitError(f"mean lag of {math.degrees(mean):.2f} degrees cannot come from one pole")
    return math.tan(mean) / (2 * math.pi * frequency)


def cubic_gain(current_x, current_z):
    """Linear and relative cubic coefficients of a Z current against the X current."""
    current_x = numpy.asarray(current_x, dtype=float)
    current_z = numpy.asarray(current_z, dtype=float)
    if len(current_x) < 5 or len(current_x) != len(current_z):
        raise FitError("too few sweep points for a cubic fit")
    if numpy.ptp(current_x) == 0:
        raise FitError("the X current does not move over the sweep")
    cubic, _, linear, _ = numpy.polyfit(current_x, current_z, 3)
    if linear == 0:
        raise FitError("the Z current does not follow the X current")
    return float(linear), float(cubic / linear)


def x_bend(volts_y, current_x, vcm, gain):
    """Square and cube terms of the X voltage against the X current, in Ohm/A and Ohm/A^2."""
    current_x = numpy.asarray(current_x, dtype=float)
    if len(current_x) < 5 or numpy.ptp(current_x) == 0:
        raise FitError("the X current does not move over the sweep")
    across = -gain * (numpy.asarray(volts_y, dtype=float) - vcm)
    cube, square, _, _ = numpy.polyfit(current_x, across, 3)
    return float(square), float(cube)


def worst_error_pct(transistor, model):
    """Worst |model - transistor| / transistor over the codes that both have, in %."""
    if set(transistor) != set(model) or not transistor:
        raise FitError(f"codes differ: transistors {sorted(transistor)}, model {sorted(model)}")
    return max(100 * abs(model[code] - transistor[code]) / transistor[code] for code in transistor)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def complex_value(values, name, code):
    try:
        return complex(values[f"{name}_re_{code}"], values[f"{name}_im_{code}"])
    except KeyError as error:
        raise FitError(f"the fit run printed no {error.args[0]}") from None


def simulate(deck, folder, name, **fields):
    """Fill a deck's $-fields, run it in the folder and return its printed values."""
    text = deck.read_text()
    for field, value in sorted(fields.items(), key=lambda item: -len(item[0])):
        text = text.replace("$" + field, str(value))
    if left := re.findall(r"\$[A-Z][A-Z_]+", text):
        raise FitError(f"{deck.name}: nothing fills {left[0]}")
    try:
        return ngspice.run(text, folder, name)
    except ngspice.RunError as error:
        raise FitError(str(error)) from None


def fit(values, sweep):
    """Model parameters and their checks from the transistor fit run."""
    resistance = {code: values[f"r_pin_{code}"] for code in (0, *BIT_CODES, 31) if f"r_pin_{code}" in values}
    weights = bank_weights(resistance)
    if not {"r_pin_31", "r_int_0", "vcm_v"} <= set(values):
        raise FitError("the fit run printed no R(31), R_X,int or vcm")
    r_int = values["r_int_0"]
    parameters = {"r_int": r_int, "r_min": resistance[0] - r_int, "vcm": values["vcm_v"]}
    parameters |= {f"w{bit}": weight for bit, weight in enumerate(weights)}

    a_p, cubic_p = cubic_gain(sweep[:, 1], sweep[:, 2])
    a_n, cubic_n = cubic_gain(sweep[:, 1], -sweep[:, 3])
    parameters |= {"a_p": a_p, "a_n": a_n, "cubic": (cubic_p + cubic_n) / 2}

    omega = 2 * math.pi * FREQUENCY
    phases = {"x": [], "p": [], "n": []}
    gains = []
    admittance = {"p": [], "n": []}
    input_admittance = []
    for code in LAG_CODES:
        r_x = resistance[0] + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        v_y, v_x, i_x = (complex_value(values, name, code) for name in ("vy", "vx", "ix"))
        gain, phase = x_transfer(v_y, v_x, i_x, r_x)
        gains.append(gain)
        phases["x"].append(phase)
        for side, gain in (("p", a_p), ("n", -a_n)):
            y_z = complex_value(values, f"y{side}", code)
            admittance[side].append(y_z)
            i_z, v_z = complex_value(values, f"i{side}", code), complex_value(values, f"v{side}", code)
            phases[side].append(z_lag_phase(i_x, i_z, v_z, y_z, gain))
        input_admittance.append(complex_value(values, "iy", code) / v_y)

    parameters |= {f"lag_{side}": lag_from_phases(found) for side, found in phases.items()}
    parameters["gain"] = float(numpy.mean(gains)) * math.hypot(1, omega * parameters["lag_x"])
    parameters["r_sq"], parameters["r_cu"] = x_bend(sweep[:, 0], sweep[:, 1], values["vcm_v"], parameters["gain"])
    parameters["c_y"] = max(0.0, float(numpy.mean([value.imag for value in input_admittance])) / omega)
    for side, found in admittance.items():
        parameters[f"g_z{side}"] = float(numpy.mean([value.real for value in found]))
        parameters[f"c_z{side}"] = max(0.0, float(numpy.mean([value.imag for value in found])) / omega)

    model_31 = resistance[0] + sum(weights)
    checks = {"bank_superposition_pct": 100 * (model_31 - resistance[31]) / resistance[31]}
    for side, found in phases.items():
        checks |= {f"phase_{side}_{code}_deg": math.degrees(phase) for code, phase in zip(LAG_CODES, found)}
    return parameters, checks


def model_card(parameters):
    fields = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model conveyor_fit ccii_conveyor {fields}\n"


def codes_to_compare():
    given = os.environ.get("SIGNOFF_CODE", "").strip()
    if not given:
        return LAG_CODES
    try:
        code = float(given)
    except ValueError:
        code = -1.0
    if code != int(code) or not 0 <= code <= 31:
        raise FitError(f"SIGNOFF_CODE is {given!r}, not a code from 0 to 31")
    return (int(code),)


def corners(values, codes):
    found = {}
    for code in codes:
        key = f"f3db_khz_{code}"
        if key not in values:
            raise FitError(f"the channel run printed no {key}")
        found[code] = values[key]
    return found


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST")}
    except KeyError as error:
        raise FitError(f"{error.args[0]} is not set; run this as a signoff command bench") from None


def main():
    fields = environment()
    folder = pathlib.Path(fields["DIR"])
    fields = {f"SIGNOFF_{name}": value for name, value in fields.items()} | {"ROOT": ROOT}
    if not OSDI.exists():
        raise FitError(f"{OSDI.relative_to(ROOT)} is missing; build it from {SOURCE.relative_to(ROOT)}")
    codes = codes_to_compare()
    channel = {"CODES": " ".join(map(str, codes))}

    # Transistor channel alongside the fit and the model channel
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        transistors = pool.submit(simulate, BENCHES / "channel.sp", folder, "channel_transistor",
                                  CONVEYOR=ROOT / "cells" / "conveyor.spice", **channel, **fields)

        values = simulate(BENCHES / "conveyor_fit.sp", folder, "fit", **fields)
        sweep = measure.read_columns(folder / "sweep.dat", 4)
        parameters, checks = fit(values, sweep)
        (folder / "model.spice").write_text(model_card(parameters) + f".include {BENCHES / 'conveyor_model.spice'}\n")
        model = simulate(BENCHES / "channel.sp", folder, "channel_model",
                         CONVEYOR=folder / "model.spice", **channel, **fields)
        tia = simulate(BENCHES / "tia.sp", folder, "tia", ZP_OHM=f"{1 / parameters['g_zp']:.6g}",
                       ZP_FARAD=f"{parameters['c_zp']:.6g}", **fields)
        x_side = simulate(BENCHES / "x_side.sp", folder, "x_side", **fields)
        transistor = transistors.result()
    for name in ("tia_pole_mhz", "tia_a1_ns", "tia_a2_ns2"):
        if name not in tia:
            raise FitError(f"the TIA run printed no {name}")
    if tia["tia_a1_ns"] <= 0 or tia["tia_a2_ns2"] <= 0:
        raise FitError(f"the TIA run gave no pole pair (a1 {tia['tia_a1_ns']:.4g} ns, a2 {tia['tia_a2_ns2']:.4g} ns2)")
    if not {"x_side_ff_1", "x_side_ff_2"} <= set(x_side):
        raise FitError("the X-side run printed no x_side_ff_1 or x_side_ff_2")

    # Figures
    for name in ("r_int", "r_min", "w0", "w1", "w2", "w3", "w4"):
        print(f"{name}_ohm = {parameters[name]:.6g}")
    print(f"x_gain = {parameters['gain']:.6g}")
    for name in ("a_p", "a_n", "g_zp", "g_zn"):
        print(f"{name} = {parameters[name]:.6g}")
    for name in ("lag_x", "lag_p", "lag_n"):
        print(f"{name}_ns = {parameters[name] * 1e9:.6g}")
    for name in ("c_y", "c_zp", "c_zn"):
        print(f"{name}_ff = {parameters[name] * 1e15:.6g}")
    print(f"cubic_pct = {100 * parameters['cubic'] * FULL_SCALE ** 2:.6g}")
    r_16 = parameters["r_int"] + parameters["r_min"] + parameters["w4"]
    print(f"x_square_pct = {100 * parameters['r_sq'] * FULL_SCALE / r_16:.6g}")
    print(f"x_cube_pct = {100 * parameters['r_cu'] * FULL_SCALE ** 2 / r_16:.6g}")
    print(f"bit4_ratio = {parameters['w4'] / parameters['w3']:.6g}")
    for name, value in checks.items():
        print(f"{name} = {value:.6g}")
    print(f"tia_pole_mhz = {tia['tia_pole_mhz']:.6g}")
    # The TIA as 1/(1 + a1 s + a2 s^2), from its phase and magnitude at 400 kHz
    print(f"tia_natural_mhz = {1e3 / (2 * math.pi * math.sqrt(tia['tia_a2_ns2'])):.6g}")
    print(f"tia_q = {math.sqrt(tia['tia_a2_ns2']) / tia['tia_a1_ns']:.6g}")
    for bank in (1, 2):
        print(f"x_side_ff_{bank} = {x_side[f'x_side_ff_{bank}']:.6g}")

    transistor, model = corners(transistor, codes), corners(model, codes)
    for code in codes:
        print(f"f3db_transistor_khz_{code} = {transistor[code]:.6g}")
        print(f"f3db_model_khz_{code} = {model[code]:.6g}")
    print(f"f3db_error_pct = {worst_error_pct(transistor, model):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, measure.MeasureError) as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        sys.exit(1)
