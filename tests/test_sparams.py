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


def test_complex_bilateral_mu_worked_by_hand():
    # |S11|^2 = 0.25, S12 S21 = 0.2j and S11 S22 = 0.16 - 0.02j, so delta = 0.16 - 0.22j
    # delta conj(S11) = -0.04 - 0.13j, so |S22 - delta conj(S11)| = |0.2 - 0.15j| = 0.25
    # mu = (1 - 0.25) / (0.25 + 0.2) = 5/3
    # delta's sign flipped reads 1.586, conj dropped 1.566, |S22| - |delta conj(S11)| 1.941,
    # and the source-side mu' 1.390
    network = numpy.array([[0.3 + 0.4j, 0.1], [2j, 0.16 - 0.28j]])
    assert sparams.mu(network) == pytest.approx(5 / 3, rel=1e-9)
    assert sparams.mu(network.T) == pytest.approx(5 / 3, rel=1e-9)


def test_reactive_termination_pulls_mu_below_one():
    # on 50 ohm the least mu is 1 / (0.3 + 0.77^2) = 1.12, for ports 1 and 3; a capacitor on port 3
    # whose reflection cancels the phase of S33 lifts |S11| to 0.77^2 / 0.7 = 0.85 and mu to 0.52
    network = numpy.zeros((1, 3, 3), dtype=complex)
    network[0, 1, 0], network[0, 0, 1] = 2.0, 0.1
    network[0, 0, 2] = network[0, 2, 0] = 0.77
    network[0, 2, 2] = 0.3 * numpy.exp(0.25j * numpy.pi)
    network[0, 1, 2] = network[0, 2, 1] = 0.05
    assert sparams.mu_min(network) == pytest.approx(1.12, abs=0.001)
    capacitor = sparams.terminate(network, 2, numpy.exp(-0.25j * numpy.pi))
    assert abs(capacitor[0, 0, 0]) == pytest.approx(0.847, abs=0.001)
    assert sparams.mu(capacitor)[0] == pytest.approx(0.520, abs=0.001)
    assert sparams.mu(sparams.terminate(network, 2, -1))[0] > 1
    assert sparams.mu_min(network, sparams.passive_terminations()) == pytest.approx(0.520, abs=0.001)


def test_mu_min_fails_on_a_value_that_is_not_finite():
    network = numpy.zeros((3, 3, 3), dtype=complex)
    network[:, 1, 0] = network[:, 0, 1] = 0.5
    network[:, 2, 1] = network[:, 1, 2] = 0.3
    network[:, 0, 2] = network[:, 2, 0] = 0.2
    assert sparams.mu_min(network) > 1
    network[1, 1, 1] = numpy.nan
    with pytest.raises(ValueError, match="finite"):
        sparams.mu_min(network)
    with pytest.raises(ValueError, match="finite"):
        sparams.mu_min(numpy.full((3, 3, 3), numpy.nan, dtype=complex))
    with pytest.raises(ValueError):
        sparams.mu_min(numpy.zeros((0, 3, 3), dtype=complex))

    # an open on a port whose own S is 1 leaves no two-port to judge
    network[1, 1, 1] = 0
    network[:, 2, 2] = 1
    with pytest.raises(ValueError, match="not a number"):
        sparams.mu_min(network, [1])

    # nothing couples, so every mu is 1/0
    with pytest.raises(ValueError, match="not finite for any"):
        sparams.mu_min(numpy.zeros((3, 3, 3), dtype=complex))


def test_passive_terminations_are_73_reflections_inside_the_disc():
    gammas = numpy.array(sparams.passive_terminations())
    assert gammas.size == 73 == numpy.unique(numpy.round(gammas, 9)).size
    assert numpy.all(numpy.abs(gammas) <= 1 + 1e-12)
    assert numpy.count_nonzero(numpy.isclose(numpy.abs(gammas), 1)) == 24
    assert numpy.any(numpy.isclose(gammas, 1)) and numpy.any(numpy.isclose(gammas, -1))
    assert numpy.any(numpy.isclose(gammas, 1j)) and numpy.any(numpy.isclose(gammas, -1j))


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


def known_three_port():
    """S_ij = (10 i + j) / 100 with a phase of its own, scaled 0.9, 1.0 and 1.2 across the band."""
    base = numpy.array([[(10 * i + j) / 100 * numpy.exp(0.1j * (3 * i + j)) for j in (1, 2, 3)] for i in (1, 2, 3)])
    band = numpy.array([base * scale for scale in (0.9, 1.0, 1.2)])
    wide = numpy.array([base * scale for scale in (0.5, 2.0, 1.5, 0.2)])
    wide[2, 1, 1] = 0.95
    return band, wide


def test_figures_name_each_entry_of_s():
    band, wide = known_three_port()
    found = sparams.figures(band, wide, 1)
    expected = {
        "s31_db": 20 * numpy.log10(0.31),
        "s31_max_db": 20 * numpy.log10(0.31 * 1.2),
        "s32_min_db": 20 * numpy.log10(0.32 * 0.9),
        "s22_max_db": 20 * numpy.log10(0.22 * 1.2),
        "s11_max_db": 20 * numpy.log10(0.11 * 1.2),
        "s33_max_db": 20 * numpy.log10(0.33 * 1.2),
        "s21_db": 20 * numpy.log10(0.21),
        "s21s32_db": 20 * numpy.log10(0.21 * 0.32),
        "s11_wide_max": 0.22,
        "s22_wide_max": 0.95,
        "s33_wide_max": 0.66,
    }
    assert set(found) == set(expected) | {"mu_min", "mu_passive_min"}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-9), name
    assert found["mu_min"] == pytest.approx(sparams.mu_min(wide))
    assert found["mu_passive_min"] == pytest.approx(sparams.mu_min(wide, sparams.passive_terminations()))
    assert found["mu_passive_min"] < found["mu_min"]


def test_figures_are_the_same_in_either_order():
    band, wide = known_three_port()
    forward = sparams.figures(band, wide, 1)
    backward = sparams.figures(band[::-1], wide[::-1], 1)
    assert forward == pytest.approx(backward, abs=1e-12)


def test_figures_fail_on_a_cut_or_garbled_matrix():
    band, wide = known_three_port()
    with pytest.raises(ValueError, match="3 by 3"):
        sparams.figures(band[:, :2, :2], wide, 1)
    with pytest.raises(ValueError, match="3 by 3"):
        sparams.figures(band, wide[:0], 1)
    with pytest.raises(ValueError, match="band point"):
        sparams.figures(band, wide, 3)
    band[0, 2, 0] = numpy.nan
    with pytest.raises(ValueError, match="finite"):
        sparams.figures(band, wide, 1)
    band, wide = known_three_port()
    wide[3, 2, 2] = numpy.nan
    with pytest.raises(ValueError, match="finite"):
        sparams.figures(band, wide, 1)
