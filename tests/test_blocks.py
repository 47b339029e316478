import math

import numpy
import pytest

from aqc24 import blocks, ngspice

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


def quiet_run(driven):
    """A run of every cut of the top level with a 1 V jump at the driven one."""
    return {label: (1.0 + 0.5j if label == driven else 0.3, 0.5j if label == driven else 0.3, 1e-3)
            for label in blocks.CUTS}


def test_a_swapped_drive_is_caught():
    runs = {label: quiet_run(label) for label in blocks.CUTS}
    runs["divider_a"], runs["divider_b"] = runs["divider_b"], runs["divider_a"]
    with pytest.raises(ValueError, match="jump"):
        blocks.block_admittances(runs)


def test_a_missing_run_fails():
    runs = {label: quiet_run(label) for label in blocks.CUTS if label != "lnet_b"}
    with pytest.raises(ValueError, match="lnet_b"):
        blocks.block_admittances(runs)


def test_a_cut_run_table_fails(tmp_path):
    names = blocks.probes("xdut")
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    (tmp_path / "short.txt").write_text(header + "\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(tmp_path / "short.txt", names, rows=1)
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.read_table(tmp_path / "absent.txt", names, rows=1)


TOP = """.subckt top tx ant rx vcc gnd
xcore na nb rb gnd core
xcombiner na nb rx vcc gnd combiner
xlneta ant na vcc lnet
xlnetb rb nb vcc lnet
xdivider tx na nb vcc gnd divider
rbleed ant gnd 2k
.ends top
"""


def test_cuts_move_each_pin_behind_its_source(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP)
    text = blocks.cut_subckt(ngspice.subckt_lines(path, "top", header=True), "top", "top_cut")
    lines = text.splitlines()
    assert lines[0] == ".subckt top_cut tx ant rx vcc gnd"
    assert "xcore na_divider_a nb_divider_b rb gnd core" in lines
    assert "xlnetb rb_lnet_rb nb_lnet_b vcc lnet" in lines
    assert "rbleed ant_ant gnd 2k" in lines
    assert "vcut_combiner_a na_combiner_a na dc 0 ac 0" in lines
    assert "vcut_tx tx_tx tx dc 0 ac 0" in lines
    assert "iinject_na 0 na dc 0 ac 0" in lines
    assert lines[-1] == ".ends top_cut"


def test_a_pin_that_is_not_there_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP.replace("xlnetb rb nb vcc lnet", "xlnetb rb nbx vcc lnet"))
    with pytest.raises(ngspice.SimulationError, match="xlnetb"):
        blocks.cut_subckt(ngspice.subckt_lines(path, "top", header=True), "top", "top_cut")


def placed(admittances, rbal):
    """The blocks' admittances summed onto the six nodes."""
    index = {node: blocks.NODES.index(node) for node in blocks.NODES}
    total = numpy.zeros((6, 6), dtype=complex)
    for block, pins in blocks.PINS.items():
        place = [index[pin] for pin in pins]
        total[numpy.ix_(place, place)] += admittances[block]
    total[index["rb"], index["rb"]] += rbal
    return total


def some_blocks():
    generator = numpy.random.default_rng(7)

    def matrix(size):
        return (generator.normal(size=(size, size)) + 1j * generator.normal(size=(size, size))) * 1e-2

    return {"divider": matrix(3), "combiner": matrix(3), "lnet_a": matrix(2), "lnet_b": matrix(2)}, 0.02 + 0.003j


def test_nodal_admittance_takes_the_ports_off():
    admittances, rbal = some_blocks()
    total = placed(admittances, rbal)
    loaded = total.copy()
    for node in blocks.PORT_NODES:
        loaded[blocks.NODES.index(node), blocks.NODES.index(node)] += 1 / 50
    impedance = numpy.linalg.inv(loaded)
    assert blocks.nodal_admittance(impedance.T) == pytest.approx(total, abs=1e-12)


def test_reconciled_blocks_add_up_to_the_circuit():
    admittances, rbal = some_blocks()
    total = placed(admittances, rbal)
    total[0, 1] += 1e-3
    total[1, 2] += 2e-3j
    total[3, 2] -= 3e-3
    total[5, 5] += 1e-4
    found = blocks.reconcile(admittances, rbal, total)
    assert placed(found, rbal) == pytest.approx(total, abs=1e-12)
    assert found["divider"][1:, 1:] == pytest.approx(admittances["divider"][1:, 1:])
    assert found["lnet_a"][1, 1] == pytest.approx(admittances["lnet_a"][1, 1])


def test_coupling_that_no_block_holds_fails():
    admittances, rbal = some_blocks()
    total = placed(admittances, rbal)
    total[0, 3] += 5e-3
    with pytest.raises(ValueError, match="no block joins"):
        blocks.reconcile(admittances, rbal, total)


def model_s31(admittances, rbal):
    """S31 of the three ports, each on 50 ohm, from the model's blocks placed on the six nodes."""
    loaded = placed(admittances, rbal)
    ports = [blocks.NODES.index(node) for node in ("tx", "ant", "rx")]
    for port in ports:
        loaded[port, port] += 1 / 50
    drive = numpy.zeros(len(blocks.NODES), dtype=complex)
    drive[ports[0]] = 2 / 50
    return numpy.linalg.solve(loaded, drive)[ports[2]]


def test_a_moved_block_run_moves_the_model():
    admittances, rbal = some_blocks()
    total = placed(admittances, rbal)
    wrong = {name: matrix.copy() for name, matrix in admittances.items()}
    wrong["divider"][1:, 0] /= 2
    right = model_s31(blocks.reconcile(admittances, rbal, total), rbal)
    moved = model_s31(blocks.reconcile(wrong, rbal, total), rbal)
    assert abs(20 * math.log10(abs(moved / right))) > 1
