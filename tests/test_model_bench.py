from pathlib import Path

import numpy as np
import pytest

from cacus import model, model_bench, sndr
from cacus.waves import WaveError

CASES = Path(__file__).resolve().parent / "cases"


def nominal():
    return model.read_parameters(str(CASES / "model_nominal.txt"))


def test_second_order_parameters_come_all_or_none():
    assert model_bench.has_second_order(nominal())
    first = model.read_parameters(str(CASES / "model_typical.txt"))
    assert not model_bench.has_second_order(first)
    with pytest.raises(WaveError, match="lack GM2_K2, GM2_K3, C2"):
        model_bench.has_second_order(dict(first, GM2_K1=2e-6))


def test_first_order_parameters_give_first_order_figures(monkeypatch):
    first = model.read_parameters(str(CASES / "model_typical.txt"))
    monkeypatch.setattr(model_bench, "sndr", lambda parameters, folder: (61.5, 0.5))
    assert model_bench.model_figures(first, "unused") == {"sndr_db": 61.5, "tone_amplitude_fs": 0.5}


def test_small_dc_reads_its_level(tmp_path):
    values = dict(nominal(), NOISE_UVRMS=0.0)
    # 0.1 FS is 14 mV, where the v/i gives 0.1012 of the dac current
    assert model_bench.dc_ratio(values, str(tmp_path), True, level=0.1, clocks=8192) == pytest.approx(1.012, abs=0.02)
    assert model_bench.dc_ratio(values, str(tmp_path), False, level=-0.1, clocks=8192) == pytest.approx(1.012, abs=0.02)


def test_recovery_is_the_difference_of_the_two_runs(monkeypatch):
    runs = []

    def fake(values, folder, name):
        runs.append(values)
        count = values["CLOCKS"]
        if values["OVERLOAD_V"]:
            return np.ones(count, int), np.zeros(count, int)
        return np.tile([1, 0], count // 2), np.zeros(count, int)

    monkeypatch.setattr(model_bench.model, "run_with_dither", fake)
    assert model_bench.recovery_fs(nominal(), "unused") == pytest.approx(1.0)
    assert [run["OVERLOAD_V"] for run in runs] == pytest.approx([0.168, 0.0])
    assert all(run["ORDER2"] == 1 and run["OVERLOAD_CLOCKS"] == 600 for run in runs)


def test_model_recovers_from_an_overload(tmp_path):
    assert abs(model_bench.recovery_fs(nominal(), str(tmp_path))) < 0.01


def test_dead_zone_by_bisection(monkeypatch):
    monkeypatch.setattr(model_bench, "idles", lambda parameters, folder, level: -0.0012 < level < 0.0009)
    low, high = model_bench.dead_zone_fs({}, "unused")
    assert low == pytest.approx(-0.0012, abs=2e-5)
    assert high == pytest.approx(0.0009, abs=2e-5)


def test_dead_zone_needs_an_idle_loop(monkeypatch):
    monkeypatch.setattr(model_bench, "idles", lambda parameters, folder, level: False)
    with pytest.raises(WaveError, match="does not idle"):
        model_bench.dead_zone_fs({}, "unused")
    monkeypatch.setattr(model_bench, "idles", lambda parameters, folder, level: True)
    with pytest.raises(WaveError, match="still idles"):
        model_bench.dead_zone_fs({}, "unused")


def test_missing_parameter_file_prints_no_figure(tmp_path, capsys):
    assert model_bench.main(["--parameters", str(tmp_path / "none.txt"), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_dynamic_range_is_full_scale_over_the_floor():
    assert model_bench.dynamic_range_db(70.0, 0.5) == pytest.approx(76.02, abs=0.01)
    for amplitude in (0.0, -0.5, 1.5):
        with pytest.raises(WaveError, match="no dynamic range"):
            model_bench.dynamic_range_db(70.0, amplitude)


def test_dynamic_range_of_a_sine_in_white_noise():
    # a -6 dBFS sine in white noise of 0.01 FS rms: 7980 Hz of the 2.048 MHz half band carry the
    # noise's share in band, so full scale (0.5 FS^2) over it is 61.1 dB
    count = 2 ** 18
    clock_hz = 4.096e6
    rng = np.random.default_rng(5)
    time = np.arange(count) / clock_hz
    signal = 0.5 * np.sin(2 * np.pi * 1000.0 * time) + 0.01 * rng.standard_normal(count)
    analysis = sndr._analysis(sndr.signal_spectrum(signal), clock_hz, 1000.0, (20.0, 8000.0))
    expected = 10 * np.log10(0.5 / (1e-4 * 7980.0 / (clock_hz / 2)))
    assert analysis["amplitude_fs"] == pytest.approx(0.5, rel=1e-3)
    assert model_bench.dynamic_range_db(analysis["sndr_db"], analysis["amplitude_fs"]) == pytest.approx(expected, abs=0.5)


def test_second_order_figures_print_the_dynamic_range(monkeypatch):
    monkeypatch.setattr(model_bench, "sndr", lambda parameters, folder: (61.5, 0.5))
    monkeypatch.setattr(model_bench, "sndr2", lambda parameters, folder, peak=0.07, name="": (71.5, 0.5))
    monkeypatch.setattr(model_bench, "dc_ratio", lambda parameters, folder, order2: 1.0)
    monkeypatch.setattr(model_bench, "recovery_fs", lambda parameters, folder: 0.0)
    figures = model_bench.model_figures(nominal(), "unused")
    assert figures["dr2_db"] == pytest.approx(71.5 + 20 * np.log10(2), abs=1e-9)
