#!/usr/bin/env python3
# ==============================================================================
# synthetic_part.py    Test-mode readings of a modelled alembic-filter part
# ==============================================================================

import argparse
import dataclasses
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alembic import procedure  # noqa: E402

# ==============================================================================
# Design values at typical, from filter_core and trim_bank
# ==============================================================================

# The unit puts the bits' sum, read as rho with the gates' 50 Ohm and the
# typical gains, at the procedure's BANK_SPAN_OHM
UNIT_OHM        = 876.0
SEGMENT_UNITS   = (0.25, 0.5, 1.0, 2.0, 4.0)
FLOOR_UNITS     = 5
EXTRA_OHM       = {1: 600.0, 2: 851.0}
DEVICE_A_FARAD  = 0.5e-12
DEVICE_B_FARAD  = procedure.NODE_B_DEVICE_FARAD - procedure.X_SIDE_FARAD
VCM_V           = 0.9
NOMINAL_CODE    = 13

# State vector of the channel: node and MIM voltages, each conveyor's X
# current and the Z outputs' lagged copies of it
NODE_A, MIM_A, NODE_B, MIM_B, X_1, X_2, ZN_1, ZP_1, ZN_2 = range(9)
STATES = 9


@dataclasses.dataclass(frozen=True)
class SyntheticPart:
    # Passives and source
    resistor_factor: float = 1.0
    capacitor_factor: float = 1.0
    source_farad: float = 2.5e-12

    # X paths, each bank's segments against their drawn value
    internal_ohm: float = 2000.0
    gate_ohm: float = 50.0
    return_ohm: float = 100.0
    bank1_weights: tuple = (1.0,) * 5
    bank2_weights: tuple = (1.0,) * 5

    # Conveyors at typical
    gain_1p: float = 0.9955
    gain_1n: float = 0.9947
    gain_2p: float = 0.9955
    gain_2n: float = 0.9947
    x_gain: float = 0.9624
    lag_x_second: float = procedure.LAG_X_SECOND
    lag_zp_second: float = procedure.LAG_ZP_SECOND
    lag_zn_second: float = procedure.LAG_ZN_SECOND
    tia_natural_hz: float = procedure.TIA_NATURAL_HZ
    tia_q: float = procedure.TIA_Q

    # Leakage and offsets
    node_a_conductance: float = 0.5e-6
    node_b_conductance: float = 0.2e-6
    offset_a: float = 0.3e-6
    offset_b: float = -0.2e-6
    sense_offset: float = 1.2e-3

    # X side that rides on the timed node with the returns open
    x_side_farad: float = procedure.X_SIDE_FARAD

    # Tester's pin lines
    pin_farad: float = 30e-12
    pin_conductance: float = 1e-9

    def x_path_ohm(self, bank, code):
        weights = self.bank1_weights if bank == 1 else self.bank2_weights
        floor = (FLOOR_UNITS * UNIT_OHM + EXTRA_OHM[bank]) * self.resistor_factor
        total = self.internal_ohm + self.return_ohm + floor
        for bit, units in enumerate(SEGMENT_UNITS):
            segment = units * UNIT_OHM * self.resistor_factor * weights[bit]
            total += segment if code >> bit & 1 else segment * self.gate_ohm / (segment + self.gate_ohm)
        return total

    def lead_ohm(self):
        return procedure.LEAD_A_OHM * self.resistor_factor, procedure.LEAD_B_OHM * self.resistor_factor

    def mim_farad(self):
        return procedure.MIM_A_FARAD * self.capacitor_factor, procedure.MIM_B_FARAD * self.capacitor_factor

    def c1(self):
        return self.mim_farad()[0] + DEVICE_A_FARAD + self.source_farad

    def c2(self):
        return self.mim_farad()[1] + DEVICE_B_FARAD


# ==============================================================================
# Channel with both returns closed
# ==============================================================================

def channel_matrices(part, code1, code2, pins_on_a=0.0, pins_on_b=0.0):
    """Capacitance and conductance matrices, M x' = -K x + u."""
    lead_a, lead_b = part.lead_ohm()
    mim_a, mim_b = part.mim_farad()
    r1, r2 = part.x_path_ohm(1, code1), part.x_path_ohm(2, code2)

    capacitance = numpy.diag([DEVICE_A_FARAD + part.source_farad + pins_on_a, mim_a,
                              DEVICE_B_FARAD + pins_on_b, mim_b, part.lag_x_second, part.lag_x_second,
                              part.lag_zn_second, part.lag_zp_second, part.lag_zn_second])
    conductance = numpy.zeros((STATES, STATES))
    for node, mim, lead in ((NODE_A, MIM_A, lead_a), (NODE_B, MIM_B, lead_b)):
        conductance[node, node] += 1 / lead
        conductance[node, mim] -= 1 / lead
        conductance[mim, node] -= 1 / lead
        conductance[mim, mim] += 1 / lead
    conductance[NODE_A, NODE_A] += part.node_a_conductance
    conductance[NODE_B, NODE_B] += part.node_b_conductance

    # Z- of both conveyors on node A, Z+ of conveyor 1 on node B
    conductance[NODE_A, ZN_1] += part.gain_1n
    conductance[NODE_A, ZN_2] += part.gain_2n
    conductance[NODE_B, ZP_1] -= part.gain_1p

    # Each X current follows its Y node through one pole, each Z output its X
    # current through another
    for x_state, node, r in ((X_1, NODE_A, r1), (X_2, NODE_B, r2)):
        conductance[x_state, x_state] = 1.0
        conductance[x_state, node] = -part.x_gain / r
    for z_state, x_state in ((ZN_1, X_1), (ZP_1, X_1), (ZN_2, X_2)):
        conductance[z_state, z_state] = 1.0
        conductance[z_state, x_state] = -1.0
    return capacitance, conductance


def dc_sense(part, tsel, code1, code2, force):
    """Voltage at ats for a DC reading with force into atf."""
    force_node, sense_node = {0: (NODE_A, NODE_B), 1: (NODE_B, NODE_A), 2: (NODE_B, NODE_B)}[tsel]
    _, conductance = channel_matrices(part, code1, code2)
    currents = numpy.zeros(STATES)
    currents[NODE_A] += part.offset_a
    currents[NODE_B] += part.offset_b
    currents[force_node] += force
    state = numpy.linalg.solve(conductance, currents)
    return VCM_V + part.sense_offset + state[sense_node]


def transfer(part, code1, code2, frequency):
    """Vout/Iin at the frequencies given, against its DC value."""
    capacitance, conductance = channel_matrices(part, code1, code2)
    drive = numpy.zeros(STATES)
    drive[NODE_A] = 1.0

    def at(hertz):
        s = 2j * math.pi * hertz
        state = numpy.linalg.solve(s * capacitance + conductance, drive)
        output = part.gain_2p * state[X_2] / (1 + s * part.lag_zp_second)
        return output * procedure.tia_response(s, part.tia_natural_hz, part.tia_q)

    return numpy.array([at(hertz) for hertz in numpy.atleast_1d(frequency)]) / at(0.0)


def true_quality(part, code1, code2):
    capacitance, conductance = channel_matrices(part, code1, code2)
    poles = numpy.linalg.eigvals(-numpy.linalg.solve(capacitance, conductance))
    first, second = poles[numpy.argsort(numpy.abs(poles))[:2]]
    return math.sqrt((first * second).real) / -(first + second).real


def true_corner_hz(part, code1, code2):
    """First fall of |Vout/Iin| through 1/sqrt(2) of its DC value, by bisection."""
    low, high = 10e3, 10e3
    while abs(transfer(part, code1, code2, high)[0]) ** 2 >= 0.5:
        low, high = high, high * 1.25
        if high > 100e6:
            raise ValueError("no -3 dB corner below 100 MHz")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(transfer(part, code1, code2, middle)[0]) ** 2 < 0.5:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


# ==============================================================================
# Timed charges
# ==============================================================================

def ramp_time(capacitance, conductance, currents, node, step):
    """Time for node to move by step from rest at zero under M x' = -K x + u."""
    system = -numpy.linalg.solve(capacitance, conductance)
    drive = numpy.linalg.solve(capacitance, currents)
    values, vectors = numpy.linalg.eig(system)
    inverse = numpy.linalg.inv(vectors)
    start = inverse @ drive

    def voltage(time):
        growth = numpy.array([(math.expm1(value.real * time) / value.real) if abs(value) > 1e-3 else time
                              for value in values])
        return (vectors @ (growth * start))[node].real

    low, high = 0.0, 1e-9
    while (voltage(high) - step) * math.copysign(1, step) < 0:
        low, high = high, high * 1.5
        if high > 1.0:
            raise ValueError("the node never reaches its step")
    for _ in range(200):
        middle = (low + high) / 2
        if (voltage(middle) - step) * math.copysign(1, step) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def charge_time(part, tsel, force, step, lead=0.0):
    """Timed charge of node A (tsel 3), node B (tsel 4) or the pin lines (tsel 5).

    Timed from the crossing of lead to that of lead + step, or from the
    release when lead is 0.
    """
    if lead:
        return charge_time(part, tsel, force, lead + step) - charge_time(part, tsel, force, lead)
    if tsel == 5:
        capacitance = numpy.array([[part.pin_farad]])
        conductance = numpy.array([[part.pin_conductance]])
        return ramp_time(capacitance, conductance, numpy.array([force]), 0, step)

    lead_a, lead_b = part.lead_ohm()
    mim_a, mim_b = part.mim_farad()
    if tsel == 3:
        # Both returns open, node B held, so node A sees only its offset
        device, mim, lead = DEVICE_A_FARAD + part.source_farad + part.x_side_farad, mim_a, lead_a
        leakage, steady = part.node_a_conductance, part.offset_a
    else:
        # Return 1 closed: conveyor 1's damping holds node A and its Z+ feeds
        # node B a constant current
        r1 = part.x_path_ohm(1, NOMINAL_CODE)
        rest_a = part.offset_a / (part.node_a_conductance + part.x_gain * part.gain_1n / r1)
        device, mim, lead = DEVICE_B_FARAD + part.x_side_farad, mim_b, lead_b
        leakage, steady = part.node_b_conductance, part.offset_b + part.x_gain * part.gain_1p * rest_a / r1

    capacitance = numpy.diag([device + part.pin_farad, mim])
    conductance = numpy.array([[leakage + part.pin_conductance + 1 / lead, -1 / lead],
                               [-1 / lead, 1 / lead]])
    return ramp_time(capacitance, conductance, numpy.array([force + steady, 0.0]), 0, step)


# ==============================================================================
# Readings
# ==============================================================================

def readings(part, dc_force=2e-6, charge_forces=(2e-6, 4e-6), step=0.1, lead=0.01,
             sense_noise=0.0, time_noise=0.0, seed=1):
    """Lines of the readings file for the part, in the tester's order."""
    random = numpy.random.default_rng(seed)
    lines = []

    def dc_line(tsel, code1, code2):
        for force in (-dc_force, dc_force):
            sense = dc_sense(part, tsel, code1, code2, force) + random.normal(0.0, sense_noise)
            lines.append(f"tsel={tsel} code1={code1} code2={code2} force={force:+.6g} sense={sense:.9f}")

    for code2 in procedure.READ_CODES:
        dc_line(0, NOMINAL_CODE, code2)
    for code1 in procedure.READ_CODES:
        dc_line(1, code1, NOMINAL_CODE)
    for code1 in (0, 31):
        dc_line(2, code1, NOMINAL_CODE)

    for tsel in (3, 4, 5):
        for force in charge_forces:
            for sign in (1, -1):
                time = (charge_time(part, tsel, sign * force, sign * step, sign * lead)
                        + random.normal(0.0, time_noise))
                lines.append(f"tsel={tsel} code1={NOMINAL_CODE} code2={NOMINAL_CODE} force={sign * force:+.6g} "
                             f"lead={sign * lead:+.6g} step={sign * step:+.6g} time={time:.9e}")
    return lines


def best_codes(part):
    """code1 nearest Q = 0.707 at each code2, then code2 nearest 400 kHz, from the part's own model."""
    best = None
    for code2 in range(procedure.CODES):
        code1 = min(range(procedure.CODES),
                    key=lambda code: abs(true_quality(part, code, code2) - procedure.TARGET_Q))
        corner = true_corner_hz(part, code1, code2)
        if best is None or abs(corner - procedure.TARGET_HZ) < abs(best[2] - procedure.TARGET_HZ):
            best = (code1, code2, corner)
    return best


def describe(part):
    changed = [f"{field.name}={getattr(part, field.name)!r}" for field in dataclasses.fields(part)
               if getattr(part, field.name) != field.default]
    return " ".join(changed) or "typical"


def write(path, part, command="tools/synthetic_part.py", **options):
    header = ["# Test-mode readings of a synthetic alembic-filter part, generated, not measured",
              f"# Written by {command}",
              f"# Part: {describe(part)}"]
    pathlib.Path(path).write_text("\n".join(header + readings(part, **options)) + "\n")


# ==============================================================================
# Command line
# ==============================================================================

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the test-mode readings of a synthetic part.")
    parser.add_argument("output")
    parser.add_argument("--resistor-factor", type=float, default=1.0, help="res_high_po against typical")
    parser.add_argument("--capacitor-factor", type=float, default=1.0, help="MIM against typical")
    parser.add_argument("--source-pf", type=float, default=2.5)
    parser.add_argument("--node-a-us", type=float, default=0.5, help="node A leakage")
    parser.add_argument("--node-b-us", type=float, default=0.2, help="node B leakage")
    options = parser.parse_args(arguments)
    part = SyntheticPart(resistor_factor=options.resistor_factor, capacitor_factor=options.capacitor_factor,
                         source_farad=options.source_pf * 1e-12,
                         node_a_conductance=options.node_a_us * 1e-6,
                         node_b_conductance=options.node_b_us * 1e-6)
    command = " ".join(["python3 tools/synthetic_part.py"] + list(sys.argv[1:] if arguments is None else arguments))
    write(options.output, part, command=f"`{command}`")
    return 0


if __name__ == "__main__":
    sys.exit(main())
