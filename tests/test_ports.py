import numpy
import pytest

from aqc24 import ngspice, sparams, tone

NAMES = [f"v({port})" for port in sparams.PORTS]


def port_voltages(case, folder, lines, name):
    deck = case.read_text() + ngspice.control([*lines, "ac lin 1 1g 1g", f"wrdata {name}.txt {' '.join(NAMES)}"]) + "\n.end\n"
    ngspice.run(deck, folder, name)
    _, values = ngspice.read_table(folder / f"{name}.txt", NAMES, rows=1)
    return [values[name][0] for name in NAMES]


# port choice of the trim search and of the sparam bench's S31

def test_isolation_is_rx_driven_from_tx(cases, tmp_path):
    voltages = port_voltages(cases / "three_port_forward.cir", tmp_path, sparams.isolation_drive(), "isolation")
    assert sparams.isolation(voltages) == pytest.approx(-0.9, abs=1e-6)


def test_swapped_ports_read_another_transfer(cases, tmp_path):
    # what the search would read with the antenna taken for RX, or with RX driven in place of TX
    case = cases / "three_port_forward.cir"
    from_tx = port_voltages(case, tmp_path, sparams.drive("tx"), "from_tx")
    from_rx = port_voltages(case, tmp_path, sparams.drive("rx"), "from_rx")
    assert from_tx[sparams.PORTS.index("ant")] == pytest.approx(-0.5, abs=1e-6)
    assert from_rx[sparams.PORTS.index("tx")] == pytest.approx(0.0, abs=1e-9)
    assert sparams.isolation(from_rx) == pytest.approx(1.0, abs=1e-6)


def test_s31_of_the_matrix_is_rx_row_tx_column(cases, tmp_path):
    case = cases / "three_port_forward.cir"
    drives = [port_voltages(case, tmp_path, sparams.drive(port), f"drive_{port}") for port in sparams.PORTS]
    matrix = sparams.from_drives([[numpy.atleast_1d(volts) for volts in drive] for drive in drives])
    assert sparams.s31(matrix)[0] == pytest.approx(-0.9, abs=1e-6)
    assert matrix[0, 1, 0] == pytest.approx(-0.5, abs=1e-6)
    assert matrix[0, 0, 2] == pytest.approx(0.0, abs=1e-9)


def test_drive_of_an_unknown_port_fails():
    with pytest.raises(ValueError, match="no port"):
        sparams.drive("antenna")


# the tone bench's isolation and echo gain

def test_isolation_is_positive_when_rx_sees_less():
    # a leak 30 dB below the -6 dBm TX tone, as the peak across RX's 50 ohm
    leak = tone.source_peak(-36.0) / 2
    assert tone.isolation_db(-6.0, leak) == pytest.approx(30.0, abs=1e-9)


def test_echo_gain_is_positive_when_rx_sees_more():
    echo = tone.source_peak(-35.0) / 2
    assert tone.echo_gain_db(-40.0, echo) == pytest.approx(5.0, abs=1e-9)
    assert tone.echo_gain_db(-40.0, tone.source_peak(-45.0) / 2) == pytest.approx(-5.0, abs=1e-9)


def test_spice_numbers():
    assert ngspice.number("80u") == pytest.approx(80e-6)
    assert ngspice.number("1.2meg") == pytest.approx(1.2e6)
    assert ngspice.number("100uA") == pytest.approx(100e-6)
    assert ngspice.number("-6") == -6.0
    with pytest.raises(ValueError):
        ngspice.number("u80")
