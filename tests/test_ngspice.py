import pytest

from aqc24 import ngspice

GOOD = " frequency v(p1) v(p1)\n 1e9 0.5 0.1\n 2e9 0.4 0.2\n 3e9 0.3 0.3\n"


def test_whole_table_reads(tmp_path):
    (tmp_path / "table.txt").write_text(GOOD)
    scale, values = ngspice.read_table(tmp_path / "table.txt", ["v(p1)"], rows=3)
    assert scale[-1] == 3e9
    assert values["v(p1)"][1] == pytest.approx(0.4 + 0.2j)


def test_truncated_table_fails(tmp_path):
    (tmp_path / "cut.txt").write_text(GOOD[: GOOD.rindex("\n 3e9")])
    with pytest.raises(ngspice.SimulationError, match="rows"):
        ngspice.read_table(tmp_path / "cut.txt", ["v(p1)"], rows=3)
    (tmp_path / "half.txt").write_text(GOOD[:-6])
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(tmp_path / "half.txt", ["v(p1)"], rows=3)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.read_table(tmp_path / "none.txt", ["v(p1)"])
    (tmp_path / "garbled.txt").write_text(GOOD.replace("0.4", "O.4"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(tmp_path / "garbled.txt", ["v(p1)"])
    (tmp_path / "nan.txt").write_text(GOOD.replace("0.4", "nan"))
    with pytest.raises(ngspice.SimulationError, match="finite"):
        ngspice.read_table(tmp_path / "nan.txt", ["v(p1)"])


def test_run_that_stops_early_fails(cases, tmp_path):
    # quit before the end marker, as a crashed or killed run would
    deck = (cases / "pad_6db.cir").read_text() + ".control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="before its end"):
        ngspice.run(deck, tmp_path, "early")


def test_run_with_error_fails(cases, tmp_path):
    deck = (cases / "pad_6db.cir").read_text() + ngspice.control(["ac lin 3 1g 3g", "print v(nowhere)"]) + "\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "error")
