"""Records on the model: load-pull of isolation, two-tone linearity and the split of the residual S31.

Each one builds the model from its own block runs at the corner (and sample), then runs the model,
and checks one point against the transistors.
"""

import copy
import math
import re
import sys

import numpy

from . import bench, model, model_bench, ngspice, sparams, tone, trim

VSWR_GAMMA = 1 / 3
ANGLES = 24
COIL_SPREAD = 0.02

# two tones 10 MHz apart about f0, so that 100 ns holds whole cycles of both and of their products
TONE_SPACING = 10e6
TWO_TONE_SAMPLES = 32
TX_LEVELS_DBM = tuple(range(-24, 5, 2))
RX_TONE_DBM = -40.0
TX_TONE_DBM = -30.0


def load(gamma, omega):
    """A load of reflection gamma at omega as a resistor across a shunt susceptance."""
    admittance = (1 - gamma) / (1 + gamma) / 50
    return 1 / admittance.real, admittance.imag / omega


def pull_lines(gamma):
    """The antenna resistor and one shunt part that put reflection gamma on the antenna.

    Returns the resistance, the element line, and alter lines that leave the part with no effect
    (for the repeat of the search at 50 ohm) and that set its value.
    """
    omega = 2 * math.pi * bench.CENTRE
    resistance, capacitance = load(gamma, omega)
    if abs(capacitance) < 1e-18:
        return resistance, "* the load is real", [], []
    if capacitance > 0:
        return resistance, f"cpull ant 0 {capacitance:.6g}", ["alter cpull = 1e-24"], \
            [f"alter cpull = {capacitance:.6g}"]
    inductance = -1 / (omega * omega * capacitance)
    return resistance, f"lpull ant 0 {inductance:.6g}", ["alter lpull = 1e6"], [f"alter lpull = {inductance:.6g}"]


def model_s31_on(setting, values, gamma, name):
    resistance, element, _, _ = pull_lines(gamma)
    ports = [f"v({port})" for port in model_bench.PORT_NETS]
    lines = bench.drive("tx") + [f"alter rant = {resistance:.6g}"] + model_bench.at_centre(name, ports)
    deck = model_bench.model_deck(setting, values, "load-pull", lines).replace("\n.control", f"\n{element}\n.control", 1)
    ngspice.run(deck, setting.folder, name)
    return complex(ngspice.read_table(setting.folder / f"{name}.txt", ports, rows=1)[1]["v(rx)"][0])


def transistor_s31_on(setting, code, searched, gamma):
    resistance, element, off, on = pull_lines(gamma)
    ports = [f"v({port})" for port in model_bench.PORT_NETS]
    lines = off + bench.repeat(code) + bench.conditions(setting.temp, setting.vdd, code) + bench.drive("tx")
    lines += on + [f"alter rant = {resistance:.6g}"] + model_bench.at_centre("pull_transistors", ports)
    deck = bench.circuit(setting, "load-pull check") + "\n" + element + "\n" + ngspice.control(lines) + "\n.end"
    ngspice.run(deck, setting.folder, "pull_transistors")
    bench.check_repeat(setting, searched)
    return complex(ngspice.read_table(setting.folder / "pull_transistors.txt", ports, rows=1)[1]["v(rx)"][0])


def measure_loadpull(setting):
    code, found = bench.search(setting)
    searched = found[code]
    built = model_bench.extract(setting, code, searched)
    values = built["values"]
    matrix = model_bench.model_sparams(setting, values, "model")
    angles = [360 * step / ANGLES for step in range(ANGLES)]
    circle = {angle: VSWR_GAMMA * numpy.exp(1j * math.radians(angle)) for angle in angles}
    s31 = {angle: model_s31_on(setting, values, gamma, f"pull{index}") for index, (angle, gamma) in
           enumerate(circle.items())}
    worst = max(angles, key=lambda angle: abs(s31[angle]))
    check = transistor_s31_on(setting, code, searched, circle[worst])

    # the three-port closed by gamma, from the model's own S at 50 ohm
    closed = [sparams.terminate(matrix, 1, gamma)[1, 0] for gamma in circle.values()]

    with open(setting.folder / "loadpull.csv", "w") as table:
        table.write(f"# model at {setting.folder.name}, code {code}, |gamma| {VSWR_GAMMA:.4f}\n")
        table.write("angle_deg,gamma_re,gamma_im,s31_model_db\n")
        for angle in angles:
            table.write(f"{angle:g},{circle[angle].real:.6f},{circle[angle].imag:.6f},{sparams.db(s31[angle]):.3f}\n")
    with open(setting.folder / "loadpull_check.csv", "w") as table:
        table.write("angle_deg,s31_model_db,s31_transistors_db\n")
        table.write(f"{worst:g},{sparams.db(s31[worst]):.3f},{sparams.db(check):.3f}\n")
    print("S31 of the model round the circle: " + ", ".join(
        f"{angle:g} deg {sparams.db(value):.1f} dB" for angle, value in s31.items()), file=sys.stderr)
    bench.print_figures({
        "code": code, "s31_50ohm_db": float(sparams.db(matrix[2, 0])),
        "s31_circle_worst_db": float(sparams.db(s31[worst])), "worst_angle_deg": worst,
        "s31_circle_best_db": float(min(sparams.db(value) for value in s31.values())),
        "s31_closed_worst_db": trim.worst(sparams.db(numpy.array(closed))),
        "check_model_db": float(sparams.db(s31[worst])), "check_transistors_db": float(sparams.db(check)),
        "check_err_db": abs(float(sparams.db(s31[worst]) - sparams.db(check))),
    })


def model_tones(setting, values, port, tones, name):
    """The model driven at one port by sine sources of (frequency, available dBm) in series; returns the tran record."""
    window = 1 / TONE_SPACING if len(tones) > 1 else 24 / bench.CENTRE
    step = 1 / (bench.CENTRE * TWO_TONE_SAMPLES)
    step = window / round(window / step)
    stop = round((2e-9 + window) / step) * step
    source = {"tx": "vtx", "ant": "vant"}[port]
    nets = [f"{port}source", *(f"{port}tone{index}" for index in range(1, len(tones))), "0"]
    sources = [f"{source if index == 0 else f'vtone{index}'} {nets[index]} {nets[index + 1]} dc 0 ac 0 "
               f"sin(0 {tone.source_peak(level):.6g} {frequency:.10g})" for index, (frequency, level) in enumerate(tones)]
    probes = ["v(ant)", "v(rx)", "v(tx)"]

    # The trapezoidal rule rings at half the sample rate on the model's ddt() terms, which the tanh
    # then holds as a large false tone. Gear damps it.
    lines = ["option method=gear", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"linearize {' '.join(probes)}",
             f"wrdata {name}.txt {' '.join(probes)}"]
    deck = model_bench.model_deck(setting, values, "tones", lines)
    original = f"{source} {port}source 0 dc 0 ac 0"
    if original not in deck:
        raise ValueError(f"the model's port deck has no {original}")
    ngspice.run(deck.replace(original, "\n".join(sources), 1), setting.folder, name)
    time, found = ngspice.read_table(setting.folder / f"{name}.txt", probes, complex_values=False)
    return time, found, stop - window, stop


def two_tone(setting, values, port, output, level, name):
    """Output power of each tone and of the lower third-order product (dBm) for two tones of level dBm each."""
    low, high = bench.CENTRE - TONE_SPACING / 2, bench.CENTRE + TONE_SPACING / 2
    time, found, start, stop = model_tones(setting, values, port, [(low, level), (high, level)], name)
    wave = found[f"v({output})"]
    fundamental = tone.dbm(tone.amplitude(time, wave, low, start, stop))
    product = tone.dbm(tone.amplitude(time, wave, 2 * low - high, start, stop))
    return fundamental, product


def intercept(level, fundamental, product):
    """Input and output third-order intercepts (dBm) from one two-tone point in the small-signal region."""
    output = fundamental + (fundamental - product) / 2
    return output - (fundamental - level), output


def compression_point(levels, outputs):
    """Input and output power (dBm) where the gain has fallen 1 dB below its small-signal value."""
    gains = numpy.array(outputs) - numpy.array(levels)
    below = gains[0] - 1 - gains
    crossing = numpy.nonzero(below >= 0)[0]
    if gains.size < 3 or crossing.size == 0:
        raise ValueError("the sweep does not reach 1 dB of compression")
    index = crossing[0]
    if index == 0:
        raise ValueError("the sweep starts in compression")
    share = -below[index - 1] / (below[index] - below[index - 1])
    level = levels[index - 1] + share * (levels[index] - levels[index - 1])
    gain = gains[index - 1] + share * (gains[index] - gains[index - 1])
    return level, level + gain


def measure_two_tone(setting):
    built = model_bench.build(setting)
    code, values = built["code"], built["values"]

    # TX to antenna, one tone swept
    outputs = []
    for index, level in enumerate(TX_LEVELS_DBM):
        time, found, start, stop = model_tones(setting, values, "tx", [(bench.CENTRE, level)], f"sweep{index}")
        outputs.append(tone.dbm(tone.amplitude(time, found["v(ant)"], bench.CENTRE, start, stop)))
    input_p1db, output_p1db = compression_point(TX_LEVELS_DBM, outputs)
    print("antenna power of the model against TX power: " + ", ".join(
        f"{level} dBm {power:.2f} dBm" for level, power in zip(TX_LEVELS_DBM, outputs)), file=sys.stderr)

    # two tones, each path
    tx_fundamental, tx_product = two_tone(setting, values, "tx", "ant", TX_TONE_DBM, "tx_two_tone")
    tx_iip3, tx_oip3 = intercept(TX_TONE_DBM, tx_fundamental, tx_product)
    rx_fundamental, rx_product = two_tone(setting, values, "ant", "rx", RX_TONE_DBM, "rx_two_tone")
    rx_iip3, rx_oip3 = intercept(RX_TONE_DBM, rx_fundamental, rx_product)

    # one point on the transistors: the TX tone at the model's input 1 dB compression
    level = round(input_p1db, 1)
    time, found, start, stop = model_tones(setting, values, "tx", [(bench.CENTRE, level)], "check_model")
    model_power = tone.dbm(tone.amplitude(time, found["v(ant)"], bench.CENTRE, start, stop))
    transistor_power = transistor_antenna_power(setting, code, built["searched"], level)
    bench.print_figures({
        "code": code, "tx_input_p1db_dbm": input_p1db, "tx_output_p1db_dbm": output_p1db,
        "tx_iip3_dbm": tx_iip3, "tx_oip3_dbm": tx_oip3, "rx_iip3_dbm": rx_iip3, "rx_oip3_dbm": rx_oip3,
        "check_tx_dbm": level, "check_model_ant_dbm": model_power, "check_transistors_ant_dbm": transistor_power,
        "check_err_db": abs(model_power - transistor_power),
    })


def transistor_antenna_power(setting, code, searched, level):
    """Antenna power (dBm) of the transistors for a TX tone of level dBm, over the last 24 cycles after 10 ns."""
    cycles = 24
    window = cycles / bench.CENTRE
    step = window / (cycles * bench.TONE_SAMPLES)
    stop = round((10e-9 + window) / step) * step
    params = [("tx_peak", f"{tone.source_peak(level):.6g}")]
    time, values = bench.transient(setting, code, searched, "check_transistors", params, stop, step,
                                   ["v(ant)", "i(vsupply)"])
    start = stop - window
    bench.settled(time, values["i(vsupply)"], start, stop)
    return float(tone.dbm(tone.amplitude(time, values["v(ant)"], bench.CENTRE, start, stop)))


# residual split: each kit family's mismatch alone, from copies of the sample's header
FAMILIES = {"hbt": ("cornerHBT.lib",), "rbal": ("cornerRES.lib", "cornerMOShv.lib", "cornerMOSlv.lib")}


def header_with(text, keep):
    """The header with the mismatch sections of every library but those named in keep turned nominal (None keeps all)."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and words[-1].endswith("_mismatch"):
            if keep is not None and not any(words[1].endswith(name) for name in keep):
                line = re.sub(r"_mismatch$", "", line.rstrip())
        lines.append(line)
    return "\n".join(lines) + "\n"


def variant(setting, name, keep):
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_with(setting.header.read_text(), keep))
    copied = copy.copy(setting)
    copied.header, copied.folder = header, folder
    return copied


def best_model_s31(setting, values, rbal_codes, name):
    """Least S31 (dB) of the model over the codes, and that code."""
    found = {code: float(sparams.db(value))
             for code, value in model_bench.model_s31_by_code(setting, values, rbal_codes, name).items()}
    code = trim.best_code(found)
    return found[code], code


def measure_residual(setting, seed):
    if "_mismatch" not in setting.header.read_text():
        raise ValueError("the header draws no mismatch; run this record with samples")

    # The record draws the L-networks' coils itself, on blocks run with nominal coils, so the
    # circuit's own coil spread would count them twice and take the nominal case away.
    if setting.coil_spread > 0:
        raise ValueError("the circuit's coils are drawn (coil_spread); run this record without it")
    nominal = model_bench.extract(variant(setting, "nominal", ()), 3)
    hbt = model_bench.extract(variant(setting, "hbt", FAMILIES["hbt"]), 3)
    rbal = model_bench.extract(variant(setting, "rbal", FAMILIES["rbal"]), 3)
    together = model_bench.extract(variant(setting, "together", None), 3)

    # coil draws: each L-network's coil, seeded by the sample
    draw = numpy.random.default_rng(seed).normal(0, COIL_SPREAD, 2)

    def coiled(values):
        return dict(values, lnet_a_l=values["lnet_a_l"] * (1 + draw[0]), lnet_b_l=values["lnet_b_l"] * (1 + draw[1]))

    cases = {
        "nominal": (nominal["values"], nominal["rbal"]),
        "hbt": (hbt["values"], hbt["rbal"]),
        "rbal": (dict(nominal["values"], **model.rbal(rbal["rbal"][3], bench.CENTRE)), rbal["rbal"]),
        "coil": (coiled(nominal["values"]), nominal["rbal"]),
        "kit": (together["values"], together["rbal"]),
        "together": (coiled(together["values"]), together["rbal"]),
    }
    figures = {}
    for name, (values, table) in cases.items():
        figures[f"s31_{name}_db"], figures[f"code_{name}"] = best_model_s31(setting, values, table, name)

    # the same sample's transistors, every family drawn and no coil spread, against case kit
    transistors = {code: float(sparams.db(value)) for code, value in together["s31_codes"].items()}
    figures["code_transistors"] = trim.best_code(transistors)
    figures["s31_transistors_db"] = transistors[figures["code_transistors"]]
    figures["coil_a_pct"], figures["coil_b_pct"] = 100 * draw[0], 100 * draw[1]
    bench.print_figures(figures)
