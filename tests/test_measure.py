# ------------------------------------------------------------------------------
# test_measure.py   known answers for the bench measurements
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402

TAU = 0.5e-6
ARRIVAL = 2e-6


def crrc2(time, amplitude=0.4, tau=TAU, arrival=ARRIVAL, baseline=0.5):
    """CR-RC^2 response to a charge impulse, peak amplitude at 2 tau."""
    t = numpy.clip(time - arrival, 0, None)
    shape = (t / tau) ** 2 / 2 * numpy.exp(-t / tau) / (2 * math.exp(-2))
    return baseline + amplitude * shape


def grid(stop=12e-6, step=4e-9):
    return numpy.arange(0, stop, step)


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------

def test_pulse_known_shape():
    time = grid()
    shape = measure.pulse(time, crrc2(time), ARRIVAL)
    assert shape["peaking_time"] == pytest.approx(2 * TAU, rel=2e-3)
    assert shape["amplitude"] == pytest.approx(0.4, rel=1e-4)
    assert shape["baseline"] == pytest.approx(0.5, abs=1e-9)
    assert shape["undershoot_pct"] == pytest.approx(0.0, abs=1e-9)


def test_pulse_tau_doubled_gives_double_peaking_time():
    time = grid(stop=20e-6)
    shape = measure.pulse(time, crrc2(time, tau=2 * TAU), ARRIVAL)
    assert shape["peaking_time"] == pytest.approx(4 * TAU, rel=2e-3)


def test_pulse_undershoot_of_known_depth():
    # a dip of 3 % of the peak, long after the pulse has decayed
    time = grid(stop=20e-6)
    dip = numpy.where((time > 10e-6) & (time < 12e-6), -0.012, 0.0)
    shape = measure.pulse(time, crrc2(time) + dip, ARRIVAL)
    assert shape["undershoot_pct"] == pytest.approx(3.0, rel=1e-3)


def test_pulse_overshoot_above_baseline_is_no_undershoot():
    time = grid(stop=20e-6)
    bump = numpy.where((time > 10e-6) & (time < 12e-6), 0.012, 0.0)
    shape = measure.pulse(time, crrc2(time) + bump, ARRIVAL)
    assert shape["undershoot_pct"] == pytest.approx(0.0, abs=1e-3)


def test_pulse_tail_of_either_sign():
    # a step of 2 % of the peak from 8 us on, above and below the baseline;
    # the CR-RC^2 shape itself adds under 0.2 % there
    time = grid()
    step = numpy.where(time > 7.5e-6, 0.008, 0.0)
    above = measure.pulse(time, crrc2(time) + step, ARRIVAL)
    below = measure.pulse(time, crrc2(time) - step, ARRIVAL)
    assert above["tail_pct"] == pytest.approx(2.0, abs=0.2)
    assert below["tail_pct"] == pytest.approx(-2.0, abs=0.2)
    assert measure.pulse(time, crrc2(time), ARRIVAL)["tail_pct"] == pytest.approx(0.0, abs=0.2)


def test_pulse_tail_takes_the_larger_excursion_in_either_order():
    time = grid()
    small = numpy.where((time > 8.5e-6) & (time < 9.5e-6), 0.004, 0.0)
    large = numpy.where((time > 10.5e-6) & (time < 11.5e-6), -0.008, 0.0)
    assert measure.pulse(time, crrc2(time) + small + large, ARRIVAL)["tail_pct"] == pytest.approx(-2.0, abs=0.2)
    early = numpy.where((time > 8.5e-6) & (time < 9.5e-6), -0.008, 0.0)
    late = numpy.where((time > 10.5e-6) & (time < 11.5e-6), 0.004, 0.0)
    assert measure.pulse(time, crrc2(time) + early + late, ARRIVAL)["tail_pct"] == pytest.approx(-2.0, abs=0.2)
    mirrored = measure.pulse(time, crrc2(time) - early - late, ARRIVAL)["tail_pct"]
    assert mirrored == pytest.approx(2.0, abs=0.2)


def test_pulse_negative_going_signal_fails():
    time = grid()
    with pytest.raises(measure.MeasureError):
        measure.pulse(time, 1.0 - crrc2(time), ARRIVAL)


def test_pulse_flat_signal_fails():
    time = grid()
    with pytest.raises(measure.MeasureError):
        measure.pulse(time, numpy.full_like(time, 0.5), ARRIVAL)


def test_pulse_garbled_input_fails():
    time = grid()
    value = crrc2(time)
    value[100] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.pulse(time, value, ARRIVAL)
    with pytest.raises(measure.MeasureError):
        measure.pulse(time[:-1], crrc2(time), ARRIVAL)
    with pytest.raises(measure.MeasureError):
        measure.pulse([], [], ARRIVAL)
    with pytest.raises(measure.MeasureError):
        measure.pulse(time, crrc2(time), 20e-6)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, scale", [(20, 28e-6), (20, 36e-6), (26, 28e-6)])
def test_trim_code_recovers_law(offset, scale):
    tp = lambda code: scale / (offset + code)
    code, exact = measure.trim_code(tp(0), tp(15), 0.994e-6)
    assert exact == pytest.approx(scale / 0.994e-6 - offset, rel=1e-9)
    assert code == min(15, max(0, round(exact)))
    assert measure.predicted_tp(tp(0), tp(15), 7) == pytest.approx(tp(7), rel=1e-12)


def test_trim_code_clamps_both_ends():
    slow = lambda code: 60e-6 / (20 + code)
    fast = lambda code: 12e-6 / (20 + code)
    assert measure.trim_code(slow(0), slow(15), 0.994e-6)[0] == 15
    assert measure.trim_code(fast(0), fast(15), 0.994e-6)[0] == 0


def test_trim_code_swapped_ends_fail():
    tp = lambda code: 28e-6 / (20 + code)
    with pytest.raises(measure.MeasureError):
        measure.trim_code(tp(15), tp(0), 0.994e-6)


def test_trim_code_garbled_input_fails():
    for bad in ((float("nan"), 1e-6, 1e-6), (1.2e-6, -1e-6, 1e-6), (1.2e-6, 0.9e-6, 0.0)):
        with pytest.raises(measure.MeasureError):
            measure.trim_code(*bad)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def test_inl_of_straight_line_is_zero():
    charge = numpy.linspace(0, 30e-15, 7)
    assert measure.inl_pct(charge, 1.5e13 * charge) == pytest.approx(0.0, abs=1e-9)


def test_inl_of_known_bow():
    # peak = a x (1 - b x) at x = 0, 1/6 .. 1: the best line is a((1 - b) x + 5b/36),
    # so the largest residual is 5ab/36 at both ends and full scale a(1 - 31b/36)
    charge = numpy.linspace(0, 30e-15, 7)
    bow = 0.02
    peak = 0.45 * (charge / 30e-15) * (1 - bow * charge / 30e-15)
    expected = (5 * bow / 36) / (1 - 31 * bow / 36) * 100
    assert measure.inl_pct(charge, peak) == pytest.approx(expected, rel=1e-9)
    assert measure.inl_pct(charge, peak * 2) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_picks_largest_deviation_of_either_sign(sign):
    charge = numpy.linspace(0, 30e-15, 7)
    peak = 1.5e13 * charge
    peak[2] += sign * 0.004
    peak[5] -= sign * 0.002
    forward = measure.inl_pct(charge, peak)
    backward = measure.inl_pct(charge[::-1], peak[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)
    assert 0.6 < forward < 1.0


def test_inl_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.inl_pct([0, 1e-15], [0, 0.1])
    with pytest.raises(measure.MeasureError):
        measure.inl_pct([0, 1e-15, 1e-15], [0, 0.1, 0.1])
    with pytest.raises(measure.MeasureError):
        measure.inl_pct([0, 1e-15, 2e-15], [0, numpy.nan, 0.2])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def crrc2_noise(white_current, tau=TAU, feedback=400e-15, gain=10.0):
    """Output density and peak per electron for a white current noise at the
    input of an ideal charge amplifier with CR-RC^2 shaping."""
    frequency = numpy.logspace(2, 10, 4000)
    response = gain * tau / feedback / (1 + (2j * math.pi * frequency * tau)) ** 3
    density = math.sqrt(white_current) * numpy.abs(response)
    per_electron = gain * measure.ELECTRON * 2 * math.exp(-2) / feedback
    return frequency, density, per_electron


def test_enc_of_leakage_shot_noise():
    # 2qI at 1 nA through CR-RC^2 at 1 us peaking time: 89 electrons
    frequency, density, per_electron = crrc2_noise(3.2e-28)
    assert measure.enc_electrons(frequency, density, per_electron) == pytest.approx(89.3, rel=0.01)


def test_enc_scales_with_square_root_of_noise_and_peaking_time():
    base = measure.enc_electrons(*crrc2_noise(3.2e-28))
    assert measure.enc_electrons(*crrc2_noise(4 * 3.2e-28)) == pytest.approx(2 * base, rel=1e-3)
    assert measure.enc_electrons(*crrc2_noise(3.2e-28, tau=2 * TAU)) == pytest.approx(
        math.sqrt(2) * base, rel=0.01)


def test_enc_garbled_input_fails():
    frequency, density, per_electron = crrc2_noise(3.2e-28)
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons(frequency[::-1], density, per_electron)
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons(frequency, density, 0.0)
    broken = density.copy()
    broken[10] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons(frequency, broken, per_electron)
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons(frequency[:5], density[:5], per_electron)


def test_input_current_noise_adds_in_power():
    # output density 3 units, transfer 2 V/A, added 4 A^2/Hz: sqrt(9 + 16) = 5
    output = numpy.full(16, 3.0)
    referred = numpy.full(16, 1.5)
    assert measure.with_input_current_noise(output, referred, 4.0) == pytest.approx(numpy.full(16, 5.0))
    assert measure.with_input_current_noise(output, referred, 0.0) == pytest.approx(output)


def test_input_noise_density_is_the_added_part():
    output = numpy.full(16, 3.0)
    referred = numpy.full(16, 1.5)
    added = measure.input_noise_density(output, referred, 4.0)
    assert added == pytest.approx(numpy.full(16, 4.0))
    total = measure.with_input_current_noise(output, referred, 4.0)
    assert total ** 2 == pytest.approx(output ** 2 + added ** 2)
    with pytest.raises(measure.MeasureError):
        measure.input_noise_density(output, numpy.zeros(16), 4.0)
    with pytest.raises(measure.MeasureError):
        measure.input_noise_density(output, referred, float("nan"))


def test_leakage_shot_noise_through_the_transfer_gives_89_electrons():
    # silent devices, so the whole ENC is the detector's 2qI at 1 nA
    frequency, shot_density, per_electron = crrc2_noise(3.2e-28)
    transfer = shot_density / math.sqrt(3.2e-28)
    output = 1e-6 * shot_density
    referred = output / transfer
    density = measure.with_input_current_noise(output, referred, 3.2e-28)
    assert measure.enc_electrons(frequency, density, per_electron) == pytest.approx(89.3, rel=0.01)


def test_input_current_noise_garbled_input_fails():
    output = numpy.full(16, 3.0)
    referred = numpy.full(16, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.with_input_current_noise(output, referred[:8], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.with_input_current_noise(output, numpy.zeros(16), 1.0)
    with pytest.raises(measure.MeasureError):
        measure.with_input_current_noise(output, referred, -1.0)
    broken = output.copy()
    broken[3] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.with_input_current_noise(broken, referred, 1.0)


def test_gain_per_electron():
    assert measure.gain_per_electron(0.48, 30e-15) == pytest.approx(0.48 / 187245, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.gain_per_electron(-0.48, 30e-15)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def test_error_pct_both_signs():
    assert measure.error_pct(1.01, 1.0) == pytest.approx(1.0)
    assert measure.error_pct(0.99, 1.0) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.error_pct(1.0, 0.0)


def test_baseline_before_a_drifting_quiet_run():
    time = numpy.linspace(0.0, 10e-6, 1001)
    value = 0.6 + 1e-3 * numpy.clip(time - 5e-6, 0.0, None) / 1e-6
    assert measure.baseline_before(time, value, 2e-6) == pytest.approx(0.6)
    with pytest.raises(measure.MeasureError):
        measure.pulse(time, value, 2e-6)
