import math
import shutil
import subprocess

import numpy
import pytest

from aqc24 import model, ngspice, sparams

F0 = 24.125e9
OMEGA = 2 * math.pi * F0
ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent

# a divider, combiner and two L-networks of plausible size, unequal on purpose
BLOCKS = {
    "divider": numpy.array([[18e-3 - 1.4e-3j, 0.2e-3, -0.1e-3j],
                            [28e-3 - 1.8e-3j, 0.1e-3 + 3.8e-3j, -0.9e-3j],
                            [27e-3 - 2.5e-3j, -0.8e-3j, 0.2e-3 + 3.9e-3j]]),
    "combiner": numpy.array([[27.7e-3 - 6.0e-3j, -25.0e-3 + 4.2e-3j, -0.2e-3],
                             [-25.1e-3 + 4.1e-3j, 27.8e-3 - 6.1e-3j, 0.2e-3j],
                             [-188e-3 + 4.7e-3j, 189e-3 - 4.4e-3j, 22.6e-3 + 5.0e-3j]]),
}


def lnet_matrix(cs, rs, inductance, gl, ce, ge):
    series = 1 / (rs + 1 / (1j * OMEGA * cs))
    outer = ge + 1j * OMEGA * ce
    node = gl + 1 / (1j * OMEGA * inductance)
    return numpy.array([[outer + series, -series], [-series, node + series]])


LNETS = {"lnet_a": (170e-15, 0.2, 597e-12, 1.0e-3, 5.6e-15, 0.4e-3),
         "lnet_b": (214e-15, 0.3, 580e-12, 1.2e-3, 5.0e-15, 0.2e-3)}
RBAL = 20.8e-3 + 3.3e-3j


def nodal_sparams(admittances, rbal):
    """S of the three ports from the blocks' admittances, each port on 50 ohm."""
    nodes = ["tx", "na", "nb", "rx", "ant", "rb"]
    pins = {"divider": ["tx", "na", "nb"], "combiner": ["na", "nb", "rx"], "lnet_a": ["ant", "na"], "lnet_b": ["rb", "nb"]}
    matrix = numpy.zeros((6, 6), dtype=complex)
    for block, names in pins.items():
        index = [nodes.index(name) for name in names]
        matrix[numpy.ix_(index, index)] += admittances[block]
    matrix[5, 5] += rbal
    ports = [nodes.index(name) for name in ("tx", "ant", "rx")]
    for port in ports:
        matrix[port, port] += 1 / 50
    result = numpy.zeros((3, 3), dtype=complex)
    for j, port in enumerate(ports):
        drive = numpy.zeros(6, dtype=complex)
        drive[port] = 2 / 50
        volts = numpy.linalg.solve(matrix, drive)
        for i, other in enumerate(ports):
            result[i, j] = volts[other] - (i == j)
    return result


def test_lnet_gives_back_its_l_and_c():
    values = model.lnet(lnet_matrix(*LNETS["lnet_a"]), "lnet_a", F0)
    expected = dict(zip(["cs", "rs", "l", "gl", "ce", "ge"], LNETS["lnet_a"]))
    for key, value in expected.items():
        assert values[f"lnet_a_{key}"] == pytest.approx(value, rel=1e-9)


def test_lnet_with_a_capacitive_node_fails():
    matrix = lnet_matrix(*LNETS["lnet_a"])
    matrix[1, 1] += 2j * OMEGA * 1e-12
    with pytest.raises(ValueError, match="inductive"):
        model.lnet(matrix, "lnet_a", F0)


def test_combiner_splits_rx_into_difference_and_common_mode():
    values = model.combiner(BLOCKS["combiner"])
    difference = model.value(values, "comb_gd")
    common = model.value(values, "comb_gc")
    assert difference + common / 2 == pytest.approx(BLOCKS["combiner"][2, 0])
    assert -difference + common / 2 == pytest.approx(BLOCKS["combiner"][2, 1])


def test_branch_imbalance_is_the_same_in_either_order():
    values = {"div_ga_re": 2.0, "div_ga_im": 0.0, "div_gb_re": 0.0, "div_gb_im": 1.0}
    swapped = {"div_ga_re": 0.0, "div_ga_im": 1.0, "div_gb_re": 2.0, "div_gb_im": 0.0}
    assert model.branch_imbalance_db(values) == pytest.approx(6.0206, abs=1e-4)
    assert model.branch_imbalance_db(swapped) == pytest.approx(6.0206, abs=1e-4)
    assert model.branch_phase_deg(values) == pytest.approx(90.0)
    assert model.branch_phase_deg(swapped) == pytest.approx(90.0)
    # |2 - j| / |1 + j/2| is 2
    assert model.branch_error_db(values) == pytest.approx(6.0206, abs=1e-4)
    assert model.branch_error_db(swapped) == pytest.approx(6.0206, abs=1e-4)


def test_tanh_limit_comes_back_from_its_own_ratio():
    ratio = model.tanh_ratio(0.3, 0.5)
    assert 0.8 < ratio < 0.95
    assert model.fit_vsat(0.3, ratio) == pytest.approx(0.5, rel=1e-6)
    assert model.fit_vsat(0.3, 1.02) == model.VSAT_LINEAR


def test_tanh_limit_of_nothing_fails():
    with pytest.raises(ValueError):
        model.fit_vsat(0.0, 0.9)
    with pytest.raises(ValueError):
        model.fit_vsat(0.3, float("nan"))


def test_compiled_model_gives_the_nodal_solution(tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    osdi = tmp_path / "aqc24.osdi"
    subprocess.run(["openvaf", str(ROOT / "models" / "aqc24.va"), "-o", str(osdi)], check=True, capture_output=True)
    admittances = dict(BLOCKS, **{name: lnet_matrix(*values) for name, values in LNETS.items()})
    values = model.parameters(admittances, RBAL, F0)
    ports = ["v(tx)", "v(ant)", "v(rx)"]
    lines = []
    for source in ("vtx", "vant", "vrx"):
        lines += [f"alter {other} ac = {2 if other == source else 0}" for other in ("vtx", "vant", "vrx")]
        lines += [f"ac lin 1 {F0:g} {F0:g}", f"wrdata {source}.txt {' '.join(ports)}"]
    deck = "\n".join(["* model against its nodal solution", ".control", f"pre_osdi {osdi}", ".endc",
                      model.model_card("fitted", values), "nmodel tx ant rx fitted", *model.PORTS_DECK,
                      ngspice.control(lines), ".end"])
    ngspice.run(deck, tmp_path, "model")
    drives = [[ngspice.read_table(tmp_path / f"{source}.txt", ports, rows=1)[1][port] for port in ports]
              for source in ("vtx", "vant", "vrx")]
    simulated = sparams.from_drives(drives)[0]
    assert simulated == pytest.approx(nodal_sparams(admittances, RBAL), abs=1e-6)
