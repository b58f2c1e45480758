import numpy as np
import pytest

from cacus.sndr import dithered_tone_analysis, read_bits, sndr_db, tone_analysis
from cacus.waves import WaveError

CLOCK = 4.096e6
COUNT = 2 ** 18
TONE = 1000.0
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def random_bits(amplitude, seed=7, count=COUNT, tone=TONE):
    """Bits that are one with probability (1 + x) / 2, so their error is white with power 1 - A^2 / 2."""
    generator = np.random.default_rng(seed)
    x = amplitude * np.sin(2 * np.pi * tone * np.arange(count) / CLOCK)
    return (generator.random(count) < (1 + x) / 2).astype(int)


def expected_sndr(amplitude, noise_bins, count=COUNT):
    noise = (1 - amplitude ** 2 / 2) * noise_bins / (count / 2)
    return 10 * np.log10((amplitude ** 2 / 2) / noise)


def test_known_tone():
    result = tone_analysis(random_bits(0.5), CLOCK, TONE)
    assert result["sndr_db"] == pytest.approx(expected_sndr(0.5, result["noise_bins"]), abs=1.0)
    assert result["amplitude_fs"] == pytest.approx(0.5, rel=0.02)


def test_half_the_tone_power_reads_three_db_less():
    full = sndr_db(random_bits(0.5), CLOCK, TONE)
    half = sndr_db(random_bits(0.5 / np.sqrt(2)), CLOCK, TONE)
    assert full - half == pytest.approx(3.0 + 10 * np.log10((1 - 0.125 / 2) / (1 - 0.125)), abs=1.0)


def test_swapped_sign_gives_the_same_sndr_and_the_opposite_phase():
    bits = random_bits(0.5)
    straight = tone_analysis(bits, CLOCK, TONE)
    swapped = tone_analysis(1 - bits, CLOCK, TONE)
    assert swapped["sndr_db"] == pytest.approx(straight["sndr_db"], abs=1e-9)
    turn = (swapped["phase_deg"] - straight["phase_deg"]) % 360
    assert turn == pytest.approx(180.0, abs=0.1)


def test_sine_phase_is_minus_ninety_degrees():
    assert tone_analysis(random_bits(0.5), CLOCK, TONE)["phase_deg"] == pytest.approx(-90.0, abs=2.0)


def test_offset_does_not_leak_into_the_band():
    generator = np.random.default_rng(3)
    x = 0.01 + 0.5 * np.sin(2 * np.pi * TONE * np.arange(COUNT) / CLOCK)
    bits = (generator.random(COUNT) < (1 + x) / 2).astype(int)
    result = tone_analysis(bits, CLOCK, TONE)
    assert result["sndr_db"] == pytest.approx(expected_sndr(0.5, result["noise_bins"]), abs=1.0)


def test_bitstream_with_other_values_fails():
    with pytest.raises(WaveError):
        sndr_db(2 * random_bits(0.5) - 1, CLOCK, TONE)


def test_too_short_a_bitstream_fails():
    with pytest.raises(WaveError):
        sndr_db(random_bits(0.5, count=1024), CLOCK, TONE)


def test_bits_are_read_from_a_file(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0110\n10 01\n")
    assert list(read_bits(path, 8)) == [0, 1, 1, 0, 1, 0, 0, 1]


def test_truncated_file_fails():
    with pytest.raises(WaveError, match="bits, expected"):
        read_bits(CASES / "truncated_bits.txt", 64)


def test_garbled_file_fails():
    with pytest.raises(WaveError, match="neither 0 nor 1"):
        read_bits(CASES / "garbled_bits.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read_bits(tmp_path / "absent.txt")


# subtractive dither

def first_order_loop(x):
    """Bits of an ideal first-order loop for the input sequence x, in full-scale units."""
    bits = np.empty(x.size, dtype=int)
    state = 0.0
    for n, value in enumerate(x):
        bits[n] = state > 0
        state += value - (2 * bits[n] - 1)
    return bits


def dithered_tone():
    x = 0.5 * np.sin(2 * np.pi * TONE * np.arange(COUNT) / CLOCK)
    dither = np.random.default_rng(5).integers(0, 2, COUNT)
    bits = first_order_loop(x - (2 * dither - 1) / 8)
    return bits, dither


def test_dither_added_back_leaves_the_loop_noise():
    bits, dither = dithered_tone()
    result = dithered_tone_analysis(bits, dither, CLOCK, TONE)
    assert result["amplitude_fs"] == pytest.approx(0.5, rel=0.02)
    assert result["sndr_db"] > 55


def test_dither_with_its_sign_turned_is_white_noise_in_band():
    bits, dither = dithered_tone()
    turned = dithered_tone_analysis(bits, dither, CLOCK, TONE, gain=-1 / 8)
    # noise of 2 g d over the band's share of the bins
    expected = 10 * np.log10(0.125 / ((2 / 8) ** 2 * turned["noise_bins"] / (COUNT / 2)))
    assert turned["sndr_db"] == pytest.approx(expected, abs=1.5)


def test_dither_of_another_length_or_kind_fails():
    bits, dither = dithered_tone()
    with pytest.raises(WaveError, match="dither bits"):
        dithered_tone_analysis(bits, dither[:-1], CLOCK, TONE)
    with pytest.raises(WaveError, match="dither holds"):
        dithered_tone_analysis(bits, 2 * dither - 1, CLOCK, TONE)
