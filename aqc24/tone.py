"""Tone power from a transient, by a DFT over a whole number of cycles."""

import numpy


def amplitude(time, volts, frequency, start, stop):
    """Complex peak amplitude of one tone over [start, stop] of a uniformly sampled record.

    The window must hold a whole number of the tone's cycles, so that other tones on the
    same grid fall in their own bins.
    """
    time = numpy.asarray(time, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 16:
        raise ValueError("the record is too short or ragged")
    step = numpy.diff(time)
    if numpy.any(step <= 0) or numpy.ptp(step) > 1e-6 * step.mean():
        raise ValueError("the record is not uniformly sampled")
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise ValueError(f"the window holds {cycles:.4f} cycles, not a whole number")
    if start < time[0] - step[0] / 2 or stop - step[0] > time[-1] + step[0] / 2:
        raise ValueError("the window lies outside the record")
    inside = (time >= start - step[0] / 2) & (time < stop - step[0] / 2)
    count = int(inside.sum())
    if abs(count - (stop - start) / step[0]) > 0.5:
        raise ValueError("the window does not fall on the time grid")
    if count < 8 * round(cycles):
        raise ValueError("fewer than eight samples a cycle")
    phase = numpy.exp(-2j * numpy.pi * frequency * time[inside])
    return 2 * numpy.sum(volts[inside] * phase) / count


def dbm(peak_volts, ohms=50.0):
    """Power of a sine of this peak amplitude across a resistor, in dBm."""
    return 10 * numpy.log10(abs(peak_volts) ** 2 / (2 * ohms) / 1e-3)


def source_peak(available_dbm, ohms=50.0):
    """Open-circuit peak voltage of a source that makes this power available from ohms."""
    return numpy.sqrt(8 * ohms * 1e-3 * 10 ** (available_dbm / 10))


def conduction_degrees(current, threshold=0.02):
    """Share of a whole number of cycles in which a current exceeds threshold times its peak, in degrees."""
    current = numpy.asarray(current, dtype=float)
    peak = current.max()
    if current.size < 16 or peak <= 0:
        raise ValueError("no conducting current in the window")
    return 360.0 * numpy.count_nonzero(current > threshold * peak) / current.size
