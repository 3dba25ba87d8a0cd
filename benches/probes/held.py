# ------------------------------------------------------------------------------
# held.py   peaking time at a fixed code over temperature and supply
# ------------------------------------------------------------------------------
import re
import sys

import batch

TRIM_TEMP = batch.testbench.TRIM_TEMP
TRIM_VDD = batch.testbench.TRIM_VDD
TEMPS = (0.0, 70.0)
VDDS = (1.62, 1.98)
CHARGE = batch.testbench.TRIM_CHARGE

# the peak lies about 1 us after the arrival, so a short run does; the first
# run keeps the full 12 us of the benches for its time
SHORT_STOP = 5e-6


def label(temp, vdd, code=None):
    text = "t%d_v%d" % (round(temp), round(vdd * 100))
    return text if code is None else text + "_code%d" % code


def operating_point(name):
    """Core resistor, core branch and ibs currents, and the gm of int1's
    always-on units, at the present conditions."""
    branch = "32 * %s[id]" % batch.device(batch.BIAS + ".xgk1")
    return {
        "r_core_kohm_" + name: "v(%s.nr) / (%s) / 1000" % (batch.BIAS, branch),
        "i_core_ua_" + name: "%s * 1e6" % branch,
        "i_ibs_ua_" + name: "32e6 * %s[id]" % batch.device(batch.SHAPER + ".xmr1"),
        "gm_int1_us_" + name: "1e6 * %s[gm]" % batch.device(batch.SHAPER + ".xiaa0"),
    }


def main():
    settings = batch.corner()
    code = settings["code"]

    # trim point, temperature at the trim supply, supply at the trim
    # temperature, the four ends, and the neighbouring codes
    points = [(TRIM_TEMP, TRIM_VDD, code)]
    points += [(temp, TRIM_VDD, code) for temp in TEMPS]
    points += [(TRIM_TEMP, vdd, code) for vdd in VDDS]
    points += [(temp, vdd, code) for temp in TEMPS for vdd in VDDS]
    points += [(TRIM_TEMP, TRIM_VDD, near) for near in (code - 1, code + 1)
               if batch.measure.CODE_MIN <= near <= batch.measure.CODE_MAX]

    control, names = [], {}
    for index, (temp, vdd, point_code) in enumerate(points):
        name = label(temp, vdd) if point_code == code else label(temp, vdd, point_code)
        control += batch.conditions(vdd, temp, point_code, CHARGE) + ["op"]
        if point_code == code:
            figures = operating_point(name)
            names.update(figures)
            control += batch.values(figures)
        stop = batch.testbench.STOP if index == 0 else SHORT_STOP
        control += ["save time v(out)", "tran 4n %.6g 0 4n" % stop]
        if index == 0:
            control.append("rusage trantime")
        control += batch.table("held_%s.txt" % name, ["v(out)"])
    printed, lines = batch.run(settings, "held", control)

    times = [float(found.group(1)) for found in
             (re.search(r"transient analysis time = (\S+)", line.lower()) for line in lines) if found]
    if len(times) != 1:
        raise batch.ProbeError("no time of the first transient in the log")

    figures = {"code": code, "tran_12us_s": times[0]}
    figures.update(dict(zip(names, batch.wanted(printed, list(names)))))
    peaking = {}
    for temp, vdd, point_code in points:
        name = label(temp, vdd) if point_code == code else label(temp, vdd, point_code)
        waves = batch.read_table(settings, "held_%s.txt" % name, ["v(out)"])
        peaking[name] = batch.peak_time(waves["scale"], waves["v(out)"], batch.testbench.ARRIVAL)
        figures["tp_us_" + name] = peaking[name] * 1e6

    # each term against the trim point, in percent
    trim = label(TRIM_TEMP, TRIM_VDD)
    for name, value in list(peaking.items()):
        if name != trim:
            figures["change_pct_" + name] = (value / peaking[trim] - 1.0) * 100.0
    for quantity in ("r_core_kohm_", "i_ibs_ua_", "gm_int1_us_"):
        for temp, vdd, point_code in points[1:7]:
            name = label(temp, vdd)
            figures["change_pct_" + quantity + name] = \
                (figures[quantity + name] / figures[quantity + trim] - 1.0) * 100.0
    batch.report(settings, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
