import numpy as np
import pytest

from cacus import model
from cacus.bitstream import mean_fs
from cacus.modulator_bench import agreement
from cacus.waves import WaveError

# a linear v/i at half the dac current at 70 mV, and a leak too slow to matter
LINEAR = {"K1": 4e-6 / 0.07, "IDAC": 8e-6, "C_INT": 20e-12, "R_OUT": 1e12, "V_LOW": -0.9,
          "V_HIGH": 0.9, "TD_1MV": 2e-9, "TD_SLOPE": 0.15e-9, "TD_MIN": 1.3e-9, "TD_MAX": 3e-9}


@pytest.mark.parametrize("vin", [0.07, -0.07])
def test_dc_mean_follows_the_input(tmp_path, vin):
    bits = model.run(dict(LINEAR, VIN_DC=vin, CLOCKS=4096), str(tmp_path))
    assert bits.size == 4096
    assert mean_fs(bits[64:]) == pytest.approx(np.sign(vin) * 0.5, abs=0.01)


def test_input_offset_moves_the_mean(tmp_path):
    bits = model.run(dict(LINEAR, VIN_DC=0.0, VIN_OFFSET=0.014, CLOCKS=4096), str(tmp_path))
    assert mean_fs(bits[64:]) == pytest.approx(0.1, abs=0.01)


def test_first_bit_and_start(tmp_path):
    held = dict(LINEAR, VIN_DC=0.0, V_START=-0.5, CLOCKS=3)
    assert list(model.run(dict(held, FIRST_BIT=1), str(tmp_path))) == [0, 0, 0]
    high = dict(held, V_START=0.5, FIRST_BIT=0)
    assert list(model.run(high, str(tmp_path))) == [1, 1, 1]


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(WaveError, match="no parameter"):
        model.run(dict(LINEAR, GAIN=2.0, CLOCKS=16), str(tmp_path))
    with pytest.raises(WaveError, match="whole number"):
        model.run(dict(LINEAR, CLOCKS=16.5), str(tmp_path))
    with pytest.raises(WaveError, match="clocks"):
        model.run(dict(LINEAR), str(tmp_path))


def test_parameter_file(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(str(path), {"K1": 5.3e-5, "IDAC": 7.36e-6, "SEED": 3})
    assert model.read_parameters(str(path)) == {"K1": 5.3e-5, "IDAC": 7.36e-6, "SEED": 3.0}


@pytest.mark.parametrize("text", ["K1 = 5e-5\nIDAC 7e-6\n", "K1 = 5e-5\nGAIN = 2\n", "K1 = five\n", "K1 = nan\n"])
def test_parameter_file_garbled(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        model.read_parameters(str(path))


def test_parameter_file_missing(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        model.read_parameters(str(tmp_path / "parameters.txt"))


def test_agreement_takes_the_worse_side():
    assert agreement(0.52, -0.51, 0.50, -0.52) == pytest.approx(0.02)
    assert agreement(0.52, -0.51, 0.515, -0.54) == pytest.approx(0.03)
    assert agreement(-0.51, 0.52, -0.54, 0.515) == pytest.approx(0.03)
