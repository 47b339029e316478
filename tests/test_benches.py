import functools
import math

import pytest

from aqc24 import bench, ngspice, sparams, tone

# the known three-port's S-parameters, as its deck states them
S11, S22, S33, S21, S32 = 0.2, -0.25, 0.5, -0.6, -1.5


def s31(code, temp=27):
    return 0.04 * (code - 5.25 - 0.002 * (temp - 27))


def db(value):
    return 20 * math.log10(abs(value))


@pytest.fixture
def setting(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.param vdd=2.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return bench.Setting({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                          "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "2.5", "SIGNOFF_TEMP": "27"})


@pytest.fixture
def build(cases):
    return functools.partial(bench.circuit, top=cases / "trimmed_three_port.cir")


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def run_drives(setting, build, code):
    """The repeat run's table at code, and one more table with the antenna driven."""
    lines = bench.repeat(code) + sparams.drive("ant") + [
        f"ac lin 1 {bench.CENTRE:g} {bench.CENTRE:g}", "wrdata from_ant.txt v(tx) v(ant) v(rx)"]
    ngspice.run(build(setting, "drives") + "\n" + ngspice.control(lines) + "\n.end", setting.folder, "drives")
    return setting.folder / "repeat.txt", setting.folder / "from_ant.txt"


# port order of the tables

def test_port_table_is_in_port_order(setting, build):
    from_tx, from_ant = run_drives(setting, build, 5)
    assert [value[0] for value in bench.port_table(from_tx, 1)] == pytest.approx([1 + S11, S21, s31(5)], abs=1e-9)
    assert [value[0] for value in bench.port_table(from_ant, 1)] == pytest.approx([0, 1 + S22, S32], abs=1e-9)


def test_isolation_at_reads_rx(setting, build):
    from_tx, _ = run_drives(setting, build, 2)
    assert bench.isolation_at(from_tx) == pytest.approx(s31(2), abs=1e-9)


# trim search

def test_search_keeps_the_code_of_least_s31(setting, build):
    code, found = bench.search(setting, build)
    assert code == 5
    assert found == pytest.approx({code: db(s31(code)) for code in range(8)}, abs=1e-6)


# whole benches on the known three-port

def test_sparam_bench_figures(setting, build, capsys):
    bench.measure_sparam(setting, build)
    figures = printed(capsys.readouterr().out)
    expected = {
        "code": 5, "next_code": 6,
        "s31_db": db(s31(5)), "s31_max_db": db(s31(5)), "s31_next_db": db(s31(6)),
        "s31_half_step_db": db((s31(6) - s31(5)) / 2),
        "s21_db": db(S21), "s32_min_db": db(S32), "s21s32_db": db(S21 * S32),
        "s11_max_db": db(S11), "s22_max_db": db(S22), "s33_max_db": db(S33),
        "s11_wide_max": abs(S11), "s22_wide_max": abs(S22), "s33_wide_max": abs(S33),
    }
    assert {name: figures[name] for name in expected} == pytest.approx(expected, abs=1e-4)


def test_sparam_bench_holds_the_code(setting, build, capsys):
    bench.measure_sparam(setting, build)
    figures = printed(capsys.readouterr().out)
    held = {f"s31_held_{point}_db": db(s31(5, temp)) for point, (temp, _) in bench.HELD_POINTS.items()}
    assert {name: figures[name] for name in held} == pytest.approx(held, abs=1e-4)
    assert figures["s31_held_db"] == pytest.approx(db(s31(5, 85)), abs=1e-4)


def test_tone_bench_figures(setting, build, capsys):
    bench.measure_tone(setting, build, pairs={"probe": ("xdut.na", "rx")}, q1_current="i(vtx)")
    figures = printed(capsys.readouterr().out)
    assert figures["code"] == 5
    assert figures["ant_dbm"] == pytest.approx(bench.TX_DBM + db(S21), abs=0.1)
    assert figures["tx_isolation_db"] == pytest.approx(-db(s31(5)), abs=0.1)
    assert figures["echo_gain_db"] == pytest.approx(db(S32), abs=0.1)
    assert figures["node_swing_v"] == pytest.approx(abs(S21) * tone.source_peak(bench.TX_DBM) / 2, rel=0.01)

    # 250 ohm behind the supply's 0.5 ohm, with IREF and its source's 1 Mohm
    assert figures["supply_tone_ma"] == pytest.approx(1e3 * 2.5 / 250.5 + 0.1 + 0.001, rel=1e-3)
