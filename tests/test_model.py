# ------------------------------------------------------------------------------
# test_model.py   testbenches and bench driver of the channel model
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
CASES = os.path.join(ROOT, "tests", "cases")
PARAMS = os.path.join(CASES, "model_params.txt")
RESIDUAL = os.path.join(CASES, "model_params_residual.txt")
STIMULUS = os.path.join(CASES, "model_stimulus.txt")

TOPS = ("channel_tb", "channel_reset_tb", "channel_bench")


def read_pairs(path):
    """Lines of a parameter or stimulus file as lists of words, comments removed."""
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split("#", 1)[0].split()
            if words:
                rows.append(words)
    return rows


def run(image, *plusargs):
    return subprocess.run(["vvp", "-n", image, *plusargs], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = {}
    for top in TOPS:
        image = str(folder / (top + ".vvp"))
        sources = [os.path.join(MODEL, "channel.sv"), os.path.join(MODEL, top + ".sv")]
        result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image, *sources],
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        built[top] = image
    return built


def assert_all_passed(result, top):
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert not [line for line in lines if line.startswith("FAIL")], result.stdout
    summary = [line for line in lines if re.fullmatch(r"%s: \d+ passed, \d+ failed" % top, line)]
    assert summary, result.stdout
    assert summary[-1].endswith(" 0 failed"), result.stdout
    assert int(summary[-1].split()[1]) > 0


# ------------------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------------------

def test_channel_tb(images):
    result = run(images["channel_tb"], "+params=" + PARAMS, "+residual=" + RESIDUAL)
    assert_all_passed(result, "channel_tb")


def test_channel_reset_tb(images):
    result = run(images["channel_reset_tb"], "+params=" + PARAMS)
    assert_all_passed(result, "channel_reset_tb")


def test_missing_name_fails(images, tmp_path):
    params = tmp_path / "params.txt"
    rows = [words for words in read_pairs(PARAMS) if words[0] != "tau_decay"]
    params.write_text("".join("%s %s\n" % (words[0], words[1]) for words in rows))
    result = run(images["channel_reset_tb"], "+params=%s" % params)
    assert result.returncode != 0
    assert "missing tau_decay" in result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Bench driver
# ------------------------------------------------------------------------------

def expected_peak(figures, charge, trim, arrival, enable):
    """Peak of out for one charge, with the input pole, the shaper and the
    compression of the model in continuous time and the wake-up level at the
    peak."""
    tau = figures["tau_unit"] / (figures["k0"] + trim)
    tau_rise = figures["tau_rise"]
    step = tau / 2000
    time = numpy.arange(0.0, 20 * tau, step)

    # shaper response to a charge impulse at pz, 1 at its peak
    order = int(figures["poles"]) - 1
    shaper = (time / tau / order) ** order * numpy.exp(order - time / tau)
    rise = numpy.exp(-time / tau_rise) / tau_rise
    shape = numpy.convolve(shaper, rise)[: time.size] * step
    index = int(numpy.argmax(shape))

    v = figures["gain"] * figures["ratio_cap"] * charge * shape[index]
    held = max(0.0, arrival + time[index] - enable - figures["wake_delay"])
    level = figures["wake_step"] * math.exp(-held / figures["wake_tau"])
    return figures["baseline"] + level + v * (1 + figures["compress2"] * v + figures["compress3"] * v * v)


def test_bench_wave_peak(images, tmp_path):
    wave = tmp_path / "wave.txt"
    result = run(images["channel_bench"], "+params=" + PARAMS, "+stimulus=" + STIMULUS, "+wave=%s" % wave)
    assert result.returncode == 0, result.stdout + result.stderr

    data = numpy.loadtxt(wave)
    time, out = data[:, 0], data[:, 1]
    assert numpy.all(numpy.isfinite(out))
    assert numpy.allclose(numpy.diff(time), 10e-9, rtol=1e-6)

    figures = {words[0]: float(words[1]) for words in read_pairs(PARAMS)}
    events = [(float(words[0]), words[1], float(words[2])) for words in read_pairs(STIMULUS)]
    enable = next(when for when, kind, value in events if kind == "pd" and value == 0)
    arrival, charge = next((when, value) for when, kind, value in events if kind == "charge")
    trim = [value for when, kind, value in events if kind == "trim" and when <= arrival][-1]

    assert numpy.all(out[time < enable] == figures["pd_level"])
    expected = expected_peak(figures, charge, trim, arrival, enable)
    assert out.max() == pytest.approx(expected, rel=2e-3)
    assert time[numpy.argmax(out)] > arrival


@pytest.mark.parametrize("lines", [
    ["1e-6 pd 0", "0.5e-6 trim 4", "2e-6 stop 0"],
    ["1e-6 pd 0", "2e-6 clock 1", "3e-6 stop 0"],
    ["1e-6 pd 0", "2e-6 trim 16", "3e-6 stop 0"],
    ["1e-6 pd"],
])
def test_bench_rejects_bad_stimulus(images, tmp_path, lines):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("\n".join(lines) + "\n")
    result = run(images["channel_bench"], "+params=" + PARAMS, "+stimulus=%s" % stimulus,
                 "+wave=%s" % (tmp_path / "wave.txt"))
    assert result.returncode != 0


def test_bench_five_poles(images, tmp_path):
    # the same channel with five equal poles peaks at 4 tau
    params = tmp_path / "params.txt"
    params.write_text("".join(line.replace("poles        3", "poles        5")
                              for line in open(PARAMS)))
    wave = tmp_path / "wave.txt"
    result = run(images["channel_bench"], "+params=%s" % params, "+stimulus=" + STIMULUS, "+wave=%s" % wave)
    assert result.returncode == 0, result.stdout + result.stderr

    data = numpy.loadtxt(wave)
    time, out = data[:, 0], data[:, 1]
    figures = {words[0]: float(words[1]) for words in read_pairs(str(params))}
    assert figures["poles"] == 5
    events = [(float(words[0]), words[1], float(words[2])) for words in read_pairs(STIMULUS)]
    enable = next(when for when, kind, value in events if kind == "pd" and value == 0)
    arrival, charge = next((when, value) for when, kind, value in events if kind == "charge")
    trim = [value for when, kind, value in events if kind == "trim" and when <= arrival][-1]

    tau = figures["tau_unit"] / (figures["k0"] + trim)
    assert out.max() == pytest.approx(expected_peak(figures, charge, trim, arrival, enable), rel=2e-3)
    assert time[numpy.argmax(out)] - arrival == pytest.approx(4 * tau + figures["tau_rise"], rel=0.03)


def test_model_refuses_fractional_poles(images, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(line.replace("poles        3", "poles        3.5")
                              for line in open(PARAMS)))
    result = run(images["channel_reset_tb"], "+params=%s" % params)
    assert result.returncode != 0
    assert "poles must be a whole number" in result.stdout + result.stderr
