# ------------------------------------------------------------------------------
# noise.py   output noise by block and by device
# ------------------------------------------------------------------------------
"""The noise1 plot of a .noise run with a summary argument, split into
devices and blocks in electrons rms. An unknown vector name, or a device whose
parts do not add up to its own total, raises NoiseError, because a source that
is left out reads as a quieter channel."""

import dataclasses
import math
import re

import measure

SPECTRA = ("frequency", "onoise_spectrum", "inoise_spectrum")

CHANNEL = "xchannel.xcore"
TOP_LEVEL = "top level"
TESTBENCH = "testbench"

# largest relative difference of the parts from their total
TOLERANCE = 1e-6

KINDS = ("thermal", "flicker", "shot")

# The channel noise (id) is filed as thermal, also in weak inversion, where it
# is the shot noise of the drain current (Mf).
MOS_PARTS = {
    "id":     "thermal",
    "rd":     "thermal",
    "rs":     "thermal",
    "rg":     "thermal",
    "rbps":   "thermal",
    "rbpd":   "thermal",
    "rbpb":   "thermal",
    "rbsb":   "thermal",
    "rbdb":   "thermal",
    "1overf": "flicker",
    "igs":    "shot",
    "igd":    "shot",
    "igb":    "shot",
}

RESISTOR_PARTS = {
    "thermal": "thermal",
    "1overf":  "flicker",
}

SEGMENT = r"[^.\s]+"
MOS_ELEMENT = re.compile(r"^m(\.%s)*\.m%s$|^m[^.\s]*$" % (SEGMENT, SEGMENT))
RESISTOR_ELEMENT = re.compile(r"^r(\.%s)*\.r%s$|^r[^.\s]*$" % (SEGMENT, SEGMENT))

# The kit wraps every device in subcircuits of its own. Their levels are
# dropped, so a device is named as its instance in the cells.
KIT_MOS = re.compile(r"^msky130_fd_pr__\w+$")
KIT_RESISTOR = re.compile(r"^r(head|body|end1|end2)$")
KIT_WIDTH_WRAPPER = "x0"


class NoiseError(measure.MeasureError):
    pass


@dataclasses.dataclass
class Source:
    name: str
    block: str
    thermal: float = 0.0
    flicker: float = 0.0
    shot: float = 0.0
    devices: int = 1

    @property
    def total(self):
        return math.sqrt(self.thermal ** 2 + self.flicker ** 2 + self.shot ** 2)


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def parse(name):
    """Element and part of a noise1 vector name, with part None for the
    element's total and the part's kind of noise.

    MOS: onoise.<element> and onoise.<element>.<part>.
    Resistor: onoise_<element>, onoise_<element>_thermal and _1overf."""
    if name.startswith("onoise."):
        element = name[len("onoise."):]
        stem, _, last = element.rpartition(".")
        if last in MOS_PARTS and stem:
            element, part, kind = stem, last, MOS_PARTS[last]
        else:
            part = kind = None
        if MOS_ELEMENT.match(element):
            return element, part, kind

    elif name.startswith("onoise_"):
        element = name[len("onoise_"):]
        part = kind = None
        for suffix, noise_kind in RESISTOR_PARTS.items():
            if element.endswith("_" + suffix):
                element, part, kind = element[:-len(suffix) - 1], suffix, noise_kind
                break
        if RESISTOR_ELEMENT.match(element):
            return element, part, kind

    raise NoiseError("noise vector name of unknown form: %r" % name)


def device_of(element):
    """Instance path of the device that holds element, without the kit's levels."""
    segments = element.split(".")
    if len(segments) == 1:
        return element
    segments = segments[1:]

    if KIT_MOS.match(segments[-1]):
        segments = segments[:-1]
    elif KIT_RESISTOR.match(segments[-1]):
        segments = segments[:-1]
        if len(segments) > 1 and segments[-1] == KIT_WIDTH_WRAPPER:
            segments = segments[:-1]
    return ".".join(segments)


def block_of(device, channel=CHANNEL):
    """Block instance below channel that holds device, else the channel's top
    level or the testbench."""
    root = channel.split(".")
    segments = device.split(".")
    if segments[:len(root)] == root and len(segments) > len(root) + 1:
        return re.sub(r"^x", "", segments[len(root)])
    if segments[0] == root[0]:
        return TOP_LEVEL
    return TESTBENCH


def short_name(device, channel=CHANNEL):
    prefix = channel + "."
    return device[len(prefix):] if device.startswith(prefix) else device


# ------------------------------------------------------------------------------
# Electrons
# ------------------------------------------------------------------------------

def devices(frequency, densities, gain, channel=CHANNEL):
    """One Source for each device, largest first.

    densities maps every noise1 vector name except SPECTRA to its density in
    V/sqrt(Hz). Each part is integrated as enc_electrons integrates the
    total, and the parts of an element must give that element's own total."""
    if not densities:
        raise NoiseError("no device noise vectors")

    totals = {}
    parts = {}
    for name, density in densities.items():
        element, part, kind = parse(name)
        electrons = measure.enc_electrons(frequency, density, gain)
        if part is None:
            totals[element] = electrons
        else:
            parts.setdefault(element, {})
            if part in parts[element]:
                raise NoiseError("part %s of %s appears twice" % (part, element))
            parts[element][part] = (kind, electrons)

    missing = sorted(set(parts) ^ set(totals))
    if missing:
        raise NoiseError("element without total or without parts: %s" % ", ".join(missing[:5]))

    found = {}
    for element, total in totals.items():
        power = {kind: 0.0 for kind in KINDS}
        for kind, electrons in parts[element].values():
            power[kind] += electrons ** 2
        if abs(sum(power.values()) - total ** 2) > TOLERANCE * max(total ** 2, 1e-30):
            raise NoiseError("parts of %s do not add up to its total" % element)

        device = device_of(element)
        if device not in found:
            found[device] = {kind: 0.0 for kind in KINDS}
        for kind in KINDS:
            found[device][kind] += power[kind]

    sources = [Source(device, block_of(device, channel),
                      **{kind: math.sqrt(power[kind]) for kind in KINDS})
               for device, power in found.items()]
    return largest(sources)


def largest(sources, count=None):
    ranked = sorted(sources, key=lambda source: (-source.total, source.name))
    return ranked if count is None else ranked[:count]


def blocks(sources):
    """One Source for each block, the parts added in power, largest first."""
    power = {}
    count = {}
    for source in sources:
        power.setdefault(source.block, {kind: 0.0 for kind in KINDS})
        count[source.block] = count.get(source.block, 0) + source.devices
        for kind in KINDS:
            power[source.block][kind] += getattr(source, kind) ** 2
    grouped = [Source(block, block, devices=count[block],
                      **{kind: math.sqrt(value) for kind, value in power[block].items()})
               for block in power]
    return largest(grouped)


def root_sum_square(electrons):
    return math.sqrt(sum(value ** 2 for value in electrons))


def total(sources):
    return root_sum_square(source.total for source in sources)


def agreement(sources, enc):
    """Relative difference of the parts' root-sum-square from enc."""
    if not (math.isfinite(enc) and enc > 0):
        raise NoiseError("enc must be a positive number")
    difference = (total(sources) - enc) / enc
    if abs(difference) > TOLERANCE:
        raise NoiseError("parts give %.6g e-, the total %.6g e-" % (total(sources), enc))
    return difference


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def band(frequency):
    """The analysis band as text, for example '1 kHz to 100 MHz'."""
    return "%s to %s" % (_hertz(frequency[0]), _hertz(frequency[-1]))


def _hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return "%.4g %s" % (value / scale, unit)
    return "%.4g Hz" % value


def table(sources, extra, enc, heading, count=15, channel=CHANNEL):
    """Text of the breakdown: blocks, the count largest devices and the total.

    sources are the devices, extra the sources that are no device (the
    detector), enc the figure that all of them must add up to."""
    everything = list(sources) + list(extra)
    difference = agreement(everything, enc)
    columns = "%9s %9s %9s %9s"
    values = "%9.1f %9.1f %9.1f %9.1f"
    kinds = ("Thermal", "Flicker", "Shot", "Total")

    # blocks
    lines = [heading, "", "Electrons rms by block.", ""]
    lines.append(("%-12s %7s " + columns) % (("Block", "Devices") + kinds))
    for block in blocks(everything):
        lines.append(("%-12s %7d " + values) % (block.name, block.devices, block.thermal,
                                               block.flicker, block.shot, block.total))
    sums = [root_sum_square(getattr(source, kind) for source in everything) for kind in KINDS]
    lines.append(("%-12s %7d " + values) % ("all", sum(s.devices for s in everything),
                                           *sums, total(everything)))

    # devices
    ranked = largest(sources, count)
    width = max([len("Device")] + [len(short_name(s.name, channel)) for s in ranked])
    lines += ["", "Electrons rms of the %d largest devices." % len(ranked), ""]
    lines.append(("%-*s %-12s " + columns) % ((width, "Device", "Block") + kinds))
    for source in ranked:
        lines.append(("%-*s %-12s " + values) % (width, short_name(source.name, channel),
                                                source.block, source.thermal, source.flicker,
                                                source.shot, source.total))

    lines += ["", "Root-sum-square of all parts %.6g e-, enc_e %.6g e-, relative difference %.1e."
              % (total(everything), enc, difference)]
    return "\n".join(lines) + "\n"

