import pytest

from aqc24 import ngspice, noise


def pad_figure(cases, folder, temperature):
    params = f".param t0_offset={noise.source_offset(temperature):.6g} out_noisy=0\n.temp {temperature}\n"
    deck = (cases / "pad_6db.cir").read_text() + params + ngspice.control(
        ["noise v(p2) v1 lin 3 1g 3g 1", "setplot noise1", "wrdata noise.txt all"]) + "\n.end\n"
    ngspice.run(deck, folder, "noise")
    names, data = ngspice.read_columns(folder / "noise.txt", rows=3)
    return noise.figure_db(data[:, names.index("inoise_spectrum")])


def test_matched_pad_at_t0_has_nf_of_its_loss(cases, tmp_path):
    assert pad_figure(cases, tmp_path, 16.85) == pytest.approx(6.0, abs=0.02)


def test_source_stays_at_t0_when_the_pad_is_hot(cases, tmp_path):
    # F = 1 + (L - 1) T / T0 with L = 3.98 and T = 358.15 K
    assert pad_figure(cases, tmp_path, 85) == pytest.approx(6.70, abs=0.02)


def test_negative_or_missing_noise_fails():
    with pytest.raises(ValueError):
        noise.figure_db([])
    with pytest.raises(ValueError):
        noise.figure_db([1e-9, -1e-9])


def test_device_totals_drop_parts():
    parts = {"r1": 2.0, "r1_thermal": 2.0, "r1_1overf": 0.0, "q.x1.q1": 3.0, "q.x1.q1_rb": 1.0}
    assert noise.device_totals(parts) == {"r1": 2.0, "q.x1.q1": 3.0}
    assert noise.share({"r.xrbal.r1": 3.0, "r2": 4.0}, 5.0, "xrbal") == pytest.approx(0.36)
