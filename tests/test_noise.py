# ------------------------------------------------------------------------------
# test_noise.py   known answers for the noise breakdown
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import noise  # noqa: E402

FREQUENCY = numpy.logspace(3, 8, 126)
GAIN = 1e-6

INPUT = "m.xchannel.xcore.xpreamp.xm1a.msky130_fd_pr__pfet_01v8"
SINK = "m.xchannel.xcore.xpreamp.xms1.msky130_fd_pr__nfet_01v8"


def white(electrons):
    """Flat density that gives electrons over FREQUENCY, exact under the trapezoid rule."""
    return numpy.full(FREQUENCY.size, electrons * GAIN / math.sqrt(FREQUENCY[-1] - FREQUENCY[0]))


def one_over_f(electrons):
    """1/f density whose exact integral gives electrons."""
    return electrons * GAIN * numpy.sqrt(1 / (FREQUENCY * math.log(FREQUENCY[-1] / FREQUENCY[0])))


def mos(element, thermal=0.0, flicker=0.0, shot=0.0):
    parts = {part: numpy.zeros(FREQUENCY.size) for part in noise.MOS_PARTS}
    parts["id"] = white(thermal)
    parts["1overf"] = one_over_f(flicker)
    parts["igs"] = white(shot)
    vectors = {"onoise.%s.%s" % (element, part): density for part, density in parts.items()}
    vectors["onoise." + element] = numpy.sqrt(sum(density ** 2 for density in parts.values()))
    return vectors


def resistor(element, thermal=0.0):
    vectors = {"onoise_%s_thermal" % element: white(thermal),
               "onoise_%s_1overf" % element: numpy.zeros(FREQUENCY.size)}
    vectors["onoise_" + element] = vectors["onoise_%s_thermal" % element].copy()
    return vectors


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_white_and_flicker_parts_give_their_known_electrons():
    found = noise.devices(FREQUENCY, mos(INPUT, thermal=200.0, flicker=100.0), GAIN)
    assert len(found) == 1
    device = found[0]
    assert device.thermal == pytest.approx(200.0, rel=1e-9)
    assert device.flicker == pytest.approx(100.0, rel=2e-3)
    assert device.shot == 0.0
    assert device.total == pytest.approx(math.sqrt(200.0 ** 2 + 100.0 ** 2), rel=1e-3)


def test_parts_add_in_power():
    found = noise.devices(FREQUENCY, mos(INPUT, thermal=30.0, flicker=0.0, shot=40.0), GAIN)
    assert found[0].total == pytest.approx(50.0, rel=1e-9)


# ------------------------------------------------------------------------------
# Ranking
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(INPUT, SINK), (SINK, INPUT)])
def test_larger_device_ranks_first_in_either_order(order):
    electrons = {INPUT: 150.0, SINK: 120.0}
    vectors = {}
    for element in order:
        vectors.update(mos(element, thermal=electrons[element]))
    found = noise.devices(FREQUENCY, vectors, GAIN)
    assert [device.name for device in found] == ["xchannel.xcore.xpreamp.xm1a",
                                                 "xchannel.xcore.xpreamp.xms1"]
    assert noise.largest(found, 1)[0].thermal == pytest.approx(150.0, rel=1e-9)


# ------------------------------------------------------------------------------
# Grouping
# ------------------------------------------------------------------------------

def test_devices_group_by_block_path():
    vectors = {}
    vectors.update(mos(INPUT, thermal=30.0))
    vectors.update(mos(SINK, thermal=40.0))
    vectors.update(mos("m.xchannel.xcore.xshaper.xcore.xgoa.msky130_fd_pr__nfet_01v8", thermal=12.0))
    vectors.update(resistor("r.xchannel.xcore.xbias.xrc1.x0.rhead", thermal=3.0))
    vectors.update(resistor("r.xchannel.xcore.xbias.xrc1.x0.rbody", thermal=4.0))
    vectors.update(mos("m.xchannel.xcore.xbuffer.xm3.msky130_fd_pr__nfet_01v8", thermal=2.0))
    vectors.update(resistor("r.xchannel.xcore.rwire", thermal=1.0))
    vectors.update(resistor("rpd", thermal=0.5))
    found = noise.devices(FREQUENCY, vectors, GAIN)

    by_name = {device.name: device for device in found}
    assert by_name["xchannel.xcore.xbias.xrc1"].total == pytest.approx(5.0, rel=1e-9)
    assert by_name["xchannel.xcore.xshaper.xcore.xgoa"].block == "shaper"
    assert by_name["xchannel.xcore.rwire"].block == noise.TOP_LEVEL
    assert by_name["rpd"].block == noise.TESTBENCH

    grouped = {block.name: block for block in noise.blocks(found)}
    assert sorted(grouped) == sorted(["preamp", "shaper", "bias", "buffer", noise.TOP_LEVEL,
                                      noise.TESTBENCH])
    assert grouped["preamp"].total == pytest.approx(50.0, rel=1e-9)
    assert grouped["preamp"].devices == 2
    assert grouped["bias"].devices == 1
    assert noise.blocks(found)[0].name == "preamp"
    assert noise.total(found) == pytest.approx(
        math.sqrt(50.0 ** 2 + 12.0 ** 2 + 5.0 ** 2 + 2.0 ** 2 + 1.0 + 0.25), rel=1e-9)


def test_table_states_agreement_with_enc():
    vectors = mos(INPUT, thermal=30.0)
    vectors.update(resistor("rpd", thermal=40.0))
    found = noise.devices(FREQUENCY, vectors, GAIN)
    detector = noise.Source("detector leakage", "detector", shot=120.0, devices=0)
    text = noise.table(found, [detector], 130.0, "heading")
    assert "enc_e 130 e-" in text
    lines = text.splitlines()
    first = lines.index(next(line for line in lines if line.startswith("Block"))) + 1
    assert lines[first].split()[0] == "detector"
    with pytest.raises(noise.NoiseError):
        noise.table(found, [detector], 131.0, "heading")


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "onoise.d.xchannel.xcore.xpreamp.d1",
    "onoise.m.xchannel.xcore.xpreamp.xm1a.msky130_fd_pr__pfet_01v8.flicker",
    "onoise.m.xchannel.xcore.xpreamp.xm1a",
    "onoise_q.xchannel.xcore.xbias.q1",
    "inoise_rpd",
    "onoise_",
    "",
])
def test_unknown_name_form_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.parse(name)
    vectors = mos(INPUT, thermal=30.0)
    vectors[name] = white(1.0)
    with pytest.raises(noise.NoiseError):
        noise.devices(FREQUENCY, vectors, GAIN)


def test_garbled_density_fails():
    with pytest.raises(noise.NoiseError):
        noise.devices(FREQUENCY, {}, GAIN)
    for garble in ("empty", "nan", "negative"):
        vectors = mos(INPUT, thermal=30.0)
        name = "onoise.%s.id" % INPUT
        if garble == "empty":
            vectors[name] = numpy.array([])
        elif garble == "nan":
            vectors[name][7] = numpy.nan
        else:
            vectors[name] = -vectors[name]
        with pytest.raises(noise.measure.MeasureError):
            noise.devices(FREQUENCY, vectors, GAIN)


def test_missing_or_inconsistent_vectors_fail():
    vectors = mos(INPUT, thermal=30.0)
    del vectors["onoise." + INPUT]
    with pytest.raises(noise.NoiseError):
        noise.devices(FREQUENCY, vectors, GAIN)

    vectors = {"onoise." + INPUT: white(30.0)}
    with pytest.raises(noise.NoiseError):
        noise.devices(FREQUENCY, vectors, GAIN)

    vectors = mos(INPUT, thermal=30.0)
    del vectors["onoise.%s.id" % INPUT]
    with pytest.raises(noise.NoiseError):
        noise.devices(FREQUENCY, vectors, GAIN)


def test_agreement_outside_tolerance_fails():
    found = noise.devices(FREQUENCY, mos(INPUT, thermal=30.0), GAIN)
    assert abs(noise.agreement(found, 30.0)) < 1e-9
    for enc in (30.3, 29.7, 0.0, float("nan")):
        with pytest.raises(noise.NoiseError):
            noise.agreement(found, enc)
