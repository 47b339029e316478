import math

import numpy
import pytest

from aqc24 import blocks, model, ngspice, noise, sparams

OMEGA = 2 * math.pi * 1e9


def cut_runs(case, folder, count):
    """Each cut of a case driven in turn at 1 GHz: the pin voltages and the currents into the block."""
    names = [f"{kind}{port}" for port in range(1, count + 1) for kind in ("v(p", "v(f", "i(vcut")]
    names = [f"{name})" for name in names]
    voltages, currents = [], []
    for driven in range(1, count + 1):
        lines = [f"alter vcut{port} ac = {1 if port == driven else 0}" for port in range(1, count + 1)]
        lines += ["ac lin 1 1g 1g", f"wrdata run{driven}.txt {' '.join(names)}"]
        ngspice.run(case.read_text() + ngspice.control(lines) + "\n.end\n", folder, f"run{driven}")
        _, values = ngspice.read_table(folder / f"run{driven}.txt", names, rows=1)
        voltages.append([values[f"v(p{port})"][0] for port in range(1, count + 1)])
        currents.append([-values[f"i(vcut{port})"][0] for port in range(1, count + 1)])
    return voltages, currents


def test_two_port_gives_back_its_admittance(cases, tmp_path):
    series = 1 / 200 + 1j * OMEGA * 1e-12
    expected = numpy.array([[1 / 100 + series, -series], [-series, 1 / 300 + series]])
    matrix = blocks.admittance(*cut_runs(cases / "two_port_cut.cir", tmp_path, 2))
    assert matrix == pytest.approx(expected, rel=1e-6)


def test_three_port_gives_back_its_transconductance(cases, tmp_path):
    coupling = 1j * OMEGA * 0.5e-12
    expected = numpy.array([
        [1 / 100 + 1 / 200, -1 / 200, 0],
        [-1 / 200, 1 / 300 + 1 / 200 + coupling, -coupling],
        [20e-3, -coupling, 1 / 400 + coupling],
    ])
    matrix = blocks.admittance(*cut_runs(cases / "three_port_cut.cir", tmp_path, 3))
    assert matrix == pytest.approx(expected, rel=1e-6, abs=1e-12)
    assert abs(matrix[0, 2]) < 1e-9


def test_runs_that_drive_nothing_new_fail():
    with pytest.raises(ValueError, match="independently"):
        blocks.admittance([[1, 0.5], [2, 1]], [[1e-3, 0], [2e-3, 0]])


def test_ragged_runs_fail():
    with pytest.raises(ValueError):
        blocks.admittance([[1, 0], [0, 1]], [[1e-3, 0, 0], [0, 1e-3, 0]])


# a circuit of blocks on the model's six nodes, solved here by nodal analysis

NETS = {
    "xdivider": ("tx", "m", "vcc"),
    "xcore": ("m", "na", "nb", "b4", "b5", "rb"),
    "xcombiner": ("na", "nb", "b4", "b5", "rx", "vcc"),
    "xlneta": ("ant", "na", "vcc"),
    "xlnetb": ("rb", "nb", "vcc"),
    "xbleedtx": ("tx",),
    "xbleedant": ("ant",),
    "xbleedrb": ("rb",),
}
PORTS = ("tx", "ant", "rx", "vcc")
FIXTURE = {"tx": 1 / 50, "ant": 1 / 50, "rx": 1 / 50, "vcc": 2.0}


def some_blocks(seed=7):
    """Blocks of plausible size, unequal on purpose, with weak random coupling beside the paths that carry
    the signal, and a supply pin that couples weakly, as a bypassed supply does."""
    generator = numpy.random.default_rng(seed)
    found = {}
    for instance, nets in NETS.items():
        size = len(nets)
        matrix = (generator.normal(size=(size, size)) + 1j * generator.normal(size=(size, size))) * 2e-5
        matrix += numpy.diag(generator.uniform(10e-3, 30e-3, size) + 1j * generator.uniform(-5e-3, 5e-3, size))
        found[instance] = (nets, matrix)

    def add(instance, row, column, value):
        nets, matrix = found[instance]
        matrix[nets.index(row), nets.index(column)] += value

    # the divider's transadmittance into its midpoint and the core's from there into both nodes
    add("xdivider", "m", "tx", 40e-3)
    add("xcore", "na", "m", 30e-3 - 2e-3j)
    add("xcore", "nb", "m", 31e-3 - 1e-3j)
    # the combiner's coils from each node to its base, and the bases' difference to RX
    for node, base in (("na", "b4"), ("nb", "b5")):
        for row, column, sign in ((node, node, 1), (base, base, 1), (node, base, -1), (base, node, -1)):
            add("xcombiner", row, column, sign * -8e-3j)
    add("xcombiner", "rx", "b4", 80e-3)
    add("xcombiner", "rx", "b5", -79e-3)
    # each L-network's series arm
    for instance, outer, node in (("xlneta", "ant", "na"), ("xlnetb", "rb", "nb")):
        for row, column, sign in ((outer, outer, 1), (node, node, 1), (outer, node, -1), (node, outer, -1)):
            add(instance, row, column, sign * 15e-3j)
    return found


def cut_list():
    return [(instance, net) for instance, nets in NETS.items() for net in nets]


def full_matrix(admittances, fixture):
    nets = list(dict.fromkeys(net for nets, _ in admittances.values() for net in nets))
    matrix = numpy.zeros((len(nets), len(nets)), dtype=complex)
    for pins, block in admittances.values():
        place = [nets.index(net) for net in pins]
        matrix[numpy.ix_(place, place)] += block
    for net, value in fixture.items():
        matrix[nets.index(net), nets.index(net)] += value
    return nets, matrix


def simulate(admittances, cuts, driven=None, injected=None):
    """One run: a 1 V jump at the driven cut or 1 A into the injected net, as {cut: (pin, far, current)}."""
    nets, matrix = full_matrix(admittances, FIXTURE)
    drive = numpy.zeros(len(nets), dtype=complex)
    if injected is not None:
        drive[nets.index(injected)] += 1
    if driven is not None:
        pins, block = admittances[driven[0]]
        column = block[:, pins.index(driven[1])]
        for net, value in zip(pins, column):
            drive[nets.index(net)] -= value
    volts = dict(zip(nets, numpy.linalg.solve(matrix, drive)))
    found = {}
    for instance, (pins, block) in admittances.items():
        jumps = numpy.array([1.0 if (instance, net) == driven else 0.0 for net in pins])
        pin_volts = numpy.array([volts[net] for net in pins]) + jumps
        amps = block @ pin_volts
        for net, pin, current in zip(pins, pin_volts, amps):
            found[(instance, net)] = (complex(pin), complex(volts[net]), complex(current))
    return found


def all_runs(admittances):
    cuts = cut_list()
    return cuts, {cut: simulate(admittances, cuts, driven=cut) for cut in cuts}


def port_sparams(nets, matrix):
    """S of TX, the antenna and RX from a nodal matrix that has the three ports' 50 ohm on it."""
    ports = [nets.index(port) for port in ("tx", "ant", "rx")]
    result = numpy.zeros((3, 3), dtype=complex)
    for j, port in enumerate(ports):
        drive = numpy.zeros(len(nets), dtype=complex)
        drive[port] = 2 / 50
        volts = numpy.linalg.solve(matrix, drive)
        for i, other in enumerate(ports):
            result[i, j] = volts[other] - (i == j)
    return result


def circuit_sparams(admittances):
    return port_sparams(*full_matrix(admittances, FIXTURE))


def placed(found, rbal):
    """The model's blocks summed onto the six nodes."""
    nodes = list(blocks.NODES)
    matrix = numpy.zeros((6, 6), dtype=complex)
    for name, pins in blocks.MODEL_PINS.items():
        if name != "rbal":
            place = [nodes.index(pin) for pin in pins]
            matrix[numpy.ix_(place, place)] += found[name]
    matrix[nodes.index("rb"), nodes.index("rb")] += rbal
    return matrix


def model_sparams(found, rbal):
    """S of the three ports from the model's blocks placed on the six nodes, each port on 50 ohm."""
    nodes = list(blocks.NODES)
    matrix = placed(found, rbal)
    for port in blocks.PORT_NODES:
        matrix[nodes.index(port), nodes.index(port)] += 1 / 50
    return port_sparams(nodes, matrix)


def total_sparams(network):
    matrix = network.total.copy()
    for port in blocks.PORT_NODES:
        matrix[blocks.NODES.index(port), blocks.NODES.index(port)] += 1 / 50
    return port_sparams(list(blocks.NODES), matrix)


def agrees(network, circuit):
    """The network on the six nodes is the circuit. The model's blocks add up to it but for the couplings
    that no block of the model joins, which are small."""
    found, rbal, unplaced = network.model_blocks()
    assert total_sparams(network) == pytest.approx(circuit, abs=1e-9)
    assert placed(found, rbal) + unplaced == pytest.approx(network.total, abs=1e-12)
    assert model_sparams(found, rbal) == pytest.approx(circuit, abs=1e-3)


def network_of(cuts, runs):
    return blocks.Network(blocks.block_admittances(runs, cuts), blocks.fixture(list(runs.values()), cuts, PORTS))


def test_each_block_comes_back_from_its_own_runs():
    truth = some_blocks()
    cuts, runs = all_runs(truth)
    found = blocks.block_admittances(runs, cuts)
    for instance, (nets, matrix) in truth.items():
        assert found[instance][0] == nets
        assert found[instance][1] == pytest.approx(matrix, rel=1e-9, abs=1e-15)
    fixture = blocks.fixture(list(runs.values()), cuts, PORTS)
    assert fixture == pytest.approx(FIXTURE, rel=1e-9)


def test_the_model_blocks_give_the_circuit_back():
    truth = some_blocks()
    agrees(network_of(*all_runs(truth)), circuit_sparams(truth))


def test_a_moved_block_run_moves_the_model():
    truth = some_blocks()
    moved = some_blocks()
    moved["xcore"][1][1:3, 0] /= 2
    right = model_sparams(*network_of(*all_runs(truth)).model_blocks()[:2])
    wrong = network_of(*all_runs(moved))
    shift = sparams.db(model_sparams(*wrong.model_blocks()[:2])[2, 0]) - sparams.db(right[2, 0])
    assert abs(shift) > 1
    agrees(wrong, circuit_sparams(moved))


def test_a_run_of_another_circuit_fails():
    cuts, runs = all_runs(some_blocks())
    moved = some_blocks()
    moved["xcore"][1][1:3, 0] /= 2
    runs[("xcore", "m")] = simulate(moved, cuts, driven=("xcore", "m"))
    with pytest.raises(ValueError, match="misses"):
        blocks.block_admittances(runs, cuts)


def test_a_pin_whose_own_admittance_moved_is_followed():
    truth = some_blocks()
    cuts, runs = all_runs(truth)
    admittances = blocks.block_admittances(runs, cuts)
    moved = some_blocks()
    moved["xcore"][1][5, 5] += 3e-3 + 1e-3j
    run = simulate(moved, cuts, driven=("xcore", "rb"))
    assert blocks.pin_admittance(admittances, ("xcore", "rb"), run) == pytest.approx(moved["xcore"][1][5, 5], rel=1e-9)
    assert blocks.pin_admittance(admittances, ("xcore", "rb"), runs[("xcore", "rb")]) == pytest.approx(
        truth["xcore"][1][5, 5], rel=1e-9)


def test_a_swapped_drive_is_caught():
    cuts, runs = all_runs(some_blocks())
    runs[("xcore", "na")], runs[("xcore", "nb")] = runs[("xcore", "nb")], runs[("xcore", "na")]
    with pytest.raises(ValueError, match="jump"):
        blocks.block_admittances(runs, cuts)


def test_a_missing_run_fails():
    cuts, runs = all_runs(some_blocks())
    del runs[("xlnetb", "nb")]
    with pytest.raises(ValueError, match="xlnetb"):
        blocks.block_admittances(runs, cuts)


def test_a_floating_pair_needs_its_injection():
    # the core's two pins reach the rest only through a coil across them, which floats
    nets = {"xcore": ("base", "plate"), "xtrack": ("base", "plate")}
    core = numpy.array([[10e-3 + 2e-3j, -1e-3], [-1e-3, 2e-3 + 40e-3j]])
    track = numpy.array([[1, -1], [-1, 1]]) / (1j * 0.13)
    admittances = {"xcore": (nets["xcore"], core), "xtrack": (nets["xtrack"], track)}
    cuts = [(instance, net) for instance, pins in nets.items() for net in pins]

    def run(driven=None, injected=None):
        every, matrix = full_matrix(admittances, {})
        drive = numpy.zeros(2, dtype=complex)
        if injected is not None:
            drive[every.index(injected)] = 1
        if driven is not None:
            pins, block = admittances[driven[0]]
            drive -= block[:, pins.index(driven[1])]
        volts = numpy.linalg.solve(matrix, drive)
        found = {}
        for instance, (pins, block) in admittances.items():
            pin_volts = volts + numpy.array([1.0 if (instance, net) == driven else 0.0 for net in pins])
            for net, pin, current in zip(pins, pin_volts, block @ pin_volts):
                found[(instance, net)] = (pin, volts[every.index(net)], current)
        return found

    runs = {cut: run(driven=cut) for cut in cuts}
    with pytest.raises(ValueError, match="independently"):
        blocks.block_admittances(runs, cuts)
    found = blocks.block_admittances(runs, cuts, {"plate": run(injected="plate")})
    assert found["xcore"][1] == pytest.approx(core, rel=1e-9)


def test_a_coupling_that_no_model_block_holds_fails():
    truth = some_blocks()
    truth["xstray"] = (("m", "b4"), numpy.array([[20e-3, -20e-3], [-20e-3, 20e-3]]))
    cuts = cut_list() + [("xstray", "m"), ("xstray", "b4")]
    runs = {cut: simulate(truth, cuts, driven=cut) for cut in cuts}
    network = blocks.Network(blocks.block_admittances(runs, cuts), FIXTURE)
    with pytest.raises(ValueError, match="no block of the model joins"):
        network.model_blocks()


def test_a_pin_that_no_model_block_owns_fails():
    truth = some_blocks()
    truth["xextra"] = (("na",), numpy.array([[1e-3]]))
    cuts = cut_list() + [("xextra", "na")]
    runs = {cut: simulate(truth, cuts, driven=cut) for cut in cuts}
    network = blocks.Network(blocks.block_admittances(runs, cuts), FIXTURE)
    with pytest.raises(ValueError, match="xextra"):
        network.model_blocks()


def test_the_fixture_must_be_one_ports():
    cuts, runs = all_runs(some_blocks())
    # a supply current that follows TX's voltage, as a fixture that couples two pins would give
    for run in runs.values():
        pin, far, current = run[("xdivider", "vcc")]
        run[("xdivider", "vcc")] = (pin, far, current + 1e-3 * run[("xdivider", "tx")][1])
    with pytest.raises(ValueError, match="one-port"):
        blocks.fixture(list(runs.values()), cuts, PORTS)


# the same on a small circuit in ngspice: cuts, runs, the model's blocks and the noise of every block

TOP = """.subckt top tx ant rx vcc gnd
xcore na nb rb gnd core
xcombiner na nb rx vcc gnd combiner
xlneta ant na vcc lnet
xlnetb rb nb vcc lnet
xdivider tx na nb vcc gnd divider
xprobe spare gnd probe
rbleed ant gnd 2k
.ends top
"""


def test_cuts_move_each_pin_behind_its_source(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP)
    text, cuts = blocks.cut_subckt(ngspice.subckt_lines(path, "top", header=True), "top", "top_cut")
    lines = text.splitlines()
    assert lines[0] == ".subckt top_cut tx ant rx vcc gnd"
    assert "xcore na_xcore nb_xcore rb_xcore gnd core" in lines
    assert "xlnetb rb_xlnetb nb_xlnetb vcc_xlnetb lnet" in lines
    assert "rbleed ant_rbleed gnd 2k" in lines
    assert "vcut_xcombiner_na na_xcombiner na dc 0 ac 0" in lines
    assert "vcut_xdivider_tx tx_xdivider tx dc 0 ac 0" in lines
    # a net that one instance alone holds is not cut, nor is ground
    assert "xprobe spare gnd probe" in lines
    assert ("xprobe", "spare") not in cuts and ("xcore", "gnd") not in cuts
    assert ("xcombiner", "rx") in cuts
    assert lines[-1] == ".ends top_cut"


def test_a_top_level_source_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP.replace("rbleed ant gnd 2k", "vbleed ant gnd 0"))
    with pytest.raises(ngspice.SimulationError, match="vbleed"):
        blocks.cut_subckt(ngspice.subckt_lines(path, "top", header=True), "top", "top_cut")


def test_a_cut_run_table_fails(tmp_path):
    names = blocks.probes([("xcore", "na"), ("xdivider", "tx")], "xdut", ["tx"])
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    (tmp_path / "short.txt").write_text(header + "\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(tmp_path / "short.txt", names, rows=1)
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.read_table(tmp_path / "absent.txt", names, rows=1)


CASE_FIXTURE = """xdut tx ant rx vcc top
vsupply supply 0 dc 1
rsupply supply vcc 0.5
vtx txsource 0 dc 0 ac 0
rtx txsource tx 50
vant antsource 0 dc 0 ac 0
rant antsource ant 50
vrx rxsource 0 dc 0 ac 0
rrx rxsource rx 50 noisy=0
"""
CASE_PORTS = ("tx", "ant", "rx", "vcc")


def case_deck(cases, subckt, lines):
    return "\n".join(["* small circuit", f'.include "{cases / "network_blocks.cir"}"', subckt, CASE_FIXTURE,
                      ngspice.control(lines), ".end"])


def case_top(cases):
    return ngspice.subckt_lines(cases / "network_top.cir", "top", header=True)


@pytest.fixture
def case_network(cases, tmp_path):
    """The small circuit's network from its cut runs, and its own S-parameters at 1 GHz."""
    text, cuts = blocks.cut_subckt(case_top(cases), "top", "top")
    probes = blocks.probes(cuts, "xdut", CASE_PORTS)
    lines = []
    for driven in cuts:
        lines += [f"alter v.xdut.{blocks.source(*cut)} ac = {1 if cut == driven else 0}" for cut in cuts]
        lines += ["ac lin 1 1g 1g", f"wrdata {driven[0]}_{driven[1]}.txt {' '.join(probes)}"]
    lines += [f"alter v.xdut.{blocks.source(*cut)} ac = 0" for cut in cuts]
    ports = [f"v({port})" for port in ("tx", "ant", "rx")]
    for port in ("tx", "ant", "rx"):
        lines += sparams.drive(port) + ["ac lin 1 1g 1g", f"wrdata circuit_{port}.txt {' '.join(ports)}"]
    ngspice.run(case_deck(cases, text, lines), tmp_path, "cuts")
    runs = {}
    for cut in cuts:
        table = ngspice.read_table(tmp_path / f"{cut[0]}_{cut[1]}.txt", probes, rows=1)[1]
        runs[cut] = blocks.read_run(table, cuts, "xdut", CASE_PORTS)
    network = blocks.Network(blocks.block_admittances(runs, cuts), blocks.fixture(list(runs.values()), cuts,
                                                                                  CASE_PORTS))
    circuit = sparams.from_drives([[ngspice.read_table(tmp_path / f"circuit_{port}.txt", ports, rows=1)[1][name]
                                    for name in ports] for port in ("tx", "ant", "rx")])[0]
    return network, circuit


def test_ngspice_cut_runs_give_the_circuit_back(case_network):
    network, circuit = case_network
    agrees(network, circuit)
    assert abs(sparams.db(circuit[2, 0])) < 60
    found, rbal, _ = network.model_blocks()
    values = model.parameters(found, rbal, 1e9)
    assert values["lnet_a_l"] == pytest.approx(3e-9, rel=0.02)
    assert values["rbal_g"] == pytest.approx(1 / 51, rel=1e-6)


def test_held_nets_give_each_device_its_noise_at_rx(cases, tmp_path, case_network):
    network, _ = case_network
    weights = network.transfer("rx")
    held = blocks.hold_subckt(case_top(cases), "top", "top", weights, 1e9)
    noise_lines = ["set filetype=ascii", "noise {output} vant lin 1 1g 1g 1", "setplot noise1", "write {name}.raw"]

    def devices(subckt, output, name):
        lines = [line.format(output=output, name=name) for line in noise_lines]
        ngspice.run(case_deck(cases, subckt, lines), tmp_path, name)
        columns = ngspice.read_raw(tmp_path / f"{name}.raw")
        parts = {key[len("onoise_"):]: values for key, values in columns.items()
                 if key.startswith("onoise_") and key != "onoise_spectrum"}
        return {key: float(value[0]) ** 2 for key, value in noise.device_totals(parts).items() if ".xdut." in f".{key}"}

    plain = "\n".join(" ".join(words) for words in case_top(cases)) + "\n.ends top"
    direct = devices(plain, "v(rx)", "direct")
    from_blocks = devices(held, "v(xdut.noise_out)", "held")
    assert sorted(from_blocks) == sorted(direct)
    assert max(direct.values()) > 0
    for name, power in direct.items():
        assert from_blocks[name] == pytest.approx(power, rel=1e-4, abs=1e-6 * max(direct.values()))


def test_weights_for_other_nets_fail(cases, case_network):
    network, _ = case_network
    weights = dict(network.transfer("rx"), inner=1.0)
    with pytest.raises(ValueError, match="weights"):
        blocks.hold_subckt(case_top(cases), "top", "top", weights, 1e9)

