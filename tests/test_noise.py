import pytest

from aqc24 import ngspice, noise


def pad_figure(cases, folder, temperature):
    params = f".param t0_offset={noise.source_offset(temperature):.6g} out_noisy=0\n.temp {temperature}\n"
    deck = (cases / "pad_6db.cir").read_text() + params + ngspice.control(
        ["set filetype=ascii", "noise v(p2) v1 lin 3 1g 3g 1", "setplot noise1", "write noise.raw"]) + "\n.end\n"
    ngspice.run(deck, folder, "noise")
    return noise.figure_db(ngspice.read_raw(folder / "noise.raw")["inoise_spectrum"])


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
    assert noise.share({"r.x0.r1": 3.0, "r.x5.r1": 4.0, "q.x7": 1.0}, 6.0, (".x0.", ".x5.")) == pytest.approx(25 / 36)
    with pytest.raises(ValueError):
        noise.share({"r.x0.r1": 3.0}, 5.0, ())


def test_cut_raw_file_fails(cases, tmp_path):
    pad_figure(cases, tmp_path, 16.85)
    text = (tmp_path / "noise.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: text.rindex("\n", 0, len(text) - 40)])
    with pytest.raises(ngspice.SimulationError, match="numbers"):
        ngspice.read_raw(tmp_path / "cut.raw")
    (tmp_path / "garbled.raw").write_text(text.replace("No. Points", "No Points"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_raw(tmp_path / "garbled.raw")
