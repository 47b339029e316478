"""The model bench: block runs of the transistors at one corner, the Verilog-A model built from them, both compared."""

import json
import math
import sys

import numpy

from . import bench, blocks, model, ngspice, noise, sparams, tone, trim

PREFIX = "xdut"
PORT_NETS = ("tx", "ant", "rx")

# tones that set the two tanh limits: the TX tone of the tone bench, and a strong echo at f0
TX_DBM = bench.TX_DBM
ECHO_DBM = -15.0
SETTLE = 5e-9
CYCLES = 24
SAMPLES = 32

# noise groups of the transistors, by instance below xdut; the core's devices go by the nets they sit on
DIVIDER_INPUT = (".xdivider.xl1.", ".xdivider.xrsh.", ".xdivider.xrbs.", ".xdivider.xrb.", ".xdivider.xre.",
                 ".xbleedtx.")
DIVIDER_BRANCH = (".xdivider.xlr2.", ".xdivider.xlr3.", ".xdivider.xrbc.")
CORE_DIVIDER_INPUT = ("b1", "e1")
CORE_DIVIDER_BRANCH = ("na", "nb", "e2", "e3", "vbc")


def top_includes():
    """The top level's own includes, as paths, so that the cut copy of its subcircuit replaces it."""
    found = []
    for line in bench.TOP.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            found.append(f'.include "{(bench.TOP.parent / words[1].strip(chr(34))).resolve()}"')
    return found


def cut_circuit(setting, title, params=()):
    subckt = blocks.cut_subckt(ngspice.subckt_lines(bench.TOP, "aqc24", header=True), "aqc24", "aqc24")
    return "\n".join([f"* aqc24 {title}", f'.include "{setting.header}"', f'.include "{setting.netlist}"',
                      *top_includes(), subckt, f'.include "{bench.FIXTURE}"',
                      *(f".param {name}={value}" for name, value in [*setting.circuit_params(), *params])])


def cut_drive(label):
    return [f"alter v.{PREFIX}.{blocks.source(other)} ac = {1 if other == label else 0}" for other in blocks.CUTS]


def inject(node):
    return [f"alter i.{PREFIX}.{blocks.injection(other)} ac = {1 if other == node else 0}" for other in blocks.NODES]


def at_centre(name, probes):
    return [f"ac lin 1 {bench.CENTRE:g} {bench.CENTRE:g}", f"wrdata {name}.txt {' '.join(probes)}"]


def block_runs(setting, code, searched):
    """Every cut driven in turn at the chosen code, a current into every node, rbal's node at every code, and the
    transistors' S-parameters."""
    probes = blocks.probes(PREFIX)
    ports = [f"v({port})" for port in PORT_NETS]
    lines = bench.repeat(code) if searched is not None else []
    lines += bench.conditions(setting.temp, setting.vdd, code) + bench.drive(None)
    for label in blocks.CUTS:
        lines += cut_drive(label) + at_centre(f"cut_{label}", probes)
    lines += cut_drive(None)
    for node in blocks.NODES:
        lines += inject(node) + at_centre(f"inject_{node}", blocks.node_probes(PREFIX))
    lines += inject(None)
    for port in PORT_NETS:
        lines += bench.drive(port) + at_centre(f"transistors_{port}", ports)
    for other in trim.CODES:
        lines += bench.conditions(setting.temp, setting.vdd, other)
        lines += bench.drive("tx") + at_centre(f"transistors_code{other}", ports)
        lines += bench.drive(None) + cut_drive("lnet_rb") + at_centre(f"rbal_code{other}", probes) + cut_drive(None)
    ngspice.run(cut_circuit(setting, "block runs") + "\n" + ngspice.control(lines) + "\n.end", setting.folder, "blocks")
    if searched is not None:
        bench.check_repeat(setting, searched)

    def read(name, names):
        return ngspice.read_table(setting.folder / f"{name}.txt", names, rows=1)[1]

    runs = {label: blocks.read_run(read(f"cut_{label}", probes), PREFIX) for label in blocks.CUTS}
    nodes = blocks.node_probes(PREFIX)
    injected = [[read(f"inject_{node}", nodes)[probe][0] for probe in nodes] for node in blocks.NODES]
    transistors = sparams.from_drives([[read(f"transistors_{port}", ports)[name] for name in ports] for port in PORT_NETS])[0]
    s31_codes = {other: complex(read(f"transistors_code{other}", ports)["v(rx)"][0]) for other in trim.CODES}
    rbal_codes = {}
    for other in trim.CODES:
        run = blocks.read_run(read(f"rbal_code{other}", probes), PREFIX)
        blocks.check_drive(run, "lnet_rb")
        rbal_codes[other] = blocks.one_port({"lnet_rb": run}, "lnet_rb")
    return runs, blocks.nodal_admittance(injected), transistors, s31_codes, rbal_codes


def tone_run(setting, code, searched, name, params, probes):
    """A transient of the cut circuit, the last CYCLES cycles of f0 after SETTLE, with the supply settled."""
    window = CYCLES / bench.CENTRE
    step = window / (CYCLES * SAMPLES)
    stop = round((SETTLE + window) / step) * step
    time, values = bench.transient(setting, code, searched, name, params, stop, step, [*probes, "i(vsupply)"], cut_circuit)
    start = stop - window
    bench.settled(time, values["i(vsupply)"], start, stop)
    return {probe: tone.amplitude(time, values[probe], bench.CENTRE, start, stop) for probe in probes}


def pin(label):
    return f"v({PREFIX}.{blocks.cut_net(label)})"


def current(label):
    return f"i(v.{PREFIX}.{blocks.source(label)})"


def divider_compression(setting, code, searched, values):
    """Large-signal over small-signal branch transconductance at the TX tone, and the tone's amplitude at tx."""
    probes = [pin("tx"), pin("divider_a"), pin("divider_b"), current("divider_a"), current("divider_b")]
    params = [("tx_peak", f"{tone.source_peak(TX_DBM):.6g}")]
    found = tone_run(setting, code, searched, "divider_tone", params, probes)
    drive, node_a, node_b = found[pin("tx")], found[pin("divider_a")], found[pin("divider_b")]
    ratios = []
    for branch, own, other in (("a", "aa", "ab"), ("b", "ba", "bb")):
        into = -found[current(f"divider_{branch}")]
        output = model.value(values, f"div_{own}") * node_a + model.value(values, f"div_{other}") * node_b
        ratios.append(abs((into - output) / drive) / abs(model.value(values, f"div_g{branch}")))
    return abs(drive), float(numpy.mean(ratios))


def combiner_compression(setting, code, searched, values):
    """Large-signal over small-signal differential transfer at a strong echo, and the difference's amplitude."""
    probes = [pin("combiner_a"), pin("combiner_b"), pin("rx"), current("rx")]
    params = [("echo_peak", f"{tone.source_peak(ECHO_DBM):.6g}"), ("f_echo", f"{bench.CENTRE:g}")]
    found = tone_run(setting, code, searched, "combiner_tone", params, probes)
    node_a, node_b, out = found[pin("combiner_a")], found[pin("combiner_b")], found[pin("rx")]
    into = -found[current("rx")]
    rest = model.value(values, "comb_gc") * (node_a + node_b) / 2 + model.value(values, "comb_out") * out
    difference = node_a - node_b
    return abs(difference), abs((into - rest) / difference) / abs(model.value(values, "comb_gd"))


def core_devices(setting, nets):
    return tuple(f".xcore.{instance}." for instance in ngspice.subckt_instances(setting.netlist, "core", nets))


def noise_groups(setting):
    """Device name patterns of the noise groups that the model carries as sources of its own."""
    combiner_nets = ("b4", "b5", "e4", "e5", "c6", "c7", "x4", "x5", "vbcasc")
    return {
        "divider": DIVIDER_INPUT + core_devices(setting, CORE_DIVIDER_INPUT),
        "divider_branch": DIVIDER_BRANCH + core_devices(setting, CORE_DIVIDER_BRANCH),
        "combiner": (".xcombiner.", ".xbias.") + core_devices(setting, combiner_nets),
    }


def transistor_noise(setting, code, searched):
    """NF of the transistors at f0, and each group's output noise power at RX (V^2/Hz).

    The L-networks, rbal and the bleeds are left out: the model's own conductances make their noise.
    """
    columns = bench.noise_run(setting, code, searched, "noise", 1, bench.CENTRE, bench.CENTRE, cut_circuit)
    devices = {name: float(values[0]) ** 2 for name, values in bench.device_noise(columns).items()}
    groups = noise_groups(setting)
    power = {group: 0.0 for group in groups}
    for name, value in devices.items():
        owners = [group for group, patterns in groups.items() if any(pattern in f".{name}." for pattern in patterns)]
        if len(owners) > 1:
            raise ValueError(f"noise device {name} falls in groups {owners}")
        if owners:
            power[owners[0]] += value
    return float(noise.figure_db(columns["inoise_spectrum"])[0]), power


def model_deck(setting, values, title, lines, params=()):
    card = model.model_card("aqc24_fitted", values)
    return "\n".join([f"* aqc24 model {title}", f".temp {setting.temp:g}", card,
                      "nmodel tx ant rx aqc24_fitted", *model.PORTS_DECK,
                      *(f".param {name}={value}" for name, value in params), ngspice.control(lines), ".end"])


def model_sparams(setting, values, name):
    ports = [f"v({port})" for port in PORT_NETS]
    lines = []
    for port in PORT_NETS:
        lines += bench.drive(port) + at_centre(f"{name}_{port}", ports)
    ngspice.run(model_deck(setting, values, "S-parameters", lines), setting.folder, name)
    return sparams.from_drives([[ngspice.read_table(setting.folder / f"{name}_{port}.txt", ports, rows=1)[1][probe]
                                 for probe in ports] for port in PORT_NETS])[0]


def model_s31_by_code(setting, values, rbal_codes, name):
    """The model's complex S31 at every code, with rbal from the table of each code."""
    ports = [f"v({port})" for port in PORT_NETS]
    found = {}
    for code in trim.CODES:
        at_code = dict(values, **model.rbal(rbal_codes[code], bench.CENTRE))
        run = f"{name}_code{code}"
        ngspice.run(model_deck(setting, at_code, "S31", bench.drive("tx") + at_centre(run, ports)), setting.folder, run)
        found[code] = complex(ngspice.read_table(setting.folder / f"{run}.txt", ports, rows=1)[1]["v(rx)"][0])
    return found


def model_noise(setting, values, name):
    """The model's NF and each of its own noise sources' output power at RX (V^2/Hz)."""
    params = [("t0_offset", f"{noise.source_offset(setting.temp):.6g}")]
    lines = bench.drive(None) + ["set filetype=ascii", f"noise v(rx) vant lin 1 {bench.CENTRE:g} {bench.CENTRE:g} 1",
                                 "setplot noise1", "write noise.raw"]
    ngspice.run(model_deck(setting, values, "noise", lines, params), setting.folder, name)
    columns = ngspice.read_raw(setting.folder / "noise.raw")
    found = {source: float(columns[f"onoise_nmodel_{source}"][0]) ** 2 for source in model.NOISE_SOURCES
             if f"onoise_nmodel_{source}" in columns}
    missing = [source for source in model.NOISE_SOURCES if source not in found]
    if missing:
        raise ngspice.SimulationError(f"the model's noise run has no {missing}")
    return float(noise.figure_db(columns["inoise_spectrum"])[0]), found


def fit_noise(setting, values, power):
    """Scale the model's divider and combiner sources so that each gives the transistors' group power at RX."""
    trial = dict(values, **model.UNIT_NOISE)
    _, unit = model_noise(setting, trial, "noise_unit")
    fitted = dict(values)
    fitted["div_noise_v"] = model.UNIT_NOISE["div_noise_v"] * power["divider"] / unit["divider"]
    branch = unit["divider_a"] + unit["divider_b"]
    fitted["div_noise_a"] = fitted["div_noise_b"] = model.UNIT_NOISE["div_noise_a"] * power["divider_branch"] / branch
    fitted["comb_noise_v"] = model.UNIT_NOISE["comb_noise_v"] * power["combiner"] / unit["combiner"]
    return fitted


def extract(setting, code, searched=None):
    """The model's linear parameters at a code, from the block runs of this setting's transistors."""
    runs, total, transistors, s31_codes, rbal_codes = block_runs(setting, code, searched)
    admittances = blocks.block_admittances(runs)
    leak = blocks.leak(runs, admittances)
    admittances = blocks.reconcile(admittances, rbal_codes[code], total)
    values = model.parameters(admittances, rbal_codes[code], bench.CENTRE)
    return {"code": code, "values": values, "rbal": rbal_codes, "transistors": transistors, "s31_codes": s31_codes,
            "leak": leak}


def build(setting):
    """Search the code on the transistors, extract the model there, and add its compression and noise."""
    code, found = bench.search(setting)
    searched = found[code]
    built = extract(setting, code, searched)
    built["searched"] = searched
    values = built["values"]

    amplitude, ratio = divider_compression(setting, code, searched, values)
    values["div_vsat"] = model.fit_vsat(amplitude, ratio)
    difference, combiner_ratio = combiner_compression(setting, code, searched, values)
    values["comb_vsat"] = model.fit_vsat(difference, combiner_ratio)

    nf, power = transistor_noise(setting, code, searched)
    built["values"] = fit_noise(setting, values, power)
    built.update({"nf": nf, "noise_power": power,
                  "divider_compression_db": 20 * math.log10(ratio),
                  "combiner_compression_db": 20 * math.log10(combiner_ratio)})
    (setting.folder / "model_parameters.json").write_text(json.dumps(
        {"code": code, "values": built["values"],
         "rbal": {str(key): [value.real, value.imag] for key, value in built["rbal"].items()}}, indent=1) + "\n")
    return built


def measure_model(setting):
    built = build(setting)
    code, values, transistors = built["code"], built["values"], built["transistors"]
    fitted = model_sparams(setting, values, "model")
    nf_model, _ = model_noise(setting, values, "noise_model")
    codes = model_s31_by_code(setting, values, built["rbal"], "model")
    print("S31 by code, model against transistors: " + ", ".join(
        f"{other}: {sparams.db(codes[other]):.2f}/{sparams.db(built['s31_codes'][other]):.2f} dB" for other in trim.CODES),
        file=sys.stderr)
    model_code = trim.best_code({other: float(sparams.db(value)) for other, value in codes.items()})

    def db(matrix, i, j):
        return float(sparams.db(matrix[i - 1, j - 1]))

    bench.print_figures({
        "code": code, "model_code": model_code,
        "s31_err_db": abs(db(fitted, 3, 1) - db(transistors, 3, 1)),
        "s31_model_db": db(fitted, 3, 1), "s31_db": db(transistors, 3, 1),
        "s21_model_db": db(fitted, 2, 1), "s21_db": db(transistors, 2, 1),
        "s32_model_db": db(fitted, 3, 2), "s32_db": db(transistors, 3, 2),
        "s22_model_db": db(fitted, 2, 2), "s22_db": db(transistors, 2, 2),
        "nf_model_db": nf_model, "nf_db": built["nf"],
        "branch_error_db": model.branch_error_db(values), "branch_imbalance_db": model.branch_imbalance_db(values),
        "branch_phase_deg": model.branch_phase_deg(values),
        "divider_compression_db": built["divider_compression_db"],
        "combiner_compression_db": built["combiner_compression_db"],
        "leak_pct": 100 * built["leak"],
    })
