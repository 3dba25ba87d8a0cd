# ------------------------------------------------------------------------------
# pulse.py   full scale and pole-zero tail at 30 fC
# ------------------------------------------------------------------------------
import sys

import session
import testbench

FULL_SCALE = 30e-15


def main():
    corner = session.environment()
    channel = testbench.Channel(corner, "pulse")
    trim = testbench.trim(channel)

    testbench.at_corner(channel, trim["code"], FULL_SCALE)
    shape = channel.pulse()

    session.report({"trim_code": trim["code"], "fullscale_v": shape["amplitude"],
                    "baseline_v": shape["baseline"], "undershoot_pct": shape["undershoot_pct"],
                    "tail_pct": shape["tail_pct"]})
    return 0


if __name__ == "__main__":
    sys.exit(main())
