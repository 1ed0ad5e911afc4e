# ==============================================================================
# test_procedure.py    Trim procedure on synthetic and garbled parts
# ==============================================================================

import hashlib
import itertools
import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import synthetic_part  # noqa: E402
from alembic import procedure  # noqa: E402
from synthetic_part import SyntheticPart  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
TYPICAL = CASES / "procedure_typical.txt"
LEAKY = CASES / "procedure_leaky.txt"
LEAKY_PART = SyntheticPart(node_a_conductance=2e-6, node_b_conductance=1e-6)

# Trimmed corner budget: quantisation, readings, capacitors, high-frequency
# terms and supply
CORNER_BUDGET = 0.024


def trim_part(tmp_path, part, **options):
    path = tmp_path / "readings.txt"
    synthetic_part.write(path, part, **options)
    return procedure.trim(str(path))


def lines_of(path):
    return path.read_text().splitlines()


def write_lines(tmp_path, lines):
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def find_lines(lines, **fields):
    """Indices of the reading lines whose fields hold the values given."""
    wanted = [f"{key}={value}" for key, value in fields.items()]
    return [index for index, line in enumerate(lines)
            if not line.startswith("#") and all(item in line.split() for item in wanted)]


def set_field(line, key, value):
    return re.sub(rf"\b{key}=\S+", f"{key}={value}", line)


def field(line, key):
    return float(re.search(rf"\b{key}=(\S+)", line).group(1))


# ==============================================================================
# Known answers
# ==============================================================================

def test_cases_are_the_generators_output():
    for path, part in ((TYPICAL, SyntheticPart()), (LEAKY, LEAKY_PART)):
        lines = lines_of(path)
        assert "tools/synthetic_part.py" in lines[1]
        committed = [line.split() for line in lines if not line.startswith("#")]
        generated = [line.split() for line in synthetic_part.readings(part)]
        assert len(committed) == len(generated)
        for old, new in zip(committed, generated):
            assert [item.split("=")[0] for item in old] == [item.split("=")[0] for item in new]
            assert [float(item.split("=")[1]) for item in old] == \
                pytest.approx([float(item.split("=")[1]) for item in new], rel=1e-8)


def test_typical_part_known_answer():
    result = procedure.trim(str(TYPICAL))
    assert (result.code1, result.code2) == (14, 13)
    assert result.corner_hz == pytest.approx(397.20e3, abs=20)
    assert result.quality == pytest.approx(0.7106, abs=2e-4)

    # The part's own model, searched over every pair, agrees
    code1, code2, corner = synthetic_part.best_codes(SyntheticPart())
    assert (code1, code2) == (result.code1, result.code2)
    assert result.corner_hz == pytest.approx(corner, rel=1e-3)


def test_typical_part_readout():
    part = SyntheticPart()
    readout = procedure.trim(str(TYPICAL)).part
    assert readout.c1 == pytest.approx(part.c1(), rel=3e-4)
    assert readout.c2 == pytest.approx(part.c2(), rel=3e-4)
    assert readout.bank2.value(13) == pytest.approx(part.x_path_ohm(2, 13) / (part.x_gain * part.gain_2n), rel=1e-4)
    assert readout.bank1.value(13) == pytest.approx(part.x_path_ohm(1, 13) / (part.x_gain * part.gain_1p), rel=1e-4)
    assert readout.damping == pytest.approx(part.gain_1n / part.gain_1p, abs=1e-5)
    assert readout.node_b_conductance == pytest.approx(part.node_b_conductance, rel=0.02)
    assert readout.resistor_factor == pytest.approx(1.0, abs=0.01)
    assert readout.capacitor_factor == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("code1, code2", [(0, 0), (13, 13), (31, 31), (0, 31)])
def test_biquad_matches_state_space(code1, code2):
    part = SyntheticPart(resistor_factor=1.127, capacitor_factor=0.872, source_farad=5e-12)
    lead_a, lead_b = part.lead_ohm()
    mim_a, mim_b = part.mim_farad()
    biquad = procedure.Biquad(
        rho0=part.x_path_ohm(2, code2) / (part.x_gain * part.gain_2n),
        rho1=part.x_path_ohm(1, code1) / (part.x_gain * part.gain_1p),
        damping=part.gain_1n / part.gain_1p, node_a_conductance=part.node_a_conductance,
        node_b_conductance=part.node_b_conductance, node_a_farad=part.c1(), node_b_farad=part.c2(),
        mim_a_farad=mim_a, mim_b_farad=mim_b, lead_a_ohm=lead_a, lead_b_ohm=lead_b)
    frequency = [50e3, 400e3, 2e6]
    model = procedure.response(biquad, frequency)
    reference = synthetic_part.transfer(part, code1, code2, frequency)
    assert abs(model - reference).max() < 1e-9
    assert procedure.quality(biquad) == pytest.approx(synthetic_part.true_quality(part, code1, code2), rel=1e-9)


# ==============================================================================
# Synthetic parts
# ==============================================================================

# +27 % / -24 % in RC: 1.127 and 0.872 on each of R and C, the leads included
PASSIVES = (0.872, 1.0, 1.127)
SOURCES_PF = (0.0, 2.5, 5.0)


@pytest.mark.parametrize("resistor_factor, capacitor_factor, source_pf",
                         list(itertools.product(PASSIVES, PASSIVES, SOURCES_PF)))
def test_grid_within_budget(tmp_path, resistor_factor, capacitor_factor, source_pf):
    part = SyntheticPart(resistor_factor=resistor_factor, capacitor_factor=capacitor_factor,
                         source_farad=source_pf * 1e-12)
    result = trim_part(tmp_path, part)
    corner = synthetic_part.true_corner_hz(part, result.code1, result.code2)
    assert abs(corner / procedure.TARGET_HZ - 1) <= CORNER_BUDGET
    assert abs(synthetic_part.true_quality(part, result.code1, result.code2) / procedure.TARGET_Q - 1) \
        <= procedure.Q_TOLERANCE
    assert result.corner_hz == pytest.approx(corner, rel=2e-3)


def test_leaky_node(tmp_path):
    # 1 MOhm on node B, 500 kOhm on node A: a plain I t / V reads each node's
    # capacitance several percent apart between the two magnitudes
    readings = [procedure.parse_line(line, "leaky", number)
                for number, line in enumerate(synthetic_part.readings(LEAKY_PART), start=1)]
    plain = [abs(reading.force) * reading.time / abs(reading.step) for reading in readings if reading.tsel == 4]
    assert max(plain) / min(plain) > 1.05

    result = procedure.trim(str(LEAKY))
    assert result.part.c1 == pytest.approx(LEAKY_PART.c1(), rel=3e-4)
    assert result.part.c2 == pytest.approx(LEAKY_PART.c2(), rel=3e-4)
    assert result.part.node_b_conductance == pytest.approx(1e-6, rel=0.01)
    assert result.part.node_a_conductance == pytest.approx(2e-6, rel=0.01)
    corner = synthetic_part.true_corner_hz(LEAKY_PART, result.code1, result.code2)
    assert abs(corner / procedure.TARGET_HZ - 1) <= CORNER_BUDGET
    assert (result.code1, result.code2) == synthetic_part.best_codes(LEAKY_PART)[:2]


def test_tester_noise(tmp_path):
    # 2 uV rms on each sense and 0.2 ns rms on each time, seeded
    part = SyntheticPart()
    result = trim_part(tmp_path, part, sense_noise=2e-6, time_noise=0.2e-9, seed=7)
    corner = synthetic_part.true_corner_hz(part, result.code1, result.code2)
    assert abs(corner / procedure.TARGET_HZ - 1) <= CORNER_BUDGET


def test_q_out_of_reach(tmp_path):
    # 20 pF of source, four times the allowed 5 pF: Q is 0.76 at code1 = 0
    with pytest.raises(procedure.ProcedureError, match=r"Q misses 0\.7071 by more than 3 % at every code1"):
        trim_part(tmp_path, SyntheticPart(source_farad=20e-12))


def test_corner_out_of_reach(tmp_path):
    # RC 44 % over typical, past bank 2's reach at code2 = 0
    with pytest.raises(procedure.ProcedureError, match=r"corner misses 400 kHz by more than half a step: .* code2=0"):
        trim_part(tmp_path, SyntheticPart(resistor_factor=1.2, capacitor_factor=1.2))


# ==============================================================================
# Garbled readings
# ==============================================================================

def garbled_trim(tmp_path, lines):
    return procedure.trim(str(write_lines(tmp_path, lines)))


def test_missing_dc_reading(tmp_path):
    lines = lines_of(TYPICAL)
    drop = set(find_lines(lines, tsel=0, code2=8))
    assert len(drop) == 2
    with pytest.raises(procedure.ProcedureError, match=r"rho0 at code2=8 is missing"):
        garbled_trim(tmp_path, [line for index, line in enumerate(lines) if index not in drop])


def test_missing_forced_current(tmp_path):
    lines = lines_of(TYPICAL)
    (drop,) = find_lines(lines, tsel=1, code1=4, force="+2e-06")
    with pytest.raises(procedure.ProcedureError, match=r":\d+: rho1 at code1=4 force=-2e-06: .* is missing"):
        garbled_trim(tmp_path, lines[:drop] + lines[drop + 1:])


def test_missing_rhobb(tmp_path):
    lines = lines_of(TYPICAL)
    drop = set(find_lines(lines, tsel=2, code1=31))
    with pytest.raises(procedure.ProcedureError, match=r"rhoBB at a second value of code1 is missing"):
        garbled_trim(tmp_path, [line for index, line in enumerate(lines) if index not in drop])


def test_missing_ramp(tmp_path):
    lines = lines_of(TYPICAL)
    (drop,) = find_lines(lines, tsel=4, force="-4e-06")
    with pytest.raises(procedure.ProcedureError, match=r"C2 charge has 1 negative forced currents .* missing"):
        garbled_trim(tmp_path, lines[:drop] + lines[drop + 1:])


def test_non_numeric(tmp_path):
    lines = lines_of(TYPICAL)
    index = find_lines(lines, tsel=1, code1=16)[0]
    lines[index] = set_field(lines[index], "sense", "0.9O1234")
    with pytest.raises(procedure.ProcedureError,
                       match=rf":{index + 1}: rho1 at code1=16: sense='0.9O1234' is not a number"):
        garbled_trim(tmp_path, lines)


def test_out_of_range(tmp_path):
    # A slipped decimal point: 9.05 V on a 1.8 V part
    lines = lines_of(TYPICAL)
    index = find_lines(lines, tsel=0, code2=2)[1]
    lines[index] = set_field(lines[index], "sense", f"{10 * field(lines[index], 'sense'):.9f}")
    with pytest.raises(procedure.ProcedureError,
                       match=rf":{index + 1}: rho0 at code2=2 force=2e-06: sense = 9\.\d+ V is out of range"):
        garbled_trim(tmp_path, lines)


def test_non_monotonic(tmp_path):
    # The code2 = 8 and 16 pairs swapped, each still a plausible resistance
    lines = lines_of(TYPICAL)
    eight, sixteen = find_lines(lines, tsel=0, code2=8), find_lines(lines, tsel=0, code2=16)
    for low, high in zip(eight, sixteen):
        lines[low], lines[high] = (set_field(lines[low], "sense", field(lines[high], "sense")),
                                   set_field(lines[high], "sense", field(lines[low], "sense")))
    with pytest.raises(procedure.ProcedureError, match=r"rho0 at code2=16 .* non-monotonic over the code"):
        garbled_trim(tmp_path, lines)


def test_heavy_bit(tmp_path):
    # Bank 2's code-8 reading 5 % high: numeric, in range and monotonic
    lines = lines_of(TYPICAL)
    pair = find_lines(lines, tsel=0, code2=8)
    middle = sum(field(lines[index], "sense") for index in pair) / 2
    for index in pair:
        sense = middle + 1.05 * (field(lines[index], "sense") - middle)
        lines[index] = set_field(lines[index], "sense", f"{sense:.9f}")
    path = write_lines(tmp_path, lines)

    readings = procedure.read_readings(str(path))
    slopes = procedure.dc_slopes(readings, str(path))
    procedure.check_bank_readings(procedure.bank_readings(slopes, 0, str(path)), 0, str(path))
    with pytest.raises(procedure.ProcedureError, match=r"rho0 over code2: rho0\(31\) - rho0\(0\) .* bit weights"):
        procedure.trim(str(path))


def test_non_monotonic_bank(tmp_path):
    # Bank 2's segment 4 15 % light: consistent readings, but code 16 falls below code 15
    part = SyntheticPart(bank2_weights=(1.0, 1.0, 1.0, 1.0, 0.85))
    with pytest.raises(procedure.ProcedureError, match=r"rho0 over code2: bit 4 .* non-monotonic over the code"):
        trim_part(tmp_path, part)


def test_charge_signs_disagree(tmp_path):
    # C2's negative ramps 2 % slow, as a sense comparator with a sign-dependent delay would give
    lines = lines_of(TYPICAL)
    for index in find_lines(lines, tsel=4):
        if field(lines[index], "force") < 0:
            lines[index] = set_field(lines[index], "time", f"{1.02 * field(lines[index], 'time'):.9e}")
    with pytest.raises(procedure.ProcedureError, match=r"C2 charge: charge signs disagree"):
        garbled_trim(tmp_path, lines)


def test_charge_step_against_force(tmp_path):
    lines = lines_of(TYPICAL)
    index = find_lines(lines, tsel=3, force="-2e-06")[0]
    lines[index] = set_field(lines[index], "step", "+0.1")
    with pytest.raises(procedure.ProcedureError,
                       match=rf":{index + 1}: C1 charge force=-2e-06: charge sign of step=0.1 disagrees"):
        garbled_trim(tmp_path, lines)


# ==============================================================================
# Command line
# ==============================================================================

def run_procedure(path):
    return subprocess.run([sys.executable, "-m", "alembic.procedure", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_codes_and_leaves_input(tmp_path):
    before = hashlib.sha256(TYPICAL.read_bytes()).hexdigest()
    run = run_procedure(TYPICAL)
    assert run.returncode == 0, run.stderr
    values = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert (values["code1"], values["code2"]) == ("14", "13")
    assert math.isclose(float(values["f3db_khz"]), 397.20, abs_tol=0.02)
    assert math.isclose(float(values["q"]), 0.711, abs_tol=2e-3)
    assert hashlib.sha256(TYPICAL.read_bytes()).hexdigest() == before


def test_command_fails_naming_the_reading(tmp_path):
    lines = lines_of(TYPICAL)
    index = find_lines(lines, tsel=0, code2=4)[0]
    lines[index] = set_field(lines[index], "sense", "nan")
    run = run_procedure(write_lines(tmp_path, lines))
    assert run.returncode != 0
    assert "rho0 at code2=4" in run.stderr
    assert run.stdout == ""


def test_command_fails_on_missing_file(tmp_path):
    run = run_procedure(tmp_path / "absent.txt")
    assert run.returncode != 0
    assert "cannot read" in run.stderr
