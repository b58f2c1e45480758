import numpy as np
import pytest

from cacus.bitstream import added_back, dithered_mean_fs, longest_equal, mean_fs, sample_bits, span_and_offset
from cacus.waves import WaveError
from synthetic import FIRST_EDGE, PERIOD, VDD, bitstream, timeline


def test_three_ones_in_four_is_half_scale():
    bits = [1, 1, 0, 1] * 16
    time = timeline(len(bits))
    q = bitstream(time, bits)
    read = sample_bits(time, q, VDD - q, VDD, FIRST_EDGE, PERIOD, len(bits))
    assert list(read) == bits
    assert mean_fs(read) == pytest.approx(0.5)


def test_swapped_outputs_swap_the_sign():
    bits = [1, 1, 0, 1] * 16
    time = timeline(len(bits))
    q = bitstream(time, bits)
    read = sample_bits(time, VDD - q, q, VDD, FIRST_EDGE, PERIOD, len(bits))
    assert mean_fs(read) == pytest.approx(-0.5)


def test_bit_is_read_after_its_own_edge():
    bits = [1, 0] * 8
    time = timeline(len(bits))
    q = bitstream(time, bits)
    read = sample_bits(time, q, VDD - q, VDD, FIRST_EDGE, PERIOD, len(bits))
    assert list(read) == bits
    early = sample_bits(time, q, VDD - q, VDD, FIRST_EDGE + PERIOD / 2, PERIOD, len(bits) - 1)
    assert list(early) == bits[:-1]


def test_equal_outputs_at_a_sample_fail():
    time = timeline(8)
    high = np.full_like(time, VDD)
    with pytest.raises(WaveError, match="q equals qb"):
        sample_bits(time, high, high, VDD, FIRST_EDGE, PERIOD, 8)


def test_too_short_a_run_fails():
    time = timeline(8)
    q = bitstream(time, [1] * 8)
    with pytest.raises(WaveError, match="before the last"):
        sample_bits(time, q, VDD - q, VDD, FIRST_EDGE, PERIOD, 12)


def test_span_and_offset():
    span, offset = span_and_offset(0.52, -0.46)
    assert span == pytest.approx(0.98)
    assert offset == pytest.approx(0.03)
    span, offset = span_and_offset(-0.46, 0.52)
    assert span == pytest.approx(-0.98)
    assert offset == pytest.approx(0.03)


def test_no_bits_fail():
    with pytest.raises(WaveError):
        mean_fs([])


def test_longest_equal_finds_the_overlap():
    time = np.linspace(0, 4 * PERIOD, 40001)
    q = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    qb = VDD - q
    overlap = (time > 2 * PERIOD) & (time < 2 * PERIOD + 3e-9)
    qb = np.where(overlap, q, qb)
    assert longest_equal(time, q, qb, VDD, 0.0, PERIOD, 4) == pytest.approx(3e-9, rel=0.02)
    assert longest_equal(time, q, VDD - q, VDD, 0.0, PERIOD, 4) == pytest.approx(0.0, abs=1e-12)


def test_dither_is_added_back_with_one_eighth():
    assert list(added_back([1, 0, 1], [1, 1, 0])) == pytest.approx([1.125, -0.875, 0.875])
    assert dithered_mean_fs([1, 1, 0, 1], [0, 0, 0, 0]) == pytest.approx(0.5 - 0.125)


@pytest.mark.parametrize("bits, dither", [([1, 0], [1]), ([1, 2], [0, 1]), ([1, 0], [0, -1]), ([], [])])
def test_unpaired_or_garbled_dither_fails(bits, dither):
    with pytest.raises(WaveError):
        added_back(bits, dither)
