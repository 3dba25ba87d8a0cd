# ------------------------------------------------------------------------------
# model.py   behavioural model against the transistors
# ------------------------------------------------------------------------------
"""Block simulations of the channel at one corner give the parameters of the
real-number model (model/channel.sv). The model then runs in Icarus and its
peaks are compared with the transistors at 5, 15 and 30 fC."""

import math
import os
import subprocess
import sys

import numpy

import extract
import measure
import session
import testbench

COMPARED = (5e-15, 15e-15, 30e-15)
SMALL = 2e-15                       # small-signal charge of the block runs
FITTED = (10e-15, 20e-15, 35e-15)   # compression, shaper driven at pz
LEAKAGE = 1e-9
FULL_SCALE = 30e-15

# time after arrival at which the front end's fast charge has passed
FAST_WINDOW = 9.9e-6
DECAY_START = 2e-6
RISE_WINDOW = 1e-6

# wake-up, after enable: the preset's swing as a share of full scale, and
# the window of the baseline fit
ENABLE = 1e-6
WAKE_STOP = 42e-6
WAKE_BAND = 0.2
WAKE_FIRST = 15e-6
WAKE_SECOND = 40e-6

# model runs: settled pulses long after enable
MODEL_ENABLE = 1e-6
MODEL_ARRIVAL = 300e-6
MODEL_STOP = 320e-6
MODEL_SAMPLE = 4e-9

# The shaper input is split so that a probe reads the pole-zero current and a
# source can drive the shaper at pz directly, as the pole-zero network does.
PROBED = "xcore in in pz pzs out pd trim0 trim1 trim2 trim3 vdd 0 channel_core\nvprobe pz pzs 0"
INJECTION = """.param pzcharge=0
ipz pzs 0 pulse(0 {pzcharge/20n} {start} 2n 2n 18n 1)"""


def block_runs(channel, code):
    """Front end from the input and shaper from pz, at the corner's supply
    and temperature."""
    arrival = testbench.ARRIVAL
    corner = channel.corner
    channel.sim.command("save i(vprobe)")

    def run(charge=0.0, pzcharge=0.0, run_code=code, stop=testbench.STOP):
        channel.sim.command("alterparam pzcharge=%.6g" % pzcharge)
        channel.set(vdd=corner["vdd"], temp=corner["temp"], code=run_code, charge=charge)
        time, values = channel.transient(stop=stop)
        values["probe"] = channel.sim.vector("i(vprobe)")
        return time, values

    # Mf's rest current holds the input node's junction leakage as well, so the
    # copy ratio comes from two operating points that differ by the leakage
    currents = []
    for leakage in (LEAKAGE, 2 * LEAKAGE):
        channel.sim.command("alterparam leakage=%.6g" % leakage)
        channel.set(vdd=corner["vdd"], temp=corner["temp"], code=code, charge=0.0)
        channel.sim.command("destroy all")
        channel.sim.command("op")
        currents.append(-float(channel.sim.vector("i(vprobe)")[0]))
    channel.sim.command("alterparam leakage=%.6g" % LEAKAGE)
    ratio_dc = (currents[1] - currents[0]) / LEAKAGE
    rest = currents[0] / ratio_dc

    # front end, against a run without charge so that slow drifts cancel
    time, quiet = run(charge=0.0)
    time_a, small = run(charge=SMALL)
    if not numpy.array_equal(time, time_a):
        quiet = {name: numpy.interp(time_a, time, vector) for name, vector in quiet.items()}
        time = time_a

    pre = small["xcore.pre"] - quiet["xcore.pre"]
    step, tau_decay = extract.decay(time, pre, arrival + DECAY_START, time[-1])
    step *= math.exp(DECAY_START / tau_decay)
    tau_rise = extract.rise_delay(time, pre, arrival - 0.2e-6, arrival, arrival + RISE_WINDOW,
                                  step, tau_decay)
    passed = -extract.transferred_charge(time, small["probe"] - quiet["probe"],
                                         arrival - 0.2e-6, arrival + FAST_WINDOW)
    ratio_cap = extract.fast_ratio(passed, SMALL, ratio_dc, FAST_WINDOW, tau_decay)
    baseline = measure.baseline_before(time, quiet["out"], arrival)

    # shaper, driven at pz with the fast charge of the front end
    # The real chain has more poles than CR-RC^2 (output stage, mirrors), so the
    # model's count of equal poles is the one whose pulse has the same width.
    time, values = run(pzcharge=ratio_cap * SMALL)
    shape = measure.pulse(time, values["out"], arrival)
    gain = shape["amplitude"] / (ratio_cap * SMALL)
    width = extract.half_width(time, values["out"], shape["baseline"])
    poles = extract.pole_count(width / shape["peaking_time"])
    tau = shape["peaking_time"] / (poles - 1)
    ends = []
    for end_code in (measure.CODE_MIN, measure.CODE_MAX):
        time, values = run(pzcharge=ratio_cap * SMALL, run_code=end_code)
        ends.append(measure.pulse(time, values["out"], arrival)["peaking_time"] / (poles - 1))
    k0 = extract.trim_law(ends[0], ends[1], measure.CODE_MIN, measure.CODE_MAX)

    linear, peaks = [], []
    for charge in FITTED:
        time, values = run(pzcharge=ratio_cap * charge)
        linear.append(gain * ratio_cap * charge)
        peaks.append(measure.pulse(time, values["out"], arrival)["amplitude"])
    compress2, compress3 = extract.compression(linear, peaks)
    channel.sim.command("alterparam pzcharge=0")

    return {
        "baseline": baseline, "gain": gain, "ratio_cap": ratio_cap, "ratio_dc": ratio_dc,
        "leakage": rest, "tau_rise": tau_rise, "tau_decay": tau_decay,
        "tau_unit": tau * (k0 + code), "k0": k0, "poles": poles,
        "compress2": compress2, "compress3": compress3,
    }


def wake_run(channel, code, baseline, full_scale):
    """Output after a long power-down, no charge."""
    corner = channel.corner
    channel.sim.command("alterparam pzcharge=0")
    channel.sim.command("alterparam pdlevel=1")
    channel.sim.command("alterparam enable=%.6g" % ENABLE)
    channel.set(vdd=corner["vdd"], temp=corner["temp"], code=code, charge=0.0)
    time, values = channel.transient(stop=ENABLE + WAKE_STOP)
    channel.sim.command("alterparam pdlevel=0")

    down = (time > 0.2 * ENABLE) & (time < 0.9 * ENABLE)
    if numpy.count_nonzero(down) < 3:
        raise measure.MeasureError("too few samples in power-down")
    delay, step, tau = extract.wake_settling(time, values["out"] - baseline, ENABLE,
                                             WAKE_BAND * full_scale, WAKE_FIRST, WAKE_SECOND)
    return {"pd_level": float(numpy.mean(values["out"][down])), "wake_delay": delay,
            "wake_step": step, "wake_tau": tau}


# ------------------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------------------

def write_parameters(path, parameters, heading):
    with open(path, "w") as text:
        text.write("# %s\n" % heading)
        for name, value in parameters.items():
            text.write("%-10s %.9e\n" % (name, value))


def compile_model(directory):
    binary = os.path.join(directory, "channel_bench.vvp")
    sources = [os.path.join(session.ROOT, "model", name) for name in ("channel.sv", "channel_bench.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "channel_bench", "-o", binary] + sources, check=True)
    return binary


def run_model(binary, parameters_path, directory, name, events, stop):
    stimulus = os.path.join(directory, name + ".stimulus")
    wave = os.path.join(directory, name + ".wave")
    with open(stimulus, "w") as text:
        for time, kind, value in events + [(stop, "stop", 0)]:
            text.write("%.9e %s %.9e\n" % (time, kind, value))
    result = subprocess.run(["vvp", "-n", binary, "+params=" + parameters_path,
                             "+stimulus=" + stimulus, "+wave=" + wave,
                             "+sample=%.6g" % MODEL_SAMPLE],
                            capture_output=True, text=True)
    with open(os.path.join(directory, name + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in (result.stdout + result.stderr).upper():
        raise session.SimulationError("model run %s failed, see %s.log" % (name, name))
    data = numpy.loadtxt(wave, ndmin=2)
    if data.shape[1] != 2:
        raise measure.MeasureError("model wave %s is not two columns" % wave)
    return data[:, 0], data[:, 1]


def model_pulse(binary, parameters_path, directory, name, code, charge, enable, arrival, stop):
    events = [(0.0, "trim", code), (enable, "pd", 0), (arrival, "charge", charge)]
    time, out = run_model(binary, parameters_path, directory, name, events, stop)
    return measure.pulse(time, out, arrival), time, out


def write_pulses(path, transistor_waves, model_waves, arrivals, heading):
    """Pulses above their baselines on one grid, in microseconds from arrival,
    for the datasheet's plot."""
    grid = numpy.arange(-0.5e-6, 6e-6, 10e-9)
    columns = [grid * 1e6]
    for waves, arrival in ((transistor_waves, testbench.ARRIVAL), (model_waves, arrivals)):
        for time, out, baseline in waves:
            columns.append(numpy.interp(grid + arrival, time, out) - baseline)
    names = ["time_us"] + ["transistor_%gfc" % (q * 1e15) for q in COMPARED] \
        + ["model_%gfc" % (q * 1e15) for q in COMPARED]
    numpy.savetxt(path, numpy.column_stack(columns), fmt="%.6e",
                  header="%s\n%s" % (heading, " ".join(names)))


def main():
    corner = session.environment()
    channel = testbench.Channel(corner, "model", nodes=("out", "xcore.pre"),
                                channel=PROBED, extra=INJECTION)
    trim = testbench.trim(channel)
    code = trim["code"]

    parameters = block_runs(channel, code)

    # transistors at the compared charges
    transistor, transistor_waves = [], []
    for charge in COMPARED:
        testbench.at_corner(channel, code, charge)
        time, values = channel.transient()
        transistor.append(measure.pulse(time, values["out"], testbench.ARRIVAL))
        transistor_waves.append((time, values["out"], transistor[-1]["baseline"]))
    full_scale = transistor[-1]["amplitude"]
    parameters.update(wake_run(channel, code, parameters["baseline"], full_scale))

    heading = "model parameters at %s (%g V, %g C), trim code %d, from the block runs of benches/model.py" \
        % (corner["corner"], corner["vdd"], corner["temp"], code)
    parameters_path = os.path.join(corner["dir"], "model_params.txt")
    write_parameters(parameters_path, parameters, heading)

    binary = compile_model(corner["dir"])
    model, model_waves = [], []
    for charge in COMPARED:
        shape, time, out = model_pulse(binary, parameters_path, corner["dir"],
                                       "pulse_%gfc" % (charge * 1e15), code, charge,
                                       MODEL_ENABLE, MODEL_ARRIVAL, MODEL_STOP)
        model.append(shape)
        model_waves.append((time, out, shape["baseline"]))
    # a charge lost in the model's wake-up reads as a peak error, not a failed run
    arrival = MODEL_ENABLE + 20e-6
    events = [(0.0, "trim", code), (MODEL_ENABLE, "pd", 0), (arrival, "charge", FULL_SCALE)]
    time, out = run_model(binary, parameters_path, corner["dir"], "wakeup", events, arrival + 10e-6)
    woken_peak = extract.train_last(time, out, arrival, 5e-6, 0.0)["peak"]
    write_pulses(os.path.join(corner["dir"], "pulses.txt"), transistor_waves, model_waves,
                 MODEL_ARRIVAL, heading.replace("model parameters", "pulses of the transistors and the model"))
    settled = model[-1]
    wake_error = measure.error_pct(woken_peak, settled["baseline"] + settled["amplitude"])

    figures = {"trim_code": code}
    figures.update(parameters)
    figures["peak_error_pct"] = extract.largest_error_pct([m["amplitude"] for m in model],
                                                          [t["amplitude"] for t in transistor])
    figures["tp_error_pct"] = extract.largest_error_pct([m["peaking_time"] for m in model],
                                                        [t["peaking_time"] for t in transistor])
    figures["model_wakeup_error_pct"] = wake_error
    session.report(figures)
    for charge, m, t in zip(COMPARED, model, transistor):
        session.report({"charge_fc": charge * 1e15, "transistor_peak_v": t["amplitude"],
                        "model_peak_v": m["amplitude"], "transistor_tp_us": t["peaking_time"] * 1e6,
                        "model_tp_us": m["peaking_time"] * 1e6})
    return 0


if __name__ == "__main__":
    sys.exit(main())
