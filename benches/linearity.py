# ------------------------------------------------------------------------------
# linearity.py   integral nonlinearity of the peak over 0 to 30 fC
# ------------------------------------------------------------------------------
import sys

import measure
import session
import testbench

CHARGES = (2e-15, 5e-15, 10e-15, 15e-15, 20e-15, 25e-15, 30e-15)


def main():
    corner = session.environment()
    channel = testbench.Channel(corner, "linearity")
    trim = testbench.trim(channel)

    # zero charge gives zero peak above the baseline by definition
    charges, peaks = [0.0], [0.0]
    for charge in CHARGES:
        testbench.at_corner(channel, trim["code"], charge)
        charges.append(charge)
        peaks.append(channel.pulse()["amplitude"])

    session.report({"trim_code": trim["code"], "inl_pct": measure.inl_pct(charges, peaks),
                    "fullscale_v": peaks[-1]})
    for charge, peak in zip(charges[1:], peaks[1:]):
        session.report({"charge_fc": charge * 1e15, "peak_v": peak})
    return 0


if __name__ == "__main__":
    sys.exit(main())
