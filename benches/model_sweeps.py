# ------------------------------------------------------------------------------
# model_sweeps.py   long sweeps of the channel model
# ------------------------------------------------------------------------------
"""Runs the behavioural model with the parameters that the model bench wrote
at each corner: linearity at 1 fC steps, peaking time against code, and
trains of pulses at rising rate. Usage:

    model_sweeps.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER holds spec/model/CORNER/model_params.txt. OUT_FOLDER receives
sweeps.txt (the results) and peaking_code.txt (the plot's input)."""

import os
import sys

import numpy

import extract
import measure
import model

CORNERS = ("tt", "ss_cold", "ff_hot")
LINEARITY = [q * 1e-15 for q in range(1, 31)]
CODE_CHARGE = 15e-15
TRAIN_CHARGE = 15e-15
TRAIN_RATES = (10e3, 30e3, 100e3, 300e3, 1e6)
TRAIN_PULSES = 20


def read_parameters(path):
    values = {}
    with open(path) as text:
        for line in text:
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) != 2:
                raise measure.MeasureError("%s: unparsed line '%s'" % (path, line.strip()))
            values[words[0]] = float(words[1])
    return values


def code_of(path):
    """The trim code named in the parameter file's heading."""
    with open(path) as text:
        heading = text.readline()
    words = heading.replace(",", " ").split()
    if "code" not in words:
        raise measure.MeasureError("%s: heading names no trim code" % path)
    return int(words[words.index("code") + 1])


def sweep_corner(corner, parameters_path, folder, report, codes_out):
    os.makedirs(folder, exist_ok=True)
    binary = model.compile_model(folder)
    parameters = read_parameters(parameters_path)
    code = code_of(parameters_path)
    enable, arrival, stop = model.MODEL_ENABLE, model.MODEL_ARRIVAL, model.MODEL_STOP
    report.write("\n%s, trim code %d\n" % (corner, code))

    # linearity at 1 fC steps
    charges, peaks = [0.0], [0.0]
    for charge in LINEARITY:
        shape, _, _ = model.model_pulse(binary, parameters_path, folder, "linearity", code, charge,
                                        enable, arrival, stop)
        charges.append(charge)
        peaks.append(shape["amplitude"])
    report.write("  linearity, 1 to 30 fC at 1 fC steps: INL %.3f %% of full scale, "
                 "full scale %.4f V\n" % (measure.inl_pct(charges, peaks), peaks[-1]))

    # peaking time against code
    tps = []
    for step in range(measure.CODE_MIN, measure.CODE_MAX + 1):
        shape, _, _ = model.model_pulse(binary, parameters_path, folder, "code", step, CODE_CHARGE,
                                        enable, arrival, stop)
        tps.append(shape["peaking_time"])
        codes_out.write("%s %d %.5f\n" % (corner, step, shape["peaking_time"] * 1e6))
    steps = [100.0 * (tps[k] / tps[k + 1] - 1.0) for k in range(len(tps) - 1)]
    report.write("  peaking time, codes 0 to 15 at 15 fC: %.4f to %.4f us, step %.2f to %.2f %%\n"
                 % (tps[0] * 1e6, tps[-1] * 1e6, min(steps), max(steps)))

    # trains of pulses at rising rate
    isolated, _, _ = model.model_pulse(binary, parameters_path, folder, "isolated", code, TRAIN_CHARGE,
                                       enable, arrival, stop)
    report.write("  train of %d pulses of %g fC, last pulse against an isolated one (%.4f V):\n"
                 % (TRAIN_PULSES, TRAIN_CHARGE * 1e15, isolated["amplitude"]))
    for rate in TRAIN_RATES:
        period = 1.0 / rate
        times = [arrival + k * period for k in range(TRAIN_PULSES)]
        events = [(0.0, "trim", code), (enable, "pd", 0)] + [(t, "charge", TRAIN_CHARGE) for t in times]
        time, out = model.run_model(binary, parameters_path, folder, "train", events, times[-1] + 10e-6)
        figures = extract.train_last(time, out, times[-1], 5e-6, parameters["baseline"])
        report.write("    %7.0f kHz: peak %+.2f %%, baseline before the last pulse %+.2f mV\n"
                     % (rate / 1e3, 100.0 * (figures["peak"] / isolated["amplitude"] - 1.0),
                        figures["before"] * 1e3))


def main(argv):
    if len(argv) != 3:
        print(__doc__)
        return 2
    run_folder, out_folder = argv[1], argv[2]
    os.makedirs(out_folder, exist_ok=True)
    with open(os.path.join(out_folder, "sweeps.txt"), "w") as report, \
            open(os.path.join(out_folder, "peaking_code.txt"), "w") as codes_out:
        report.write("Model sweeps with the parameters of %s (model figures)\n" % run_folder)
        codes_out.write("# corner code tp_us, model at 15 fC, parameters of %s\n" % run_folder)
        for corner in CORNERS:
            parameters_path = os.path.join(run_folder, "spec", "model", corner, "model_params.txt")
            if not os.path.isfile(parameters_path):
                raise measure.MeasureError("no model parameters at %s" % parameters_path)
            sweep_corner(corner, parameters_path, os.path.join(out_folder, corner), report, codes_out)
    with open(os.path.join(out_folder, "sweeps.txt")) as report:
        print(report.read(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
