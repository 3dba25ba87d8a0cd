# ------------------------------------------------------------------------------
# wakeup.py   bias, gate and output levels after enable, and delayed pulses
# ------------------------------------------------------------------------------
import sys

import numpy

import batch

ENABLE = 1e-6
QUIET_STOP = 46e-6
QUIET_STEP = 10e-9
CHARGE = 30e-15
LEVEL_DELAYS = (2e-6, 5e-6, 10e-6, 15e-6, 20e-6, 30e-6, 45e-6)
PULSE_DELAYS = (10e-6, 15e-6, 20e-6, 30e-6)
PEAK_WINDOW = 3e-6

# nodes followed after enable, by the names of the figures
NODES = {"vgf": batch.CORE + ".vgf", "sg": batch.PREAMP + ".sg", "ibn": batch.CORE + ".ibn",
         "ibs": batch.CORE + ".ibs",
         "in": "in", "out": "out", "preset": batch.CORE + ".preset",
         "hold": batch.CORE + ".hold", "bypass": batch.BIAS + ".holdl"}
FOLLOWED = ("vgf", "sg", "ibn", "ibs", "in", "out")

# a node counts as settled once it stays within this of its final level
# The gigaohm-filtered gates hold for milliseconds what they had when their
# bypass opened, so `in` is judged against its own level at the end of the
# run, and ibs and the output against the operating point with pd low.
SETTLED = 1e-3


def peak(time, value, start, stop):
    """Largest value in the window, refined by a parabola through the three
    samples around it."""
    window = numpy.nonzero((time >= start) & (time <= stop))[0]
    if window.size < 8:
        raise batch.ProbeError("too few samples between %.3g and %.3g s" % (start, stop))
    index = int(window[numpy.argmax(value[window])])
    if index in (window[0], window[-1]):
        raise batch.ProbeError("no peak between %.3g and %.3g s" % (start, stop))
    t0, t1, t2 = time[index - 1:index + 2]
    v0, v1, v2 = value[index - 1:index + 2]
    return batch.measure._parabola_top(t0, t1, t2, v0, v1, v2)[1]


def falls(time, value, level, after):
    """First time after `after` at which value falls through level."""
    below = numpy.nonzero((time > after) & (value < level))[0]
    if below.size == 0:
        raise batch.ProbeError("no fall through %.3g V after %.3g s" % (level, after))
    return float(time[below[0]])


def settles(time, value, final, after):
    """Time after which value stays within SETTLED of final."""
    outside = numpy.nonzero((time > after) & (numpy.abs(value - final) > SETTLED))[0]
    if outside.size and outside[-1] == time.size - 1:
        raise batch.ProbeError("not settled within %.3g V by the end of the run" % SETTLED)
    return float(time[outside[-1] + 1]) if outside.size else after


def decay_time(time, offset, after):
    """Time constant of an offset decaying after `after`, fitted to its
    logarithm between 10 mV and 0.3 mV."""
    chosen = (time > after) & (offset < 10e-3) & (offset > 0.3e-3)
    if numpy.count_nonzero(chosen) < 8:
        raise batch.ProbeError("too few samples of the decay after %.3g s" % after)
    slope = numpy.polyfit(time[chosen], numpy.log(offset[chosen]), 1)[0]
    if slope >= 0:
        raise batch.ProbeError("the offset does not decay after %.3g s" % after)
    return -1.0 / slope


def timing(arrival):
    return ["alterparam enable=%.6g" % ENABLE, "alterparam start=%.6g" % (arrival - 11e-9)]


def main():
    settings = batch.corner()
    vdd, temp, code = settings["vdd"], settings["temp"], settings["code"]
    arrival = batch.testbench.ARRIVAL
    saved = "save time " + " ".join("v(%s)" % node for node in NODES.values())
    columns = ["v(%s)" % node for node in NODES.values()]

    # settled: pd low from the start
    control = ["alterparam pdlevel=0"] + timing(arrival)
    control += batch.conditions(vdd, temp, code, CHARGE)
    control += [saved, "tran 4n %.6g 0 4n" % (arrival + PEAK_WINDOW)]
    control += batch.table("settled.txt", columns)

    # pd high at the operating point, so the run starts from a long power-down
    control += ["alterparam pdlevel=1"] + timing(QUIET_STOP + 1e-6)
    control += batch.conditions(vdd, temp, code, 0.0)
    control += [saved, "tran %.6g %.6g 0 %.6g" % (QUIET_STEP, QUIET_STOP, QUIET_STEP)]
    control += batch.table("quiet.txt", columns)

    for delay in PULSE_DELAYS:
        pulse_arrival = ENABLE + delay
        control += timing(pulse_arrival) + batch.conditions(vdd, temp, code, CHARGE)
        control += [saved, "tran 4n %.6g 0 4n" % (pulse_arrival + PEAK_WINDOW)]
        control += batch.table("pulse_%dus.txt" % round(delay * 1e6), columns)
    batch.run(settings, "wakeup", control)

    settled = batch.read_table(settings, "settled.txt", columns)
    time = settled["scale"]
    before = (time > arrival - 0.4e-6) & (time < arrival - 0.02e-6)
    final = {name: float(numpy.mean(settled["v(%s)" % NODES[name]][before])) for name in FOLLOWED}
    settled_peak = peak(time, settled["v(out)"], arrival, arrival + PEAK_WINDOW)

    figures = {"code": code, "settled_baseline_v": final["out"],
               "settled_amplitude_v": settled_peak - final["out"]}
    for name in ("vgf", "sg", "ibn", "ibs", "in"):
        figures["final_%s_v" % name] = final[name]

    # levels after enable, against their settled values
    quiet = batch.read_table(settings, "quiet.txt", columns)
    time = quiet["scale"]
    for delay in LEVEL_DELAYS:
        for name in FOLLOWED:
            level = float(numpy.interp(ENABLE + delay, time, quiet["v(%s)" % NODES[name]]))
            figures["%s_mv_at_%dus" % (name, round(delay * 1e6))] = (level - final[name]) * 1e3

    half = vdd / 2
    preset_end = falls(time, quiet["v(%s)" % NODES["preset"]], half, ENABLE)
    hold_end = falls(time, quiet["v(%s)" % NODES["hold"]], half, ENABLE)
    bypass_end = falls(time, quiet["v(%s)" % NODES["bypass"]], half, ENABLE)
    figures["preset_end_us"] = (preset_end - ENABLE) * 1e6
    figures["hold_end_us"] = (hold_end - ENABLE) * 1e6
    figures["vgf_filter_opens_us"] = (bypass_end - ENABLE) * 1e6
    for name in ("ibs", "out"):
        when = settles(time, quiet["v(%s)" % NODES[name]], final[name], ENABLE)
        figures["%s_settled_us" % name] = (when - ENABLE) * 1e6
    level = quiet["v(in)"]
    figures["in_steady_us"] = (settles(time, level, level[-1], preset_end) - ENABLE) * 1e6
    for name in ("sg", "ibn"):
        level = numpy.interp(preset_end, time, quiet["v(%s)" % NODES[name]])
        figures["%s_mv_at_preset_end" % name] = (level - final[name]) * 1e3
    figures["ibs_settled_after_preset_us"] = figures["ibs_settled_us"] - figures["preset_end_us"]
    figures["ibs_tau_us"] = decay_time(time, quiet["v(%s)" % NODES["ibs"]] - final["ibs"],
                                       preset_end) * 1e6

    # pulses: absolute peak against the settled one, as the wakeup bench
    # judges it, and the height over the run without charge
    for delay in PULSE_DELAYS:
        name = "%dus" % round(delay * 1e6)
        waves = batch.read_table(settings, "pulse_%s.txt" % name, columns)
        start = ENABLE + delay
        woken = peak(waves["scale"], waves["v(out)"], start, start + PEAK_WINDOW)
        under = numpy.interp(waves["scale"], time, quiet["v(out)"])
        height = peak(waves["scale"], waves["v(out)"] - under, start, start + PEAK_WINDOW)
        figures["peak_error_pct_at_" + name] = (woken - settled_peak) / settled_peak * 100.0
        figures["height_error_pct_at_" + name] = \
            (height / figures["settled_amplitude_v"] - 1.0) * 100.0
    batch.report(settings, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
