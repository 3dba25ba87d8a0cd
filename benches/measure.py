# ------------------------------------------------------------------------------
# measure.py   pulse, trim, linearity and noise figures
# ------------------------------------------------------------------------------
"""Figures computed from ngspice vectors. Every function raises MeasureError
on an input it cannot judge, so a bench never prints a figure it did not find."""

import math

import numpy

ELECTRON = 1.602176634e-19

CODE_MIN = 0
CODE_MAX = 15


class MeasureError(ValueError):
    pass


def _pair(first, second, names):
    """Two equal 1-D float vectors of 8 points or more, all finite."""
    first = numpy.asarray(first, dtype=float)
    second = numpy.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 8:
        raise MeasureError("%s must be equal 1-D vectors of 8 points or more" % names)
    if not (numpy.all(numpy.isfinite(first)) and numpy.all(numpy.isfinite(second))):
        raise MeasureError("%s hold nan or inf" % names)
    return first, second


def _vectors(time, value):
    time, value = _pair(time, value, "time and value")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


# ------------------------------------------------------------------------------
# Pulse shape
# ------------------------------------------------------------------------------

def baseline_before(time, value, arrival):
    """Mean over the last fifth of the time before the charge arrives."""
    time, value = _vectors(time, value)
    if not time[0] < arrival < time[-1]:
        raise MeasureError("arrival time outside the waveform")
    quiet = (time < arrival) & (time >= arrival - 0.2 * (arrival - time[0]))
    if numpy.count_nonzero(quiet) < 3:
        raise MeasureError("too few samples before the charge arrives")
    return float(numpy.mean(value[quiet]))


def pulse(time, value, arrival, settle=None):
    """Peak above baseline, peaking time, undershoot and tail of a positive
    pulse.

    The baseline is the mean over the last fifth of the time before the
    charge arrives. The peak is refined by a parabola through the three
    samples around the largest one. Undershoot is the deepest excursion below
    the baseline after the peak, as a share of the peak, in percent. The tail
    is the excursion of larger size, above or below the baseline, from five
    peaking times after the peak to the end, signed, in percent of the peak;
    a CR-RC^2 pulse alone has fallen under 0.2 % there. It is zero where the
    waveform ends before that."""
    time, value = _vectors(time, value)
    baseline = baseline_before(time, value, arrival)

    after = numpy.nonzero(time > arrival)[0]
    index = int(after[numpy.argmax(value[after])])
    if index in (after[0], after[-1]):
        raise MeasureError("no peak inside the waveform")
    t0, t1, t2 = time[index - 1:index + 2]
    v0, v1, v2 = value[index - 1:index + 2]
    peak_time, peak_value = _parabola_top(t0, t1, t2, v0, v1, v2)
    amplitude = peak_value - baseline
    if amplitude <= 0:
        raise MeasureError("pulse does not rise above its baseline")

    tail = time > peak_time
    if settle is not None:
        tail &= time <= settle
    lowest = float(numpy.min(value[tail])) if numpy.any(tail) else baseline
    undershoot = max(0.0, baseline - lowest) / amplitude * 100.0

    late = time >= peak_time + 5.0 * (peak_time - arrival)
    if settle is not None:
        late &= time <= settle
    excursion = value[late] - baseline
    tail_pct = 0.0
    if excursion.size:
        tail_pct = float(excursion[numpy.argmax(numpy.abs(excursion))]) / amplitude * 100.0

    return {
        "baseline": baseline,
        "amplitude": amplitude,
        "peaking_time": peak_time - arrival,
        "undershoot_pct": undershoot,
        "tail_pct": tail_pct,
    }


def _parabola_top(t0, t1, t2, v0, v1, v2):
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a >= 0:
        return t1, v1
    top = -b / (2 * a)
    if not t0 <= top <= t2:
        return t1, v1
    c = v1 - a * t1 * t1 - b * t1
    return top, a * top * top + b * top + c


# ------------------------------------------------------------------------------
# Peaking-time trim
# ------------------------------------------------------------------------------

def trim_code(tp_low, tp_high, target, code_low=CODE_MIN, code_high=CODE_MAX):
    """Code that brings the peaking time nearest to target.

    Every shaper time constant goes as 1/(k0 + code), so the peaking times at
    the two end codes fix k0 and the scale, and the code follows in closed
    form. Returns the rounded, clamped code and the unrounded one."""
    values = (tp_low, tp_high, target)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in values):
        raise MeasureError("peaking times and target must be positive numbers")
    if code_high <= code_low:
        raise MeasureError("code range is empty")
    if tp_high >= tp_low:
        raise MeasureError("peaking time does not fall as the code rises")

    span = code_high - code_low
    offset = span * tp_high / (tp_low - tp_high) - code_low
    scale = tp_low * (offset + code_low)
    exact = scale / target - offset
    code = int(math.floor(exact + 0.5))
    return min(code_high, max(code_low, code)), exact


def predicted_tp(tp_low, tp_high, code, code_low=CODE_MIN, code_high=CODE_MAX):
    """Peaking time at code, from the 1/(k0 + code) law through the end codes."""
    span = code_high - code_low
    offset = span * tp_high / (tp_low - tp_high) - code_low
    return tp_low * (offset + code_low) / (offset + code)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def inl_pct(charge, amplitude):
    """Largest deviation of the peaks from their least-squares line, in
    percent of full scale (the fitted peak at the largest charge)."""
    charge = numpy.asarray(charge, dtype=float)
    amplitude = numpy.asarray(amplitude, dtype=float)
    if charge.ndim != 1 or charge.shape != amplitude.shape or charge.size < 3:
        raise MeasureError("need three or more charges with one peak each")
    if not (numpy.all(numpy.isfinite(charge)) and numpy.all(numpy.isfinite(amplitude))):
        raise MeasureError("charge or peak holds nan or inf")
    if numpy.unique(charge).size != charge.size:
        raise MeasureError("charges repeat")
    slope, intercept = numpy.polyfit(charge, amplitude, 1)
    fit = slope * charge + intercept
    full_scale = slope * numpy.max(charge) + intercept
    if full_scale <= 0:
        raise MeasureError("fitted full scale is not positive")
    return float(numpy.max(numpy.abs(amplitude - fit)) / full_scale * 100.0)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def enc_electrons(frequency, density, gain):
    """Equivalent noise charge in electrons rms.

    density is the output noise spectral density in V/sqrt(Hz) over
    frequency, gain the output peak per electron of input charge in volts.
    The density is squared and integrated by the trapezoid rule."""
    frequency, density = _pair(frequency, density, "frequency and density")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must be positive and increase")
    if numpy.any(density < 0):
        raise MeasureError("noise density is negative")
    if not (math.isfinite(gain) and gain > 0):
        raise MeasureError("gain per electron must be positive")
    power = density * density
    total = float(numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(frequency)))
    return math.sqrt(total) / gain


def with_input_current_noise(output, referred, current_psd):
    """Output noise density with a white current noise added at the input.

    output is the output density in V/sqrt(Hz) and referred the same noise
    referred to the input current source in A/sqrt(Hz), both from one .noise
    run, so their ratio is the transfer from the input to the output.
    current_psd is the added noise in A^2/Hz, for example 2qI of the detector
    leakage, which an ideal current source does not make."""
    output, referred = _pair(output, referred, "output and referred noise")
    if numpy.any(output < 0) or numpy.any(referred <= 0):
        raise MeasureError("noise densities must be positive")
    if not (math.isfinite(current_psd) and current_psd >= 0):
        raise MeasureError("added current noise must be a non-negative number")
    transfer = output / referred
    return numpy.sqrt(output * output + current_psd * transfer * transfer)


def input_noise_density(output, referred, current_psd):
    """Output density in V/sqrt(Hz) of a white current noise at the input
    alone, the part that with_input_current_noise adds."""
    output, referred = _pair(output, referred, "output and referred noise")
    if numpy.any(output < 0) or numpy.any(referred <= 0):
        raise MeasureError("noise densities must be positive")
    if not (math.isfinite(current_psd) and current_psd >= 0):
        raise MeasureError("added current noise must be a non-negative number")
    return math.sqrt(current_psd) * output / referred


def gain_per_electron(amplitude, charge):
    if not (charge > 0 and amplitude > 0):
        raise MeasureError("charge and amplitude must be positive")
    return amplitude / (charge / ELECTRON)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def error_pct(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise MeasureError("reference must be a non-zero number")
    return abs(value - reference) / abs(reference) * 100.0
