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


FREQUENCY = 24.125e9


def record(samples, cycles=100):
    """Time grid of whole cycles, the first sample a little off the cycle's start."""
    time = (numpy.arange(samples * cycles) + 0.37) / (samples * FREQUENCY)
    return time, 2 * numpy.pi * FREQUENCY * time


def clipped_sine(phase, degrees):
    """A sine that conducts for degrees of each cycle, off at 0 otherwise."""
    edge = numpy.cos(numpy.radians(degrees) / 2)
    return 5e-3 * numpy.maximum(numpy.cos(phase - 0.9) - edge, 0)


def conduction(time, current):
    cycles = round((time[-1] - time[0]) * FREQUENCY)
    start = time[0]
    return tone.conduction_degrees(time, current, FREQUENCY, start, start + cycles / FREQUENCY)


@pytest.mark.parametrize("samples", [32, 128])
@pytest.mark.parametrize("degrees", [240, 120, 270])
def test_clipped_sine_reads_its_own_angle(samples, degrees):
    time, phase = record(samples)
    assert conduction(time, clipped_sine(phase, degrees)) == pytest.approx(degrees, abs=2)


@pytest.mark.parametrize("samples", [32, 128])
def test_half_wave_rectified_sine_reads_180(samples):
    time, phase = record(samples)
    assert conduction(time, numpy.maximum(numpy.sin(phase), 0)) == pytest.approx(180, abs=2)


def test_floor_and_tail_move_the_angle_little():
    time, phase = record(32)
    pulse = clipped_sine(phase, 240)
    assert conduction(time, pulse + 2e-3) == pytest.approx(240, abs=2)
    # an exponential tail of 1 % of the peak, as a hot HBT shows when it is off
    tail = 7.5e-5 * numpy.exp(numpy.cos(phase - 0.9))
    assert conduction(time, pulse + tail) == pytest.approx(240, abs=2)


def test_hbt_like_pulse_needs_no_finer_grid():
    # the collector current of a forward-biased junction under a sine, 3 V_T peak on the base
    coarse, fine = (numpy.exp(3 * numpy.cos(record(samples)[1])) for samples in (32, 128))
    assert conduction(record(32)[0], coarse) == pytest.approx(conduction(record(128)[0], fine), abs=0.5)


def test_current_that_never_cuts_off_reads_near_360():
    # the grid misses the trough by up to 5.6 degrees, which the flat ratio turns into 8.5 degrees
    time, phase = record(32)
    assert conduction(time, 1 + 0.5 * numpy.cos(phase)) > 350
    time, phase = record(128)
    assert conduction(time, 1 + 0.5 * numpy.cos(phase)) > 355


def test_conduction_of_a_missing_or_garbled_current_fails():
    time, phase = record(32)
    current = clipped_sine(phase, 240)
    with pytest.raises(ValueError, match="swing"):
        conduction(time, numpy.full(time.shape, 3e-3))
    with pytest.raises(ValueError, match="finite"):
        conduction(time, numpy.where(phase > 100, numpy.nan, current))
    with pytest.raises(ValueError, match="ragged"):
        conduction(time, current[:-5])
    with pytest.raises(ValueError, match="whole number"):
        tone.conduction_degrees(time, current, FREQUENCY, time[0], time[0] + 99.5 / FREQUENCY)


def test_peak_vce_of_each_pair():
    time, phase = record(32, cycles=4)
    volts = {"c1": 1.2 + 0.3 * numpy.cos(phase), "e1": 0.2 + 0.05 * numpy.cos(phase),
             "c2": numpy.full(time.shape, 2.0), "e2": 0.9 - 0.1 * numpy.sin(phase)}
    peaks = tone.peak_differences(volts, {"q1": ("c1", "e1"), "q2": ("c2", "e2")})
    assert peaks["q1"] == pytest.approx(1.25, abs=0.003)
    assert peaks["q2"] == pytest.approx(1.2, abs=0.003)
    swapped = tone.peak_differences(volts, {"q2": ("c2", "e2"), "q1": ("c1", "e1")})
    assert swapped == peaks
    reversed_pair = tone.peak_differences(volts, {"q1": ("e1", "c1")})
    assert reversed_pair["q1"] == pytest.approx(-0.75, abs=0.003)


def test_peak_vce_of_a_missing_or_garbled_net_fails():
    volts = {"c1": numpy.array([1.0, 1.5]), "e1": numpy.array([0.1, 0.2])}
    with pytest.raises(ValueError, match="e2"):
        tone.peak_differences(volts, {"q1": ("c1", "e1"), "q2": ("c1", "e2")})
    volts["e1"] = numpy.array([0.1, numpy.nan])
    with pytest.raises(ValueError, match="q1"):
        tone.peak_differences(volts, {"q1": ("c1", "e1")})
    with pytest.raises(ValueError, match="lengths"):
        tone.peak_differences({"c1": numpy.array([1.0, 1.5]), "e1": numpy.array([0.1])}, {"q1": ("c1", "e1")})
