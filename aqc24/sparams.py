"""S-parameters from port voltages, and the stability factor mu."""

import numpy

Z0 = 50.0


def from_drives(drives):
    """S[f, i, j] from the port voltages of one run a driven port.

    drives[j][i] is the voltage at port i (an array over frequency) while port j is driven by a
    source of 2 V behind Z0 and every other port is terminated in Z0, so the wave incident on
    port j is 1 V. Then S_jj = V_j - 1 and S_ij = V_i.
    """
    count = len(drives)
    if any(len(drive) != count for drive in drives):
        raise ValueError("each drive needs the voltage of every port")
    points = len(numpy.atleast_1d(drives[0][0]))
    matrix = numpy.zeros((points, count, count), dtype=complex)
    for j, drive in enumerate(drives):
        for i, volts in enumerate(drive):
            matrix[:, i, j] = numpy.asarray(volts) - (i == j)
    return matrix


def db(value):
    return 20 * numpy.log10(numpy.abs(value))


def terminate(matrix, port, gamma):
    """The two-port left when `port` of a three-port is closed by reflection gamma."""
    keep = [index for index in range(3) if index != port]
    reduced = numpy.empty(matrix.shape[:-2] + (2, 2), dtype=complex)
    through = 1 - matrix[..., port, port] * gamma
    for a, i in enumerate(keep):
        for b, j in enumerate(keep):
            reduced[..., a, b] = matrix[..., i, j] + matrix[..., i, port] * gamma * matrix[..., port, j] / through
    return reduced


def mu(two_port):
    """Edwards-Sinsky mu of the load side; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = two_port[..., 0, 0], two_port[..., 0, 1], two_port[..., 1, 0], two_port[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    below = numpy.abs(s22 - delta * numpy.conj(s11)) + numpy.abs(s12 * s21)
    with numpy.errstate(divide="ignore"):
        return numpy.where(below > 0, (1 - numpy.abs(s11) ** 2) / numpy.where(below > 0, below, 1), numpy.inf)


def mu_min(matrix, gammas=(0,)):
    """Least mu of every port pair, the third port closed by each of gammas, over all frequencies."""
    least = numpy.inf
    for port in range(3):
        for gamma in gammas:
            pair = terminate(matrix, port, gamma)
            least = min(least, float(numpy.min(mu(pair))))
    return least


def passive_terminations(angles=24, radii=(0.0, 0.5, 0.9, 1.0)):
    """Reflections that sample the whole passive disc, its rim (open, short and every reactance) included."""
    return [0j] + [radius * numpy.exp(2j * numpy.pi * step / angles) for radius in radii if radius for step in range(angles)]
