"""Noise figure from an ngspice .noise run."""

import numpy

BOLTZMANN = 1.380649e-23
T0 = 290.0
T0_CELSIUS = T0 - 273.15


def source_offset(temperature):
    """The dtemp that puts a resistor at T0 while the circuit runs at temperature (Celsius).

    ngspice's instance temp does not set a resistor's noise temperature here, but dtemp does.
    """
    return T0_CELSIUS - float(temperature)


def figure_db(input_noise, source_ohms=50.0):
    """NF from the input-referred noise density (V/sqrt(Hz)) of a source resistor held at T0.

    The input-referred noise of the source's own voltage includes the source resistor, so the
    noise factor is its square over the source's own 4kT0R. The load must be noiseless.
    """
    density = numpy.asarray(input_noise, dtype=float)
    if density.size == 0 or not numpy.all(numpy.isfinite(density)) or numpy.any(density <= 0):
        raise ValueError("input noise must be positive and finite")
    return 10 * numpy.log10(density ** 2 / (4 * BOLTZMANN * T0 * source_ohms))


def share(contributions, total, patterns):
    """Share (0 to 1) of the total output noise power from the devices whose names hold any of patterns."""
    if isinstance(patterns, str):
        patterns = (patterns,)
    if not patterns:
        raise ValueError("no device pattern to share the noise by")
    power = sum(float(value) ** 2 for name, value in contributions.items() if any(pattern in name for pattern in patterns))
    return power / float(total) ** 2


def device_totals(parts):
    """Keep each device's total, dropping the parts (name_thermal, name_1overf, ...) listed beside it."""
    return {name: value for name, value in parts.items()
            if not any(name.startswith(other + "_") for other in parts if other != name)}
