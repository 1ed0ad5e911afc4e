# ==============================================================================
# measure.py    Figures computed from ngspice data files
# ==============================================================================

import math

import numpy


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def read_columns(path, columns):
    """Read a whitespace table written by ngspice's wrdata, exactly `columns` wide."""
    rows = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error

    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where {columns} are expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    return numpy.array(rows)


# ------------------------------------------------------------------------------
# Harmonic distortion
# ------------------------------------------------------------------------------

def harmonic_amplitudes(time, value, frequency, periods=2, harmonics=9, points=2048):
    """Amplitudes of harmonics 1..harmonics over the last whole periods of a record."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")

    span = periods / frequency
    start = time[-1] - span
    if start < time[0] - 1e-12 * span:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")

    # Coherent sampling over whole periods, so no window is needed.
    samples = points * periods
    grid = start + span * numpy.arange(samples) / samples
    uniform = numpy.interp(grid, time, value)
    spectrum = numpy.fft.rfft(uniform) / samples
    bins = periods * numpy.arange(1, harmonics + 1)
    return 2.0 * numpy.abs(spectrum[bins])


def thd_dbc(time, value, frequency, periods=2, harmonics=9):
    """THD of harmonics 2..harmonics against the fundamental, in dBc."""
    amplitudes = harmonic_amplitudes(time, value, frequency, periods, harmonics)
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the record")
    distortion = math.sqrt(float(numpy.sum(amplitudes[1:] ** 2)))
    if distortion == 0:
        raise MeasureError("no harmonic content at all, which no simulation gives")
    return 20.0 * math.log10(distortion / fundamental)


# ------------------------------------------------------------------------------
# Loop gain by Tian's probe
# ------------------------------------------------------------------------------

def tian_loop_gain(voltage_run_v, voltage_run_i, current_run_v, current_run_i):
    """Loop gain from the probe node's voltage and the probe source's current in both runs.

    The first run drives the series source (ac 1) and the second the shunt current
    source into the driven side (ac 1). The loop gain is positive at DC for negative
    feedback.
    """
    q = (2.0 * (voltage_run_i * current_run_v - voltage_run_v * current_run_i)
         + voltage_run_v + current_run_i)
    return q / (1.0 - q)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain, positive at DC."""
    frequency = numpy.asarray(frequency, dtype=float)
    loop_gain = numpy.asarray(loop_gain, dtype=complex)
    magnitude = numpy.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the first frequency is not above 1")
    if numpy.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the first frequency: the feedback is not negative")

    below = numpy.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below 1 in the swept range")
    upper = below[0]
    lower = upper - 1

    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop_gain)))
    share = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    log_crossing = math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower]))
    crossing_phase = phase[lower] + share * (phase[upper] - phase[lower])
    return 180.0 + crossing_phase, math.exp(log_crossing)


# ------------------------------------------------------------------------------
# Dynamic range
# ------------------------------------------------------------------------------

def dynamic_range_db(full_scale_peak, transimpedance, noise_rms):
    """Full-scale sine at the output against the integrated output noise, in dB."""
    if full_scale_peak <= 0 or noise_rms <= 0:
        raise MeasureError("full scale and noise must be positive")
    if transimpedance == 0:
        raise MeasureError("zero transimpedance")
    signal_rms = full_scale_peak * abs(transimpedance) / math.sqrt(2.0)
    return 20.0 * math.log10(signal_rms / noise_rms)


BOLTZMANN = 1.380649e-23


def thermal_ratio(density, resistance, temperature_c):
    """Measured noise power density against 4kTR at the given temperature."""
    if resistance <= 0:
        raise MeasureError("resistance must be positive")
    if temperature_c <= -273.15:
        raise MeasureError("temperature below absolute zero")
    return density ** 2 / (4.0 * BOLTZMANN * (temperature_c + 273.15) * resistance)
