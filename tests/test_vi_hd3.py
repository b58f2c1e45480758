import numpy as np
import pytest

from cacus import vi_hd3


def write_currents(path, third):
    time = np.linspace(0, 2e-3, 4001)
    phase = 2 * np.pi * 1000.0 * time
    signal = 2e-6 * np.sin(phase) + third * 2e-6 * np.sin(3 * phase)
    rows = np.column_stack([time, 10e-6 + signal / 2, time, 10e-6 - signal / 2])
    np.savetxt(path, rows)


def test_known_third_harmonic(tmp_path, capsys):
    write_currents(tmp_path / "vi.dat", 10 ** (-70 / 20))
    assert vi_hd3.main(["vi_hd3", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hd3_dbc"]) == pytest.approx(-70.0, abs=0.1)
    assert float(printed["hd5_dbc"]) < -120


def test_missing_currents_fail(tmp_path, capsys):
    assert vi_hd3.main(["vi_hd3", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
