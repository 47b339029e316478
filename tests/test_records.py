import math

import pytest

from aqc24 import records

OMEGA = 2 * math.pi * 24.125e9


def test_real_reflections_give_real_loads():
    assert records.load(1 / 3, OMEGA) == pytest.approx((100.0, 0.0), abs=1e-12)
    assert records.load(-1 / 3, OMEGA) == pytest.approx((25.0, 0.0), abs=1e-12)


def test_a_reflection_below_the_axis_is_capacitive():
    # gamma = -j/3 is 40 - 30j ohm, which is 16 mS across +12 mS
    resistance, capacitance = records.load(-1j / 3, OMEGA)
    assert resistance == pytest.approx(62.5)
    assert capacitance * OMEGA == pytest.approx(12e-3)
    assert records.load(1j / 3, OMEGA)[1] == pytest.approx(-capacitance)


def test_compression_point_is_interpolated():
    # gain 3 dB, then 2.5 dB at -10 dBm and 1.5 dB at -8 dBm: 1 dB down half way between them
    levels = [-20, -15, -10, -8]
    outputs = [-17, -12, -7.5, -6.5]
    level, output = records.compression_point(levels, outputs)
    assert level == pytest.approx(-9.0)
    assert output == pytest.approx(-7.0)


def test_a_sweep_that_never_compresses_fails():
    with pytest.raises(ValueError, match="1 dB"):
        records.compression_point([-20, -15, -10], [-17, -12, -7])


def test_intercept_of_a_cubic_point():
    # 10 dBm output, product 40 dB below: OIP3 30 dBm, and 12 dB of gain puts IIP3 at 18 dBm
    assert records.intercept(-2, 10, -30) == pytest.approx((18.0, 30.0))


HEADER = """* tt sample 3
.lib /kit/cornerMOShv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerCAP.lib cap_typ_mismatch
.lib /kit/cornerHBT.lib hbt_typ_mismatch
.option seed=3
"""


def test_header_keeps_only_the_named_libraries_mismatch():
    text = records.header_with(HEADER, ("cornerHBT.lib",))
    assert "hbt_typ_mismatch" in text
    assert "res_typ_mismatch" not in text and "res_typ\n" in text
    assert "cap_typ\n" in text and "mos_tt\n" in text
    assert ".option seed=3" in text


def test_header_with_nothing_kept_is_nominal_and_none_keeps_all():
    assert "_mismatch" not in records.header_with(HEADER, ())
    assert records.header_with(HEADER, None) == HEADER
