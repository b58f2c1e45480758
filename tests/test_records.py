import csv
import os
from pathlib import Path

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


# records from a runs folder, each alone and all together

IDAC = 8e-6
SQUARE = 10e-6
RECORD_FILES = {
    "sndr": ["sndr_amplitude.csv", "sndr_summary.csv", "sndr2_amplitude.csv", "sndr2_summary.csv"],
    "dead_zone_model": ["dead_zone_model.csv"],
    "spectrum": ["spectrum_typical.csv"],
    "idle": ["idle_tones.csv", "idle_summary.csv"],
    "gain_overload": ["gain_overload.csv"],
    "overload_transistors": ["overload_transistors.csv"],
    "dead_zone_transistors": ["dead_zone_transistors.csv"],
    "transfer_error": ["transfer_error.csv", "transfer_error_summary.csv"],
    "runs": ["runs.csv"],
}
COMMITTED = Path(__file__).resolve().parent.parent / "doc" / "records"


def fake_simulate(job):
    """A model run with a known answer for each kind; the -6 dBFS tone at typical leaves its bits."""
    kind, name, values, folder = job
    if kind in ("tone", "tone2"):
        amplitude = values["TONE_PEAK"] / records.FULL_SCALE
        if kind == "tone" and name == f"tone_{records.SPECTRUM_DBFS:+d}dbfs" and values["IDAC"] == IDAC:
            os.makedirs(folder, exist_ok=True)
            time = np.arange(records.CLOCKS) / CLOCK_HZ
            bits = first_order(0.5 * np.sin(2 * np.pi * records.TONE_HZ * time))
            Path(folder, f"{name}_bits.txt").write_text("".join(map(str, bits)))
        floor = 75.0 if kind == "tone" else 85.0
        return {"sndr_db": min(20 * np.log10(amplitude) + floor, 70.0), "amplitude_fs": 0.9 * amplitude}
    if kind == "dead_zone":
        return {"dead_zone_low_fs": -0.0005, "dead_zone_high_fs": 0.0004}
    if kind == "dc":
        return {"mean_fs": 0.51 * np.sign(values["VIN_DC"])}
    if kind == "idle":
        offset = values["VIN_OFFSET"] / records.FULL_SCALE
        mean = 0.0 if abs(offset) < 0.0011 else offset
        return {"mean_fs": mean, "line_dbfs": -90.0 + 1e3 * offset, "line_hz": 100.0}
    return {"error": f"no fake run of kind {kind}"}


def write_runs(folder):
    for index, corner in enumerate(records.CORNERS):
        model = folder / "model" / "spec" / "model" / corner
        model.mkdir(parents=True)
        idac = IDAC * (1 + index / 4)
        terms = dict(LINEAR, K1=idac / (0.14 - 0.01 * index))
        text = "".join(f"{name} = {value:g}\n" for name, value in terms.items())
        (model / "parameters.txt").write_text(text + f"IDAC = {idac:g}\n")
        vin = np.linspace(-0.16, 0.16, 33)
        transfer = terms["K1"] * vin + SQUARE * vin ** 2
        for side, dac in (("p", IDAC), ("n", -IDAC)):
            np.savetxt(model / f"vi_sweep_{side}.dat", np.column_stack([vin, transfer + dac, vin, np.zeros_like(vin)]))
        span = folder / "span" / "spec" / "span" / corner
        span.mkdir(parents=True)
        (span / "command.log").write_text("span_fs = 1.02\nmean_plus_fs = 0.51\nmean_minus_fs = -0.51\n"
                                          "agreement_fs = 0.004\n")
    overload = [f"{name} = {0.1 * n:g}\n" for n, name in enumerate(
        ["level_mv", "mean_plus_fs", "model_plus_fs", "difference_plus_fs", "mean_minus_fs", "model_minus_fs",
         "difference_minus_fs", "cascode_min_ua", "latch_equal_ns"])]
    for bench in ("overload", "near_overload"):
        path = folder / "overload" / "spec" / bench / "slow_cold"
        path.mkdir(parents=True)
        (path / "command.log").write_text("".join(overload))
    path = folder / "dead_zone" / "spec" / "dead_zone" / "typical"
    path.mkdir(parents=True)
    (path / "command.log").write_text("".join(f"{name} = 0.0025\n" for name in [
        "level_fs", "mean_plus_fs", "mean_minus_fs", "span_fs", "model_plus_fs", "model_minus_fs",
        "model_span_fs", "model_plus_noise_fs", "model_minus_noise_fs", "model_span_noise_fs"]))
    for step in records.STEPS:
        (folder / f"{step}.status").write_text("0 12\n")


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    folder = tmp_path_factory.mktemp("records")
    write_runs(folder / "runs")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(records, "simulate", fake_simulate)
        problems = records.make_records(str(folder / "runs"), str(folder / "all"))
    return folder, problems


def lines(path):
    return Path(path).read_text().splitlines()


def test_every_record_has_the_committed_name_columns_and_source(made):
    folder, problems = made
    assert problems == []
    assert sorted(os.listdir(folder / "all")) == sorted(sum(RECORD_FILES.values(), []))
    for name in sorted(os.listdir(folder / "all")):
        assert lines(folder / "all" / name)[:2] == lines(COMMITTED / name)[:2], name


@pytest.mark.parametrize("name", list(RECORD_FILES))
def test_each_record_alone_writes_the_same_rows(made, name, tmp_path, monkeypatch):
    folder, _ = made
    monkeypatch.setattr(records, "simulate", fake_simulate)
    assert records.main(["--only", name, str(folder / "runs"), str(tmp_path)]) == 0
    assert sorted(os.listdir(tmp_path)) == sorted(RECORD_FILES[name])
    for file in RECORD_FILES[name]:
        if name == "runs":
            assert lines(tmp_path / file)[:6] == lines(folder / "all" / file)[:6]
            assert lines(tmp_path / file)[6].startswith("model runs,python -m cacus.records --jobs 1 --only runs,0 of 0 ran,")
        else:
            assert lines(tmp_path / file) == lines(folder / "all" / file)


def test_records_read_the_known_answers(made):
    folder, _ = made
    gain = records.read_record(folder / "all" / "gain_overload.csv")
    assert [number(row, "model_gain_error_pct") for row in gain] == pytest.approx([2.0, 2.0, 2.0])
    assert [number(row, "transistor_gain_error_pct") for row in gain] == pytest.approx([2.0, 2.0, 2.0])
    assert [number(row, "overload_plus_mv") for row in gain] == pytest.approx([140.0, 130.0, 120.0], abs=1e-3)
    assert [number(row, "overload_minus_mv") for row in gain] == pytest.approx([-140.0, -130.0, -120.0], abs=1e-3)
    summary = records.read_record(folder / "all" / "transfer_error_summary.csv")
    assert number(summary[0], "worst_within_160mv_pct") == pytest.approx(100 * SQUARE * (0.0256 - 0.0049) / IDAC)
    assert number(summary[1], "worst_within_160mv_pct") == pytest.approx(100 * SQUARE * (0.0256 - 0.0049) / (1.25 * IDAC))
    sndr = records.read_record(folder / "all" / "sndr_summary.csv")
    assert number(sndr[0], "dynamic_range_db") == pytest.approx(75.0)
    assert number(records.read_record(folder / "all" / "sndr2_summary.csv")[0], "dynamic_range_db") == pytest.approx(85.0)
    idle = records.read_record(folder / "all" / "idle_summary.csv")[0]
    assert (number(idle, "dead_zone_low_fs"), number(idle, "dead_zone_high_fs")) == (-0.001, 0.001)
    assert number(idle, "loudest_offset_fs") == pytest.approx(0.01)
    rows = records.read_record(folder / "all" / "spectrum_typical.csv")
    peak = max(rows, key=lambda row: number(row, "level_dbfs"))
    assert number(peak, "frequency_hz") == pytest.approx(1000.0)
    assert number(peak, "level_dbfs") == pytest.approx(20 * np.log10(0.5), abs=0.1)
    runs = list(csv.reader(lines(folder / "all" / "runs.csv")[2:]))
    assert runs[:4] == [[step, command, "0", "12"] for step, command in records.STEPS.items()]
    assert runs[4][:3] == ["model runs", "python -m cacus.records --jobs 1", "146 of 146 ran"]
    assert len(runs) == 5


def test_missing_runs_fail_every_record(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "simulate", fake_simulate)
    assert records.main([str(tmp_path / "runs"), str(tmp_path / "records")]) == 1
    for name in sum(RECORD_FILES.values(), []):
        if name == "transfer_error.csv":
            assert len(lines(tmp_path / "records" / name)) == 2
        elif name == "spectrum_typical.csv":
            assert records.read_record(tmp_path / "records" / name)[0]["level_dbfs"] == "failed: no typical parameters"
        elif name != "runs.csv":
            rows = records.read_record(tmp_path / "records" / name)
            assert all(row["status"].startswith("failed") for row in rows), name
    runs = lines(tmp_path / "records" / "runs.csv")
    assert runs[2].endswith(",not run,")
    assert any("parameters.txt: no such file" in line for line in runs)


def test_a_failed_model_run_fails_its_corner(tmp_path, monkeypatch):
    write_runs(tmp_path / "runs")

    def simulate(job):
        if job[0] == "tone" and job[2]["IDAC"] == 1.5 * IDAC and job[1] == "tone_-40dbfs":
            return {"error": "vvp stopped"}
        return fake_simulate(job)

    monkeypatch.setattr(records, "simulate", simulate)
    problems = records.make_records(str(tmp_path / "runs"), str(tmp_path / "records"), ["sndr"])
    assert problems[0] == ("model run", "tone fast_hot -40", "vvp stopped")
    assert problems[1] == ("sndr", "fast_hot", "a run at this corner failed")
    summary = records.read_record(tmp_path / "records" / "sndr_summary.csv")
    assert [row["status"] for row in summary] == ["ok", "ok", "failed: a run at this corner failed"]


def test_unknown_record_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        records.main(["--only", "sndr,nokit", str(tmp_path), str(tmp_path)])
    with pytest.raises(WaveError, match="no record nokit"):
        records.make_records(str(tmp_path), str(tmp_path), ["nokit"])
    assert not os.listdir(tmp_path)


def test_a_record_alone_runs_only_its_model_runs(made, tmp_path, monkeypatch):
    folder, _ = made
    monkeypatch.setattr(records, "simulate", fake_simulate)
    assert records.make_records(str(folder / "runs"), str(tmp_path), ["spectrum", "runs"]) == []
    runs = list(csv.reader(lines(tmp_path / "runs.csv")[2:]))
    assert runs[4][:3] == ["model runs", "python -m cacus.records --jobs 1 --only spectrum,runs", "1 of 1 ran"]
