# ------------------------------------------------------------------------------
# shaper.py   group delay of the shaper fed at pz, over supply
# ------------------------------------------------------------------------------
import math
import sys

import batch

VDDS = (1.62, 1.8, 1.98)
FREQUENCY = 200e3
SPAN = 5e3

# pz is split so that a test current can drive the shaper input as the
# pole-zero network does, with the network still attached
CHANNEL = "xcore in in pz pzs out pd trim0 trim1 trim2 trim3 vdd 0 channel_core\nvprobe pz pzs 0"
SOURCE = "iac 0 pzs dc 0 ac 1"
SHAPER = "xcore.xshaper.xcore"
BIAS = "xcore.xbias"
GROUPS = ("0", "b0", "b1", "b2", "b3")


def mirror_pole(prefix):
    """Pole of a pair group's load mirror, from the diodes' gm over the gate
    capacitance of both sides, in MHz."""
    kind = "pfet_01v8_lvt"
    gm = " + ".join("%s[gm]" % batch.device("%s.x%sp%s" % (SHAPER, prefix, g), kind)
                    for g in GROUPS)
    cap = " + ".join("%s[cgg]" % batch.device("%s.x%s%s%s" % (SHAPER, prefix, side, g), kind)
                     for g in GROUPS for side in "pq")
    return "(%s) / (2 * pi * (%s)) / 1e6" % (gm, cap)


def main():
    settings = batch.corner()
    temp, code = settings["temp"], settings["code"]
    low, high = FREQUENCY - SPAN, FREQUENCY + SPAN

    control, names = [], {}
    for vdd in VDDS:
        name = "v%d" % round(vdd * 100)
        branch = "32 * %s[id]" % batch.device(BIAS + ".xgk1")
        figures = {
            "i_core_ua_" + name: "%s * 1e6" % branch,
            "i_ibs_ua_" + name: "32e6 * %s[id]" % batch.device(SHAPER + ".xmr1"),
            "gm_int1_us_" + name: "1e6 * %s[gm]" % batch.device(SHAPER + ".xiaa0"),
            "mirror_pole_ga_mhz_" + name: mirror_pole("ga"),
            "mirror_pole_int1_mhz_" + name: mirror_pole("ia"),
        }
        control += batch.conditions(vdd, temp, code) + ["op"] + batch.values(figures)
        names.update(figures)

        control += ["ac lin 3 %.6g %.6g" % (low, high),
                    "let int1_%s = cph(v(%s.out1) / v(pzs))" % (name, SHAPER),
                    "let chain_%s = cph(v(out) / v(pzs))" % name]
        delays = {
            "delay_int1_ns_" + name: "real(-(int1_%s[2] - int1_%s[0])) / (2 * pi * %.6g) * 1e9"
                                     % (name, name, high - low),
            "delay_shaper_ns_" + name: "real(-(chain_%s[2] - chain_%s[0])) / (2 * pi * %.6g) * 1e9"
                                       % (name, name, high - low),
        }
        control += batch.values(delays)
        names.update(delays)
    printed, _ = batch.run(settings, "shaper", control, channel=CHANNEL, extra=SOURCE)

    figures = {"code": code}
    figures.update(dict(zip(names, batch.wanted(printed, list(names)))))
    for quantity in ("delay_int1_ns_", "delay_shaper_ns_", "i_core_ua_", "i_ibs_ua_", "gm_int1_us_"):
        figures["change_pct_%slow_to_high" % quantity] = \
            (figures[quantity + "v198"] / figures[quantity + "v162"] - 1.0) * 100.0
    if not all(math.isfinite(value) for value in figures.values()):
        raise batch.ProbeError("a figure is not finite")
    batch.report(settings, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
