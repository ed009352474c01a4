"""RF measurements"""
import cmath
import math

import numpy as np

T0_KELVIN = 290.0
KELVIN = 273.15


class MeasurementError(ValueError):
    """A measurement that is missing, garbled or physically impossible."""


def wrap_deg(angle):
    """Angle folded into (-180, 180]."""
    folded = math.fmod(angle + 180.0, 360.0)
    if folded <= 0.0:
        folded += 360.0
    return folded - 180.0


def finite_complex(value, what):
    if not isinstance(value, complex) and not isinstance(value, (int, float)):
        raise MeasurementError(f"{what}: {value!r} is not a number")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasurementError(f"{what}: {value!r} is not finite")
    return value


def s21(v_out_diff, v_source_diff):
    """S21 between equal 100 ohm ports, from the output voltage and the source EMF."""
    v_source_diff = finite_complex(v_source_diff, "source EMF")
    if v_source_diff == 0:
        raise MeasurementError("source EMF is zero")
    return 2.0 * finite_complex(v_out_diff, "output voltage") / v_source_diff


def s11(v_in_diff, v_source_diff):
    """S11 of the input port, from its voltage and the source EMF behind 100 ohm."""
    v_source_diff = finite_complex(v_source_diff, "source EMF")
    if v_source_diff == 0:
        raise MeasurementError("source EMF is zero")
    return 2.0 * finite_complex(v_in_diff, "input voltage") / v_source_diff - 1.0


def db20(value):
    magnitude = abs(finite_complex(value, "ratio"))
    if magnitude == 0:
        raise MeasurementError("zero magnitude has no dB value")
    return 20.0 * math.log10(magnitude)


def noise_figure_db(total_density, source_densities, temp_c):
    """Noise figure referred to 290 K from .noise output densities (V/sqrt(Hz)).

    The total density is the whole output noise, and the source densities are the output noise of
    each source resistor, all at the simulation temperature.
    """
    total = float(total_density) ** 2
    source = sum(float(density) ** 2 for density in source_densities)
    if not (math.isfinite(total) and math.isfinite(source)) or source <= 0.0:
        raise MeasurementError(f"noise densities {total_density!r}, {source_densities!r} are not usable")
    if total < source * (1.0 - 1e-9):
        raise MeasurementError("output noise is below the source's own share")
    kelvin = float(temp_c) + KELVIN
    if kelvin <= 0:
        raise MeasurementError(f"temperature {temp_c} C is below absolute zero")
    factor = 1.0 + (total - source) / (source * T0_KELVIN / kelvin)
    return 10.0 * math.log10(factor)


def phase_errors_deg(phasors, ideal_deg):
    """Phase error of each state, with the common offset removed."""
    if len(phasors) != len(ideal_deg) or not phasors:
        raise MeasurementError("phasors and ideal phases differ in number")
    raw = [wrap_deg(math.degrees(cmath.phase(finite_complex(value, "phasor"))) - ideal)
           for value, ideal in zip(phasors, ideal_deg)]
    offset = math.degrees(cmath.phase(sum(cmath.exp(1j * math.radians(error)) for error in raw)))
    return [wrap_deg(error - offset) for error in raw]


def rms(values):
    values = list(values)
    if not values:
        raise MeasurementError("no values")
    return math.sqrt(sum(value * value for value in values) / len(values))


def phase_rms_deg(phasors, ideal_deg):
    return rms(phase_errors_deg(phasors, ideal_deg))


def gain_errors_db(phasors):
    """Gain of each state in dB, with the mean gain removed."""
    gains = [db20(value) for value in phasors]
    mean = sum(gains) / len(gains)
    return [gain - mean for gain in gains]


def gain_rms_db(phasors):
    return rms(gain_errors_db(phasors))


def mean_gain_db(phasors):
    gains = [db20(value) for value in phasors]
    return sum(gains) / len(gains)


def per_state_difference(model_phasors, transistor_phasors):
    """RMS over the states of the model's phase and gain less the transistors', each less its common offset.

    The phase offset is the circular mean of the per-state differences and the gain offset their mean in dB.
    """
    if len(model_phasors) != len(transistor_phasors) or not model_phasors:
        raise MeasurementError("the model and the transistors give different numbers of states")
    transistor_deg = [math.degrees(cmath.phase(finite_complex(value, "transistor phasor"))) for value in transistor_phasors]
    gains = [db20(predicted) - db20(measured) for predicted, measured in zip(model_phasors, transistor_phasors)]
    mean = sum(gains) / len(gains)
    return phase_rms_deg(model_phasors, transistor_deg), rms(gain - mean for gain in gains)


def worst(values, key=None):
    """(index, value) of the largest value, or of the largest key(value)."""
    values = list(values)
    if not values:
        raise MeasurementError("nothing to pick the worst of")
    key = key or (lambda value: value)
    index = max(range(len(values)), key=lambda position: key(values[position]))
    return index, values[index]


def tone_phasor(times, values, freq, start, stop):
    """Phasor P of a tone such that v(t) = Re(P exp(j 2 pi f t)) over [start, stop], by least squares."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise MeasurementError("time and value columns differ in length")
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 8:
        raise MeasurementError(f"too few samples in the window {start} to {stop} s")
    omega = 2.0 * math.pi * freq
    window_times, window_values = times[inside], values[inside]
    if window_times[-1] - window_times[0] < 0.9 / freq * 2:
        raise MeasurementError("the window holds fewer than two periods")
    basis = np.column_stack([np.cos(omega * window_times), np.sin(omega * window_times), np.ones_like(window_times)])
    (cos_part, sin_part, _), *_ = np.linalg.lstsq(basis, window_values, rcond=None)
    if not (math.isfinite(cos_part) and math.isfinite(sin_part)):
        raise MeasurementError("tone fit did not converge")
    return complex(cos_part, -sin_part)


def read_columns(path, count, skip=0):
    """Rows of numbers from an ngspice wrdata file with exactly count columns, after skip lines."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if number <= skip:
                continue
            words = line.split()
            if not words:
                continue
            if len(words) != count:
                raise MeasurementError(f"{path}:{number}: expected {count} columns, found {len(words)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from None
    if not rows:
        raise MeasurementError(f"{path} holds no data")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise MeasurementError(f"{path} holds a value that is not finite")
    return data


def print_figures(values):
    """Print each figure as 'name = value', the form that the sign-off tool reads, floats to four places."""
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
