# ------------------------------------------------------------------------------
# wakeup_held.py   pulses from 20 to 200 us after enable against the settled pulse
# ------------------------------------------------------------------------------
import sys

import measure
import session
import testbench

FULL_SCALE = 30e-15
ENABLE = 1e-6
DELAYS = (20e-6, 50e-6, 100e-6, 200e-6)
BEFORE = 10e-6
AFTER = 8e-6
STEP = 5e-9

# The first pulse uses the deck's own charge source, the others these.
EXTRA = "\n".join(
    "icharge%d 0 in pulse(0 {charge/20n} {start%d} 2n 2n 18n 1)\n.param start%d=1" % (k, k, k)
    for k in range(1, len(DELAYS)))


def window(time, value, arrival):
    keep = (time >= arrival - BEFORE) & (time <= arrival + AFTER)
    return time[keep], value[keep]


def main():
    corner = session.environment()

    channel = testbench.Channel(corner, "wakeup_held", extra=EXTRA)
    trim = testbench.trim(channel)

    # the settled pulse starts from the operating point with pd low
    testbench.at_corner(channel, trim["code"], FULL_SCALE)
    settled = channel.pulse()
    settled_peak = settled["baseline"] + settled["amplitude"]

    # pd starts high, so the operating point is the state of a long power-down
    arrivals = [ENABLE + delay for delay in DELAYS]
    channel.sim.command("alterparam pdlevel=1")
    channel.sim.command("alterparam enable=%.6g" % ENABLE)
    channel.sim.command("alterparam start=%.6g" % (arrivals[0] - 11e-9))
    for index, arrival in enumerate(arrivals[1:], start=1):
        channel.sim.command("alterparam start%d=%.6g" % (index, arrival - 11e-9))
    channel.sim.command("reset")
    channel.sim.command("option temp=%.6g" % channel.conditions["temp"])
    time, values = channel.transient(stop=arrivals[-1] + AFTER, step=STEP)

    figures = {"trim_code": trim["code"], "settled_peak_v": settled_peak}
    errors = []
    for delay, arrival in zip(DELAYS, arrivals):
        pulse = measure.pulse(*window(time, values["out"], arrival), arrival)
        error = measure.error_pct(pulse["baseline"] + pulse["amplitude"], settled_peak)
        figures["error_%dus_pct" % round(delay * 1e6)] = error
        errors.append(error)
    figures["error_pct"] = max(errors)
    session.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
