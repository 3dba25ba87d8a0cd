# ------------------------------------------------------------------------------
# enc.py   equivalent noise charge at the trimmed code
# ------------------------------------------------------------------------------
import sys

import measure
import session
import testbench

GAIN_CHARGE = 10e-15
LEAKAGE = 1e-9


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
    output = channel.sim.vector("onoise_spectrum")
    referred = channel.sim.vector("inoise_spectrum")

    # the leakage source is ideal and silent, so its shot noise is added here
    shot = 2 * measure.ELECTRON * LEAKAGE
    density = measure.with_input_current_noise(output, referred, shot)
    enc = measure.enc_electrons(frequency, density, gain)
    enc_devices = measure.enc_electrons(frequency, output, gain)

    session.report({"trim_code": trim["code"], "gain_uv_per_e": gain * 1e6, "enc_e": enc,
                    "enc_devices_e": enc_devices})
    return 0


if __name__ == "__main__":
    sys.exit(main())
