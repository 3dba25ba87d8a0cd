# ------------------------------------------------------------------------------
# testbench.py   channel testbench and peaking-time trim
# ------------------------------------------------------------------------------
"""The whole channel on transistors, driven as on the chip: a 10 pF strip with
1 nA leakage and the charge as a 20 ns current pulse on `in`, pd and trim
through 1 kohm with 10 ns edges, 1 pF on `out`."""

import os

import measure
import session

TRIM_VDD = 1.8
TRIM_TEMP = 27.0
TRIM_TARGET = 0.994e-6      # centre of the drift over 0 to 70 C
TRIM_CHARGE = 15e-15

ARRIVAL = 2.0e-6            # centroid of the charge pulse
STOP = 12.0e-6
STEP = 4e-9

DECK = """* channel testbench
.include {header}
.include {netlist}
.include {root}/cells/channel.spice

.param vsupply={vdd}
.param charge=15f
.param leakage=1n
.param bit0=0 bit1=0 bit2=0 bit3=1
.param pdlevel=0 enable=1u
.param start={start}

* supply
vsupply supply 0 {{vsupply}}
rsupply supply vdd 0.5

* detector, the leakage source doubling as the input of the noise analysis
cdetector in 0 10p
ileak 0 in dc {{leakage}} ac 1
icharge 0 in pulse(0 {{charge/20n}} {{start}} 2n 2n 18n 1)

* control pins
vpd pdsource 0 {pd_source}
rpd pdsource pd 1k
vtrim0 trim0source 0 {{bit0*vsupply}}
vtrim1 trim1source 0 {{bit1*vsupply}}
vtrim2 trim2source 0 {{bit2*vsupply}}
vtrim3 trim3source 0 {{bit3*vsupply}}
rtrim0 trim0source trim0 1k
rtrim1 trim1source trim1 1k
rtrim2 trim2source trim2 1k
rtrim3 trim3source trim3 1k

* channel and load
{channel}
cload out 0 1p
{extra}
.end
"""


CHANNEL = "xchannel in out pd trim0 trim1 trim2 trim3 vdd 0 channel"
PD_SOURCE = "pwl(0 {pdlevel*vsupply} {enable} {pdlevel*vsupply} {enable+10n} 0)"


def write_deck(path, corner, pd_source=PD_SOURCE, extra="", channel=CHANNEL):
    text = DECK.format(header=corner["header"], netlist=corner["netlist"], root=session.ROOT,
                       vdd=corner["vdd"], start="%.6g" % (ARRIVAL - 11e-9),
                       pd_source=pd_source, extra=extra, channel=channel)
    with open(path, "w") as deck:
        deck.write(text)
    return path


class Channel:
    """The testbench in one ngspice session."""

    def __init__(self, corner, name, nodes=("out",), **deck_options):
        self.corner = corner
        self.nodes = nodes
        directory = corner["dir"]
        deck = write_deck(os.path.join(directory, name + ".sp"), corner, **deck_options)
        self.sim = session.Session(os.path.join(directory, name + ".ngspice.log"))
        self.sim.source(deck)
        self.sim.command("save time " + " ".join("v(%s)" % n for n in nodes))
        self.conditions = {}
        self.set(vdd=corner["vdd"], temp=corner["temp"], code=8, charge=TRIM_CHARGE)

    def set(self, vdd=None, temp=None, code=None, charge=None):
        if vdd is not None:
            self.sim.command("alterparam vsupply=%.6g" % vdd)
            self.conditions["vdd"] = vdd
        if temp is not None:
            self.conditions["temp"] = temp
        if code is not None:
            if not measure.CODE_MIN <= code <= measure.CODE_MAX:
                raise measure.MeasureError("trim code %s out of range" % code)
            for bit in range(4):
                self.sim.command("alterparam bit%d=%d" % (bit, (code >> bit) & 1))
            self.conditions["code"] = code
        if charge is not None:
            self.sim.command("alterparam charge=%.6g" % charge)
            self.conditions["charge"] = charge
        self.sim.command("reset")

        # reset restores the deck's .temp, so the temperature goes in after it
        self.sim.command("option temp=%.6g" % self.conditions["temp"])

    def transient(self, stop=STOP, step=STEP):
        self.sim.command("destroy all")
        self.sim.command("tran %.6g %.6g 0 %.6g" % (step, stop, step))
        time = self.sim.vector("time")
        return time, {n: self.sim.vector("v(%s)" % n) for n in self.nodes}

    def pulse(self, **conditions):
        if conditions:
            self.set(**conditions)
        time, values = self.transient()
        return measure.pulse(time, values["out"], ARRIVAL)


def trim(channel):
    """Choose the code at 27 C and 1.8 V from the end codes, confirm it, and
    step once to the neighbour if the confirmation lies further from the
    target than that neighbour is predicted to."""
    channel.set(vdd=TRIM_VDD, temp=TRIM_TEMP, charge=TRIM_CHARGE)
    tp_low = channel.pulse(code=measure.CODE_MIN)["peaking_time"]
    tp_high = channel.pulse(code=measure.CODE_MAX)["peaking_time"]
    code, exact = measure.trim_code(tp_low, tp_high, TRIM_TARGET)
    tp_code = channel.pulse(code=code)["peaking_time"]

    neighbour = code + (1 if tp_code > TRIM_TARGET else -1)
    if measure.CODE_MIN <= neighbour <= measure.CODE_MAX:
        predicted = tp_code * measure.predicted_tp(tp_low, tp_high, neighbour) \
            / measure.predicted_tp(tp_low, tp_high, code)
        if abs(predicted - TRIM_TARGET) < abs(tp_code - TRIM_TARGET):
            tp_neighbour = channel.pulse(code=neighbour)["peaking_time"]
            if abs(tp_neighbour - TRIM_TARGET) < abs(tp_code - TRIM_TARGET):
                code, tp_code = neighbour, tp_neighbour

    return {"code": code, "tp_low": tp_low, "tp_high": tp_high, "tp_trim": tp_code}


def at_corner(channel, code, charge):
    channel.set(vdd=channel.corner["vdd"], temp=channel.corner["temp"], code=code, charge=charge)
