# ------------------------------------------------------------------------------
# extract.py   model parameters from block waveforms
# ------------------------------------------------------------------------------
"""Figures of the behavioural model taken from simulated waveforms. As in
measure.py, every function raises MeasureError on an input it cannot judge."""

import math

import numpy

from measure import MeasureError, _vectors


def _figures(first, second, least, names):
    """Two equal 1-D float vectors of least points or more, all finite."""
    first = numpy.asarray(first, dtype=float)
    second = numpy.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < least:
        raise MeasureError("need %d or more %s in pairs" % (least, names))
    if not (numpy.all(numpy.isfinite(first)) and numpy.all(numpy.isfinite(second))):
        raise MeasureError("%s hold nan or inf" % names)
    return first, second


def _window(time, value, start, stop):
    time, value = _vectors(time, value)
    if not start < stop:
        raise MeasureError("window is empty")
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 8:
        raise MeasureError("fewer than 8 samples between %g and %g s" % (start, stop))
    return time[inside], value[inside]


# ------------------------------------------------------------------------------
# Exponential decay
# ------------------------------------------------------------------------------

def decay(time, value, start, stop):
    """Amplitude at start and time constant of an exponential decay toward
    zero, by a straight-line fit of log|value| over [start, stop]. The value
    must keep one sign and fall in size."""
    time, value = _window(time, value, start, stop)
    sign = numpy.sign(value[0])
    if sign == 0 or numpy.any(numpy.sign(value) != sign):
        raise MeasureError("value changes sign or touches zero inside the window")
    slope, intercept = numpy.polyfit(time - start, numpy.log(numpy.abs(value)), 1)
    if not slope < 0:
        raise MeasureError("value does not decay")
    return float(sign * math.exp(intercept)), float(-1.0 / slope)


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

def rise_delay(time, value, start, arrival, stop, step, tau_decay):
    """Mean delay of a step of size step, arriving at arrival and decaying
    afterwards with tau_decay, measured over [start, stop]:
    integral of (1 - value/(step exp(-(t - arrival)/tau_decay))), less the
    time from start to arrival. For a first-order rise this is its time
    constant."""
    time, value = _window(time, value, start, stop)
    if not start < arrival < stop:
        raise MeasureError("arrival outside the window")
    if step == 0 or not (math.isfinite(tau_decay) and tau_decay > 0):
        raise MeasureError("step must be non-zero and tau_decay positive")
    envelope = step * numpy.exp(-numpy.clip(time - arrival, 0, None) / tau_decay)
    missing = 1.0 - value / envelope
    area = float(numpy.sum(0.5 * (missing[1:] + missing[:-1]) * numpy.diff(time)))
    return area - (arrival - start)


def transferred_charge(time, current, start, stop):
    """Charge of current over [start, stop], trapezoid rule."""
    time, current = _window(time, current, start, stop)
    return float(numpy.sum(0.5 * (current[1:] + current[:-1]) * numpy.diff(time)))


def fast_ratio(charge_out, charge_in, ratio_dc, elapsed, tau_decay):
    """Fast charge ratio of a pole-zero network.

    The network passes ratio_fast times the input charge at once and then,
    as the feedback decays with tau_decay, (ratio_dc - ratio_fast) times it
    more. charge_out is what has passed elapsed seconds after the input."""
    if charge_in == 0 or not (elapsed > 0 and tau_decay > 0):
        raise MeasureError("charge, elapsed time and decay time must be non-zero")
    late = 1.0 - math.exp(-elapsed / tau_decay)
    if late >= 1.0:
        raise MeasureError("elapsed time too long against the decay time")
    return (charge_out / charge_in - ratio_dc * late) / (1.0 - late)


# ------------------------------------------------------------------------------
# Shaper
# ------------------------------------------------------------------------------

def half_width(time, value, baseline):
    """Width of a positive pulse at half its height above baseline, between
    the first and last samples at or above that level, each moved to the
    crossing by linear interpolation."""
    time, value = _vectors(time, value)
    height = float(numpy.max(value)) - baseline
    if not height > 0:
        raise MeasureError("pulse does not rise above its baseline")
    level = baseline + height / 2
    above = numpy.nonzero(value >= level)[0]
    first, last = int(above[0]), int(above[-1])
    if first == 0 or last == time.size - 1:
        raise MeasureError("pulse is cut off by the ends of the waveform")

    def crossing(inside, outside):
        fraction = (level - value[outside]) / (value[inside] - value[outside])
        return time[outside] + fraction * (time[inside] - time[outside])

    return float(crossing(last, last + 1) - crossing(first, first - 1))


def pole_count(width_ratio, least=2, most=10):
    """Number of equal real poles whose response to a charge impulse has the
    nearest ratio of half width to peaking time."""
    if not (math.isfinite(width_ratio) and width_ratio > 0 and 2 <= least < most):
        raise MeasureError("width ratio must be a positive number")
    best = None
    for poles in range(least, most + 1):
        order = poles - 1
        x = numpy.linspace(0.0, 8.0 * order + 20.0, 200001)
        shape = (x / order) ** order * numpy.exp(order - x)
        above = x[shape >= 0.5]
        ratio = (above[-1] - above[0]) / order
        if best is None or abs(ratio - width_ratio) < best[0]:
            best = (abs(ratio - width_ratio), poles)
    return best[1]


def trim_law(tau_low, tau_high, code_low=0, code_high=15):
    """Offset k0 of tau = tau_unit / (k0 + code), from the time constants at
    two codes."""
    if not (tau_low > 0 and tau_high > 0 and code_high > code_low):
        raise MeasureError("time constants must be positive and codes rising")
    if not tau_high < tau_low:
        raise MeasureError("time constant does not fall as the code rises")
    return (code_high * tau_high - code_low * tau_low) / (tau_low - tau_high)


def compression(linear, peaks):
    """Coefficients c2, c3 of peak = v (1 + c2 v + c3 v^2), v the linear
    peak, by least squares over two or more pairs."""
    linear, peaks = _figures(linear, peaks, 2, "linear and measured peaks")
    if numpy.any(linear <= 0) or numpy.any(peaks <= 0):
        raise MeasureError("peaks must be positive")
    if numpy.unique(linear).size != linear.size:
        raise MeasureError("linear peaks repeat")
    matrix = numpy.column_stack([linear, linear * linear])
    (c2, c3), *_ = numpy.linalg.lstsq(matrix, peaks / linear - 1.0, rcond=None)
    return float(c2), float(c3)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def wake_settling(time, offset, enable, band, first, second):
    """Settling of the output baseline after enable.

    offset is the output less its settled level. Returns the delay from
    enable after which the offset stays within band, the offset at that
    delay and the time constant of A exp(-t/tau), fitted by least squares
    over first to second seconds after enable on a logarithmic grid of tau
    from 0.1 to 100 times the window. A flat offset gives an amplitude of
    zero."""
    time, offset = _vectors(time, offset)
    if not (band > 0 and 0 < first < second and time[0] <= enable):
        raise MeasureError("band, fit window and enable out of order")
    if time[-1] < enable + second:
        raise MeasureError("waveform ends before the fit window")
    after = time >= enable
    outside = numpy.nonzero(after & (numpy.abs(offset) > band))[0]
    delay = float(time[outside[-1]] - enable) if outside.size else 0.0

    since, value = _window(time - enable, offset, first, second)

    def fit(taus):
        best = None
        for tau in taus:
            basis = numpy.exp(-(since - first) / tau)
            amplitude = float(numpy.dot(basis, value) / numpy.dot(basis, basis))
            residual = float(numpy.sum((value - amplitude * basis) ** 2))
            if best is None or residual < best[0]:
                best = (residual, amplitude, float(tau))
        return best

    # a coarse grid, then twice a finer one around its best point
    ratio = 10 ** (3 / 300)
    _, amplitude, tau = fit((second - first) * numpy.logspace(-1, 2, 301))
    for _ in range(2):
        _, amplitude, tau = fit(tau * numpy.logspace(-math.log10(ratio), math.log10(ratio), 101))
        ratio = ratio ** (2 / 100)
    return delay, amplitude * math.exp((first - delay) / tau), tau


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def largest_error_pct(model, reference):
    """Largest |model - reference| / |reference| over pairs, in percent."""
    model, reference = _figures(model, reference, 1, "model and reference figures")
    if numpy.any(reference == 0):
        raise MeasureError("reference figure is zero")
    return float(numpy.max(numpy.abs(model - reference) / numpy.abs(reference)) * 100.0)


def train_last(time, value, last, window, settled):
    """Last pulse of a train: its highest point within window after last,
    and the level just before last, both against the settled baseline."""
    time, value = _vectors(time, value)
    if not (time[0] < last and last + window <= time[-1] and window > 0):
        raise MeasureError("last arrival and window outside the waveform")
    inside = (time >= last) & (time <= last + window)
    before = numpy.nonzero(time < last)[0][-1]
    return {"peak": float(numpy.max(value[inside]) - settled),
            "before": float(value[before] - settled)}
