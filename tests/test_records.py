import numpy as np
import pytest

from cacus import records
from cacus.overload_bench import compare, set_parameter
from cacus.plots import number
from cacus.waves import WaveError

CLOCK_HZ = 4.096e6
COUNT = 2 ** 16


def first_order(signal):
    """Bits of an ideal first-order loop, +1 as a one."""
    state, bit, bits = 0.0, 1.0, []
    for value in signal:
        state += value - bit
        bit = 1.0 if state > 0 else -1.0
        bits.append(1 if bit > 0 else 0)
    return np.array(bits)


def tones(*pairs, offset=0.0):
    time = np.arange(COUNT) / CLOCK_HZ
    return offset + sum((amplitude * np.sin(2 * np.pi * frequency * time) for amplitude, frequency in pairs),
                        np.zeros(COUNT))


# sndr against amplitude

AMPLITUDES = [-70, -60, -50, -40, -30, -20, -10, -6, -3, 0]


def test_dynamic_range_of_a_known_curve():
    sndr = [a + 75 for a in AMPLITUDES[:7]] + [66, 68, 50]
    low = records.dynamic_range(AMPLITUDES, sndr)
    assert low["dynamic_range_db"] == pytest.approx(75)
    assert low["zero_sndr_dbfs"] == pytest.approx(-75)
    assert low["low_slope_db_per_db"] == pytest.approx(1)


def test_dead_zone_below_the_fitted_points_is_left_out():
    sndr = [-11.0, -11.0, -11.0] + [a + 75 for a in AMPLITUDES[3:7]] + [66, 68, 50]
    assert records.dynamic_range(AMPLITUDES, sndr)["dynamic_range_db"] == pytest.approx(75)


def test_dynamic_range_follows_the_fitted_slope():
    # half a dB per dB through 10 dB at -60 dBFS reaches 0 dB at -80 dBFS
    sndr = [10 + 0.5 * (a + 60) for a in AMPLITUDES]
    assert records.dynamic_range(AMPLITUDES, sndr)["dynamic_range_db"] == pytest.approx(80)


def test_dynamic_range_needs_rising_low_points():
    with pytest.raises(WaveError, match="does not rise"):
        records.dynamic_range(AMPLITUDES, [-a for a in AMPLITUDES])
    with pytest.raises(WaveError, match="fewer than two"):
        records.dynamic_range([-40, -10, 0], [30, 60, 50])
    with pytest.raises(WaveError, match="not a number"):
        records.dynamic_range([-70, -60, -50], [5, float("nan"), 25])
    with pytest.raises(WaveError, match="one length"):
        records.dynamic_range([-70, -60, -50], [5, 15])


def test_peak_sndr_in_either_order():
    assert records.peak_sndr([-10, -6, 0], [55, 64, 40]) == (64, -6)
    assert records.peak_sndr([0, -6, -10], [40, 64, 55]) == (64, -6)
    assert records.peak_sndr([-6, -3], [61, 63]) == (63, -3)
    assert records.peak_sndr([-3, -6], [63, 61]) == (63, -3)


# idle tones and spectral lines

def test_largest_line_of_a_tone():
    line = records.largest_line(first_order(tones((0.25, 3000.0))), CLOCK_HZ)
    assert line["line_dbfs"] == pytest.approx(20 * np.log10(0.25), abs=0.2)
    assert line["line_hz"] == pytest.approx(3000.0, abs=10)


@pytest.mark.parametrize("first, second", [((0.2, 2000.0), (0.1, 5000.0)), ((0.1, 2000.0), (0.2, 5000.0))])
def test_largest_of_two_lines_in_either_order(first, second):
    line = records.largest_line(first_order(tones(first, second)), CLOCK_HZ)
    louder = max(first, second)
    assert line["line_hz"] == pytest.approx(louder[1], abs=10)
    assert line["line_dbfs"] == pytest.approx(20 * np.log10(louder[0]), abs=0.2)


@pytest.mark.parametrize("offset", [0.0015, -0.0015])
def test_idle_line_of_an_offset_lies_at_u0_fs(offset):
    # one extra one (or zero) each 1/u0 clocks: lines of 2 u0 at every multiple of u0 fs
    line = records.largest_line(first_order(tones(offset=offset)), CLOCK_HZ)
    assert line["line_hz"] == pytest.approx(abs(offset) * CLOCK_HZ, rel=0.01)
    assert line["line_dbfs"] == pytest.approx(20 * np.log10(2 * abs(offset)), abs=0.5)


def test_idle_line_above_the_band_leaves_none_in_it():
    assert records.largest_line(first_order(tones(offset=0.003)), CLOCK_HZ)["line_dbfs"] < -80


def test_dc_lobe_is_not_a_line():
    line = records.largest_line(first_order(tones((0.01, 3000.0), offset=0.3)), CLOCK_HZ)
    assert line["line_hz"] == pytest.approx(3000.0, abs=10)


def test_dead_zone_about_zero():
    offsets = [-0.002, -0.001, 0.0, 0.001, 0.002, 0.003]
    assert records.dead_zone(offsets, [-0.002, 0.0, 0.0, 0.0, 0.0, 0.003]) == (-0.001, 0.002)
    assert records.dead_zone(offsets[::-1], [0.003, 0.0, 0.0, 0.0, 0.0, -0.002]) == (-0.001, 0.002)
    assert records.dead_zone(offsets, [0.0, 0.0, 0.001, 0.0, 0.0, 0.0]) == (0.0, 0.0)
    with pytest.raises(WaveError, match="zero offset"):
        records.dead_zone([-0.001, 0.001], [0.0, 0.0])
    with pytest.raises(WaveError, match="all numbers"):
        records.dead_zone(offsets, [0.0, 0.0, float("nan"), 0.0, 0.0, 0.0])


def test_loudest_line_in_either_order():
    assert records.loudest([-0.005, 0.005], [-60.0, -50.0], [7000.0, 3000.0]) == (0.005, -50.0, 3000.0)
    assert records.loudest([0.005, -0.005], [-50.0, -60.0], [3000.0, 7000.0]) == (0.005, -50.0, 3000.0)
    with pytest.raises(WaveError, match="not a number"):
        records.loudest([0.0], [float("nan")], [0.0])
    with pytest.raises(WaveError, match="one length"):
        records.loudest([0.0, 0.1], [-50.0], [0.0])


def test_line_of_garbled_bits_fails():
    with pytest.raises(WaveError, match="other than 0 and 1"):
        records.largest_line(np.array([0, 1, 2] * 100), CLOCK_HZ)
    with pytest.raises(WaveError, match="at least 64"):
        records.largest_line(np.array([0, 1] * 10), CLOCK_HZ)
    with pytest.raises(WaveError, match="cannot resolve"):
        records.largest_line(np.array([0, 1] * 64), CLOCK_HZ)


def test_spectrum_reads_a_tone_in_dbfs():
    rows = records.spectrum(first_order(tones((0.5, 1000.0))), CLOCK_HZ)
    peak = max(rows, key=lambda row: row[2])
    assert peak[0] == pytest.approx(1000.0)
    assert peak[2] == pytest.approx(20 * np.log10(0.5), abs=0.1)
    assert rows[-1][0] < CLOCK_HZ / 2


# overload input

LINEAR = {f"K{n}": 0.0 for n in range(1, 8)}


def test_overload_of_a_linear_transfer():
    terms = dict(LINEAR, K1=8e-6 / 0.14)
    high, low = records.overload_input(terms, 8e-6)
    assert high == pytest.approx(0.14, abs=1e-6)
    assert low == pytest.approx(-0.14, abs=1e-6)


def test_input_offset_moves_the_overload_inputs_apart():
    terms = dict(LINEAR, K1=8e-6 / 0.14)
    high, low = records.overload_input(terms, 8e-6, offset=0.01)
    assert high == pytest.approx(0.13, abs=1e-6)
    assert low == pytest.approx(-0.15, abs=1e-6)


def test_overload_of_a_compressing_transfer():
    terms = dict(LINEAR, K1=60e-6, K3=-200e-6)
    high, low = records.overload_input(terms, 8e-6)
    roots = np.roots([-200e-6, 0, 60e-6, -8e-6])
    assert high == pytest.approx(min(r.real for r in roots if r.real > 0 and abs(r.imag) < 1e-12), abs=1e-7)
    assert high == pytest.approx(0.143101, abs=1e-5)
    assert low == pytest.approx(-high, abs=1e-7)


def test_overload_beyond_the_sweep_fails():
    with pytest.raises(WaveError, match="stays below"):
        records.overload_input(dict(LINEAR, K1=8e-6 / 0.2), 8e-6)
    with pytest.raises(WaveError, match="DAC current"):
        records.overload_input(dict(LINEAR, K1=8e-6 / 0.14), 0.0)


# v/i transfer error

def expected_error(vin, square, cube, idac):
    return 100 * (square * (vin ** 2 - 0.07 ** 2) + cube * (vin ** 3 - 0.07 ** 2 * vin)) / idac


@pytest.mark.parametrize("cube, at", [(-100e-6, -0.16), (100e-6, 0.16)])
def test_transfer_error_of_a_known_curve(cube, at):
    vin = np.linspace(-0.16, 0.16, 65)
    current = 1e-6 + 57e-6 * vin + 10e-6 * vin ** 2 + cube * vin ** 3
    error = records.transfer_error(vin, current, 8e-6)
    assert error == pytest.approx(expected_error(vin, 10e-6, cube, 8e-6), abs=1e-9)
    value, where = records.worst(vin, error, 0.16)
    assert where == pytest.approx(at)
    assert value == pytest.approx(6.7275, abs=1e-4)
    value, where = records.worst(vin, error, 0.07)
    assert abs(where) <= 0.07 + 1e-12
    assert value == pytest.approx(expected_error(where, 10e-6, cube, 8e-6))


def test_transfer_error_has_the_sign_of_the_curvature():
    vin = np.linspace(-0.16, 0.16, 65)
    error = records.transfer_error(vin, 57e-6 * vin - 10e-6 * vin ** 2, 8e-6)
    assert records.worst(vin, error, 0.16)[0] == pytest.approx(-100 * 10e-6 * (0.0256 - 0.0049) / 8e-6)


def test_worst_error_in_either_order():
    vin = np.array([-0.1, 0.0, 0.1])
    assert records.worst(vin, [-3.0, 0.0, 2.0], 0.16) == (-3.0, -0.1)
    assert records.worst(vin, [2.0, 0.0, -3.0], 0.16) == (-3.0, 0.1)
    assert records.worst(vin, [2.0, 0.0, -3.0], 0.05) == (0.0, 0.0)


def test_transfer_error_of_a_bad_sweep_fails():
    vin = np.linspace(-0.16, 0.16, 65)
    with pytest.raises(WaveError, match="does not rise"):
        records.transfer_error(vin[::-1], 57e-6 * vin[::-1], 8e-6)
    with pytest.raises(WaveError, match="does not reach"):
        records.transfer_error(vin / 4, 57e-6 * vin / 4, 8e-6)
    with pytest.raises(WaveError, match="not a number"):
        records.transfer_error(vin, np.where(vin > 0.1, np.nan, 57e-6 * vin), 8e-6)
    with pytest.raises(WaveError, match="falls"):
        records.transfer_error(vin, -57e-6 * vin, 8e-6)


# gain error

def test_gain_error_sign():
    assert records.gain_error_pct(0.55, 0.5) == pytest.approx(10.0)
    assert records.gain_error_pct(0.953, 1.0) == pytest.approx(-4.7)
    with pytest.raises(WaveError):
        records.gain_error_pct(0.5, 0.0)


# records and the overload bench

def test_record_round_trip_and_bad_records(tmp_path):
    path = tmp_path / "record.csv"
    records.write_record(path, "a test", ["corner", "value", "status"], [["typical", 1.5, "ok"]])
    assert path.read_text().startswith("# generated by make records from a test")
    rows = records.read_record(path)
    assert number(rows[0], "value") == 1.5
    with pytest.raises(WaveError, match="no such file"):
        records.read_record(tmp_path / "missing.csv")
    (tmp_path / "edited.csv").write_text("corner,value\ntypical,1.5\n")
    with pytest.raises(WaveError, match="not a generated record"):
        records.read_record(tmp_path / "edited.csv")


def test_failed_or_empty_field_is_no_number():
    with pytest.raises(WaveError, match="failed row"):
        number({"value": "1.5", "status": "failed: no parameters"}, "value")
    with pytest.raises(WaveError, match="reads ''"):
        number({"value": "", "status": "ok"}, "value")


def test_bench_figures_need_every_name(tmp_path):
    folder = tmp_path / "overload" / "spec" / "overload" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("mean_plus_fs = 0.98\n")
    figures = records.bench_figures(str(tmp_path), "overload", "overload", "slow_cold", "mean_plus_fs")
    assert figures["mean_plus_fs"] == 0.98
    with pytest.raises(WaveError, match="no model_plus_fs"):
        records.bench_figures(str(tmp_path), "overload", "overload", "slow_cold", "model_plus_fs")
    with pytest.raises(WaveError, match="no such file"):
        records.bench_figures(str(tmp_path), "overload", "overload", "typical", "mean_plus_fs")


def test_set_parameter_changes_only_the_level(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param level=0.07 polarity=1 vin={polarity*level}\nV1 a 0 {level}\n")
    set_parameter(str(deck), "level", 0.13)
    assert deck.read_text().splitlines()[1] == ".param level=0.13 polarity=1 vin={polarity*level}"
    assert deck.read_text().splitlines()[2] == "V1 a 0 {level}"
    with pytest.raises(WaveError, match="0 .param definitions of gain"):
        set_parameter(str(deck), "gain", 2.0)
    deck.write_text("title\n.param level=0.07\n.param level=0.08\n")
    with pytest.raises(WaveError, match="2 .param definitions"):
        set_parameter(str(deck), "level", 0.13)


def test_overload_difference_is_model_less_transistors():
    difference = compare({"plus": 0.98, "minus": -0.97}, {"plus": 1.0, "minus": -1.0})
    assert difference["plus"] == pytest.approx(0.02)
    assert difference["minus"] == pytest.approx(-0.03)
