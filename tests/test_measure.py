# ==============================================================================
# test_measure.py    Known answers for the bench measurements
# ==============================================================================

import math
import pathlib
import shutil
import subprocess

import numpy
import pytest

from alembic import measure, post

CASES = pathlib.Path(__file__).parent / "cases"


def sine_record(frequency, fundamental, harmonic_order, harmonic, periods=3, points=4000, phase=0.3):
    time = numpy.linspace(0.0, periods / frequency, points)
    value = (0.9 + fundamental * numpy.sin(2 * math.pi * frequency * time)
             + harmonic * numpy.sin(2 * math.pi * harmonic_order * frequency * time + phase))
    return time, value


# ------------------------------------------------------------------------------
# THD
# ------------------------------------------------------------------------------

def test_thd_known_answer():
    time, value = sine_record(20e3, 0.4, 3, 0.004)
    assert measure.thd_dbc(time, value, 20e3) == pytest.approx(-40.0, abs=0.02)


def test_thd_doubles_with_twice_the_harmonic():
    time, value = sine_record(20e3, 0.4, 2, 0.008)
    assert measure.thd_dbc(time, value, 20e3) == pytest.approx(-33.98, abs=0.02)


def test_thd_harmonic_sign_does_not_matter():
    time, value = sine_record(20e3, 0.4, 5, -0.004)
    assert measure.thd_dbc(time, value, 20e3) == pytest.approx(-40.0, abs=0.02)


def test_thd_swapped_roles_read_positive():
    time, value = sine_record(20e3, 0.004, 3, 0.4)
    assert measure.thd_dbc(time, value, 20e3) == pytest.approx(40.0, abs=0.05)


def test_thd_sums_harmonics_in_power():
    time = numpy.linspace(0.0, 2 / 20e3, 5000)
    value = (0.4 * numpy.sin(2 * math.pi * 20e3 * time)
             + 0.004 * numpy.sin(2 * math.pi * 40e3 * time)
             + 0.004 * numpy.sin(2 * math.pi * 180e3 * time))
    expected = 20 * math.log10(math.sqrt(2) * 0.004 / 0.4)
    assert measure.thd_dbc(time, value, 20e3) == pytest.approx(expected, abs=0.05)


def test_thd_uneven_time_steps():
    generator = numpy.random.default_rng(7)
    time = numpy.sort(generator.uniform(0.0, 3 / 20e3, 6000))
    value = 0.4 * numpy.sin(2 * math.pi * 20e3 * time) + 0.004 * numpy.sin(2 * math.pi * 60e3 * time)
    assert measure.thd_dbc(time, value, 20e3) == pytest.approx(-40.0, abs=0.1)


def test_thd_short_record_fails():
    time, value = sine_record(20e3, 0.4, 3, 0.004, periods=1)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(time, value, 20e3, periods=2)


def test_thd_flat_record_fails():
    time = numpy.linspace(0.0, 1e-4, 100)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(time, numpy.full(100, 0.9), 20e3)


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.dat", 2)


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "thd.dat"
    path.write_text("0 0.9\n1e-6 0.9x\n2e-6 0.9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_short_row_fails(tmp_path):
    path = tmp_path / "thd.dat"
    path.write_text("0 0.9\n1e-6\n2e-6 0.9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_not_finite_fails(tmp_path):
    path = tmp_path / "thd.dat"
    path.write_text("0 0.9\n1e-6 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_post_thd_prints_figure(tmp_path, monkeypatch, capsys):
    time, value = sine_record(20e3, 0.4, 3, 0.004)
    numpy.savetxt(tmp_path / "thd.dat", numpy.column_stack([time, value]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["thd", "thd.dat", "20e3"]) == 0
    assert capsys.readouterr().out.strip() == "thd_dbc = -40.000"


def test_post_fails_on_missing_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["thd", "thd.dat", "20e3"]) == 1
    assert post.main(["loop", "loop.dat"]) == 1
    assert post.main(["dr", "noise.txt"]) == 1


# ------------------------------------------------------------------------------
# Loop gain and phase margin
# ------------------------------------------------------------------------------

def two_pole_margin(gain, first_pole, second_pole):
    frequency = numpy.logspace(0, 9, 2000)
    loop = gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    return frequency, loop


def test_phase_margin_two_poles():
    frequency, loop = two_pole_margin(1e4, 100.0, 1e6)
    crossing = 0.786e6
    expected = 180 - math.degrees(math.atan(crossing / 100.0) + math.atan(crossing / 1e6))
    margin, unity = measure.phase_margin(frequency, loop)
    assert unity == pytest.approx(crossing, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)


def test_phase_margin_order_of_poles_does_not_matter():
    frequency, loop = two_pole_margin(1e4, 1e6, 100.0)
    reference, _ = measure.phase_margin(*two_pole_margin(1e4, 100.0, 1e6))
    assert measure.phase_margin(frequency, loop)[0] == pytest.approx(reference, abs=0.01)


def test_positive_feedback_fails():
    frequency, loop = two_pole_margin(1e4, 100.0, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -loop)


def test_loop_that_never_crosses_fails():
    frequency, loop = two_pole_margin(1e4, 100.0, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency[:200], loop[:200])


def solve_probe(forward, output_impedance, input_impedance, series, shunt):
    """Nodal solution of a loop with the probe: x driven through Zo, y loaded by Zi."""
    # Unknowns: v_x, v_y, i_probe (x to y through the series source).
    matrix = numpy.array([
        [-1 / output_impedance, forward / output_impedance, -1],
        [0, -1 / input_impedance, 1],
        [1, -1, 0],
    ], dtype=complex)
    rhs = numpy.array([-shunt, 0, series], dtype=complex)
    voltage_x, _, current = numpy.linalg.solve(matrix, rhs)
    return voltage_x, current


@pytest.mark.parametrize("forward", [-1000.0, -3.0 + 40.0j, -0.5])
def test_tian_formula_against_nodal_solution(forward):
    output_impedance, input_impedance = 150.0 + 20.0j, 9e3 - 2e3j
    voltage_run = solve_probe(forward, output_impedance, input_impedance, 1.0, 0.0)
    current_run = solve_probe(forward, output_impedance, input_impedance, 0.0, 1.0)
    expected = -forward * input_impedance / (input_impedance + output_impedance)
    gain = measure.tian_loop_gain(voltage_run[0], voltage_run[1], current_run[0], current_run[1])
    assert gain == pytest.approx(expected, rel=1e-9)


def test_tian_probe_on_ngspice_loop(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "loop_ideal.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "loop_ideal.sp"], cwd=tmp_path, check=True, capture_output=True)

    frequency = numpy.logspace(1, 8, 200001)
    s = 2j * math.pi * frequency
    input_impedance = 1 / (1 / 10e3 + s * 1e-9)
    loop = 1000 / (1 + s / (2 * math.pi * 1e3)) * input_impedance / (input_impedance + 100)
    expected_margin, expected_unity = measure.phase_margin(frequency, loop)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop", "loop_ideal.dat"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["phase_margin_deg"]) == pytest.approx(expected_margin, abs=0.5)
    assert float(printed["unity_gain_mhz"]) * 1e6 == pytest.approx(expected_unity, rel=0.02)


# ------------------------------------------------------------------------------
# Dynamic range
# ------------------------------------------------------------------------------

def test_dynamic_range_known_answer():
    assert measure.dynamic_range_db(8e-6, 50e3, 10e-6) == pytest.approx(89.03, abs=0.01)


def test_dynamic_range_halves_with_twice_the_noise():
    assert measure.dynamic_range_db(8e-6, -50e3, 20e-6) == pytest.approx(89.03 - 6.02, abs=0.01)


def test_dynamic_range_rejects_zero_noise():
    with pytest.raises(measure.MeasureError):
        measure.dynamic_range_db(8e-6, 50e3, 0.0)


def test_post_dr_garbled_fails(tmp_path, monkeypatch):
    (tmp_path / "noise.txt").write_text("noise_vrms = 1.0e-5\ntransimpedance_ohm = 5.0e4x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dr", "noise.txt"]) == 1


def test_post_dr_missing_value_fails(tmp_path, monkeypatch):
    (tmp_path / "noise.txt").write_text("noise_vrms = 1.0e-5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dr", "noise.txt"]) == 1


def test_post_dr_prints_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "noise.txt").write_text("noise_vrms = 1.000000e-05\ntransimpedance_ohm = 5.000000e+04\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dr", "noise.txt"]) == 0
    assert capsys.readouterr().out.strip() == "dr_db = 89.03"


# ------------------------------------------------------------------------------
# Thermal noise against 4kTR
# ------------------------------------------------------------------------------

def test_thermal_ratio_known_answer():
    # 1 kOhm at 125 C: 4kTR = 2.1988e-17 V^2/Hz
    density = math.sqrt(4 * 1.380649e-23 * 398.15 * 1e3)
    assert measure.thermal_ratio(density, 1e3, 125) == pytest.approx(1.0)


def test_thermal_ratio_silent_resistor_reads_zero():
    assert measure.thermal_ratio(0.0, 851.0, 27) == 0.0


def test_thermal_ratio_rejects_bad_inputs():
    with pytest.raises(measure.MeasureError):
        measure.thermal_ratio(1e-9, 0.0, 27)
    with pytest.raises(measure.MeasureError):
        measure.thermal_ratio(1e-9, 1e3, -300)


def test_post_thermal_needs_temperature(tmp_path, monkeypatch):
    (tmp_path / "bank_noise.txt").write_text("resistance_ohm = 1000\ndensity_v = 4.07e-09\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert post.main(["thermal", "bank_noise.txt"]) == 1
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    assert post.main(["thermal", "bank_noise.txt"]) == 1


def test_post_thermal_prints_figure(tmp_path, monkeypatch, capsys):
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    (tmp_path / "bank_noise.txt").write_text(f"resistance_ohm = 1000\ndensity_v = {density:.6e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["thermal", "bank_noise.txt"]) == 0
    assert capsys.readouterr().out.strip() == "thermal_ratio = 1.0000"


def test_post_thermal_missing_value_fails(tmp_path, monkeypatch):
    (tmp_path / "bank_noise.txt").write_text("resistance_ohm = 1000\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["thermal", "bank_noise.txt"]) == 1
