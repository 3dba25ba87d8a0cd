# ------------------------------------------------------------------------------
# wakeup.py   first pulse after enable against the settled pulse
# ------------------------------------------------------------------------------
import sys

import measure
import session
import testbench

FULL_SCALE = 30e-15
ENABLE = 1e-6
DELAY = 20e-6


def main():
    corner = session.environment()

    channel = testbench.Channel(corner, "wakeup")
    trim = testbench.trim(channel)

    testbench.at_corner(channel, trim["code"], FULL_SCALE)
    settled = channel.pulse()

    # pd starts high, so the operating point is the state of a long power-down
    arrival = ENABLE + DELAY
    channel.sim.command("alterparam pdlevel=1")
    channel.sim.command("alterparam enable=%.6g" % ENABLE)
    channel.sim.command("alterparam start=%.6g" % (arrival - 11e-9))
    channel.sim.command("reset")
    channel.sim.command("option temp=%.6g" % channel.conditions["temp"])
    time, values = channel.transient(stop=arrival + 6e-6)
    woken = measure.pulse(time, values["out"], arrival)

    settled_peak = settled["baseline"] + settled["amplitude"]
    woken_peak = woken["baseline"] + woken["amplitude"]
    session.report({"trim_code": trim["code"], "wakeup_peak_v": woken_peak,
                    "settled_peak_v": settled_peak,
                    "wakeup_error_pct": measure.error_pct(woken_peak, settled_peak)})
    return 0


if __name__ == "__main__":
    sys.exit(main())
