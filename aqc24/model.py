"""Parameters of the Verilog-A model (models/aqc24.va) from the block admittances, and its decks."""

import math

import numpy

TWO_PI = 2 * math.pi


def complex_parameter(name, value):
    return {f"{name}_re": float(value.real), f"{name}_im": float(value.imag)}


def divider(matrix):
    """Divider parameters from its Y on (tx, na, nb)."""
    names = [["div_in", "div_ra", "div_rb"], ["div_ga", "div_aa", "div_ab"], ["div_gb", "div_ba", "div_bb"]]
    found = {}
    for row, words in enumerate(names):
        for column, name in enumerate(words):
            found.update(complex_parameter(name, matrix[row, column]))
    return found


def combiner(matrix):
    """Combiner parameters from its Y on (na, nb, rx); RX's row is split into its differential and common-mode transfers."""
    found = {}
    for row, words in enumerate([["comb_aa", "comb_ab", "comb_ra"], ["comb_ba", "comb_bb", "comb_rb"]]):
        for column, name in enumerate(words):
            found.update(complex_parameter(name, matrix[row, column]))
    differential = (matrix[2, 0] - matrix[2, 1]) / 2
    common = matrix[2, 0] + matrix[2, 1]
    found.update(complex_parameter("comb_gd", differential))
    found.update(complex_parameter("comb_gc", common))
    found.update(complex_parameter("comb_out", matrix[2, 2]))
    return found


def lnet(matrix, name, f0):
    """Series C and R, shunt L and G at the node, and shunt C and G at the outer pin, from Y on (outer, node).

    The pi of a passive two-port is exact at f0. The node's shunt must be inductive (the coil
    outweighs the node's capacitance) and the series arm capacitive, or the network is not an L-network.
    """
    omega = TWO_PI * f0
    if abs(matrix[0, 1] - matrix[1, 0]) > 0.05 * abs(matrix[0, 1]):
        raise ValueError(f"{name} is not reciprocal: Y12 {matrix[0, 1]:.4g}, Y21 {matrix[1, 0]:.4g}")
    series = -(matrix[0, 1] + matrix[1, 0]) / 2
    outer = matrix[0, 0] - series
    node = matrix[1, 1] - series
    impedance = 1 / series
    if impedance.imag >= 0:
        raise ValueError(f"the series arm of {name} is not capacitive")
    if node.imag >= 0:
        raise ValueError(f"the node shunt of {name} is not inductive")
    return {f"{name}_cs": -1 / (omega * impedance.imag), f"{name}_rs": impedance.real,
            f"{name}_l": -1 / (omega * node.imag), f"{name}_gl": node.real,
            f"{name}_ce": outer.imag / omega, f"{name}_ge": outer.real}


def rbal(admittance, f0):
    return {"rbal_g": float(admittance.real), "rbal_c": float(admittance.imag / (TWO_PI * f0))}


def parameters(admittances, rbal_admittance, f0):
    """Every linear parameter of the model, from block_admittances and the rb node's one-port at the code."""
    found = {"f0": f0}
    found.update(divider(admittances["divider"]))
    found.update(combiner(admittances["combiner"]))
    found.update(lnet(admittances["lnet_a"], "lnet_a", f0))
    found.update(lnet(admittances["lnet_b"], "lnet_b", f0))
    found.update(rbal(rbal_admittance, f0))
    return found


def model_card(name, values):
    """A .model line for the compiled module, one parameter a continuation line."""
    lines = [f".model {name} aqc24_model"]
    lines += [f"+ {key}={value:.10g}" for key, value in values.items()]
    return "\n".join(lines)


def branch_error_db(values):
    """|gA - gB| over their mean, in dB: the vector error between the divider's two branches."""
    ga, gb = value(values, "div_ga"), value(values, "div_gb")
    return 20 * math.log10(abs(ga - gb) / abs((ga + gb) / 2))


def branch_imbalance_db(values):
    """|gA / gB| of the divider in dB, as a magnitude."""
    ga, gb = value(values, "div_ga"), value(values, "div_gb")
    return abs(20 * math.log10(abs(ga) / abs(gb)))


def branch_phase_deg(values):
    ga, gb = value(values, "div_ga"), value(values, "div_gb")
    return abs(math.degrees(numpy.angle(ga / gb)))


# the model's noise sources by name, and the trial densities that fit_noise scales
NOISE_SOURCES = ("divider", "divider_a", "divider_b", "combiner")
UNIT_NOISE = {"div_noise_v": 1e-18, "div_noise_a": 1e-24, "div_noise_b": 1e-24, "comb_noise_v": 1e-18}

# the three ports on 50 ohm, with the fixture's source names so that the same drives serve
PORTS_DECK = (
    ".param t0_offset=0",
    "vtx txsource 0 dc 0 ac 0",
    "rtx txsource tx 50 dtemp={t0_offset}",
    "vant antsource 0 dc 0 ac 0",
    "rant antsource ant 50 dtemp={t0_offset}",
    "vrx rxsource 0 dc 0 ac 0",
    "rrx rxsource rx 50 noisy=0",
)

VSAT_LINEAR = 1e3


def value(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def tanh_ratio(amplitude, vsat, points=512):
    """Fundamental of vsat tanh(x / vsat) driven by a sine of this amplitude, over the amplitude."""
    phase = (numpy.arange(points) + 0.5) * TWO_PI / points
    wave = vsat * numpy.tanh(amplitude * numpy.sin(phase) / vsat)
    return float(2 * numpy.mean(wave * numpy.sin(phase)) / amplitude)


def fit_vsat(amplitude, ratio):
    """The vsat whose tanh gives this large-signal over small-signal ratio at this amplitude.

    A ratio of 1 or more (no compression, or expansion) gets VSAT_LINEAR, since a tanh only compresses.
    """
    if not (math.isfinite(amplitude) and amplitude > 0 and math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"no tanh fits amplitude {amplitude:.4g} and ratio {ratio:.4g}")
    if ratio >= tanh_ratio(amplitude, VSAT_LINEAR):
        return VSAT_LINEAR
    low, high = math.log(amplitude * 1e-3), math.log(VSAT_LINEAR)
    if tanh_ratio(amplitude, math.exp(low)) > ratio:
        raise ValueError(f"a ratio of {ratio:.4g} at {amplitude:.4g} V is below any tanh")
    for _ in range(100):
        middle = (low + high) / 2
        if tanh_ratio(amplitude, math.exp(middle)) < ratio:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)
