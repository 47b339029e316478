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


SCHEMATIC_CORE = """.subckt core b1 c1 rb trim0 gnd
xdiv b1 c1 gnd div_hbt
xrbal rb gnd trim0 rbal
.ends
.subckt rbal rb gnd trim0
XRfix rb gnd gnd rppd w=8u l=1.64u
.ends
"""

EXTRACTED_CORE = """.subckt core b1 c1 rb trim0 gnd
Xdiv_XQ1 c1 b1 e1 gnd npn13g2 nx=10
X0 xrbal_bit0_gate trim0 gnd rppd l=20u
+ w=0.5u b=0
X5 rb gnd gnd rppd l=1.64u w=8u b=0
X7 x4 b4 e4 gnd npn13g2 nx=1
C3 rb gnd 5f
.ends
"""


def test_rbal_instances_of_a_schematic_and_an_extracted_core(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC_CORE)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED_CORE)
    assert ngspice.subckt_instances(schematic, "core", ("rb", "xrbal")) == ["xrbal"]
    assert ngspice.subckt_instances(extracted, "core", ("rb", "xrbal")) == ["x0", "x5"]


def test_no_rbal_instance_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core a b\nX1 a b gnd npn13g2\n.ends\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.subckt_instances(netlist, "core", ("rb", "xrbal"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.subckt_instances(tmp_path / "missing.spice", "core", ("rb",))


def test_q1_path_follows_the_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC_CORE)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED_CORE)
    assert ngspice.instance_path(schematic, "core", "xdiv.xq1") == "xdiv.xq1"
    assert ngspice.instance_path(extracted, "core", "xdiv.xq1") == "xdiv_xq1"
    with pytest.raises(ngspice.SimulationError):
        ngspice.instance_path(schematic, "core", "xcomb.xq4")
