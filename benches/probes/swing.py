# ------------------------------------------------------------------------------
# swing.py   rest levels and 30 fC swings of the preamplifier and shaper
# ------------------------------------------------------------------------------
import sys

import numpy

import batch

CHARGES = (3e-15, 15e-15, 30e-15)
STOP = 6e-6
SETTLE_CHECK = 100e-9

# signal nodes of the transients
NODES = {"in": "in", "pre": batch.CORE + ".pre", "pz": "xchannel.pz",
         "vpz": batch.CORE + ".vpz", "out1": batch.SHAPER + ".out1",
         "out2": batch.SHAPER + ".out2", "out": "out"}

# input pairs of the shaper: each pair's two gates
PAIRS = {"ga": ("vpz", "pz"), "int1": ("pz", "out1"), "int2_input": ("out1", "vpz"),
         "int2_feedback": ("out2", "vpz"), "output": ("out2", "vpz")}

# one device of each pair, for its saturation voltage at rest
PAIR_DEVICES = {"ga": (batch.SHAPER + ".xgaa0", "nfet_01v8"),
                "int1": (batch.SHAPER + ".xiaa0", "nfet_01v8"),
                "int2_input": (batch.SHAPER + ".xiba0", "nfet_01v8"),
                "int2_feedback": (batch.SHAPER + ".xica0", "nfet_01v8"),
                "output": (batch.SHAPER + ".xgoa", "nfet_01v8_lvt")}


def rest_levels():
    """Operating-point figures of the channel with pd low."""
    preamp, bias, shaper = batch.PREAMP, batch.BIAS, batch.SHAPER
    names = {
        "in_v": "v(in)",
        "pre_below_in_v": "v(in) - v(%s.pre)" % batch.CORE,
        "x_v": "v(%s.x)" % preamp,
        "load_cascode_vds_v": "v(%s.ld) - v(%s.x)" % (preamp, preamp),
        "load_drop_v": "v(vdd) - v(%s.ld)" % preamp,
        "fold_v": "v(%s.fold)" % preamp,
        "shift_drop_v": "v(%s.inrep) - v(%s.srep)" % (bias, bias),
        "vpz_v": "v(%s.vpz)" % batch.CORE,
        "output_tail_v": "v(%s.gsa)" % shaper,
        "output_pair_vds_v": "v(%s.goa) - v(%s.gsa)" % (shaper, shaper),
    }
    for pair, (path, kind) in PAIR_DEVICES.items():
        names["vdsat_%s_v" % pair] = batch.device(path, kind) + "[vdsat]"
    return names


def main():
    settings = batch.corner()
    vdd, temp, code = settings["vdd"], settings["temp"], settings["code"]

    control = batch.conditions(vdd, temp, code, CHARGES[0]) + ["op"]
    control += batch.values(rest_levels())
    saved = " ".join("v(%s)" % node for node in NODES.values())
    for index, charge in enumerate(CHARGES):
        control += batch.conditions(vdd, temp, code, charge)
        control += ["save time %s" % saved, "tran 4n %.6g 0 4n" % STOP]
        control += batch.table("swing%d.txt" % index, ["v(%s)" % n for n in NODES.values()])
    printed, _ = batch.run(settings, "swing", control)

    rest = rest_levels()
    figures = {"code": code}
    figures.update(dict(zip(rest, batch.wanted(printed, list(rest)))))

    arrival = batch.testbench.ARRIVAL
    amplitudes = {}
    for index, charge in enumerate(CHARGES):
        waves = batch.read_table(settings, "swing%d.txt" % index,
                                 ["v(%s)" % n for n in NODES.values()])
        time = waves["scale"]
        before = (time > arrival - 0.4e-6) & (time < arrival - 0.02e-6)
        change = {}
        for name, node in NODES.items():
            wave = waves["v(%s)" % node]
            change[name] = wave - numpy.mean(wave[before])

        amplitudes[charge] = {name: float(numpy.max(numpy.abs(step))) for name, step in change.items()}
        if charge == CHARGES[-1]:
            for pair, (plus, minus) in PAIRS.items():
                swing = change[plus] - change[minus]
                figures["swing_%s_mv" % pair] = float(numpy.max(numpy.abs(swing))) * 1e3
            figures["pre_step_mv"] = amplitudes[charge]["pre"] * 1e3
            reached = abs(float(numpy.interp(arrival + SETTLE_CHECK, time, change["pre"])))
            figures["pre_step_at_100ns_pct"] = reached / amplitudes[charge]["pre"] * 100.0
            figures["in_step_mv"] = amplitudes[charge]["in"] * 1e3
            figures["pz_step_mv"] = amplitudes[charge]["pz"] * 1e3
            figures["vpz_kick_mv"] = amplitudes[charge]["vpz"] * 1e3
            across = float(numpy.max(numpy.abs(change["in"] - change["pre"])))
            figures["cf_effective_ff"] = charge / across * 1e15
            figures["out_over_out2"] = amplitudes[charge]["out"] / amplitudes[charge]["out2"]

    # gain per charge at 30 fC against 3 fC, in percent
    small, large = CHARGES[0], CHARGES[-1]
    for name in ("pz", "out1", "out2", "out"):
        ratio = (amplitudes[large][name] / large) / (amplitudes[small][name] / small)
        figures["gain_change_%s_pct" % name] = (ratio - 1.0) * 100.0
    batch.report(settings, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
