"""Tone power, conduction angle and peak voltages from a transient, over a whole number of cycles."""

import numpy


def window(time, frequency, start, stop):
    """Mask of the samples in [start, stop) of a uniformly sampled record, which must hold whole cycles."""
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 16:
        raise ValueError("the record is too short")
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
    return inside


def amplitude(time, volts, frequency, start, stop):
    """Complex peak amplitude of one tone over [start, stop] of a uniformly sampled record.

    The window must hold a whole number of the tone's cycles, so that other tones on the
    same grid fall in their own bins.
    """
    time = numpy.asarray(time, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    if time.shape != volts.shape:
        raise ValueError("the record is ragged")
    inside = window(time, frequency, start, stop)
    phase = numpy.exp(-2j * numpy.pi * frequency * time[inside])
    return 2 * numpy.sum(volts[inside] * phase) / inside.sum()


def dbm(peak_volts, ohms=50.0):
    """Power of a sine of this peak amplitude across a resistor, in dBm."""
    return 10 * numpy.log10(abs(peak_volts) ** 2 / (2 * ohms) / 1e-3)


def isolation_db(tx_dbm, leak_peak_volts):
    """Available TX power over the RX fundamental at the TX frequency (dB), positive when RX sees less."""
    return tx_dbm - dbm(leak_peak_volts)


def echo_gain_db(echo_dbm, rx_peak_volts):
    """RX power of the echo over the echo's available power (dB), positive when RX sees more."""
    return dbm(rx_peak_volts) - echo_dbm


def source_peak(available_dbm, ohms=50.0):
    """Open-circuit peak voltage of a source that makes this power available from ohms."""
    return numpy.sqrt(8 * ohms * 1e-3 * 10 ** (available_dbm / 10))


def clipped_sine_ratio(angle):
    """Fundamental over mean of a sine clipped to conduct for angle (radians) of each cycle."""
    half = angle / 2
    return (angle - numpy.sin(angle)) / (2 * (numpy.sin(half) - half * numpy.cos(half)))


def conduction_degrees(time, current, frequency, start, stop):
    """Conduction angle of a current, in degrees, from its fundamental over its mean above its least value.

    The answer is the angle of the clipped sine that has the same ratio, so it comes from two DFT
    bins and not from counting samples above a threshold. The ratio is flat near 360 degrees, so a
    current that never cuts off reads a little below 360 where the grid misses its trough.
    """
    current = numpy.asarray(current, dtype=float)
    if current.shape != numpy.shape(time) or not numpy.all(numpy.isfinite(current)):
        raise ValueError("the current is ragged or holds a value that is not finite")
    inside = window(time, frequency, start, stop)
    above = current - current[inside].min()
    mean = above[inside].mean()
    if not mean > 1e-9 * numpy.abs(current[inside]).max():
        raise ValueError("the current has no swing in the window")
    ratio = abs(amplitude(time, above, frequency, start, stop)) / mean
    if ratio <= 1:
        return 360.0

    # the ratio falls from 2 at a vanishing angle to 1 at 360 degrees
    low, high = 1e-6, 2 * numpy.pi
    for _ in range(60):
        middle = (low + high) / 2
        if clipped_sine_ratio(middle) > ratio:
            low = middle
        else:
            high = middle
    return float(numpy.degrees((low + high) / 2))


def peak_differences(volts, pairs):
    """Largest v(first) - v(second) over the record for each named pair of nets."""
    missing = sorted({net for pair in pairs.values() for net in pair} - set(volts))
    if missing:
        raise ValueError(f"no voltage for {', '.join(missing)}")
    peaks = {}
    for name, (first, second) in pairs.items():
        high, low = numpy.asarray(volts[first], dtype=float), numpy.asarray(volts[second], dtype=float)
        if high.shape != low.shape or high.size == 0:
            raise ValueError(f"{name}'s nets have records of different lengths")
        difference = high - low
        if not numpy.all(numpy.isfinite(difference)):
            raise ValueError(f"{name} has a voltage that is not finite")
        peaks[name] = float(difference.max())
    return peaks
