import subprocess
from pathlib import Path

import numpy as np
import pytest

from cacus import lfsr
from cacus.sndr import read_bits

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [str(ROOT / "rtl" / "tb" / "cacus_dither_tb.sv"), str(ROOT / "rtl" / "cacus_dither.sv")]


def run_rtl(folder, clocks, hold_start=0, hold_clocks=0):
    image = folder / "dither.vvp"
    path = folder / "dither.txt"
    options = [f"-Pcacus_dither_tb.CLOCKS={clocks}", f"-Pcacus_dither_tb.HOLD_START={hold_start}",
               f"-Pcacus_dither_tb.HOLD_CLOCKS={hold_clocks}"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + options + SOURCES, check=True)
    subprocess.run(["vvp", "-n", str(image), f"+bits={path}"], check=True, stdout=subprocess.DEVNULL)
    return read_bits(path, clocks)


def test_rtl_gives_the_python_sequence(tmp_path):
    # the lfsr first advances at the third rising edge with rst_n high, as the decimator takes its first sample
    clocks = 10240
    rtl = run_rtl(tmp_path, clocks)
    expected = lfsr.sequence(clocks - 2)
    assert list(rtl[:3]) == [expected[0]] * 3
    assert np.array_equal(rtl[2:], expected)


def test_enable_low_holds_the_seed(tmp_path):
    rtl = run_rtl(tmp_path, 400, hold_start=100, hold_clocks=5)
    expected = lfsr.sequence(400)
    assert np.array_equal(rtl[2:101], expected[:99])
    assert list(rtl[101:105]) == [expected[0]] * 4
    assert np.array_equal(rtl[105:], expected[:295])


def test_a_single_seed_bit_reaches_the_output_after_22_advances():
    bits = lfsr.sequence(40, seed=1)
    assert list(bits[:22]) == [0] * 22
    assert bits[22] == 1


def test_taps_at_23_and_18():
    bits = lfsr.sequence(10000)
    assert np.array_equal(bits[23:], bits[:-23] ^ bits[5:-18])


def test_balanced_and_complemented():
    bits = lfsr.sequence(2 ** 16)
    assert bits.mean() == pytest.approx(0.5, abs=0.01)
    assert np.array_equal(lfsr.sequence(100, complement=True), 1 - lfsr.sequence(100))


@pytest.mark.parametrize("count, seed", [(0, lfsr.SEED), (10.0, lfsr.SEED), (10, 0), (10, 1 << 23), (10, -5)])
def test_bad_count_or_seed_fails(count, seed):
    with pytest.raises(ValueError):
        lfsr.sequence(count, seed)


def test_pwl_moves_two_ns_after_each_edge():
    points = lfsr.pwl([0, 1, 1, 0], first_edge=100e-9, period=244e-9, high=1.2)
    expected = [(0.0, 0.0), (346e-9, 0.0), (347e-9, 1.2), (834e-9, 1.2), (835e-9, 0.0)]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-15)
    assert lfsr.pwl_source([1, 0], 0.0, 244e-9, 1.2) == "pwl(0 1.2 2.46e-07 1.2 2.47e-07 0)"


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1]]])
def test_pwl_of_bad_bits_fails(bits):
    with pytest.raises(ValueError):
        lfsr.pwl(bits, 0.0, 244e-9, 1.2)
