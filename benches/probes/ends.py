#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ends.py   linearity and shaper headroom at the ends of the ranges
# ------------------------------------------------------------------------------
import argparse
import concurrent.futures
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
sys.path.insert(0, str(ROOT / "benches" / "probes"))

import margins      # noqa: E402
import measure      # noqa: E402
import testbench    # noqa: E402

CORNER_FILES = (ROOT / "signoff" / "channel.limits.toml", ROOT / "signoff" / "headroom.toml")
CHARGES = (2e-15, 5e-15, 10e-15, 15e-15, 20e-15, 25e-15, 30e-15)
SHAPER = "xchannel.xcore.xshaper.xcore"
NODES = {"vpz": "xchannel.xcore.vpz", "pz": "xchannel.pz", "out1": SHAPER + ".out1",
         "out2": SHAPER + ".out2"}
GENERATED = ("shaper", "bias")
SHOWN = 3


class ProbeError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def cells_with(settings, folder):
    """The cells, with the generated ones written again after NAME = VALUE
    settings, each in every script that has it. Without settings the
    committed cells serve."""
    if not settings:
        return ROOT / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    for path in (ROOT / "cells").iterdir():
        if path.suffix in (".py", ".spice"):
            shutil.copy(path, folder / path.name)
    for setting in settings:
        name, _, value = setting.partition("=")
        pattern = re.compile(r"^%s = .*$" % re.escape(name), re.M)
        hits = 0
        for cell in GENERATED:
            script = folder / (cell + ".py")
            text, count = pattern.subn("%s = %s" % (name, value), script.read_text())
            script.write_text(text)
            hits += count
        if hits == 0:
            raise ProbeError("%s is no constant of the scripts of %s" % (name, ", ".join(GENERATED)))
    for cell in GENERATED:
        subprocess.run([sys.executable, str(folder / (cell + ".py")), str(folder / (cell + ".spice"))],
                       check=True)
    return folder


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def corner_table():
    found = {}
    for path in CORNER_FILES:
        for entry in tomllib.loads(path.read_text()).get("corner", []):
            found[entry["name"]] = {"name": entry["name"], "process": entry["process"],
                                    "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                                    "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ")}
    return found


def shaper_devices():
    return [d for d in margins.devices() if d["block"] == "shaper" and d["role"] == "signal"]


def run_corner(corner, code, folder, init, cells, listed):
    saved = ["save " + " ".join("v(%s)" % node for node in NODES.values()) + " out"]
    saved += ["save " + " ".join("%s[%s]" % (d["vector"], q) for q in margins.QUANTITIES)
              for d in listed]
    # reset drops the saves, so they follow every reset
    control = saved + ["op", "write op.raw"]
    for index, charge in enumerate(CHARGES):
        control += ["alterparam charge=%g" % charge, "reset"] + saved
        control += ["tran %g %g 0 %g" % (testbench.STEP, testbench.STOP, testbench.STEP),
                    "write charge%d.raw" % index]
    deck = margins.write_deck(folder, corner, code, CHARGES[0], control, cells=cells)
    margins.run(deck, init)

    operating = margins.read_raw(folder / "op.raw")
    arrival = testbench.ARRIVAL
    peaks, swings, shape = [0.0], {name: [0.0] for name in NODES if name != "vpz"}, None
    for index in range(len(CHARGES)):
        waves = margins.read_raw(folder / ("charge%d.raw" % index))
        shape = measure.pulse(waves["time"], waves["out"], arrival)
        peaks.append(shape["amplitude"])
        after = waves["time"] > arrival
        before = (waves["time"] > arrival - 0.5e-6) & (waves["time"] < arrival - 0.02e-6)
        for name in swings:
            change = waves[NODES[name]][after] - numpy.mean(waves[NODES[name]][before])
            swings[name].append(float(numpy.max(numpy.abs(change))))
    last = waves
    worst = margins.worst_in(last, listed, arrival, arrival + 10e-6)

    rest = margins.margins_at(operating, listed)

    charges = [0.0] + list(CHARGES)
    figures = {"code": code, "inl_pct": measure.inl_pct(charges, peaks), "fullscale_v": peaks[-1],
               "gain_30_over_2": (peaks[-1] / CHARGES[-1]) / (peaks[1] / CHARGES[0]),
               "undershoot_pct": shape["undershoot_pct"], "peaking_us": shape["peaking_time"] * 1e6}
    for name, values in swings.items():
        figures["inl_%s_pct" % name] = measure.inl_pct(charges, values)
    for name, node in NODES.items():
        figures["%s_rest_v" % name] = float(operating[node][0])
    figures["out2_peak_v"] = float(numpy.max(last[NODES["out2"]]))

    conducting = [d for d in listed if rest[d["label"]][3] > margins.OFF_CURRENT
                  and not margins.idle(d, code)]
    conducting.sort(key=lambda d: worst[d["label"]][2])

    # one line for each device of a transconductor, its tightest trim group
    tightest, seen = [], set()
    for device in conducting:
        stem = re.sub(r"(0|b\d)$", "", device["label"])
        if stem not in seen and len(tightest) < SHOWN:
            seen.add(stem)
            tightest.append((stem, rest[device["label"]][2], worst[device["label"]][2]))
    return figures, tightest


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("--corners", required=True, help="comma-separated names of the corner tables")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a constant of cells/shaper.py or cells/bias.py, on a copy")
    parser.add_argument("--code", type=int, help="a fixed trim code in place of the trim at 27 C and 1.8 V")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args()
    started = clock.time()

    out = Path(options.out).resolve()
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    (out / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                    "set norefvalue\n")
    cells = cells_with(options.set, out / "cells")
    table = corner_table()
    names = options.corners.split(",")
    unknown = [name for name in names if name not in table]
    if unknown:
        raise ProbeError("no corner %s in %s" % (", ".join(unknown), ", ".join(p.name for p in CORNER_FILES)))
    corners = [table[name] for name in names]
    listed = shaper_devices()

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        # trim at 27 C and 1.8 V once for each process and passives
        codes = {}
        if options.code is None:
            bases = {}
            for corner in corners:
                key = (corner["process"], corner["res"], corner["cap"])
                bases.setdefault(key, pool.submit(margins.trim, corner, out / "trim" / "_".join(key), out,
                                                  cells))
            codes = {key: future.result()["code"] for key, future in bases.items()}
        futures = {}
        for corner in corners:
            key = (corner["process"], corner["res"], corner["cap"])
            code = options.code if options.code is not None else codes[key]
            futures[corner["name"]] = pool.submit(run_corner, corner, code, out / corner["name"], out,
                                                  cells, listed)
        results = {name: future.result() for name, future in futures.items()}

    lines = ["Channel at the ends of the ranges, schematic preamplifier, settings: %s"
             % (" ".join(options.set) or "none"), ""]
    figure_names = list(next(iter(results.values()))[0])
    lines.append("%-18s" % "figure" + "".join("%15s" % name for name in names))
    for figure in figure_names:
        lines.append("%-18s" % figure + "".join("%15.4g" % results[name][0][figure] for name in names))
    lines += ["", "Smallest vds - vdsat of the shaper's signal devices, at rest and over the 30 fC pulse (V)"]
    for name in names:
        lines.append("%-16s %s" % (name, "  ".join("%s %.3f/%.3f" % item for item in results[name][1])))
    lines += ["", "%d s" % (clock.time() - started)]
    text = "\n".join(lines) + "\n"
    (out / "figures.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
