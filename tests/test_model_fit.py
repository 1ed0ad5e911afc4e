# ==============================================================================
# test_model_fit.py    Known answers for the conveyor model fit
# ==============================================================================

import cmath
import math

import numpy
import pytest

from alembic import model_fit, ngspice

OMEGA = 2 * math.pi * model_fit.FREQUENCY


# ------------------------------------------------------------------------------
# Bank weights
# ------------------------------------------------------------------------------

def test_bank_weights_known_answer():
    resistance = {0: 6000.0, 1: 6200.0, 2: 6400.0, 4: 6800.0, 8: 7600.0, 16: 9200.0}
    assert model_fit.bank_weights(resistance) == [200.0, 400.0, 800.0, 1600.0, 3200.0]


def test_bank_weights_short_segment_shows():
    resistance = {0: 6000.0, 1: 6200.0, 2: 6400.0, 4: 6800.0, 8: 7600.0, 16: 8400.0}
    weights = model_fit.bank_weights(resistance)
    assert weights[4] / weights[3] == pytest.approx(1.5)


def test_bank_weights_missing_code_fails():
    with pytest.raises(model_fit.FitError, match="code 8"):
        model_fit.bank_weights({0: 6000.0, 1: 6200.0, 2: 6400.0, 4: 6800.0, 16: 9200.0})


# ------------------------------------------------------------------------------
# Lags
# ------------------------------------------------------------------------------

def one_pole(lag):
    return 1 / (1 + 1j * OMEGA * lag)


def test_x_transfer_recovers_gain_and_lag():
    r_x, load, lag, gain = 8000.0, 967.0 + 50j, 20e-9, 0.96
    v_y = 1.0 + 0.01j
    i_x = -gain * v_y * one_pole(lag) / (r_x + load)
    v_x = -i_x * load
    found_gain, phase = model_fit.x_transfer(v_y, v_x, i_x, r_x)
    assert found_gain == pytest.approx(gain / abs(1 + 1j * OMEGA * lag), rel=1e-9)
    assert model_fit.lag_from_phases([phase]) == pytest.approx(lag, rel=1e-9)


def test_z_lag_removes_the_load_divider():
    lag, gain, admittance, load = 30e-9, -0.99, 2e-8 + 6e-8j, 700 - 14000j
    i_x = 1e-4 * cmath.exp(0.3j)
    i_z = i_x * gain * one_pole(lag) / (1 + admittance * load)
    v_z = -i_z * load
    phase = model_fit.z_lag_phase(i_x, i_z, v_z, admittance, gain)
    assert model_fit.lag_from_phases([phase]) == pytest.approx(lag, rel=1e-9)


def test_z_lag_sign_of_gain_matters():
    i_x, lag, load = 1e-4, 30e-9, 700 - 14000j
    i_z = -i_x * one_pole(lag)
    v_z = -i_z * load
    assert model_fit.z_lag_phase(i_x, i_z, v_z, 0, -1.0) == pytest.approx(math.atan(OMEGA * lag))
    with pytest.raises(model_fit.FitError):
        model_fit.lag_from_phases([model_fit.z_lag_phase(i_x, i_z, v_z, 0, 1.0)])


def test_lag_is_the_mean_phase_in_both_orders():
    small, large = math.atan(OMEGA * 10e-9), math.atan(OMEGA * 40e-9)
    expected = math.tan((small + large) / 2) / OMEGA
    assert model_fit.lag_from_phases([small, large]) == pytest.approx(expected)
    assert model_fit.lag_from_phases([large, small]) == pytest.approx(expected)
    assert 10e-9 < expected < 40e-9


def test_lag_from_a_lead_fails():
    with pytest.raises(model_fit.FitError, match="one pole"):
        model_fit.lag_from_phases([-0.05])
    with pytest.raises(model_fit.FitError):
        model_fit.lag_from_phases([])


def test_zero_transfer_fails():
    with pytest.raises(model_fit.FitError, match="zero"):
        model_fit.excess_phase(1.0, 0)


# ------------------------------------------------------------------------------
# Cubic term
# ------------------------------------------------------------------------------

def test_cubic_gain_known_answer():
    current_x = numpy.linspace(-12e-6, 12e-6, 61)
    current_z = 0.98 * (current_x - 2e7 * current_x ** 3) + 3e-8
    linear, cubic = model_fit.cubic_gain(current_x, current_z)
    assert linear == pytest.approx(0.98, rel=1e-9)
    assert cubic == pytest.approx(-2e7, rel=1e-6)


def test_cubic_gain_flat_sweep_fails():
    with pytest.raises(model_fit.FitError, match="does not move"):
        model_fit.cubic_gain(numpy.zeros(10), numpy.linspace(0, 1, 10))
    with pytest.raises(model_fit.FitError, match="too few"):
        model_fit.cubic_gain([0, 1, 2], [0, 1, 2])


# ------------------------------------------------------------------------------
# Agreement and printed values
# ------------------------------------------------------------------------------

def test_worst_error_in_both_orders():
    transistor = {0: 400.0, 16: 300.0}
    assert model_fit.worst_error_pct(transistor, {0: 404.0, 16: 297.0}) == pytest.approx(1.0)
    assert model_fit.worst_error_pct(transistor, {0: 396.0, 16: 306.0}) == pytest.approx(2.0)


def test_worst_error_missing_code_fails():
    with pytest.raises(model_fit.FitError, match="codes differ"):
        model_fit.worst_error_pct({0: 400.0, 16: 300.0}, {0: 404.0})


def test_read_values_last_wins_and_skips_garble():
    text = "vcm_v = 0.8\nr_pin_0 = 6000\nr_pin_0 = 6100\nyp_re_0 = \nnoise line\nix_re_0 = 1e-4x\n"
    assert ngspice.read_values(text) == {"vcm_v": 0.8, "r_pin_0": 6100.0}


def test_complex_value_missing_part_fails():
    with pytest.raises(model_fit.FitError, match="yp_im_16"):
        model_fit.complex_value({"yp_re_16": 1.0}, "yp", 16)


def test_codes_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert model_fit.codes_to_compare() == (0, 16, 31)
    monkeypatch.setenv("SIGNOFF_CODE", "16")
    assert model_fit.codes_to_compare() == (16,)
    monkeypatch.setenv("SIGNOFF_CODE", "32")
    with pytest.raises(model_fit.FitError):
        model_fit.codes_to_compare()


def test_failure_lines():
    failed = ["Error: measure f3db", "f3db = failed", "meas ac f3db when vdb(vout)=90 failed!",
              "Error: Transient op failed, timestep too small", "Error: unknown subckt: x1 a b buf"]
    passed = ["Warning: Dynamic gmin stepping failed", "Note: True gmin stepping completed", "f3db_khz_0 = 414.3"]
    assert all(ngspice.FAILURE.search(line) for line in failed)
    assert not any(ngspice.FAILURE.search(line) for line in passed)


def test_x_bend_known_answer():
    current = numpy.linspace(-10e-6, 10e-6, 41)
    across = 9000 * current + 2e6 * current ** 2 - 3e10 * current ** 3
    volts_y = 0.8 - across / 0.96
    square, cube = model_fit.x_bend(volts_y, current, 0.8, 0.96)
    assert square == pytest.approx(2e6, rel=1e-6)
    assert cube == pytest.approx(-3e10, rel=1e-6)


def test_x_bend_flat_sweep_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.x_bend(numpy.linspace(0.7, 0.9, 10), numpy.zeros(10), 0.8, 0.96)
