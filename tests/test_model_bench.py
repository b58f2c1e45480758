from pathlib import Path

import numpy as np
import pytest

from cacus import model, model_bench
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
