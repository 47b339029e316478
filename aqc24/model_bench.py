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


def top_lines():
    return ngspice.subckt_lines(bench.TOP, "aqc24", header=True)


def top_ports():
    return [word.lower() for word in top_lines()[0][2:] if "=" not in word]


def around(setting, title, subckt, params=()):
    """A deck of the top level replaced by a copy of its subcircuit, on the fixture."""
    return "\n".join([f"* aqc24 {title}", f'.include "{setting.header}"', f'.include "{setting.netlist}"',
                      *top_includes(), subckt, f'.include "{bench.FIXTURE}"',
                      *(f".param {name}={value}" for name, value in [*setting.circuit_params(), *params])])


def cut_circuit(setting, title, params=()):
    return around(setting, title, blocks.cut_subckt(top_lines(), "aqc24", "aqc24")[0], params)


def cuts():
    return blocks.cut_subckt(top_lines(), "aqc24", "aqc24")[1]


def cut_drive(cut, value):
    return [f"alter v.{PREFIX}.{blocks.source(*cut)} ac = {value}"]


def inject(net):
    return [f"alter i.{PREFIX}.{blocks.injection(other)} ac = {1 if other == net else 0}" for other in blocks.INJECTED]


def at_centre(name, probes):
    return [f"ac lin 1 {bench.CENTRE:g} {bench.CENTRE:g}", f"wrdata {name}.txt {' '.join(probes)}"]


def run_name(cut):
    return f"cut_{cut[0]}_{cut[1]}"


# rbal is the core's pin rb, driven at every code
RBAL_CUT = ("xcore", "rb")


def block_runs(setting, code, searched):
    """Every cut driven in turn at the chosen code, a current into each net of INJECTED, rbal's pin of the core
    driven at every code, and the transistors' S-parameters."""
    every, ports = cuts(), top_ports()
    probes = blocks.probes(every, PREFIX, ports)
    port_probes = [f"v({port})" for port in PORT_NETS]
    lines = bench.repeat(code) if searched is not None else []
    lines += bench.conditions(setting.temp, setting.vdd, code) + bench.drive(None)
    for cut in every:
        lines += cut_drive(cut, 1) + at_centre(run_name(cut), probes) + cut_drive(cut, 0)
    for net in blocks.INJECTED:
        lines += inject(net) + at_centre(f"inject_{net}", probes)
    lines += inject(None)
    for port in PORT_NETS:
        lines += bench.drive(port) + at_centre(f"transistors_{port}", port_probes)
    for other in trim.CODES:
        lines += bench.conditions(setting.temp, setting.vdd, other)
        lines += bench.drive("tx") + at_centre(f"transistors_code{other}", port_probes)
        lines += bench.drive(None) + cut_drive(RBAL_CUT, 1) + at_centre(f"rbal_code{other}", probes)
        lines += cut_drive(RBAL_CUT, 0)
    ngspice.run(cut_circuit(setting, "block runs") + "\n" + ngspice.control(lines) + "\n.end", setting.folder, "blocks")
    if searched is not None:
        bench.check_repeat(setting, searched)

    def read(name, names):
        return ngspice.read_table(setting.folder / f"{name}.txt", names, rows=1)[1]

    runs = {cut: blocks.read_run(read(run_name(cut), probes), every, PREFIX, ports) for cut in every}
    injected = {net: blocks.read_run(read(f"inject_{net}", probes), every, PREFIX, ports) for net in blocks.INJECTED}
    transistors = sparams.from_drives([[read(f"transistors_{port}", port_probes)[name] for name in port_probes]
                                       for port in PORT_NETS])[0]
    s31_codes = {other: complex(read(f"transistors_code{other}", port_probes)["v(rx)"][0]) for other in trim.CODES}
    rbal_runs = {other: blocks.read_run(read(f"rbal_code{other}", probes), every, PREFIX, ports) for other in trim.CODES}
    for run in rbal_runs.values():
        blocks.check_drive(run, RBAL_CUT)
    return every, runs, injected, transistors, s31_codes, rbal_runs


def tone_run(setting, code, searched, name, params, probes):
    """A transient of the cut circuit, the last CYCLES cycles of f0 after SETTLE, with the supply settled."""
    window = CYCLES / bench.CENTRE
    step = window / (CYCLES * SAMPLES)
    stop = round((SETTLE + window) / step) * step
    time, values = bench.transient(setting, code, searched, name, params, stop, step, [*probes, "i(vsupply)"], cut_circuit)
    start = stop - window
    bench.settled(time, values["i(vsupply)"], start, stop)
    return {probe: tone.amplitude(time, values[probe], bench.CENTRE, start, stop) for probe in probes}


def node_probe(node):
    return f"v({node})" if node in PORT_NETS else f"v({PREFIX}.{node})"


def current(cut):
    return f"i(v.{PREFIX}.{blocks.source(*cut)})"


DIVIDER_PINS = (("xcore", "na"), ("xcore", "nb"))
COMBINER_OUTPUT = ("xcombiner", "rx")


def divider_compression(setting, code, searched, network):
    """Large-signal over small-signal transfer from TX into the divider's outputs at the TX tone, and the
    tone's amplitude at tx."""
    probes = [node_probe(node) for node in blocks.NODES] + [current(cut) for cut in DIVIDER_PINS]
    params = [("tx_peak", f"{tone.source_peak(TX_DBM):.6g}")]
    found = tone_run(setting, code, searched, "divider_tone", params, probes)
    drive = found[node_probe("tx")]
    ratios = []
    for cut in DIVIDER_PINS:
        row = dict(zip(blocks.NODES, network.pin_row(*cut)))
        into = -found[current(cut)]
        rest = sum(row[node] * found[node_probe(node)] for node in blocks.NODES if node != "tx")
        ratios.append(abs((into - rest) / (row["tx"] * drive)))
    return abs(drive), float(numpy.mean(ratios))


def combiner_compression(setting, code, searched, network):
    """Large-signal over small-signal transfer from the nodes' difference to RX at a strong echo, and the
    difference's amplitude."""
    probes = [node_probe(node) for node in blocks.NODES] + [current(COMBINER_OUTPUT)]
    params = [("echo_peak", f"{tone.source_peak(ECHO_DBM):.6g}"), ("f_echo", f"{bench.CENTRE:g}")]
    found = tone_run(setting, code, searched, "combiner_tone", params, probes)

    # the common mode's share of the two nodes' rows stays with the rest
    row = dict(zip(blocks.NODES, network.pin_row(*COMBINER_OUTPUT)))
    common = (row["na"] + row["nb"]) / 2 * (found[node_probe("na")] + found[node_probe("nb")])
    difference = found[node_probe("na")] - found[node_probe("nb")]
    into = -found[current(COMBINER_OUTPUT)]
    rest = common + sum(row[node] * found[node_probe(node)] for node in blocks.NODES if node not in ("na", "nb"))
    small = (row["na"] - row["nb"]) / 2 * difference
    return abs(difference), abs((into - rest) / small)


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


def group_power(setting, devices):
    """Each noise group's power from a table of device densities (V^2/Hz); a device in two groups fails.

    The L-networks, rbal and the bleeds are left out: the model's own conductances make their noise.
    """
    groups = noise_groups(setting)
    power = {group: 0.0 for group in groups}
    for name, value in devices.items():
        owners = [group for group, patterns in groups.items() if any(pattern in f".{name}." for pattern in patterns)]
        if len(owners) > 1:
            raise ValueError(f"noise device {name} falls in groups {owners}")
        if owners:
            power[owners[0]] += value
    return power


def block_noise(setting, code, searched, network):
    """Each noise group's power at RX (V^2/Hz) from the blocks' own noise.

    Every net is held at AC ground, so each device's noise leaves its block as short-circuit currents at
    the block's pins. The network of the block runs carries each net's current to RX, with the ports on
    50 ohm, and one noise run reads that weighted sum.
    """
    weights = network.transfer("rx")
    subckt = blocks.hold_subckt(top_lines(), "aqc24", "aqc24", weights, bench.CENTRE)

    # the search's S31 is repeated with the holds let go, to show the same draw and operating point
    holds = [f"c.{PREFIX}.{blocks.hold(net)}" for net in weights]
    lines = [f"alter {name} = 1e-30" for name in holds] + bench.repeat(code)
    lines += [f"alter {name} = {blocks.HOLD:g}" for name in holds]
    lines += bench.drive(None) + bench.conditions(setting.temp, setting.vdd, code) + [
        "set filetype=ascii", f"noise v({PREFIX}.noise_out) vant lin 1 {bench.CENTRE:g} {bench.CENTRE:g} 1",
        "setplot noise1", "write block_noise.raw"]
    ngspice.run(around(setting, "block noise", subckt) + "\n" + ngspice.control(lines) + "\n.end", setting.folder,
                "block_noise")
    bench.check_repeat(setting, searched)
    columns = ngspice.read_raw(setting.folder / "block_noise.raw")
    devices = {name: float(values[0]) ** 2 for name, values in bench.device_noise(columns).items()}
    return group_power(setting, devices)


def transistor_nf(setting, code, searched):
    """NF of the transistors at f0, which the model's is compared with."""
    columns = bench.noise_run(setting, code, searched, "noise", 1, bench.CENTRE, bench.CENTRE)
    return float(noise.figure_db(columns["inoise_spectrum"])[0])


def model_deck(setting, values, title, lines, params=()):
    card = model.model_card("aqc24_blocks", values)
    return "\n".join([f"* aqc24 model {title}", f".temp {setting.temp:g}", card,
                      "nmodel tx ant rx aqc24_blocks", *model.PORTS_DECK,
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
    """Scale the model's divider and combiner sources so that each gives its group's power at RX from the block runs."""
    trial = dict(values, **model.UNIT_NOISE)
    _, unit = model_noise(setting, trial, "noise_unit")
    scaled = dict(values)
    scaled["div_noise_v"] = model.UNIT_NOISE["div_noise_v"] * power["divider"] / unit["divider"]
    branch = unit["divider_a"] + unit["divider_b"]
    scaled["div_noise_a"] = scaled["div_noise_b"] = model.UNIT_NOISE["div_noise_a"] * power["divider_branch"] / branch
    scaled["comb_noise_v"] = model.UNIT_NOISE["comb_noise_v"] * power["combiner"] / unit["combiner"]
    return scaled


def extract(setting, code, searched=None):
    """The model's linear parameters at a code, from the block runs of this setting's transistors.

    rbal at another code is its value at this code plus the step of the core's own admittance at rb
    between the two codes.
    """
    every, runs, injected, transistors, s31_codes, rbal_runs = block_runs(setting, code, searched)
    admittances = blocks.block_admittances(runs, every, injected)
    every_run = [*runs.values(), *injected.values()]
    network = blocks.Network(admittances, blocks.fixture(every_run, every, top_ports()))
    found, rbal, unplaced = network.model_blocks()
    values = model.parameters(found, rbal, bench.CENTRE)
    steps = {other: blocks.pin_admittance(admittances, RBAL_CUT, run) for other, run in rbal_runs.items()}
    rbal_codes = {other: rbal + steps[other] - steps[code] for other in trim.CODES}
    return {"code": code, "values": values, "rbal": rbal_codes, "transistors": transistors, "s31_codes": s31_codes,
            "network": network, "leak": blocks.leak(every_run, admittances),
            "unplaced_ms": 1e3 * float(numpy.abs(unplaced).max())}


def build(setting):
    """Search the code on the transistors, extract the model there, and add its compression and noise."""
    code, found = bench.search(setting)
    searched = found[code]
    built = extract(setting, code, searched)
    built["searched"] = searched
    values, network = built["values"], built["network"]

    amplitude, ratio = divider_compression(setting, code, searched, network)
    values["div_vsat"] = model.fit_vsat(amplitude, ratio)
    difference, combiner_ratio = combiner_compression(setting, code, searched, network)
    values["comb_vsat"] = model.fit_vsat(difference, combiner_ratio)

    power = block_noise(setting, code, searched, network)
    built["values"] = fit_noise(setting, values, power)
    built.update({"nf": transistor_nf(setting, code, searched), "noise_power": power,
                  "divider_compression_db": 20 * math.log10(ratio),
                  "combiner_compression_db": 20 * math.log10(combiner_ratio)})
    (setting.folder / "model_parameters.json").write_text(json.dumps(
        {"code": code, "values": built["values"],
         "rbal": {str(key): [value.real, value.imag] for key, value in built["rbal"].items()}}, indent=1) + "\n")
    return built


def measure_model(setting):
    built = build(setting)
    code, values, transistors = built["code"], built["values"], built["transistors"]
    modelled = model_sparams(setting, values, "model")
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
        "s31_err_db": abs(db(modelled, 3, 1) - db(transistors, 3, 1)),
        "s31_model_db": db(modelled, 3, 1), "s31_db": db(transistors, 3, 1),
        "s21_model_db": db(modelled, 2, 1), "s21_db": db(transistors, 2, 1),
        "s32_model_db": db(modelled, 3, 2), "s32_db": db(transistors, 3, 2),
        "s22_model_db": db(modelled, 2, 2), "s22_db": db(transistors, 2, 2),
        "nf_model_db": nf_model, "nf_db": built["nf"],
        "branch_error_db": model.branch_error_db(values), "branch_imbalance_db": model.branch_imbalance_db(values),
        "branch_phase_deg": model.branch_phase_deg(values),
        "divider_compression_db": built["divider_compression_db"],
        "combiner_compression_db": built["combiner_compression_db"],
        "leak_pct": 100 * built["leak"], "unplaced_ms": built["unplaced_ms"],
    })
