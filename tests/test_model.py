import numpy as np
import pytest

from cacus import lfsr, model
from cacus.bitstream import dithered_mean_fs, mean_fs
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


# second-order mode, retimed drive and dither

PERIOD = 244.140625e-9
CASES = __import__("pathlib").Path(__file__).parent / "cases"

# a retimed loop whose second path gives nothing, so the bits follow a recursion of whole periods
RETIMED = dict(LINEAR, R_OUT=1e15, IDITH=1e-6, ORDER2=1, GM2_K1=0.0, A_WEIGHT=1.0, T_DAC=PERIOD / 4,
               T_CAPTURE=8e-9, TD_1MV=8e-9, TD_SLOPE=1e-9, TD_MIN=1e-9, TD_MAX=20e-9)


def retimed_reference(values, vin, dither):
    """Bits of the retimed loop from its equations, with period n carrying dither bit n."""
    current = values["K1"] * vin
    v = 0.0
    b_old = b_new = -1.0
    d_old = d_new = 0.0
    t_move = 0.0
    held = 0.0
    lost = 0
    bits = []
    for n, bit in enumerate(dither):
        before = held - values["IDAC"] * b_old - values["IDITH"] * d_old
        after = held - values["IDAC"] * b_new - values["IDITH"] * d_new
        v += (before * t_move + after * (PERIOD - t_move)) / values["C_INT"]
        magnitude = max(abs(v), 1e-9)
        t_decide = values["TD_1MV"] - values["TD_SLOPE"] * np.log(magnitude / 1e-3)
        t_decide = min(max(t_decide, values["TD_MIN"]), values["TD_MAX"])
        b_old, d_old = b_new, d_new
        if t_decide <= values["T_CAPTURE"]:
            b_new = 1.0 if v > 0 else -1.0
        else:
            lost += 1
        t_move = values["T_DAC"]
        bits.append(int(b_new > 0))
        held = current
        d_new = 2.0 * bit - 1.0 if values["ORDER2"] else 0.0
    return np.array(bits), lost


@pytest.mark.parametrize("complement", [0, 1])
def test_retimed_loop_applies_bit_and_dither_together(tmp_path, complement):
    count = 4000
    bits, dither = model.run_with_dither(dict(RETIMED, VIN_DC=0.03, DITHER_COMPLEMENT=complement, CLOCKS=count),
                                         str(tmp_path))
    assert np.array_equal(dither, lfsr.sequence(count, complement=bool(complement)))
    expected, lost = retimed_reference(RETIMED, 0.03, dither)
    assert lost > 10
    assert np.array_equal(bits, expected)

    # the same loop with the dither a period late is told apart
    late = np.concatenate([[dither[0]], dither[:-1]])
    assert not np.array_equal(bits, retimed_reference(RETIMED, 0.03, late)[0])


def test_first_order_mode_dumps_the_dither(tmp_path):
    values = dict(RETIMED, ORDER2=0, VIN_DC=0.03, CLOCKS=2000)
    straight = model.run(values, str(tmp_path))
    complemented = model.run(dict(values, DITHER_COMPLEMENT=1), str(tmp_path))
    assert np.array_equal(straight, complemented)
    assert np.array_equal(straight, retimed_reference(dict(RETIMED, ORDER2=0), 0.03, np.zeros(2000, int))[0])


def test_late_decisions_repeat_the_bit(tmp_path):
    values = dict(RETIMED, T_CAPTURE=0.5e-9, VIN_DC=0.03, CLOCKS=64)
    assert list(model.run(dict(values, FIRST_BIT=1), str(tmp_path))) == [1] * 64
    assert list(model.run(dict(values, FIRST_BIT=0), str(tmp_path))) == [0] * 64


# open loop: v1 falls at a constant rate, v2 integrates it, and x = -v1 + v2 turns negative at 2 C2 / GM2_K1
OPEN = dict(LINEAR, IDAC=0.0, IDITH=0.0, R_OUT=1e15, ORDER2=1, GM2_K1=2e-6, C2=2e-12, R_OUT2=1e15,
            V_LOW=-10.0, V_HIGH=10.0, V2_LOW=-10.0, V2_HIGH=10.0, A_WEIGHT=-1.0, T_DAC=36e-9, T_CAPTURE=1e-6,
            VIN_DC=-0.05, CLOCKS=16)


def test_second_integrator_crosses_at_two_c2_over_gm2(tmp_path):
    # 2 C2 / GM2_K1 is 2 us, 8.19 periods
    assert list(model.run(OPEN, str(tmp_path))) == [0] + [1] * 8 + [0] * 7


def test_second_integrator_is_held_within_its_swing(tmp_path):
    assert list(model.run(dict(OPEN, V2_LOW=-0.05), str(tmp_path))) == [0] + [1] * 15


def nominal():
    return model.read_parameters(str(CASES / "model_nominal.txt"))


@pytest.mark.parametrize("vin", [0.07, -0.07])
def test_second_order_mean_with_the_dither_added_back(tmp_path, vin):
    values = dict(nominal(), ORDER2=1, NOISE_UVRMS=0.0, VIN_DC=vin, CLOCKS=4096)
    bits, dither = model.run_with_dither(values, str(tmp_path))
    expected = np.polyval([values[f"K{n}"] for n in range(7, 0, -1)] + [0.0], vin) / values["IDAC"]
    assert dithered_mean_fs(bits[256:], dither[256:]) == pytest.approx(expected, abs=0.005)
    assert abs(expected) == pytest.approx(0.506, abs=0.002)


def test_peaks_span_the_largest_step(tmp_path):
    # at +70 mV the v/i gives 4 uA against the dac's 8 uA, so v1 moves by 12 uA or 4 uA a clock
    # about the comparator's threshold, and spans both steps, 16 uA T / C_INT
    peaks = model.run_peaks(dict(LINEAR, VIN_DC=0.07, CLOCKS=2048), str(tmp_path))
    step = 16e-6 * 244.140625e-9 / 20e-12
    assert peaks["v1_max"] - peaks["v1_min"] == pytest.approx(step, rel=0.05)
    assert peaks["v1_max"] > 0 > peaks["v1_min"]
    assert peaks["v2_min"] == peaks["v2_max"] == 0.0


def test_peaks_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "simulate", lambda *arguments, **keywords: None)
    with pytest.raises(WaveError, match="no peaks"):
        model.run_peaks(dict(LINEAR, CLOCKS=16), str(tmp_path))
