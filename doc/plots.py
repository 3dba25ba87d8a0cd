# ------------------------------------------------------------------------------
# plots.py   datasheet plots from a sign-off run
# ------------------------------------------------------------------------------
# Writes doc/pulse_shapes.png from RUN_FOLDER/spec/model/tt/pulses.txt,
# doc/peaking_code.png from SWEEP_FILE (the model's peaking-time sweep) and
# doc/enc_breakdown.png from RUN_FOLDER/spec/enc/CORNER/noise_breakdown.txt
# at tt, ss_cold and ff_hot. Limits come from signoff/channel.limits.toml.
# Run: /usr/bin/python3 doc/plots.py RUN_FOLDER SWEEP_FILE [OUTPUT_FOLDER]
# The PNGs beside this script are its output.

import math
import os
import re
import sys
import tomllib

import numpy

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

DOC = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(DOC)
LIMITS = os.path.join(ROOT, "signoff", "channel.limits.toml")

CORNERS = ("tt", "ss_cold", "ff_hot")
CHARGES_FC = (30, 15, 5)
CODES = range(16)

PULSE_COLUMNS = ["time_us"] + ["transistor_%dfc" % q for q in (5, 15, 30)] \
    + ["model_%dfc" % q for q in (5, 15, 30)]
BLOCK_COLUMNS = ("Block", "Devices", "Thermal", "Flicker", "Shot", "Total")

# 800 x 500 pixels
SIZE = (8.0, 5.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
CHARGE_COLOURS = {30: "tab:red", 15: "tab:purple", 5: "tab:blue"}


class PlotError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as text:
            return text.read()
    except OSError as error:
        raise PlotError("cannot read %s: %s" % (path, error.strerror))


def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise PlotError("%s line %d: %r is not a number" % (path, line_number, text))
    if not math.isfinite(value):
        raise PlotError("%s line %d: %r is not finite" % (path, line_number, text))
    return value


def conditions(heading, corner):
    """'tt (1.8 V, 27 C)' from a heading that names the corner, else the corner."""
    found = re.search(r"\b%s \([^)]*\)" % re.escape(corner), heading)
    return found.group(0) if found else corner


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_limits(path=LIMITS):
    try:
        specs = {spec["name"]: spec for spec in tomllib.loads(read_text(path))["spec"]}
        return {"tp_min": float(specs["peaking_time"]["min"]),
                "tp_max": float(specs["peaking_time"]["max"]),
                "enc": float(specs["enc"]["max"]),
                "enc_stretch": float(specs["enc_stretch"]["max"])}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlotError("%s: no peaking_time, enc or enc_stretch limits (%s)" % (path, error))


def read_pulses(path):
    """Columns of pulses.txt by name, and its first header line."""
    text = read_text(path)
    header = [line.lstrip("#").strip() for line in text.splitlines() if line.startswith("#")]
    if not header:
        raise PlotError("%s: no header line with the column names" % path)
    names = header[-1].split()
    if names != PULSE_COLUMNS:
        raise PlotError("%s: columns are %s, expected %s"
                        % (path, " ".join(names) or "missing", " ".join(PULSE_COLUMNS)))

    rows = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError("%s line %d: %d values, expected %d"
                            % (path, line_number, len(fields), len(names)))
        rows.append([number(field, path, line_number) for field in fields])
    if len(rows) < 10:
        raise PlotError("%s: %d data lines, too few for a pulse" % (path, len(rows)))

    data = numpy.array(rows)
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise PlotError("%s: time_us does not increase" % path)
    return {name: data[:, index] for index, name in enumerate(names)}, header[0]


def read_sweep(path):
    """Peaking time in us by corner and code."""
    sweep = {corner: {} for corner in CORNERS}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            raise PlotError("%s line %d: expected 'corner code tp_us'" % (path, line_number))
        corner, code, tp_us = fields
        if corner not in sweep:
            raise PlotError("%s line %d: unknown corner %s" % (path, line_number, corner))
        if not re.fullmatch(r"\d+", code) or int(code) not in CODES:
            raise PlotError("%s line %d: code %s is not 0 to 15" % (path, line_number, code))
        if int(code) in sweep[corner]:
            raise PlotError("%s line %d: %s code %s appears twice"
                            % (path, line_number, corner, code))
        value = number(tp_us, path, line_number)
        if value <= 0:
            raise PlotError("%s line %d: peaking time %s is not positive"
                            % (path, line_number, tp_us))
        sweep[corner][int(code)] = value

    for corner, codes in sweep.items():
        missing = [str(code) for code in CODES if code not in codes]
        if missing:
            raise PlotError("%s: %s lacks codes %s" % (path, corner, " ".join(missing)))
    return sweep


def read_breakdown(path, corner):
    """Electrons rms by block from the table of benches/noise.py, the 'all'
    row apart, and the file's heading."""
    lines = read_text(path).splitlines()
    heading = lines[0].strip() if lines else ""
    if not re.search(r"\bat %s \(" % re.escape(corner), heading):
        raise PlotError("%s: heading does not name corner %s: %r" % (path, corner, heading))
    try:
        start = [line.split() for line in lines].index(list(BLOCK_COLUMNS))
    except ValueError:
        raise PlotError("%s: no block table (header '%s')" % (path, " ".join(BLOCK_COLUMNS)))

    # block names may hold a space ('top level'), so the numbers are split from the right
    blocks, everything = {}, None
    for line_number, line in enumerate(lines[start + 1:], start + 2):
        if not line.strip():
            break
        fields = line.rsplit(None, 5)
        if len(fields) != 6 or not re.fullmatch(r"\d+", fields[1]):
            raise PlotError("%s line %d: not a block row: %r" % (path, line_number, line))
        values = [number(field, path, line_number) for field in fields[2:]]
        if min(values) < 0:
            raise PlotError("%s line %d: negative noise" % (path, line_number))
        name = fields[0].strip()
        if name == "all":
            everything = values
            break
        if name in blocks:
            raise PlotError("%s line %d: block %s appears twice" % (path, line_number, name))
        blocks[name] = values

    if everything is None or not blocks:
        raise PlotError("%s: block table without blocks or without its 'all' row" % path)

    # the table rounds to 0.1 e-, so the sum may miss the total by a little
    added = math.sqrt(sum(values[3] ** 2 for values in blocks.values()))
    if abs(added - everything[3]) > 0.01 * everything[3] + 0.5:
        raise PlotError("%s: blocks add up to %.1f e-, the 'all' row says %.1f e-"
                        % (path, added, everything[3]))
    return {name: values[3] for name, values in blocks.items()}, everything[3], heading


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def plot_pulses(columns, heading, path):
    figure, axes = pyplot.subplots(figsize=SIZE)
    time = columns["time_us"]
    for charge in CHARGES_FC:
        colour = CHARGE_COLOURS[charge]
        axes.plot(time, columns["transistor_%dfc" % charge], color=colour, linestyle="-",
                  linewidth=1.4, label="%d fC, transistors" % charge)
        axes.plot(time, columns["model_%dfc" % charge], color=colour, linestyle="--",
                  linewidth=1.4, label="%d fC, model" % charge)
    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.set_xlabel("Time from charge arrival (us)")
    axes.set_ylabel("Output above baseline (V)")
    axes.set_title("Output pulses at %s, transistors and model" % conditions(heading, "tt"),
                   fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, ncol=3)
    save(figure, path)


def plot_sweep(sweep, limits, path):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        axes.plot(list(CODES), [sweep[corner][code] for code in CODES], marker="o",
                  markersize=4, linewidth=1.2, color=COLOURS[corner], label=corner)
    for value in (limits["tp_min"], limits["tp_max"]):
        axes.axhline(value, color="black", linewidth=0.6)
    axes.text(15.2, limits["tp_max"], "%g us" % limits["tp_max"], va="center", fontsize=8)
    axes.text(15.2, limits["tp_min"], "%g us" % limits["tp_min"], va="center", fontsize=8)
    axes.set_xlim(-0.5, 16.5)
    axes.set_xticks(list(CODES))
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Peaking time (us)")
    axes.set_title("Peaking time against trim code, model, at %s" % ", ".join(CORNERS),
                   fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def block_names(breakdowns):
    """Blocks in the order of the first corner, the same at every corner."""
    names = list(breakdowns[CORNERS[0]][0])
    for corner in CORNERS[1:]:
        if sorted(breakdowns[corner][0]) != sorted(names):
            raise PlotError("blocks differ between %s and %s: %s against %s"
                            % (CORNERS[0], corner, " ".join(sorted(names)),
                               " ".join(sorted(breakdowns[corner][0]))))
    return names


def plot_breakdown(breakdowns, names, limits, path):
    groups = ["total"] + names
    height = 0.8 / len(CORNERS)

    figure, axes = pyplot.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        blocks, total, heading = breakdowns[corner]
        values = [total] + [blocks[name] for name in names]
        positions = [group + (index - 1) * height for group in range(len(groups))]
        axes.barh(positions, values, height=height, color=COLOURS[corner],
                  label=conditions(heading, corner))
    axes.axvline(limits["enc"], color="black", linewidth=1.0,
                 label="specification limit %g e-" % limits["enc"])
    axes.axvline(limits["enc_stretch"], color="black", linewidth=1.0, linestyle="--",
                 label="stretch goal %g e-" % limits["enc_stretch"])
    largest = max(max(breakdowns[corner][1] for corner in CORNERS), limits["enc"])
    axes.set_xlim(0, 1.08 * largest)
    axes.set_yticks(range(len(groups)))
    axes.set_yticklabels(groups)
    axes.invert_yaxis()
    axes.set_xlabel("Noise (electrons rms)")
    axes.set_title("ENC by block at %s" % ", ".join(CORNERS), fontsize=10)
    axes.grid(True, axis="x", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: plots.py RUN_FOLDER SWEEP_FILE [OUTPUT_FOLDER]", file=sys.stderr)
        return 2
    run, sweep_path = arguments[:2]
    output = arguments[2] if len(arguments) == 3 else DOC

    # every input is read before any PNG is written
    try:
        if not os.path.isdir(run):
            raise PlotError("run folder %s does not exist" % run)
        if not os.path.isdir(output):
            raise PlotError("output folder %s does not exist" % output)
        limits = read_limits()
        pulses, heading = read_pulses(os.path.join(run, "spec", "model", "tt", "pulses.txt"))
        sweep = read_sweep(sweep_path)
        breakdowns = {corner: read_breakdown(os.path.join(run, "spec", "enc", corner,
                                                          "noise_breakdown.txt"), corner)
                      for corner in CORNERS}
        names = block_names(breakdowns)
    except PlotError as error:
        print("plots.py: %s" % error, file=sys.stderr)
        return 1

    written = [os.path.join(output, name)
               for name in ("pulse_shapes.png", "peaking_code.png", "enc_breakdown.png")]
    plot_pulses(pulses, heading, written[0])
    plot_sweep(sweep, limits, written[1])
    plot_breakdown(breakdowns, names, limits, written[2])

    for path in written:
        print("written: %s" % path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
