# ------------------------------------------------------------------------------
# enc.py   equivalent noise charge at the trimmed code
# ------------------------------------------------------------------------------
import sys

import measure
import session
import testbench

GAIN_CHARGE = 10e-15


def main():
    corner = session.environment()
    channel = testbench.Channel(corner, "enc", extra=".options sparse")
    trim = testbench.trim(channel)

    testbench.at_corner(channel, trim["code"], GAIN_CHARGE)
    gain = measure.gain_per_electron(channel.pulse()["amplitude"], GAIN_CHARGE)

    channel.sim.command("destroy all")
    channel.sim.command("noise v(out) ileak dec 25 1k 100meg")
    channel.sim.command("setplot noise1")
    frequency = channel.sim.vector("frequency")
    density = channel.sim.vector("onoise_spectrum")
    enc = measure.enc_electrons(frequency, density, gain)

    session.report({"trim_code": trim["code"], "gain_uv_per_e": gain * 1e6, "enc_e": enc})
    return 0


if __name__ == "__main__":
    sys.exit(main())
