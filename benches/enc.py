# ------------------------------------------------------------------------------
# enc.py   equivalent noise charge at the trimmed code
# ------------------------------------------------------------------------------
import os
import sys

import measure
import noise
import session
import testbench

GAIN_CHARGE = 10e-15
LEAKAGE = 1e-9
BREAKDOWN = "noise_breakdown.txt"


def main():
    corner = session.environment()
    channel = testbench.Channel(corner, "enc", extra=".options sparse")
    trim = testbench.trim(channel)

    testbench.at_corner(channel, trim["code"], GAIN_CHARGE)
    gain = measure.gain_per_electron(channel.pulse()["amplitude"], GAIN_CHARGE)

    # the summary argument adds one density vector a device to noise1
    channel.sim.command("destroy all")
    channel.sim.command("noise v(out) ileak dec 25 1k 100meg 1")
    channel.sim.command("setplot noise1")
    frequency = channel.sim.vector("frequency")
    output = channel.sim.vector("onoise_spectrum")
    referred = channel.sim.vector("inoise_spectrum")

    # the leakage source is ideal and silent, so its shot noise is added here
    shot = 2 * measure.ELECTRON * LEAKAGE
    density = measure.with_input_current_noise(output, referred, shot)
    enc = measure.enc_electrons(frequency, density, gain)
    enc_devices = measure.enc_electrons(frequency, output, gain)

    # breakdown by block and device
    densities = {name: channel.sim.vector(name) for name in channel.sim.vector_names("noise1")
                 if name not in noise.SPECTRA}
    devices = noise.devices(frequency, densities, gain)
    detector = measure.input_noise_density(output, referred, shot)
    leakage = noise.Source("detector leakage, 2qI at %g nA" % (LEAKAGE * 1e9), "detector",
                           shot=measure.enc_electrons(frequency, detector, gain), devices=0)
    heading = ("Noise of the enc bench at %s (%g V, %g C), trim code %d, %.4g uV per electron, "
               "%s." % (corner["corner"], corner["vdd"], corner["temp"], trim["code"], gain * 1e6,
                        noise.band(frequency)))
    with open(os.path.join(corner["dir"], BREAKDOWN), "w") as text:
        text.write(noise.table(devices, [leakage], enc, heading))

    session.report({"trim_code": trim["code"], "gain_uv_per_e": gain * 1e6, "enc_e": enc,
                    "enc_devices_e": enc_devices})
    return 0


if __name__ == "__main__":
    sys.exit(main())
