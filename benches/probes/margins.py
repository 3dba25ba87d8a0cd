#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# margins.py   saturation margins of the channel's devices
# ------------------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import measure      # noqa: E402
import peaking      # noqa: E402
import testbench    # noqa: E402

LIMITS = ROOT / "signoff" / "channel.limits.toml"
CELLS = ("gate_filter", "preamp", "pzc", "shaper", "bias", "channel")
BLOCKS = ("preamp", "pzc", "shaper", "bias")

TARGET = 0.1            # V of |vds| - |vdsat|
SHOWN = 15
OFF_CURRENT = 1e-11     # A, below Mf's 1 nA
CHARGE = 30e-15

PULSE_STOP = testbench.STOP
PULSE_STEP = testbench.STEP
WINDOW = 10e-6

ENABLE = 1e-6
WAKE_SAMPLES = (20e-6, 90e-6, 200e-6)
WAKE_ARRIVAL = 91e-6
WAKE_STOP = 201e-6
WAKE_STEP = 20e-9

QUANTITIES = ("vds", "vdsat", "id")


class ProbeError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Device roles
# ------------------------------------------------------------------------------
# Every MOS device of the cells must match one pattern of its own cell, so a
# device added to a netlist stops the probe until it is placed here. Switches,
# clamps, timers, pseudo-resistors, start-up devices and the lower half of the
# gate filters' stacked sink work in triode or off by design and are not judged.

ROLES = {
    "preamp": {
        "signal": r"m1[a-l]|ms\d+|mcn|ml\d|mcp|mfo|mfs\d|mf",
        "bias": r"fsp|fsn|dn|dp|bn1|bp2|bp1|bn2",
        "switch": r"mh[12]|tp|tr|tip|tin|hp|hr|hip|hin|hbp|hbn|mti|mtp|mtg|mii|mis|mih|mpx|mpf|mpn|mpp|lbp",
    },
    "pzc": {
        "signal": r"mz\d+|mc",
        "switch": r"ms",
    },
    "shaper_core": {
        "signal": r"(ga|ia|ib|ic)[abspq](0|b\d)|go(a|b|sa|sb|pa|qa|pb|qb|na|nb)|aa[1-5]|ao[12]",
        "bias": r"mr\d+|ab[12]",
        "switch": r"mrpd|mt[ijkl]\d|(ga|ia|ib|ic)pu|mh(pz|out1|out2)|gopu[ab]|rbsw|abpu|aopd",
    },
    "bias": {
        "bias": r"gm\d+|gk\d+|pa|pb|sp|np\d+|rp|rn|pn\d+|inr|srk|mrp|mr|bt\d+|bip|bin|bld|blo"
                r"|kn|kk\d+|kpa|kpb|ikr|iks\d+|kcs|kcr|pac|pbc|spc|npc|rpc|ccd|ccs\d+|zp|zd\d+",
        "switch": r"invp|invn|offp|offn|offr|sua|sub|suk\d+|suo|sui|suc|sbi|sbj|sbp|sbs|sbw|sbd\d+"
                  r"|hdp|hdn|hlp|hln|zs|zoff|ccoff|ksp|ksk\d+|ksi",
    },
    "gate_filter": {
        "bias": r"mb1|md",
        "switch": r"mb2|mr[1-4]|sw|swn|fip|fin",
    },
}


# shaper unit pairs of a trim bit, idle while the bit is low
TRIM_UNIT = re.compile(r"(ga|ia|ib|ic)[abspq]b(\d)")


def role(cell, name):
    for kind, pattern in ROLES.get(cell, {}).items():
        if re.fullmatch(pattern, name):
            return kind
    raise ProbeError("device %s of %s has no role in the probe" % (name, cell))


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def read_cells():
    """Subcircuits of the cell files: {name: (ports, [(instance, nets, model, params)])}."""
    cells = {}
    for cell in CELLS:
        path = ROOT / "cells" / (cell + ".spice")
        lines = []
        for number, raw in enumerate(path.read_text().split("\n"), 1):
            text = raw.split(" $ ")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise ProbeError("%s:%d continues nothing" % (path.name, number))
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            else:
                lines.append((number, text))

        current = None
        for number, text in lines:
            words = text.lower().split()
            if words[0] == ".subckt":
                current = words[1]
                cells[current] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0] == ".ends":
                current = None
            elif current is None:
                raise ProbeError("%s:%d outside a subcircuit: %s" % (path.name, number, text))
            elif words[0][0] == "x":
                nets = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                cells[current][1].append((words[0], nets[:-1], nets[-1], params))
            elif words[0][0] in "cr":
                continue
            else:
                raise ProbeError("%s:%d not parsed: %s" % (path.name, number, text))
    return cells


def flatten(cells, cell, path, nets, found, block=None):
    ports, instances = cells[cell]
    if len(ports) != len(nets):
        raise ProbeError("%s instantiated with %d nets for %d ports" % (cell, len(nets), len(ports)))
    names = dict(zip(ports, nets))

    def net(local):
        if local in names:
            return names[local]
        return "%s.%s" % (path, local) if path else local

    for instance, local_nets, model, params in instances:
        flat = [net(n) for n in local_nets]
        here = "%s.%s" % (path, instance) if path else instance
        if model.startswith("sky130_fd_pr__") and re.search(r"[np]fet_01v8", model):
            kind = model[len("sky130_fd_pr__"):]
            found.append({
                "path": here, "cell": cell, "name": instance[1:], "block": block, "kind": kind,
                "w": float(params["w"]), "l": float(params["l"]), "nf": int(params.get("nf", 1)),
                "drain": flat[0], "gate": flat[1], "source": flat[2], "bulk": flat[3],
                "role": role(cell, instance[1:]),
            })
        elif model.startswith("sky130_fd_pr__"):
            continue
        elif model in cells:
            flatten(cells, model, here, flat, found, model if model in BLOCKS else block)
        else:
            raise ProbeError("%s in %s: unknown subcircuit %s" % (instance, cell, model))
    return found


def devices():
    """MOS devices of the channel, parallel copies folded into groups."""
    words = testbench.CHANNEL.lower().split()
    found = flatten(read_cells(), words[-1], words[0], words[1:-1], [])
    groups = {}
    for device in found:
        stem = re.sub(r"(\d+|(?<=\d)[a-z])$", "", device["name"])
        key = (device["block"], device["cell"], stem, device["kind"], device["w"], device["l"],
               device["nf"], device["drain"], device["gate"], device["bulk"])
        groups.setdefault(key, []).append(device)
    listed = []
    for members in groups.values():
        first = dict(members[0])
        first["count"] = len(members)
        inner = first["path"].split(".")[1:]
        prefix = [p[1:] for p in inner[1:-1] if p not in ("xcore",)]
        label = ".".join(prefix + [first["name"]])
        if len(members) > 1:
            label += "..%s" % members[-1]["name"] if len(members) > 2 else ",%s" % members[-1]["name"]
        first["label"] = label
        first["vector"] = "@m.%s.msky130_fd_pr__%s" % (first["path"], first["kind"])
        listed.append(first)
    return listed


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def kit_section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise ProbeError("no section %s in %s" % (name, path))
    for line in match[1].split("\n"):
        words = [w.strip("\"'") for w in line.split()]
        if line.startswith(".lib "):
            yield from kit_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield ".include %s" % (path.parent / words[1])
        elif line.startswith("."):
            yield line


def models(corner):
    """The kit's section of the process, with the passives of the corner."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ProbeError("PDK_ROOT is not set")
    text = "\n".join(kit_section(Path(root, "sky130A/libs.tech/combined/sky130.lib.spice"),
                                 corner["process"]))

    # the kit pairs res and cap corners with tt only, so they are swapped in
    if corner["res"] != "typ":
        if "res_nom" not in text:
            raise ProbeError("kit section %s names no passive corner" % corner["process"])
        text = text.replace("res_nom", "res_" + corner["res"]).replace("cap_nom", "cap_" + corner["cap"])
        text = text.replace("res_typical__cap_typical",
                            "res_%s__cap_%s" % (corner["res"], corner["cap"]))
    return text


def write_deck(folder, corner, code, charge, control, wake=False, cells=ROOT / "cells"):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("%s\n.temp %g\n.param vdd=%g\n" % (models(corner), corner["temp"], corner["vdd"]))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(".include %s\n" % (cells / (cell + ".spice"))
                               for cell in CELLS if cell != "channel"))
    settings = ["alterparam charge=%g" % charge]
    settings += ["alterparam bit%d=%d" % (bit, (code >> bit) & 1) for bit in range(4)]
    if wake:
        settings += ["alterparam pdlevel=1", "alterparam enable=%g" % ENABLE,
                     "alterparam start=%g" % (ENABLE + WAKE_ARRIVAL - 11e-9)]
    lines = [".control", "set filetype=binary"] + settings + ["reset"] + control + [".endc"]
    deck = folder / "probe.sp"
    testbench.write_deck(str(deck), {"header": header, "netlist": netlist, "vdd": corner["vdd"]},
                         extra="\n".join(lines))
    return deck


_ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|singular matrix|timestep too small|aborted"
                     r"|no such vector|could not find|unknown subckt|unable to open|not a valid"
                     r"|undefined parameter|too (few|many) parameters|can't find|no such device",
                     re.I | re.M)


def run(deck, init, minutes=20):
    folder = deck.parent
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=log,
                              stderr=subprocess.STDOUT, timeout=60 * minutes)
    text = (folder / "ngspice.log").read_text(errors="replace")
    bad = [line.strip() for line in text.split("\n") if _ERRORS.search(line)
           and "warning" not in line.lower()]
    if done.returncode != 0 or bad:
        raise ProbeError("ngspice failed in %s (exit %d): %s"
                         % (folder, done.returncode, " | ".join(bad[:3])))
    return text


def read_raw(path):
    """Vectors of one ngspice binary raw file, names lower case without v() or i()."""
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise ProbeError("%s is not a binary raw file" % path)
    head = data[:mark].decode(errors="replace").split("\n")
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in head if ":" in line}
    if fields.get("Flags") != "real":
        raise ProbeError("%s holds %s data" % (path, fields.get("Flags")))
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    start = head.index("Variables:") + 1
    names = []
    for line in head[start:start + count]:
        name = line.split()[1].lower()
        if name[:2] in ("v(", "i(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    values = numpy.frombuffer(data, dtype="<f8", count=count * points, offset=mark + 8)
    values = values.reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def saves(listed):
    nets = {"out", "in"}
    lines = []
    for device in listed:
        lines.append("save " + " ".join("%s[%s]" % (device["vector"], q) for q in QUANTITIES))
        nets.update(device[t] for t in ("drain", "gate", "source", "bulk"))
    nets.discard("0")
    names = sorted(nets)
    for index in range(0, len(names), 20):
        lines.append("save " + " ".join("v(%s)" % n for n in names[index:index + 20]))
    return lines


def checked(vectors, listed, path):
    for device in listed:
        for quantity in QUANTITIES:
            name = "%s[%s]" % (device["vector"], quantity)
            if name not in vectors:
                raise ProbeError("%s lacks %s" % (path, name))
    for name, vector in vectors.items():
        if not numpy.all(numpy.isfinite(vector)):
            raise ProbeError("%s: %s holds nan or inf" % (path, name))
    return vectors


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

class TrimChannel:
    """The channel in the shape testbench.trim expects, one batch run a pulse."""

    def __init__(self, corner, folder, init, cells=ROOT / "cells"):
        self.corner = dict(corner)
        self.folder = folder
        self.init = init
        self.cells = cells
        self.conditions = {"vdd": corner["vdd"], "temp": corner["temp"], "code": 8,
                           "charge": testbench.TRIM_CHARGE}

    def set(self, vdd=None, temp=None, code=None, charge=None):
        for name, value in (("vdd", vdd), ("temp", temp), ("code", code), ("charge", charge)):
            if value is not None:
                self.conditions[name] = value

    def pulse(self, **conditions):
        self.set(**conditions)
        corner = dict(self.corner, vdd=self.conditions["vdd"], temp=self.conditions["temp"])
        code = self.conditions["code"]
        control = ["save v(out)", "tran %g %g 0 %g" % (PULSE_STEP, PULSE_STOP, PULSE_STEP),
                   "write out.raw"]
        deck = write_deck(self.folder / ("code%d" % code), corner, code, self.conditions["charge"],
                          control, cells=self.cells)
        run(deck, self.init)
        vectors = read_raw(deck.parent / "out.raw")
        return measure.pulse(vectors["time"], vectors["out"], testbench.ARRIVAL)


def trim(corner, folder, init, cells=ROOT / "cells"):
    base = dict(corner, vdd=testbench.TRIM_VDD, temp=testbench.TRIM_TEMP)
    return testbench.trim(TrimChannel(base, folder, init, cells))


# ------------------------------------------------------------------------------
# States
# ------------------------------------------------------------------------------

def margins_at(vectors, listed, at=None):
    """{label: (vds, vdsat, margin, id, time)} at the operating point or at one time."""
    found = {}
    for device in listed:
        values = []
        for quantity in QUANTITIES:
            vector = vectors["%s[%s]" % (device["vector"], quantity)]
            if at is None:
                values.append(abs(float(vector[0])))
            else:
                values.append(abs(float(numpy.interp(at, vectors["time"], vector))))
        vds, vdsat, current = values
        found[device["label"]] = (vds, vdsat, vds - vdsat, current, at)
    return found


def worst_in(vectors, listed, begin, end):
    """Each device's smallest margin between begin and end, where it conducts."""
    time = vectors["time"]
    inside = (time >= begin) & (time <= end)
    found = {}
    for device in listed:
        vds = numpy.abs(vectors["%s[vds]" % device["vector"]][inside])
        vdsat = numpy.abs(vectors["%s[vdsat]" % device["vector"]][inside])
        current = numpy.abs(vectors["%s[id]" % device["vector"]][inside])
        margin = numpy.where(current >= OFF_CURRENT, vds - vdsat, numpy.inf)
        index = int(numpy.argmin(margin)) if numpy.isfinite(margin).any() else int(numpy.argmin(current))
        found[device["label"]] = (float(vds[index]), float(vdsat[index]), float(vds[index] - vdsat[index]),
                                  float(current[index]), float(time[inside][index]))
    return found


def nodes_at(vectors, device, at):
    voltages = {}
    for terminal in ("drain", "gate", "source", "bulk"):
        net = device[terminal]
        if net == "0":
            voltages[terminal] = 0.0
        elif at is None:
            voltages[terminal] = float(vectors[net][0])
        else:
            voltages[terminal] = float(numpy.interp(at, vectors["time"], vectors[net]))
    return voltages


def corner_decks(corner, folder, listed):
    """The two runs of a corner: operating point and pulse, and the wake-up."""
    save = saves(listed)
    code = corner["code"]

    pulse_deck = write_deck(folder / "pulse", corner, code, CHARGE,
                            save + ["op", "write op.raw",
                                    "tran %g %g 0 %g" % (PULSE_STEP, PULSE_STOP, PULSE_STEP),
                                    "write tran.raw"])
    wake_deck = write_deck(folder / "wake", corner, code, CHARGE,
                           save + ["tran %g %g 0 %g" % (WAKE_STEP, ENABLE + WAKE_STOP, WAKE_STEP),
                                   "write tran.raw"], wake=True)
    return pulse_deck, wake_deck


def states(corner, listed):
    """[(state, margins, vectors)] of one corner, and its two pulses."""
    folder = corner["folder"]
    operating = checked(read_raw(folder / "pulse" / "op.raw"), listed, "op.raw")
    pulse = checked(read_raw(folder / "pulse" / "tran.raw"), listed, "pulse tran.raw")
    wake = checked(read_raw(folder / "wake" / "tran.raw"), listed, "wake tran.raw")

    arrival = testbench.ARRIVAL
    shape = measure.pulse(pulse["time"], pulse["out"], arrival)
    peak = arrival + shape["peaking_time"]
    wake_arrival = ENABLE + WAKE_ARRIVAL
    woken = measure.pulse(wake["time"], wake["out"], wake_arrival, settle=wake_arrival + WINDOW)
    wake_peak = wake_arrival + woken["peaking_time"]

    found = [("dc", margins_at(operating, listed), operating),
             ("30 fC peak", margins_at(pulse, listed, at=peak), pulse),
             ("30 fC pulse, worst", worst_in(pulse, listed, arrival, arrival + WINDOW), pulse)]
    for delay in WAKE_SAMPLES:
        found.append(("wake %g us" % (delay * 1e6), margins_at(wake, listed, at=ENABLE + delay), wake))
    found.append(("wake 30 fC peak", margins_at(wake, listed, at=wake_peak), wake))
    found.append(("wake 30 fC pulse, worst",
                  worst_in(wake, listed, wake_arrival, wake_arrival + WINDOW), wake))
    pulses = {"settled": shape, "woken": woken}
    return found, pulses


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

class Report:
    def __init__(self, path):
        self.file = open(path, "w")

    def line(self, text=""):
        print(text)
        self.file.write(text + "\n")
        sys.stdout.flush()

    def close(self):
        self.file.close()


def idle(device, code):
    match = TRIM_UNIT.fullmatch(device["name"]) if device["cell"] == "shaper_core" else None
    return bool(match) and not (code >> int(match[2])) & 1


def table_rows(margins, listed, roles, code):
    """Conducting devices of the roles by margin, and those that are off or idle."""
    rows = [(margins[d["label"]], d) for d in listed if d["role"] in roles]
    off = [r for r in rows if r[0][3] < OFF_CURRENT or idle(r[1], code)]
    conducting = [r for r in rows if r not in off]
    conducting.sort(key=lambda r: r[0][2])
    return conducting, off


def describe(corner):
    return "%s (%s, %g C, %.2f V, res %s, code %d)" % (corner["name"], corner["process"], corner["temp"],
                                                      corner["vdd"], corner["res"], corner["code"])


def report_corner(report, corner, found, pulses, listed, flagged):
    report.line("=" * 80)
    report.line(describe(corner))
    report.line("=" * 80)
    settled, woken = pulses["settled"], pulses["woken"]
    report.line("30 fC at %g us: %.4f V on %.4f V, peaking %.3f us" % (
        testbench.ARRIVAL * 1e6, settled["amplitude"], settled["baseline"], settled["peaking_time"] * 1e6))
    report.line("enable at %g us, 30 fC at %g us: %.4f V on %.4f V" % (
        ENABLE * 1e6, (ENABLE + WAKE_ARRIVAL) * 1e6, woken["amplitude"], woken["baseline"]))

    for state, margins, vectors in found:
        conducting, off = table_rows(margins, listed, ("signal",), corner["code"])
        report.line()
        report.line("-- %s, signal path" % state)
        report.line("%-26s %4s %8s %8s %8s %10s %9s" % ("device", "n", "vds", "vdsat", "margin",
                                                         "id", "t (us)"))
        for values, device in conducting[:SHOWN]:
            vds, vdsat, margin, current, at = values
            report.line("%-26s %4d %8.4f %8.4f %8.4f %10.3e %9s %s"
                        % (device["label"], device["count"], vds, vdsat, margin, current,
                           "" if at is None else "%.3f" % (at * 1e6), "<" if margin < TARGET else ""))
        under = [(v, d) for v, d in conducting if v[2] < TARGET]
        report.line("under %.1f V: %s" % (TARGET, ", ".join(d["label"] for v, d in under) or "none"))
        stray = [d["label"] for v, d in off if not idle(d, corner["code"])]
        report.line("off: %d idle trim units%s" % (len(off) - len(stray),
                                                  ", and " + ", ".join(stray) if stray else ""))
        for values, device in under:
            flagged.append((corner, state, device, values, nodes_at(vectors, device, values[4])))

    # each bias device at its worst state
    report.line()
    report.line("-- bias devices, smallest margin over the states")
    report.line("%-26s %4s %8s %8s %8s %10s  %s" % ("device", "n", "vds", "vdsat", "margin", "id", "state"))
    worst = {}
    for state, margins, vectors in found:
        for values, device in table_rows(margins, listed, ("bias",), corner["code"])[0]:
            if device["label"] not in worst or values[2] < worst[device["label"]][0][2]:
                worst[device["label"]] = (values, device, state)
    ordered = sorted(worst.values(), key=lambda item: item[0][2])
    for values, device, state in ordered[:SHOWN]:
        vds, vdsat, margin, current, at = values
        report.line("%-26s %4d %8.4f %8.4f %8.4f %10.3e  %s"
                    % (device["label"], device["count"], vds, vdsat, margin, current, state))
    report.line()


def dump(path, results, listed):
    """Every judged device in every state, with its terminals, for later reading."""
    columns = ("corner", "state", "device", "role", "n", "vds", "vdsat", "margin", "id", "t_us",
               "vd", "vg", "vs", "vb", "off")
    with open(path, "w") as table:
        table.write("\t".join(columns) + "\n")
        for corner, found in results:
            for state, margins, vectors in found:
                for device in listed:
                    vds, vdsat, margin, current, at = margins[device["label"]]
                    voltages = nodes_at(vectors, device, at)
                    off = current < OFF_CURRENT or idle(device, corner["code"])
                    table.write("\t".join([corner["name"], state, device["label"], device["role"],
                                           str(device["count"])]
                                          + ["%.5g" % x for x in (vds, vdsat, margin, current)]
                                          + ["" if at is None else "%.4f" % (at * 1e6)]
                                          + ["%.4f" % voltages[k] for k in ("drain", "gate", "source", "bulk")]
                                          + [str(int(off))]) + "\n")


def report_summary(report, results, listed, flagged):
    report.line("=" * 80)
    report.line("Smallest signal-path margin by corner and state")
    report.line("=" * 80)
    report.line("%-18s %-24s %-18s %8s %8s %8s %6s" % ("corner", "state", "device", "vds", "vdsat",
                                                         "margin", "under"))
    for corner, found in results:
        for state, margins, vectors in found:
            conducting = table_rows(margins, listed, ("signal",), corner["code"])[0]
            values, device = conducting[0]
            under = sum(1 for v, d in conducting if v[2] < TARGET)
            report.line("%-18s %-24s %-18s %8.4f %8.4f %8.4f %6d"
                        % (corner["name"], state, device["label"], values[0], values[1], values[2],
                           under))

    report.line()
    report.line("=" * 80)
    report.line("Signal-path devices under %.1f V, worst case of each" % TARGET)
    report.line("=" * 80)
    worst = {}
    for corner, state, device, values, voltages in flagged:
        label = device["label"]
        count = worst[label][3] + 1 if label in worst else 1
        if label not in worst or values[2] < worst[label][2][2]:
            worst[label] = (corner["name"], state, values, count)
        else:
            worst[label] = worst[label][:3] + (count,)
    report.line("%-20s %8s %8s %8s  %-18s %-24s %7s" % ("device", "vds", "vdsat", "margin", "corner",
                                                        "state", "states"))
    for label, (name, state, values, count) in sorted(worst.items(), key=lambda item: item[1][2][2]):
        report.line("%-20s %8.4f %8.4f %8.4f  %-18s %-24s %7d" % (label, values[0], values[1], values[2],
                                                                  name, state, count))
    if not worst:
        report.line("none")

    report.line()
    report.line("=" * 80)
    report.line("Signal-path devices under %.1f V, with their terminals" % TARGET)
    report.line("=" * 80)
    report.line("%-18s %-24s %-20s %7s %7s %7s   %6s %6s %6s %6s"
                % ("corner", "state", "device", "vds", "vdsat", "margin", "vd", "vg", "vs", "vb"))
    for corner, state, device, values, voltages in flagged:
        vds, vdsat, margin, current, at = values
        report.line("%-18s %-24s %-20s %7.4f %7.4f %7.4f   %6.3f %6.3f %6.3f %6.3f"
                    % (corner["name"], state, device["label"], vds, vdsat, margin,
                       voltages["drain"], voltages["gate"], voltages["source"], voltages["bulk"]))
    if not flagged:
        report.line("none")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def progress(text):
    print("margins: %s" % text, file=sys.stderr)
    sys.stderr.flush()


def corner_table():
    table = tomllib.loads(LIMITS.read_text())["corner"]
    corners = []
    for entry in table:
        corners.append({"name": entry["name"], "process": entry["process"], "vdd": float(entry["vdd"]),
                        "temp": float(entry["temp"]), "res": entry.get("res", "typ"),
                        "cap": entry.get("cap", "typ"), "base": entry["name"]})
    return corners


def ends_of(corners):
    extra = []
    for corner in corners:
        for temp in peaking.HELD_TEMPS:
            for vdd in peaking.HELD_VDDS:
                if (temp, vdd) != (corner["temp"], corner["vdd"]):
                    name = "%s_%dc_%s" % (corner["name"], temp, ("%.2f" % vdd).replace(".", "v"))
                    extra.append(dict(corner, name=name, temp=temp, vdd=vdd))
    return extra


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", nargs="?", default=str(ROOT / "build" / "margins"))
    parser.add_argument("--code", type=int, help="a fixed trim code in place of the trim at 27 C and 1.8 V")
    parser.add_argument("--corners", help="comma-separated names of the corner table")
    parser.add_argument("--no-ends", action="store_true", help="leave out 0 and 70 C at 1.62 and 1.98 V")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    started = clock.time()

    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                    "set norefvalue\n")
    every = devices()
    listed = [d for d in every if d["role"] != "switch"]
    report = Report(out / "margins.txt")

    corners = corner_table()
    if options.corners:
        wanted = options.corners.split(",")
        unknown = set(wanted) - {c["name"] for c in corners}
        if unknown:
            raise ProbeError("no corner %s in %s" % (", ".join(sorted(unknown)), LIMITS.name))
        corners = [c for c in corners if c["name"] in wanted]
    everything = corners + ([] if options.no_ends else ends_of(corners))
    for corner in everything:
        corner["folder"] = out / corner["name"]
        shutil.rmtree(corner["folder"], ignore_errors=True)
    jobs = min(2, max(1, options.jobs))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        # trim codes
        trims = {}
        if options.code is not None:
            codes = {c["name"]: options.code for c in corners}
            how = "fixed"
        else:
            progress("trim of %s" % ", ".join(c["name"] for c in corners))
            futures = {c["name"]: pool.submit(trim, c, c["folder"] / "trim", out) for c in corners}
            trims = {name: future.result() for name, future in futures.items()}
            codes = {name: found["code"] for name, found in trims.items()}
            how = "trimmed at %g C and %g V" % (testbench.TRIM_TEMP, testbench.TRIM_VDD)

        # operating point, pulse and wake-up of every corner
        for corner in everything:
            corner["code"] = codes[corner["base"]]
        progress("%d runs at codes %s" % (2 * len(everything), codes))
        decks = []
        for corner in everything:
            pulse_deck, wake_deck = corner_decks(corner, corner["folder"], listed)
            decks += [wake_deck, pulse_deck]
        for future in [pool.submit(run, deck, out) for deck in decks]:
            future.result()

    signal, bias, switch = (sum(d["count"] for d in every if d["role"] == kind)
                            for kind in ("signal", "bias", "switch"))
    report.line("Saturation margins |vds| - |vdsat| of the channel, schematic preamplifier")
    report.line("%d signal-path, %d bias and %d switch devices (not judged); codes %s (%s)"
                % (signal, bias, switch, ", ".join("%s %d" % item for item in codes.items()), how))
    for name, found in trims.items():
        report.line("%s trim: %.3f us at code %d, %.3f us at code %d, %.3f us at code %d"
                    % (name, found["tp_low"] * 1e6, measure.CODE_MIN, found["tp_high"] * 1e6,
                       measure.CODE_MAX, found["tp_trim"] * 1e6, found["code"]))
    report.line()

    results = []
    flagged = []
    for corner in everything:
        found, pulses = states(corner, listed)
        report_corner(report, corner, found, pulses, listed, flagged)
        results.append((corner, found))
    report_summary(report, results, listed, flagged)
    dump(out / "margins_all.tsv", results, listed)
    report.line()
    report.line("run time %.0f s" % (clock.time() - started))
    report.close()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ProbeError, measure.MeasureError, subprocess.TimeoutExpired, KeyError, ValueError) as error:
        print("margins: %s" % error, file=sys.stderr)
        sys.exit(2)
