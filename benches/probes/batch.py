# ------------------------------------------------------------------------------
# batch.py   channel decks for the probes, run by ngspice -b
# ------------------------------------------------------------------------------
"""Each probe writes the channel testbench with a control block, runs it in
ngspice batch mode in the run folder that signoff gives it, and reads back
the values that the block printed and the tables that it wrote. An ngspice
error, a missing table or a value that does not parse raises ProbeError."""

import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import measure  # noqa: E402
import session  # noqa: E402
import testbench  # noqa: E402

# trimmed codes of the CI run of c5bd9f3, held fixed by every probe
CODES = {"tt": 7, "ss_cold": 13, "ff_hot": 1}

CORE = "xchannel.xcore"
PREAMP = CORE + ".xpreamp"
BIAS = CORE + ".xbias"
SHAPER = CORE + ".xshaper.xcore"

INIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue",
        "set numdgt=10")

FATAL = ("error", "fatal", "singular matrix", "timestep too small", "could not find",
         "no such vector", "unknown subckt", "aborted", "cannot", "not found")

PRINTED = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class ProbeError(RuntimeError):
    pass


def corner():
    """The corner that signoff runs, with the code that the probes hold."""
    settings = session.environment()
    if settings["corner"] not in CODES:
        raise ProbeError("no trimmed code for corner %s" % settings["corner"])
    settings["code"] = CODES[settings["corner"]]
    return settings


def device(path, kind="nfet_01v8"):
    """The model instance inside a kit device of the schematic netlists."""
    return "@m.%s.msky130_fd_pr__%s" % (path, kind)


def conditions(vdd, temp, code=None, charge=None):
    """Control lines that set the testbench as testbench.Channel.set does."""
    lines = ["alterparam vsupply=%.6g" % vdd]
    if code is not None:
        lines += ["alterparam bit%d=%d" % (bit, (code >> bit) & 1) for bit in range(4)]
    if charge is not None:
        lines.append("alterparam charge=%.6g" % charge)

    # reset restores the deck's .temp, so the temperature goes in after it
    lines += ["reset", "option temp=%.6g" % temp]
    return lines


def values(names):
    """Control lines that print each expression under its name."""
    lines = []
    for name, expression in names.items():
        lines += ["let %s = %s" % (name, expression), "print %s" % name]
    return lines


def table(path, vectors):
    return ["wrdata %s %s" % (path, " ".join(vectors))]


def run(settings, name, control, **deck_options):
    """Write and run one deck; returns the printed values by name and the
    lines of the log."""
    directory = settings["dir"]
    with open(os.path.join(directory, ".spiceinit"), "w") as init:
        init.write("\n".join(INIT) + "\n")

    block = ["set wr_singlescale", "set wr_vecnames"] + list(control)
    extra = deck_options.pop("extra", "")
    extra += "\n.control\n" + "\n".join(block) + "\n.endc\n"
    deck = testbench.write_deck(os.path.join(directory, name + ".sp"), settings, extra=extra,
                                **deck_options)
    log_path = os.path.join(directory, name + ".log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=directory,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    with open(log_path) as log:
        lines = log.read().splitlines()

    bad = [line for line in lines if any(word in line.lower() for word in FATAL)
           and "warning" not in line.lower()]
    if status != 0 or bad:
        raise ProbeError("ngspice failed on %s (exit %d): %s" % (deck, status, " | ".join(bad[:3])))

    printed = {}
    for line in lines:
        found = PRINTED.match(line.strip())
        if found:
            try:
                number = float(found.group(2))
            except ValueError:
                raise ProbeError("%s: %s does not parse" % (log_path, line)) from None
            if not math.isfinite(number):
                raise ProbeError("%s: %s is not finite" % (log_path, line))
            printed[found.group(1)] = number
    return printed, lines


def wanted(printed, names):
    missing = [name for name in names if name not in printed]
    if missing:
        raise ProbeError("ngspice printed no value for %s" % ", ".join(missing))
    return [printed[name] for name in names]


def read_table(settings, path, columns):
    """Scale and vectors of a wrdata table, as a dict of numpy arrays."""
    full = os.path.join(settings["dir"], path)
    if not os.path.isfile(full):
        raise ProbeError("ngspice wrote no table %s" % full)
    with open(full) as handle:
        header = handle.readline().split()
    data = numpy.loadtxt(full, skiprows=1, ndmin=2)
    if data.shape[1] != len(columns) + 1 or len(header) != data.shape[1] or data.shape[0] < 8:
        raise ProbeError("table %s holds %s columns, %d rows" % (full, data.shape[1], data.shape[0]))
    if not numpy.all(numpy.isfinite(data)):
        raise ProbeError("table %s holds nan or inf" % full)
    result = {"scale": data[:, 0]}
    for index, name in enumerate(columns):
        result[name] = data[:, index + 1]
    return result


def peak_time(time, value, arrival):
    return measure.pulse(time, value, arrival)["peaking_time"]


def report(settings, figures):
    """Print the figures for signoff and keep them in the run folder, which
    is written last, so its presence tells that the probe went through."""
    session.report(figures)
    with open(os.path.join(settings["dir"], "figures.txt"), "w") as kept:
        for name, value in figures.items():
            kept.write("%-40s %.6g\n" % (name, value))
