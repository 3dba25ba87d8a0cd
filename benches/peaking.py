# ------------------------------------------------------------------------------
# peaking.py   peaking time after trim and at the mid code
# ------------------------------------------------------------------------------
import sys

import session
import testbench

MID_CODE = 8
HELD_TEMPS = (0.0, 70.0)
HELD_VDDS = (1.62, 1.98)


def main():
    corner = session.environment()
    channel = testbench.Channel(corner, "peaking")
    trim = testbench.trim(channel)

    testbench.at_corner(channel, trim["code"], testbench.TRIM_CHARGE)
    trimmed = channel.pulse()["peaking_time"]

    # the code is held over the ends of the temperature and supply ranges; the
    # corner's own end is the trimmed figure above
    spread = []
    for temp in HELD_TEMPS:
        for vdd in HELD_VDDS:
            if (temp, vdd) != (corner["temp"], corner["vdd"]):
                channel.set(vdd=vdd, temp=temp)
                spread.append(channel.pulse()["peaking_time"])

    testbench.at_corner(channel, MID_CODE, testbench.TRIM_CHARGE)
    untrimmed = channel.pulse()["peaking_time"]

    figures = {"trim_code": trim["code"], "tp_trim_27c_us": trim["tp_trim"] * 1e6,
               "tp_us": trimmed * 1e6, "tp_untrimmed_us": untrimmed * 1e6}
    session.report(figures)
    for value in spread:
        session.report({"tp_held_us": value * 1e6})
    return 0


if __name__ == "__main__":
    sys.exit(main())
