# ==============================================================================
# procedure.py    Production trim codes from test-mode readings
# ==============================================================================
"""Trim codes for one part from its test-mode readings.

The readings file holds one reading a line as whitespace-separated fields
`tsel`, `code1`, `code2` and `force` (the current into atf, in A), then `sense`
(the voltage at ats, in V) in tsel 0 to 2, or `lead`, `step` and `time` in
tsel 3 to 5: the ramp is timed from the crossing of vcm + lead to that of
vcm + lead + step (both signed, in V), and `time` is in s. For example
`tsel=0 code1=13 code2=8 force=-2e-06 sense=0.8812` or
`tsel=3 code1=13 code2=13 force=+2e-06 lead=+0.04 step=+0.1 time=2.61e-06`. Every DC reading is a pair
of lines at two forced currents, and every timed charge is four lines at two
magnitudes of both signs. Text after # is a comment.
"""

import argparse
import dataclasses
import math
import sys

import numpy
from numpy.polynomial import polynomial

# ==============================================================================
# Constants
# ==============================================================================

TARGET_HZ            = 400e3
TARGET_Q             = 1 / math.sqrt(2)
Q_TOLERANCE          = 0.03
BANK_TOLERANCE       = 0.003
CHARGE_TOLERANCE     = 0.005
BITS                 = 5
CODES                = 1 << BITS
READ_CODES           = (0, 1, 2, 4, 8, 16, 31)

# Passives at typical, from filter_core
LEAD_A_OHM           = 700.0
LEAD_B_OHM           = 450.0
MIM_A_FARAD          = 25.0e-12
MIM_B_FARAD          = 55.5e-12

# Constants of the extracted conveyors and TIA at tt and 27 C, from the model
# bench (alembic/model_fit.py) and recorded with their spread over the process
# corners in runs/trim_constants.md (make constants). The bank's span is in
# rho units, R/(x_gain a), the bits' sum that the DC readings give at tt. With
# its return open, a conveyor's X side rides on its Y node, and what charges it
# comes out of Z-: each timed charge reads X_SIDE_FARAD that the closed loop
# does not see (node A through conveyor 1's Z-, node B through conveyor 2's Z-
# and node A's hold by conveyor 1). Node B's devices, for the MIM factor, are
# the tt part's C2 reading less its MIM. The TIA is the pole pair that gives
# its phase and its magnitude at 400 kHz on Z+'s load (benches/model/tia.sp).
BANK_SPAN_OHM        = 6850.0
X_SIDE_FARAD         = 1.2e-12
NODE_B_DEVICE_FARAD  = 1.4e-12
LAG_X_SECOND         = 6.11e-9
LAG_ZP_SECOND        = 22.4e-9
LAG_ZN_SECOND        = 38.1e-9
TIA_NATURAL_HZ       = 3.66e6
TIA_Q                = 0.613

# Reading ranges
FORCE_MAX_A          = 8e-6
CHARGE_FORCE_MIN_A   = 0.2e-6
FORCE_SPAN_MIN_A     = 0.5e-6
SENSE_RANGE_V        = (0.0, 1.89)
STEP_RANGE_V         = (0.01, 0.3)
LEAD_RANGE_V         = (0.0, 0.1)
TIME_RANGE_S         = (1e-8, 1e-3)
RHO_RANGE_OHM        = (4e3, 25e3)
DAMPING_RANGE        = (0.8, 1.25)
PIN_RANGE_FARAD      = (0.0, 300e-12)
C1_RANGE_FARAD       = (10e-12, 60e-12)
C2_RANGE_FARAD       = (30e-12, 100e-12)
CONDUCTANCE_RANGE_S  = (-0.1e-6, 20e-6)

# tsel: reading name, the code it runs over, sign of dV/dI
DC_STATES = {
    0: ("rho0", "code2", +1),
    1: ("rho1", "code1", -1),
    2: ("rhoBB", "code1", +1),
}
CHARGE_STATES = {3: "C1 charge", 4: "C2 charge", 5: "pin-line charge"}

DC_FIELDS     = ("tsel", "code1", "code2", "force", "sense")
CHARGE_FIELDS = ("tsel", "code1", "code2", "force", "lead", "step", "time")


class ProcedureError(ValueError):
    pass


# ==============================================================================
# Readings file
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Reading:
    line: int
    tsel: int
    code1: int
    code2: int
    force: float
    sense: float = math.nan
    lead: float = math.nan
    step: float = math.nan
    time: float = math.nan

    def where(self, path):
        return f"{path}:{self.line}: {reading_name(self.tsel, self.code1, self.code2)} force={self.force:g}"


def run_code(tsel, code1, code2):
    return code2 if DC_STATES[tsel][1] == "code2" else code1


def reading_name(tsel, code1, code2):
    if tsel in DC_STATES:
        label, code_name, _ = DC_STATES[tsel]
        return f"{label} at {code_name}={run_code(tsel, code1, code2)}"
    return CHARGE_STATES[tsel]


def parse_number(text, where, key, integer=False):
    try:
        value = int(text) if integer else float(text)
    except ValueError:
        raise ProcedureError(f"{where}: {key}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise ProcedureError(f"{where}: {key}={text!r} is not a number")
    return value


def check_range(value, bounds, what, unit=""):
    low, high = bounds
    unit = f" {unit}" if unit else ""
    if not low <= value <= high:
        raise ProcedureError(f"{what} = {value:g}{unit} is out of range ({low:g} to {high:g}{unit})")


def parse_line(text, path, number):
    where = f"{path}:{number}"
    fields = {}
    for item in text.split():
        key, equals, value = item.partition("=")
        if not equals or not value:
            raise ProcedureError(f"{where}: field {item!r} is not key=value")
        if key in fields:
            raise ProcedureError(f"{where}: field {key} is repeated")
        fields[key] = value

    # State and codes first, so that later errors can name the reading
    values = {"line": number}
    for key in ("tsel", "code1", "code2"):
        if key not in fields:
            raise ProcedureError(f"{where}: no {key}")
        values[key] = parse_number(fields[key], where, key, integer=True)
    tsel = values["tsel"]
    if tsel not in DC_STATES and tsel not in CHARGE_STATES:
        raise ProcedureError(f"{where}: tsel = {tsel} is out of range (0 to 5)")
    for key in ("code1", "code2"):
        check_range(values[key], (0, CODES - 1), f"{where}: {key}")

    where = f"{where}: {reading_name(tsel, values['code1'], values['code2'])}"
    expected = DC_FIELDS if tsel in DC_STATES else CHARGE_FIELDS
    missing = [key for key in expected if key not in fields]
    unknown = [key for key in fields if key not in expected]
    if missing:
        raise ProcedureError(f"{where}: no {', '.join(missing)}")
    if unknown:
        raise ProcedureError(f"{where}: tsel={tsel} takes no {', '.join(unknown)}")
    for key in expected[3:]:
        values[key] = parse_number(fields[key], where, key)
    reading = Reading(**values)

    where = reading.where(path)
    if tsel in DC_STATES:
        check_range(abs(reading.force), (0.0, FORCE_MAX_A), f"{where}: |force|", "A")
        check_range(reading.sense, SENSE_RANGE_V, f"{where}: sense", "V")
    else:
        check_range(abs(reading.force), (CHARGE_FORCE_MIN_A, FORCE_MAX_A), f"{where}: |force|", "A")
        check_range(abs(reading.step), STEP_RANGE_V, f"{where}: |step|", "V")
        check_range(reading.time, TIME_RANGE_S, f"{where}: time", "s")
        check_range(abs(reading.lead), LEAD_RANGE_V, f"{where}: |lead|", "V")
        if math.copysign(1, reading.step) != math.copysign(1, reading.force):
            raise ProcedureError(f"{where}: charge sign of step={reading.step:g} disagrees with the force")
        if reading.lead and math.copysign(1, reading.lead) != math.copysign(1, reading.step):
            raise ProcedureError(f"{where}: charge sign of lead={reading.lead:g} disagrees with the step")
    return reading


def read_readings(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ProcedureError(f"{path}: cannot read ({error.strerror})") from error

    readings = []
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if text:
            readings.append(parse_line(text, path, number))
    if not readings:
        raise ProcedureError(f"{path}: no readings")
    return readings


# ==============================================================================
# DC readings
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Bank:
    base: float
    weights: tuple

    def value(self, code):
        return self.base + sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1)

    def span(self):
        return sum(self.weights)


def dc_slopes(readings, path):
    """{(tsel, code1, code2): (signed dV/dI, first reading)} from the force pairs."""
    groups = {}
    for reading in readings:
        if reading.tsel in DC_STATES:
            groups.setdefault((reading.tsel, reading.code1, reading.code2), []).append(reading)

    slopes = {}
    for key, pair in groups.items():
        where = pair[0].where(path)
        if len(pair) == 1:
            raise ProcedureError(f"{where}: one of its two forced currents is missing")
        if len(pair) > 2:
            raise ProcedureError(f"{pair[2].where(path)}: a third forced current where two are read")
        first, second = sorted(pair, key=lambda reading: reading.force)
        if second.force - first.force < FORCE_SPAN_MIN_A:
            raise ProcedureError(f"{where}: forced currents {first.force:g} and {second.force:g} "
                                 f"are closer than {FORCE_SPAN_MIN_A:g} A")
        _, _, sign = DC_STATES[key[0]]
        slope = sign * (second.sense - first.sense) / (second.force - first.force)
        check_range(slope, RHO_RANGE_OHM, f"{where}: resistance", "Ohm")
        slopes[key] = (slope, first)
    return slopes


def bank_readings(slopes, tsel, path):
    """{code: (rho, reading)} over the code that tsel runs over, each code once."""
    label, code_name, _ = DC_STATES[tsel]
    by_code = {}
    for (state, code1, code2), (slope, reading) in slopes.items():
        if state != tsel:
            continue
        code = run_code(state, code1, code2)
        if code in by_code:
            raise ProcedureError(f"{reading.where(path)}: {label} at {code_name}={code} is read twice")
        by_code[code] = (slope, reading)
    return by_code


def check_bank_readings(by_code, tsel, path):
    label, code_name, _ = DC_STATES[tsel]
    for code in READ_CODES:
        if code not in by_code:
            raise ProcedureError(f"{path}: {label} at {code_name}={code} is missing")
    for code, (_, reading) in by_code.items():
        if code not in READ_CODES:
            raise ProcedureError(f"{reading.where(path)}: {code_name}={code} is not a code the procedure reads")

    for lower, upper in zip(READ_CODES, READ_CODES[1:]):
        if by_code[upper][0] <= by_code[lower][0]:
            raise ProcedureError(f"{by_code[upper][1].where(path)}: {by_code[upper][0]:.1f} Ohm is not above "
                                 f"{by_code[lower][0]:.1f} Ohm at {code_name}={lower}, non-monotonic over the code")


def fit_bank(values):
    base = values[0]
    return Bank(base, tuple(values[1 << bit] - base for bit in range(BITS)))


def check_bank(bank, measured_span, label, code_name, path):
    error = measured_span / bank.span() - 1
    if abs(error) > BANK_TOLERANCE:
        raise ProcedureError(f"{path}: {label} over {code_name}: {label}(31) - {label}(0) = {measured_span:.1f} Ohm "
                             f"against {bank.span():.1f} Ohm from the bit weights, {100 * error:+.2f} % "
                             f"(limit {100 * BANK_TOLERANCE:.1f} %)")
    for bit in range(1, BITS):
        if bank.value(1 << bit) <= bank.value((1 << bit) - 1):
            raise ProcedureError(f"{path}: {label} over {code_name}: bit {bit} weighs less than the bits below it, "
                                 f"non-monotonic over the code")


# ==============================================================================
# Timed charges
# ==============================================================================

def stretch(ratio):
    """-ln(1 - ratio) / ratio, the leakage's stretch of a ramp."""
    if abs(ratio) < 1e-9:
        return 1 + ratio / 2
    return -math.log1p(-ratio) / ratio


def ramp_time(farad, conductance, drive, volts, series_ohm, lead=0.0):
    """Time for a node pre-charged to vcm to move from lead to lead + volts.

    The node holds farad with conductance to vcm, and series_ohm stands for the
    phase-lead resistor in front of the MIM. Once that resistor's own time constant has passed, the
    node follows (J/G)(1 - e^(-G t/C')) + J R e^(-G t/C') with C' = C (1 + G R),
    where J is the drive and R the series share. Timed from the release
    (lead = 0), the ramp gains the step J R at once; timed from a first
    crossing at lead, past that resistor's time constant, the step drops out.
    """
    end = lead + volts
    if drive == 0 or end / drive <= 0 or conductance * end / drive >= 1:
        return math.inf
    slow = farad * (1 + conductance * series_ohm)

    def reach(level):
        return level / drive * stretch(conductance * level / drive)

    start = reach(lead) if lead else series_ohm * stretch(conductance * series_ohm)
    return slow * (reach(end) - start)


def solve_charge(ramps, series_ohm, where):
    """C from each sign, leakage G and offset current from four ramps."""
    forces = numpy.array([ramp.force for ramp in ramps])
    steps = numpy.array([ramp.step for ramp in ramps])
    leads = numpy.array([ramp.lead for ramp in ramps])
    times = numpy.array([ramp.time for ramp in ramps])
    positive = forces > 0

    # pF, pF, uS, uA
    scale = numpy.array([1e-12, 1e-12, 1e-6, 1e-6])

    # Start from the leakless solution: force x time = C x step - offset x time,
    # linear in each sign's C and the offset current
    design = numpy.column_stack([numpy.where(positive, steps, 0.0), numpy.where(positive, 0.0, steps), -times])
    start, *_ = numpy.linalg.lstsq(design, forces * times, rcond=None)
    unknowns = numpy.array([start[0] / 1e-12, start[1] / 1e-12, 0.0, start[2] / 1e-6])

    def residuals(values):
        farad_positive, farad_negative, conductance, offset = values * scale
        model = [ramp_time(farad_positive if up else farad_negative, conductance, force + offset, step, series_ohm,
                           lead)
                 for up, force, step, lead in zip(positive, forces, steps, leads)]
        return numpy.array(model) / times - 1

    for _ in range(50):
        error = residuals(unknowns)
        if not numpy.all(numpy.isfinite(error)):
            break
        jacobian = numpy.empty((4, 4))
        for column in range(4):
            nudge = 1e-7 * max(abs(unknowns[column]), 1.0)
            shifted = unknowns.copy()
            shifted[column] += nudge
            jacobian[:, column] = (residuals(shifted) - error) / nudge
        try:
            change = numpy.linalg.solve(jacobian, -error)
        except numpy.linalg.LinAlgError:
            break
        # Halve the step until the residual falls, so that no ramp is pushed past its reach
        for _ in range(30):
            trial = residuals(unknowns + change)
            if numpy.all(numpy.isfinite(trial)) and numpy.sum(trial ** 2) <= numpy.sum(error ** 2):
                break
            change = change / 2
        unknowns = unknowns + change
        if numpy.max(numpy.abs(change)) < 1e-10 * max(abs(unknowns[0]), 1.0):
            error = residuals(unknowns)
            if numpy.all(numpy.abs(error) < 1e-9):
                farad_positive, farad_negative, conductance, _ = unknowns * scale
                return farad_positive, farad_negative, conductance
            break
    raise ProcedureError(f"{where}: the four ramps fit no capacitance and leakage")


def charge_ramps(readings, tsel, path):
    ramps = [reading for reading in readings if reading.tsel == tsel]
    name = CHARGE_STATES[tsel]
    for sign, word in ((1, "positive"), (-1, "negative")):
        same = [ramp for ramp in ramps if ramp.force * sign > 0]
        if len(same) < 2:
            raise ProcedureError(f"{path}: {name} has {len(same)} {word} forced currents where two are read, "
                                 f"a reading is missing")
        if len(same) > 2:
            raise ProcedureError(f"{same[2].where(path)}: a third {word} forced current where two are read")
        if same[0].force == same[1].force:
            raise ProcedureError(f"{same[1].where(path)}: both {word} ramps have the same force")
    return ramps


def measure_charge(readings, tsel, series_ohm, path):
    ramps = charge_ramps(readings, tsel, path)
    name = CHARGE_STATES[tsel]
    farad_positive, farad_negative, conductance = solve_charge(ramps, series_ohm, f"{path}: {name}")
    farad = (farad_positive + farad_negative) / 2
    disagreement = (farad_positive - farad_negative) / farad
    if abs(disagreement) > CHARGE_TOLERANCE:
        raise ProcedureError(f"{path}: {name}: charge signs disagree, {1e12 * farad_positive:.3f} pF from the "
                             f"positive forces and {1e12 * farad_negative:.3f} pF from the negative "
                             f"({100 * disagreement:+.2f} %, limit {100 * CHARGE_TOLERANCE:.1f} %)")
    return farad, conductance


# ==============================================================================
# Biquad model
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Biquad:
    """The channel as the readings see it, with its high-frequency terms.

    rho0 = R2/a2n, rho1 = R1/a1p and damping = a1n/a1p. Node A carries
    node_a_farad in all, mim_a_farad of it behind lead_a_ohm, and likewise
    node B. Each X current lags its Y node by one pole and each Z output its X
    current by another; the TIA adds one.
    """
    rho0: float
    rho1: float
    damping: float
    node_a_conductance: float
    node_b_conductance: float
    node_a_farad: float
    node_b_farad: float
    mim_a_farad: float
    mim_b_farad: float
    lead_a_ohm: float
    lead_b_ohm: float
    lag_x_second: float = LAG_X_SECOND
    lag_zp_second: float = LAG_ZP_SECOND
    lag_zn_second: float = LAG_ZN_SECOND
    tia_natural_hz: float = TIA_NATURAL_HZ
    tia_q: float = TIA_Q


def node_admittance(s, conductance, farad, mim_farad, lead_ohm):
    return conductance + s * (farad - mim_farad) + s * mim_farad / (1 + s * lead_ohm * mim_farad)


def tia_response(s, natural_hz, q):
    """The TIA's transimpedance against its DC value, as a pole pair.

    Its phase at 400 kHz alone, as one pole, would overstate its droop there
    and move the channel's -3 dB point; the pair holds both the phase and
    the magnitude.
    """
    w = 2 * math.pi * natural_hz
    return 1 / (1 + s / (w * q) + (s / w) ** 2)


def response(biquad, frequency):
    """Vout/Iin against its DC value at the frequencies given, in Hz.

    Each X current lags its Y node by one pole and each Z output its X
    current by another, so the damping path (conveyor 1's Z-) carries
    lag_x lag_zn, the loop lag_x^2 lag_zn lag_zp and the output, through
    conveyor 2's Z+, the TIA's pole pair as well.
    """
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    lag_x = 1 / (1 + s * biquad.lag_x_second)
    lag_p = 1 / (1 + s * biquad.lag_zp_second)
    lag_n = 1 / (1 + s * biquad.lag_zn_second)
    node_a = node_admittance(s, biquad.node_a_conductance, biquad.node_a_farad,
                             biquad.mim_a_farad, biquad.lead_a_ohm)
    node_b = node_admittance(s, biquad.node_b_conductance, biquad.node_b_farad,
                             biquad.mim_b_farad, biquad.lead_b_ohm)
    denominator = (biquad.rho0 * node_b * (biquad.damping * lag_x * lag_n + biquad.rho1 * node_a)
                   + lag_x ** 2 * lag_n * lag_p)
    tia = tia_response(s, biquad.tia_natural_hz, biquad.tia_q)
    at_dc = 1 / (biquad.rho0 * biquad.node_b_conductance
                 * (biquad.damping + biquad.rho1 * biquad.node_a_conductance) + 1)
    return lag_x ** 2 * lag_p ** 2 / denominator * tia / at_dc


def dominant_pair(biquad):
    """The two slowest poles of the loop, in rad/s, from its denominator."""
    # Polynomials in s / (2 pi TARGET_HZ), lowest power first, to keep the
    # coefficients near one. The denominator above times the lags' and
    # leads' own denominators.
    unit = 2 * math.pi * TARGET_HZ
    lag_x = [1.0, biquad.lag_x_second * unit]
    lag_p = [1.0, biquad.lag_zp_second * unit]
    lag_n = [1.0, biquad.lag_zn_second * unit]
    lead_a = [1.0, biquad.lead_a_ohm * biquad.mim_a_farad * unit]
    lead_b = [1.0, biquad.lead_b_ohm * biquad.mim_b_farad * unit]
    node_a = polynomial.polyadd(
        polynomial.polymul([biquad.node_a_conductance, (biquad.node_a_farad - biquad.mim_a_farad) * unit], lead_a),
        [0.0, biquad.mim_a_farad * unit])
    node_b = polynomial.polyadd(
        polynomial.polymul([biquad.node_b_conductance, (biquad.node_b_farad - biquad.mim_b_farad) * unit], lead_b),
        [0.0, biquad.mim_b_farad * unit])
    inner = polynomial.polyadd(
        biquad.damping * polynomial.polymul(polynomial.polymul(lag_x, lag_p), lead_a),
        biquad.rho1 * polynomial.polymul(node_a, polynomial.polymul(polynomial.polymul(lag_x, lag_x),
                                                                    polynomial.polymul(lag_n, lag_p))))
    denominator = polynomial.polyadd(biquad.rho0 * polynomial.polymul(node_b, inner),
                                     polynomial.polymul(lead_a, lead_b))
    roots = polynomial.polyroots(denominator)
    slowest = roots[numpy.argsort(numpy.abs(roots))[:2]]
    return slowest * unit


def natural_and_quality(biquad):
    """w0 and Q of the two slowest poles."""
    first, second = dominant_pair(biquad)
    square, damping = (first * second).real, -(first + second).real
    if square <= 0 or damping <= 0:
        raise ProcedureError(f"the loop has no stable pole pair (poles {first:.4g} and {second:.4g} rad/s)")
    return math.sqrt(square), math.sqrt(square) / damping


def quality(biquad):
    return natural_and_quality(biquad)[1]


def natural_hz(biquad):
    return natural_and_quality(biquad)[0] / (2 * math.pi)


def corner_hz(biquad):
    """The -3 dB frequency of the channel, the first fall through 1/sqrt(2)."""
    natural = natural_hz(biquad)
    grid = natural * numpy.logspace(-0.7, 0.7, 281)
    below = numpy.nonzero(numpy.abs(response(biquad, grid)) ** 2 < 0.5)[0]
    if len(below) == 0 or below[0] == 0:
        raise ProcedureError(f"no -3 dB corner near {natural / 1e3:.1f} kHz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(response(biquad, middle)) ** 2 < 0.5:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


# ==============================================================================
# Part from its readings
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Part:
    bank1: Bank
    bank2: Bank
    damping: float
    node_a_conductance: float
    node_b_conductance: float
    c1: float
    c2: float
    resistor_factor: float
    capacitor_factor: float

    def biquad(self, code1, code2):
        return Biquad(
            rho0=self.bank2.value(code2),
            rho1=self.bank1.value(code1),
            damping=self.damping,
            node_a_conductance=self.node_a_conductance,
            node_b_conductance=self.node_b_conductance,
            node_a_farad=self.c1,
            node_b_farad=self.c2,
            mim_a_farad=MIM_A_FARAD * self.capacitor_factor,
            mim_b_farad=MIM_B_FARAD * self.capacitor_factor,
            lead_a_ohm=LEAD_A_OHM * self.resistor_factor,
            lead_b_ohm=LEAD_B_OHM * self.resistor_factor,
        )


def damping_line(rhobb, bank1, bank2):
    """Intercept a1n/a1p and slope G_A of rhoBB/rho0 against rho1."""
    (rho_low, beta_low), (rho_high, beta_high) = sorted(
        (bank1.value(code1), value / bank2.value(code2)) for (code1, code2), value in rhobb.items())
    slope = (beta_high - beta_low) / (rho_high - rho_low)
    return beta_low - slope * rho_low, slope


def series_share(lead_ohm, mim_farad, total_farad):
    """Effective series resistance of a phase-lead resistor behind part of a node's capacitance.

    Long after the resistor's own time constant, a ramp into the node runs
    I * lead * (mim / total)^2 above the ramp of the total capacitance alone.
    """
    return lead_ohm * (mim_farad / total_farad) ** 2


def measure_capacitors(readings, resistor_factor, path):
    """C1, C2, both nodes' leakage and the MIM factor from the timed charges."""
    pins, pin_conductance = measure_charge(readings, 5, 0.0, path)
    check_range(pins, PIN_RANGE_FARAD, f"{path}: pin-line charge: C", "F")

    capacitor_factor = 1.0
    share_a = share_b = 0.0
    for _ in range(4):
        total_a, conductance_a = measure_charge(readings, 3, share_a, path)
        total_b, conductance_b = measure_charge(readings, 4, share_b, path)
        capacitor_factor = (total_b - pins - NODE_B_DEVICE_FARAD) / MIM_B_FARAD
        share_a = series_share(LEAD_A_OHM * resistor_factor, MIM_A_FARAD * capacitor_factor, total_a)
        share_b = series_share(LEAD_B_OHM * resistor_factor, MIM_B_FARAD * capacitor_factor, total_b)

    c1, c2 = total_a - pins - X_SIDE_FARAD, total_b - pins - X_SIDE_FARAD
    check_range(c1, C1_RANGE_FARAD, f"{path}: C1 charge: C1", "F")
    check_range(c2, C2_RANGE_FARAD, f"{path}: C2 charge: C2", "F")
    leakage_a, leakage_b = conductance_a - pin_conductance, conductance_b - pin_conductance
    check_range(leakage_a, CONDUCTANCE_RANGE_S, f"{path}: C1 charge: leakage", "S")
    check_range(leakage_b, CONDUCTANCE_RANGE_S, f"{path}: C2 charge: leakage", "S")
    return c1, c2, leakage_b, capacitor_factor


def correct_for_leakage(raw, node_b_conductance):
    """DC readings, banks and damping line with node B's leakage taken out.

    The leakage scales all three readings by 1/(1 + G_B rho0 beta), which
    depends on both codes, so the readings are corrected together.
    """
    def banks_from(values):
        return {tsel: fit_bank({run_code(*key): value for key, value in values.items() if key[0] == tsel})
                for tsel in (0, 1)}

    corrected = dict(raw)
    for _ in range(50):
        banks = banks_from(corrected)
        rhobb = {(code1, code2): value for (tsel, code1, code2), value in corrected.items() if tsel == 2}
        intercept, slope = damping_line(rhobb, banks[1], banks[0])
        updated = {}
        for (tsel, code1, code2), value in raw.items():
            beta = intercept + slope * banks[1].value(code1)
            updated[(tsel, code1, code2)] = value * (1 + node_b_conductance * banks[0].value(code2) * beta)
        settled = max(abs(updated[key] / corrected[key] - 1) for key in raw) < 1e-13
        corrected = updated
        if settled:
            break
    return corrected, banks_from(corrected), intercept, slope


def extract(readings, path="readings"):
    """The part's banks, damping, capacitors and leakage from its readings."""
    # DC readings as read
    slopes = dc_slopes(readings, path)
    for tsel in (0, 1):
        check_bank_readings(bank_readings(slopes, tsel, path), tsel, path)
    rhobb_codes = [code1 for tsel, code1, _ in slopes if tsel == 2]
    if len(set(rhobb_codes)) < 2:
        raise ProcedureError(f"{path}: rhoBB at a second value of code1 is missing")
    if len(rhobb_codes) > 2:
        raise ProcedureError(f"{path}: rhoBB is read at code1 = {sorted(rhobb_codes)}, where two values are read")

    raw = {key: slope for key, (slope, _) in slopes.items()}
    corrected, banks, intercept, slope = correct_for_leakage(raw, 0.0)

    # The phase-lead terms need the resistor factor and the leakage correction needs
    # node B's conductance, so the charges and the correction are solved in turn.
    for _ in range(3):
        resistor_factor = (banks[0].span() + banks[1].span()) / (2 * BANK_SPAN_OHM)
        c1, c2, node_b_conductance, capacitor_factor = measure_capacitors(readings, resistor_factor, path)
        corrected, banks, intercept, slope = correct_for_leakage(raw, node_b_conductance)

    # Banks and damping after correction
    for tsel in (0, 1):
        label, code_name, _ = DC_STATES[tsel]
        by_code = {run_code(*key): value for key, value in corrected.items() if key[0] == tsel}
        check_bank(banks[tsel], by_code[CODES - 1] - by_code[0], label, code_name, path)
    for code1 in (0, CODES - 1):
        check_range(intercept + slope * banks[1].value(code1), DAMPING_RANGE,
                    f"{path}: rhoBB: rhoBB/rho0 at code1={code1}")

    return Part(bank1=banks[1], bank2=banks[0], damping=intercept, node_a_conductance=slope,
                node_b_conductance=node_b_conductance, c1=c1, c2=c2,
                resistor_factor=resistor_factor, capacitor_factor=capacitor_factor)


# ==============================================================================
# Code choice
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Trim:
    code1: int
    code2: int
    corner_hz: float
    quality: float
    part: Part


def choose(part):
    """code1 for Q at every code2, then the code2 nearest the target corner."""
    # Best code1 at each code2
    candidates = []
    for code2 in range(CODES):
        qualities = [quality(part.biquad(code1, code2)) for code1 in range(CODES)]
        code1 = int(numpy.argmin(numpy.abs(numpy.array(qualities) - TARGET_Q)))
        candidates.append((code1, corner_hz(part.biquad(code1, code2)), qualities[code1]))

    code2 = min(range(CODES), key=lambda code: abs(candidates[code][1] - TARGET_HZ))
    code1, corner, best_quality = candidates[code2]

    # Rejections
    miss = best_quality / TARGET_Q - 1
    if abs(miss) > Q_TOLERANCE:
        raise ProcedureError(f"Q misses {TARGET_Q:.4f} by more than {100 * Q_TOLERANCE:.0f} % at every code1: "
                             f"nearest {best_quality:.4f} at code1={code1} with code2={code2} ({100 * miss:+.1f} %)")

    toward = code2 + 1 if corner > TARGET_HZ else code2 - 1
    neighbour = toward if 0 <= toward < CODES else 2 * code2 - toward
    half_step = abs(candidates[neighbour][1] - corner) / 2
    if abs(corner - TARGET_HZ) > half_step:
        raise ProcedureError(f"corner misses {TARGET_HZ / 1e3:.0f} kHz by more than half a step: "
                             f"{corner / 1e3:.2f} kHz at code2={code2}, half a step is {half_step / 1e3:.2f} kHz")
    return Trim(code1=code1, code2=code2, corner_hz=corner, quality=best_quality, part=part)


def trim(path):
    return choose(extract(read_readings(path), path))


# ==============================================================================
# Command line
# ==============================================================================

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Trim codes from a part's test-mode readings.")
    parser.add_argument("readings", help="readings file, one reading a line")
    options = parser.parse_args(arguments)
    try:
        result = trim(options.readings)
    except ProcedureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code1 = {result.code1}")
    print(f"code2 = {result.code2}")
    print(f"f3db_khz = {result.corner_hz / 1e3:.3f}")
    print(f"q = {result.quality:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
