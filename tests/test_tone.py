import numpy
import pytest

from aqc24 import ngspice, tone


def test_sine_of_known_power():
    time = numpy.arange(4000) * 2.5e-12
    peak = tone.source_peak(-6.0) / 2
    volts = peak * numpy.sin(2 * numpy.pi * 1e9 * time) + 0.3 * numpy.sin(2 * numpy.pi * 1.25e9 * time)
    assert tone.dbm(tone.amplitude(time, volts, 1e9, 0, 8e-9)) == pytest.approx(-6.0, abs=0.1)


def test_tone_from_ngspice_into_matched_load(cases, tmp_path):
    deck = (cases / "sine_load.cir").read_text() + ngspice.control(
        ["tran 10p 20n 0 10p", "linearize v(load)", "wrdata load.txt v(load)"]) + "\n.end\n"
    ngspice.run(deck, tmp_path, "sine")
    time, values = ngspice.read_table(tmp_path / "load.txt", ["v(load)"], complex_values=False)
    assert tone.dbm(tone.amplitude(time, values["v(load)"], 1e9, 4e-9, 20e-9)) == pytest.approx(-6.0, abs=0.1)
    assert tone.dbm(tone.amplitude(time, values["v(load)"], 1.25e9, 4e-9, 20e-9)) == pytest.approx(-46.0, abs=0.1)


def test_window_of_broken_cycles_fails():
    time = numpy.arange(4000) * 2.5e-12
    with pytest.raises(ValueError, match="whole number"):
        tone.amplitude(time, numpy.sin(2 * numpy.pi * 1e9 * time), 1e9, 0, 9.5e-9)


def test_conduction_angle():
    phase = numpy.linspace(0, 2 * numpy.pi, 3600, endpoint=False)
    assert tone.conduction_degrees(1 + 0.5 * numpy.cos(phase)) == pytest.approx(360)
    # a 240 degree pulse train reads 236 degrees at 2 % of its peak
    pulses = numpy.maximum(numpy.cos(phase) + 0.5, 0)
    assert tone.conduction_degrees(pulses) == pytest.approx(236.0, abs=1.0)
    assert tone.conduction_degrees(numpy.maximum(numpy.cos(phase), 0)) == pytest.approx(177.7, abs=1.0)
