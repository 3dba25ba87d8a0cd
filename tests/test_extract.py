# ------------------------------------------------------------------------------
# test_extract.py   known answers for the model parameter extraction
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import extract  # noqa: E402
from measure import MeasureError  # noqa: E402

TIME = numpy.arange(0, 12e-6, 4e-9)


# ------------------------------------------------------------------------------
# Decay
# ------------------------------------------------------------------------------

def test_decay_known_exponential():
    value = -4e-3 * numpy.exp(-TIME / 29e-6)
    amplitude, tau = extract.decay(TIME, value, 2e-6, 11e-6)
    assert tau == pytest.approx(29e-6, rel=1e-6)
    assert amplitude == pytest.approx(-4e-3 * math.exp(-2e-6 / 29e-6), rel=1e-6)


def test_decay_halved_time_constant():
    _, slow = extract.decay(TIME, numpy.exp(-TIME / 4e-6), 1e-6, 8e-6)
    _, fast = extract.decay(TIME, numpy.exp(-TIME / 2e-6), 1e-6, 8e-6)
    assert slow == pytest.approx(2 * fast, rel=1e-6)


def test_decay_refuses_growth_and_sign_change():
    with pytest.raises(MeasureError):
        extract.decay(TIME, numpy.exp(TIME / 4e-6), 1e-6, 8e-6)
    with pytest.raises(MeasureError):
        extract.decay(TIME, numpy.cos(TIME / 1e-6), 1e-6, 8e-6)


def test_decay_refuses_short_window():
    with pytest.raises(MeasureError):
        extract.decay(TIME, numpy.exp(-TIME / 4e-6), 1e-6, 1.01e-6)


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

def test_rise_delay_of_first_order_step():
    arrival = 2e-6
    t = numpy.clip(TIME - arrival, 0, None)
    value = -5e-3 * (1 - numpy.exp(-t / 30e-9)) * numpy.exp(-t / 29e-6)
    delay = extract.rise_delay(TIME, value, 1.8e-6, arrival, 3e-6, -5e-3, 29e-6)
    assert delay == pytest.approx(30e-9, rel=0.02)


def test_rise_delay_doubles_with_time_constant():
    arrival = 2e-6
    t = numpy.clip(TIME - arrival, 0, None)
    short = extract.rise_delay(TIME, 1 - numpy.exp(-t / 40e-9), 1.8e-6, arrival, 3e-6, 1.0, 1.0)
    long = extract.rise_delay(TIME, 1 - numpy.exp(-t / 80e-9), 1.8e-6, arrival, 3e-6, 1.0, 1.0)
    assert long == pytest.approx(2 * short, rel=0.02)


def test_transferred_charge_of_known_pulse():
    current = numpy.where((TIME > 2e-6) & (TIME < 3e-6), -1e-7, 0.0)
    assert extract.transferred_charge(TIME, current, 1e-6, 5e-6) == pytest.approx(-1e-13, rel=0.01)


def test_fast_ratio_recovers_both_ratios():
    # 55 at once, 60 in all, 30 % of the slow part passed
    tau, elapsed = 29e-6, 29e-6 * -math.log(0.7)
    charge_out = 2e-15 * (55 + (60 - 55) * 0.3)
    assert extract.fast_ratio(charge_out, 2e-15, 60, elapsed, tau) == pytest.approx(55, rel=1e-9)


def test_fast_ratio_refuses_zero_charge():
    with pytest.raises(MeasureError):
        extract.fast_ratio(1e-13, 0.0, 60, 1e-6, 29e-6)


# ------------------------------------------------------------------------------
# Shaper
# ------------------------------------------------------------------------------

def poles_pulse(time, poles, tau, arrival=2e-6, height=0.3, baseline=0.6):
    order = poles - 1
    t = numpy.clip(time - arrival, 0, None) / tau
    return baseline + height * (t / order) ** order * numpy.exp(order - t)


def test_half_width_of_known_pulse():
    # three poles: half width 1.6973 times the peaking time of 2 tau
    time = numpy.arange(0, 12e-6, 1e-9)
    width = extract.half_width(time, poles_pulse(time, 3, 0.5e-6), 0.6)
    assert width == pytest.approx(1.6973 * 1e-6, rel=1e-3)


def test_half_width_refuses_cut_pulse():
    time = numpy.arange(0, 2.5e-6, 1e-9)
    with pytest.raises(MeasureError):
        extract.half_width(time, poles_pulse(time, 3, 0.5e-6), 0.6)


@pytest.mark.parametrize("poles", [3, 5, 7])
def test_pole_count_recovers_known_order(poles):
    time = numpy.arange(0, 20e-6, 1e-9)
    tau = 1e-6 / (poles - 1)
    width = extract.half_width(time, poles_pulse(time, poles, tau), 0.6)
    assert extract.pole_count(width / 1e-6) == poles


def test_pole_count_refuses_garbled_ratio():
    with pytest.raises(MeasureError):
        extract.pole_count(float("nan"))
    with pytest.raises(MeasureError):
        extract.pole_count(-1.2)


def test_trim_law_known_offset():
    k0, unit = 27.0, 16e-6
    assert extract.trim_law(unit / k0, unit / (k0 + 15)) == pytest.approx(k0, rel=1e-9)


def test_trim_law_refuses_swapped_ends():
    with pytest.raises(MeasureError):
        extract.trim_law(16e-6 / 42, 16e-6 / 27)


def test_compression_known_coefficients():
    linear = numpy.array([0.2, 0.4, 0.7])
    peaks = linear * (1 - 0.03 * linear + 0.02 * linear ** 2)
    c2, c3 = extract.compression(linear, peaks)
    assert c2 == pytest.approx(-0.03, abs=1e-9)
    assert c3 == pytest.approx(0.02, abs=1e-9)


def test_compression_sign_of_expansion():
    linear = numpy.array([0.3, 0.6])
    c2, _ = extract.compression(linear, linear * (1 + 0.05 * linear))
    assert c2 == pytest.approx(0.05, abs=1e-9)


def test_compression_refuses_garbled_input():
    with pytest.raises(MeasureError):
        extract.compression([0.2], [0.2])
    with pytest.raises(MeasureError):
        extract.compression([0.2, numpy.nan], [0.2, 0.4])
    with pytest.raises(MeasureError):
        extract.compression([0.2, 0.4], [0.2, -0.4])


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def wake_offset(time, enable=1e-6, delay=12e-6, step=6e-3, tau=11e-6):
    after = time - enable - delay
    return numpy.where(after < 0, 0.5, step * numpy.exp(-numpy.clip(after, 0, None) / tau))


def test_wake_settling_known_exponential():
    time = numpy.arange(0, 45e-6, 4e-9)
    delay, step, tau = extract.wake_settling(time, wake_offset(time), 1e-6, 0.01, 15e-6, 40e-6)
    assert delay == pytest.approx(12e-6, abs=8e-9)
    assert tau == pytest.approx(11e-6, rel=1e-3)
    assert step == pytest.approx(6e-3, rel=2e-3)


def test_wake_settling_negative_offset():
    time = numpy.arange(0, 45e-6, 4e-9)
    _, step, tau = extract.wake_settling(time, wake_offset(time, step=-6e-3), 1e-6, 0.01, 15e-6, 40e-6)
    assert step == pytest.approx(-6e-3, rel=2e-3)
    assert tau == pytest.approx(11e-6, rel=1e-3)


def test_wake_settling_flat_offset_has_no_step():
    time = numpy.arange(0, 45e-6, 4e-9)
    delay, step, _ = extract.wake_settling(time, numpy.zeros_like(time), 1e-6, 0.01, 15e-6, 40e-6)
    assert delay == 0.0
    assert step == 0.0


def test_wake_settling_refuses_short_wave_and_bad_window():
    short = numpy.arange(0, 30e-6, 4e-9)
    with pytest.raises(MeasureError):
        extract.wake_settling(short, wake_offset(short), 1e-6, 0.01, 15e-6, 40e-6)
    time = numpy.arange(0, 45e-6, 4e-9)
    with pytest.raises(MeasureError):
        extract.wake_settling(time, wake_offset(time), 1e-6, 0.01, 40e-6, 15e-6)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_largest_error_in_both_orders():
    model = [0.101, 0.297, 0.5]
    reference = [0.1, 0.3, 0.5]
    assert extract.largest_error_pct(model, reference) == pytest.approx(1.0, rel=1e-9)
    assert extract.largest_error_pct(model[::-1], reference[::-1]) == pytest.approx(1.0, rel=1e-9)


def test_largest_error_sign_does_not_hide():
    assert extract.largest_error_pct([0.97], [1.0]) == pytest.approx(3.0, rel=1e-9)
    assert extract.largest_error_pct([1.03], [1.0]) == pytest.approx(3.0, rel=1e-9)


def test_largest_error_refuses_garbled_input():
    with pytest.raises(MeasureError):
        extract.largest_error_pct([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        extract.largest_error_pct([1.0], [0.0])
    with pytest.raises(MeasureError):
        extract.largest_error_pct([], [])


# ------------------------------------------------------------------------------
# Pulse train
# ------------------------------------------------------------------------------

def test_train_last_known_pile_up():
    time = numpy.arange(0, 30e-6, 4e-9)
    value = 0.5 + 0.01 * (time >= 10e-6) + 0.3 * numpy.exp(-((time - 22e-6) / 0.3e-6) ** 2)
    figures = extract.train_last(time, value, 20e-6, 5e-6, 0.5)
    assert figures["peak"] == pytest.approx(0.31, rel=1e-4)
    assert figures["before"] == pytest.approx(0.01, rel=1e-6)


def test_train_last_negative_baseline_shift():
    time = numpy.arange(0, 30e-6, 4e-9)
    value = 0.5 - 0.02 * (time >= 10e-6)
    assert extract.train_last(time, value, 20e-6, 5e-6, 0.5)["before"] == pytest.approx(-0.02, rel=1e-6)


def test_train_last_refuses_window_past_end():
    time = numpy.arange(0, 30e-6, 4e-9)
    with pytest.raises(MeasureError):
        extract.train_last(time, numpy.zeros_like(time), 28e-6, 5e-6, 0.0)
