import numpy
import pytest

from aqc24 import ngspice, sparams


def two_port(case, folder, frequencies="lin 3 1g 3g"):
    """Drive each port of a case with 2 V behind 50 ohm, and return its S matrix."""
    drives = []
    for port in (1, 2):
        lines = [f"alter v{index} ac = {2 if index == port else 0}" for index in (1, 2)]
        lines += [f"ac {frequencies}", f"wrdata drive{port}.txt v(p1) v(p2)"]
        deck = case.read_text() + ngspice.control(lines) + "\n.end\n"
        ngspice.run(deck, folder, f"drive{port}")
        _, values = ngspice.read_table(folder / f"drive{port}.txt", ["v(p1)", "v(p2)"], rows=3)
        drives.append([values["v(p1)"], values["v(p2)"]])
    return sparams.from_drives(drives)


def test_pad_returns_6_db(cases, tmp_path):
    matrix = two_port(cases / "pad_6db.cir", tmp_path)
    assert sparams.db(matrix[:, 1, 0]) == pytest.approx(-6.0, abs=0.01)
    assert sparams.db(matrix[:, 0, 1]) == pytest.approx(-6.0, abs=0.01)
    assert numpy.all(sparams.db(matrix[:, 0, 0]) < -40)


def test_forward_and_reverse_are_not_swapped(cases, tmp_path):
    matrix = two_port(cases / "gm_amplifier.cir", tmp_path)
    assert matrix[:, 1, 0] == pytest.approx(-2.0, abs=1e-6)
    assert numpy.abs(matrix[:, 0, 1]) == pytest.approx(0.0, abs=1e-9)


def test_reordered_port_table_fails(cases, tmp_path):
    deck = (cases / "pad_6db.cir").read_text() + ngspice.control(
        ["alter v1 ac = 2", "ac lin 3 1g 3g", "wrdata drive.txt v(p2) v(p1)"]) + "\n.end\n"
    ngspice.run(deck, tmp_path, "swapped")
    with pytest.raises(ngspice.SimulationError, match="holds"):
        ngspice.read_table(tmp_path / "drive.txt", ["v(p1)", "v(p2)"], rows=3)


def test_mu_of_a_matched_pad_is_one_over_its_gain():
    pad = numpy.array([[0, 0.5], [0.5, 0]], dtype=complex)
    assert sparams.mu(pad) == pytest.approx(4.0)


def test_mu_worked_by_hand():
    # delta = -0.2, |S22 - delta S11*| = 0.1, |S12 S21| = 0.2, so mu = 0.75 / 0.3
    network = numpy.array([[0.5, 0.1], [2.0, 0.0]], dtype=complex)
    assert sparams.mu(network) == pytest.approx(2.5)
    network[0, 0] = 1.2
    assert sparams.mu(network) < 1


def test_termination_reflects_through_a_line():
    # port 1 to port 3 is a lossless line, port 2 is matched and isolated
    line = numpy.zeros((1, 3, 3), dtype=complex)
    line[0, 0, 2] = line[0, 2, 0] = 1
    gamma = 0.3 - 0.4j
    reduced = sparams.terminate(line, 2, gamma)
    assert reduced[0, 0, 0] == pytest.approx(gamma)
    assert reduced[0, 1, 1] == pytest.approx(0)


def test_mu_min_is_the_same_in_either_order():
    first = numpy.zeros((2, 3, 3), dtype=complex)
    first[:, 1, 0] = first[:, 0, 1] = 0.5
    first[0, 2, 1] = 3.0
    first[0, 1, 2] = 0.2
    assert sparams.mu_min(first) == pytest.approx(sparams.mu_min(first[::-1]))
    assert sparams.mu_min(first, sparams.passive_terminations()) <= sparams.mu_min(first)
