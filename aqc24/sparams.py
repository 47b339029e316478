"""S-parameters from port voltages, and the stability factor mu."""

import math

import numpy

from . import trim

Z0 = 50.0

# the fixture's ports in the order of the S matrix (1 TX, 2 antenna, 3 RX), and their AC sources
PORTS = ("tx", "ant", "rx")
SOURCES = {"tx": "vtx", "ant": "vant", "rx": "vrx"}
TX, RX = "tx", "rx"


def drive(port):
    """Control lines that drive one port by 2 V behind its 50 ohm and quieten the others (None: all quiet)."""
    if port is not None and port not in SOURCES:
        raise ValueError(f"no port {port}")
    return [f"alter {source} ac = {2 if name == port else 0}" for name, source in SOURCES.items()]


def isolation_drive():
    """The drive under which S31 is read: TX."""
    return drive(TX)


def isolation(voltages):
    """S31 from the port voltages, in the order of PORTS, of a run under isolation_drive: RX's voltage."""
    if len(voltages) != len(PORTS):
        raise ValueError(f"{len(voltages)} port voltages, not {len(PORTS)}")
    return voltages[PORTS.index(RX)]


def s31(matrix):
    """S31 of an S matrix (or of each frequency of one): RX's row, TX's column."""
    return numpy.asarray(matrix)[..., PORTS.index(RX), PORTS.index(TX)]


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
    with numpy.errstate(divide="ignore", invalid="ignore"):
        for a, i in enumerate(keep):
            for b, j in enumerate(keep):
                reduced[..., a, b] = matrix[..., i, j] + matrix[..., i, port] * gamma * matrix[..., port, j] / through
    return reduced


def mu(two_port):
    """Edwards-Sinsky mu of the load side; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = two_port[..., 0, 0], two_port[..., 0, 1], two_port[..., 1, 0], two_port[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    below = numpy.abs(s22 - delta * numpy.conj(s11)) + numpy.abs(s12 * s21)
    return numpy.where(below == 0, numpy.inf, (1 - numpy.abs(s11) ** 2) / numpy.where(below == 0, 1, below))


def mu_min(matrix, gammas=(0,)):
    """Least mu of every port pair, the third port closed by each of gammas, over all frequencies."""
    matrix = numpy.asarray(matrix, dtype=complex)
    if matrix.size == 0 or not numpy.all(numpy.isfinite(matrix)):
        raise ValueError("the S matrix is empty or holds a value that is not finite")
    least = math.inf
    for port in range(3):
        for gamma in gammas:
            values = mu(terminate(matrix, port, gamma))
            if numpy.any(numpy.isnan(values)):
                raise ValueError(f"mu is not a number with port {port + 1} on {gamma:.3g}")
            least = min(least, float(numpy.min(values)))
    if not math.isfinite(least):
        raise ValueError("mu is not finite for any port pair")
    return least


def passive_terminations(angles=24, radii=(0.5, 0.9, 1.0)):
    """73 sampled reflections: the centre, and 24 angles on each of three circles, the rim included."""
    return [0j] + [radius * numpy.exp(2j * numpy.pi * step / angles) for radius in radii for step in range(angles)]


def figures(band, wide, centre):
    """The sparam bench's figures from S over the band (centre is its index there) and over 10 MHz to 60 GHz.

    Ports are numbered as printed: 1 is TX, 2 the antenna and 3 RX, so s31 is S[:, 2, 0].
    """
    band = numpy.asarray(band, dtype=complex)
    wide = numpy.asarray(wide, dtype=complex)
    for name, matrix in (("band", band), ("wide", wide)):
        if matrix.ndim != 3 or matrix.shape[1:] != (3, 3) or matrix.shape[0] == 0:
            raise ValueError(f"the {name} matrix is {matrix.shape}, not frequencies by 3 by 3")
    if not 0 <= centre < band.shape[0]:
        raise ValueError(f"no band point {centre}")

    def entry(i, j):
        return band[:, i - 1, j - 1]

    def at_centre(value):
        return trim.worst([db(value[centre])])

    return {
        "s31_db": at_centre(entry(3, 1)),
        "s31_max_db": trim.worst(db(entry(3, 1))),
        "s32_min_db": trim.worst(db(entry(3, 2)), highest=False),
        "s22_max_db": trim.worst(db(entry(2, 2))),
        "s11_max_db": trim.worst(db(entry(1, 1))),
        "s33_max_db": trim.worst(db(entry(3, 3))),
        "s21_db": at_centre(entry(2, 1)),
        "s21s32_db": at_centre(entry(2, 1) * entry(3, 2)),
        "s11_wide_max": trim.worst(numpy.abs(wide[:, 0, 0])),
        "s22_wide_max": trim.worst(numpy.abs(wide[:, 1, 1])),
        "s33_wide_max": trim.worst(numpy.abs(wide[:, 2, 2])),
        "mu_min": mu_min(wide),
        "mu_passive_min": mu_min(wide, passive_terminations()),
    }
