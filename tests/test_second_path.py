import re

import numpy as np
import pytest

from cacus import second_path as sp
from cacus.characterize import CLOCK_PERIOD, COMPARATOR_FIRST_EDGE, integrator_impedance
from cacus.waves import WaveError

TERMS = {"GM2_K1": 2.0e-6, "GM2_K2": 0.01e-6, "GM2_K3": -0.06e-6}


def write_pair(path, x, ip, in_):
    np.savetxt(path, np.column_stack([x, ip, x, in_]))


# gm2 transfer

def test_gm2_fit_recovers_the_polynomial(tmp_path):
    v1 = np.linspace(-0.3, 0.3, 61)
    signal = sp.gm2_current(TERMS, v1)
    write_pair(tmp_path / "transfer.dat", v1, 1e-6 + signal / 2, 1e-6 - signal / 2)
    terms = sp.fit_gm2(*sp.read_transfer(str(tmp_path / "transfer.dat")))
    assert terms["GM2_K1"] == pytest.approx(2.0e-6, rel=1e-6)
    assert terms["GM2_K2"] == pytest.approx(0.01e-6, rel=1e-4)
    assert terms["GM2_K3"] == pytest.approx(-0.06e-6, rel=1e-4)


def test_gm2_fit_refuses_a_falling_curve():
    v1 = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(WaveError, match="falls"):
        sp.fit_gm2(v1, -sp.gm2_current(TERMS, v1))


def test_gm2_fit_refuses_a_short_sweep_or_bad_points():
    with pytest.raises(WaveError, match="not over"):
        v1 = np.linspace(-0.2, 0.2, 41)
        sp.fit_gm2(v1, sp.gm2_current(TERMS, v1))
    with pytest.raises(WaveError, match="too few"):
        sp.fit_gm2(np.linspace(-0.3, 0.3, 5), np.linspace(-0.6e-6, 0.6e-6, 5))
    v1 = np.linspace(-0.3, 0.3, 61)
    current = sp.gm2_current(TERMS, v1)
    current[7] = np.nan
    with pytest.raises(WaveError):
        sp.fit_gm2(v1, current)


def test_gm2_fit_refuses_a_curve_it_cannot_follow():
    v1 = np.linspace(-0.3, 0.3, 61)
    current = sp.gm2_current(TERMS, v1) + 0.05e-6 * (v1 > 0.2)
    with pytest.raises(WaveError, match="misses"):
        sp.fit_gm2(v1, current)


def test_transfer_file_garbled_or_missing(tmp_path):
    path = tmp_path / "transfer.dat"
    path.write_text("-0.3 -0.6e-6 -0.3\n-0.29 -0.58e-6 -0.29 0.1e-6\n")
    with pytest.raises(WaveError):
        sp.read_transfer(str(path))
    with pytest.raises(WaveError, match="no such file"):
        sp.read_transfer(str(tmp_path / "missing.dat"))


# impedance and coefficients

def test_second_impedance_in_its_band():
    # 2 uS into 100 Mohm and 2 pF, the ratio of the free voltage to the held current
    frequency = np.logspace(3, 5, 9)
    held = np.full(frequency.size, 2e-6, dtype=complex)
    free = 2e-6 * 100e6 / (1 + 2j * np.pi * frequency * 100e6 * 2e-12)
    resistance, capacitance = integrator_impedance(frequency, held, free, sp.IMPEDANCE_BAND)
    assert resistance == pytest.approx(100e6, rel=1e-6)
    assert capacitance == pytest.approx(2e-12, rel=1e-6)


def test_loop_coefficients():
    figures = sp.loop_coefficients({"GM2_K1": 2e-6, "C2": 1.953125e-12, "R_OUT2": 100e6})
    assert figures["g2"] == pytest.approx(0.25, rel=1e-3)
    assert figures["leak2_per_clock"] == pytest.approx(CLOCK_PERIOD / 195.3125e-6, rel=1e-6)
    with pytest.raises(WaveError, match="positive"):
        sp.loop_coefficients({"GM2_K1": 2e-6, "C2": -1.953e-12, "R_OUT2": 100e6})
    with pytest.raises(WaveError, match="no parameter"):
        sp.loop_coefficients({"GM2_K1": 2e-6, "C2": 1.953e-12})


# swing

def test_swing_limits_known_answer():
    high = np.arange(0, 0.905, 0.01)
    low = -high[::-1]
    low_current = -0.6e-6 * np.clip((0.6 - np.abs(low)) / 0.2, 0, 1)
    high_current = 0.6e-6 * np.clip((0.6 - high) / 0.2, 0, 1)
    v2_low, v2_high = sp.swing_limits((low, low_current), (high, high_current))
    assert v2_high == pytest.approx(0.42, abs=1e-9)
    assert v2_low == pytest.approx(-0.42, abs=1e-9)


def test_swing_refuses_swapped_or_endless_sweeps():
    high = np.arange(0, 0.905, 0.01)
    low = -high[::-1]
    low_current = -0.6e-6 * np.clip((0.6 - np.abs(low)) / 0.2, 0, 1)
    high_current = 0.6e-6 * np.clip((0.6 - high) / 0.2, 0, 1)
    with pytest.raises(WaveError):
        sp.swing_limits((high, high_current), (low, low_current))
    with pytest.raises(WaveError, match="still delivers"):
        sp.swing_limit(high, np.full(high.size, 0.6e-6))
    with pytest.raises(WaveError, match="start at"):
        sp.swing_limit(high[5:], high_current[5:])


# comparator weight and offset

def fake_comparator(weight, offset, hysteresis):
    """Decisions of sign(weight v1 + v2 - offset), shifted by hysteresis toward the last bit."""
    def decide(inputs):
        bits, previous = [], 0
        for v1, v2 in inputs:
            level = weight * v1 + v2 - offset + (hysteresis if previous else -hysteresis)
            previous = int(level > 0)
            bits.append(previous)
        return bits
    return decide


def true_nulls(weight, offset, hysteresis):
    return {(level, previous): offset - weight * level - (hysteresis if previous else -hysteresis)
            for level in (0.05, 0.0, -0.05) for previous in (1, 0)}


@pytest.mark.parametrize("weight, offset, hysteresis", [(0.9, 0.4e-3, 0.15e-3), (1.2, -0.3e-3, -0.2e-3),
                                                       (1.55, 1.1e-3, 2.5e-3)])
def test_nulls_within_half_a_fine_step(weight, offset, hysteresis):
    nulls = sp.find_nulls(fake_comparator(weight, offset, hysteresis))
    step = sp.coarse_step(sp.null_searches()) / sp.FINE_STEPS
    assert step == pytest.approx(0.06 / 256)
    expected = true_nulls(weight, offset, hysteresis)
    assert set(nulls) == set(expected)
    for key, null in nulls.items():
        assert abs(null - expected[key]) <= step / 2


@pytest.mark.parametrize("weight, offset, hysteresis", [(0.9, 0.4e-3, 0.15e-3), (1.2, -0.3e-3, -0.2e-3)])
def test_weight_and_offset_known_answer(weight, offset, hysteresis):
    result = sp.weight_and_offset(sp.find_nulls(fake_comparator(weight, offset, hysteresis)))
    assert result["A_WEIGHT"] == pytest.approx(weight, abs=2.5e-3)
    assert result["V_OS2"] == pytest.approx(offset, abs=0.12e-3)
    assert result["hysteresis"] == pytest.approx(hysteresis, abs=0.12e-3)
    assert abs(result["bend"]) < 0.24e-3


def test_weight_from_exact_nulls():
    result = sp.weight_and_offset(true_nulls(1.1, 0.2e-3, 0.1e-3))
    assert result["A_WEIGHT"] == pytest.approx(1.1, rel=1e-9)
    assert result["V_OS2"] == pytest.approx(0.2e-3, rel=1e-9)
    assert result["hysteresis"] == pytest.approx(0.1e-3, rel=1e-9)
    assert result["bend"] == pytest.approx(0.0, abs=1e-12)


def test_search_takes_two_runs_without_presets():
    runs = []
    decide = fake_comparator(1.0, 0.0, 0.1e-3)

    def counted(inputs):
        runs.append(list(inputs))
        return decide(inputs)

    sp.find_nulls(counted)
    assert len(runs) == 2
    for inputs in runs:
        assert inputs[:len(sp.SETTLE)] == sp.SETTLE
        assert {v1 for v1, _ in inputs[len(sp.SETTLE):]} == {0.05, 0.0, -0.05}


def test_weight_refuses_an_inverted_comparator():
    straight = fake_comparator(1.0, 0.0, 0.0)
    with pytest.raises(WaveError, match="decides a one"):
        sp.find_nulls(lambda inputs: [1 - bit for bit in straight(inputs)])


def test_weight_refuses_a_null_outside_the_range():
    with pytest.raises(WaveError, match="lies outside"):
        sp.find_nulls(fake_comparator(3.0, 0.0, 0.0))
    with pytest.raises(WaveError, match="lies outside"):
        sp.find_nulls(fake_comparator(1.0, 0.0, 6e-3))


def test_weight_refuses_a_second_run_that_contradicts_the_first():
    runs = []

    def shifted(inputs):
        runs.append(inputs)
        return fake_comparator(1.0, 0.0 if len(runs) == 1 else 8e-3, 0.0)(inputs)

    with pytest.raises(WaveError):
        sp.find_nulls(shifted)


def test_weight_refuses_a_short_run():
    decide = fake_comparator(1.0, 0.0, 0.0)
    with pytest.raises(WaveError, match="decisions for"):
        sp.find_nulls(lambda inputs: decide(inputs)[:-1])
    with pytest.raises(WaveError, match="no null"):
        sp.weight_and_offset({(0.05, 1): -0.05, (0.05, 0): -0.05})


def test_written_inputs_hold_at_each_edge(tmp_path):
    inputs = sp.coarse_inputs(sp.null_searches())
    path = tmp_path / "steps.sp"
    sp.write_inputs(str(path), inputs)
    lines = path.read_text().splitlines()
    assert [line.split()[0] for line in lines] == [".csparam", "vstep1", "vstep2"]
    stop = float(lines[0].split("=")[1])
    assert stop == pytest.approx(COMPARATOR_FIRST_EDGE + (len(inputs) - 0.25) * CLOCK_PERIOD, rel=1e-6)
    edges = COMPARATOR_FIRST_EDGE + np.arange(len(inputs)) * CLOCK_PERIOD
    for column, line in enumerate(lines[1:]):
        values = np.array([float(number) for number in re.search(r"pwl\((.*)\)", line).group(1).split()])
        time, level = values[0::2], values[1::2]
        assert np.allclose(np.interp(edges, time, level), [pair[column] for pair in inputs], atol=1e-8)
