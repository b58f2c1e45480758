import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cacus import modulator
from cacus.bitstream import crossings
from cacus.waves import WaveError
from synthetic import FIRST_EDGE, PERIOD, VDD, clock, timeline, write_run

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
CLOCKED_DECKS = ["modulator.sp", "modulator2.sp", "startup.sp", "startup2.sp"]
# breakpoints every 0.25 ns through each edge, then every 1 ns to 16 ns after the rising edge and to
# 8 ns after the falling one
CLOCK_CORNERS = ([n * 0.25e-9 for n in range(4)] + [n * 1e-9 for n in range(1, 17)]
                 + [PERIOD / 2 + n * 0.25e-9 for n in range(4)] + [PERIOD / 2 + n * 1e-9 for n in range(1, 9)])
CLOCKS = modulator.SETTLE_CLOCKS + modulator.MEAN_CLOCKS + 1


def pattern(ones_in_four):
    return ([1] * ones_in_four + [0] * (4 - ones_in_four)) * (CLOCKS // 4 + 1)


def test_half_scale_pair(tmp_path):
    write_run(tmp_path / "plus.dat", pattern(3), idd=-50e-6, cascode_p=2e-6, cascode_n=4e-6)
    write_run(tmp_path / "minus.dat", pattern(1), idd=-70e-6, cascode_p=5e-6, cascode_n=1e-6)
    values = modulator.figures(str(tmp_path), 1.2)
    assert values["mean_plus_fs"] == pytest.approx(0.5)
    assert values["mean_minus_fs"] == pytest.approx(-0.5)
    assert values["span_fs"] == pytest.approx(1.0)
    assert values["offset_fs"] == pytest.approx(0.0)
    assert values["idd_ua"] == pytest.approx(60.0)
    assert values["cascode_min_ua"] == pytest.approx(1.0)


def test_least_cascode_current_in_either_run(tmp_path):
    write_run(tmp_path / "plus.dat", pattern(3), cascode_p=0.5e-6, cascode_n=4e-6)
    write_run(tmp_path / "minus.dat", pattern(1), cascode_p=5e-6, cascode_n=3e-6)
    assert modulator.figures(str(tmp_path), 1.2)["cascode_min_ua"] == pytest.approx(0.5)


def test_longest_equal_time_in_either_run(tmp_path):
    # both outputs sit above vdd/2 for the held step and half of each neighbouring ramp
    step = PERIOD / 40
    write_run(tmp_path / "plus.dat", pattern(3), overlap_clock=100)
    write_run(tmp_path / "minus.dat", pattern(1))
    assert modulator.figures(str(tmp_path), 1.2)["latch_equal_ns"] == pytest.approx(2e9 * step, rel=0.05)
    write_run(tmp_path / "plus.dat", pattern(3))
    write_run(tmp_path / "minus.dat", pattern(1), overlap_clock=100)
    assert modulator.figures(str(tmp_path), 1.2)["latch_equal_ns"] == pytest.approx(2e9 * step, rel=0.05)


def test_swapped_runs_give_a_negative_span(tmp_path):
    write_run(tmp_path / "plus.dat", pattern(1))
    write_run(tmp_path / "minus.dat", pattern(3))
    assert modulator.figures(str(tmp_path), 1.2)["span_fs"] == pytest.approx(-1.0)


def test_offset_of_an_unbalanced_pair(tmp_path):
    write_run(tmp_path / "plus.dat", pattern(4))
    write_run(tmp_path / "minus.dat", pattern(2))
    values = modulator.figures(str(tmp_path), 1.2)
    assert values["offset_fs"] == pytest.approx(0.5)
    assert values["span_fs"] == pytest.approx(1.0)


def test_rising_edges_only():
    time = timeline(6)
    table = {"time": time, "clk": clock(time)}
    edges = modulator.rising_edges(table, VDD)
    assert edges == pytest.approx(FIRST_EDGE + PERIOD * np.arange(len(edges)), abs=PERIOD / 20)
    assert len(edges) == 7


def test_missing_run_fails(tmp_path):
    write_run(tmp_path / "plus.dat", pattern(3))
    with pytest.raises(WaveError, match="no such file"):
        modulator.figures(str(tmp_path), 1.2)


def test_garbled_run_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "plus.dat")
    write_run(tmp_path / "minus.dat", pattern(1))
    with pytest.raises(WaveError, match="garbled"):
        modulator.figures(str(tmp_path), 1.2)


def test_truncated_run_fails(tmp_path):
    shutil.copy(CASES / "truncated.dat", tmp_path / "plus.dat")
    write_run(tmp_path / "minus.dat", pattern(1))
    with pytest.raises(WaveError, match="rising clock edges"):
        modulator.figures(str(tmp_path), 1.2)


def test_main_exits_non_zero_without_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert modulator.main(["modulator", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_mismatch_sample_is_told_by_the_seed(monkeypatch):
    from cacus import modulator_bench
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not modulator_bench.mismatch_sample()
    monkeypatch.setenv("SIGNOFF_SEED", "10001")
    assert modulator_bench.mismatch_sample()


def test_transistors_only_leaves_the_model_out(tmp_path, monkeypatch):
    from cacus import modulator_bench
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    seen = {}

    def runs(deck, folder, header, netlist, vdd, compared=True):
        seen["compared"] = compared
        raise WaveError("stop here")

    monkeypatch.setattr(modulator_bench, "compose", lambda *arguments, **keywords: "deck")
    monkeypatch.setattr(modulator_bench, "runs_and_characterization", runs)
    assert modulator_bench.main(["--transistors-only"]) == 1
    assert seen["compared"] is False
    assert modulator_bench.main([]) == 1
    assert seen["compared"] is True
    with pytest.raises(SystemExit):
        modulator_bench.main(["--bogus"])


def clock_line(deck):
    lines = [line for line in open(deck).read().splitlines() if line.lower().startswith("vclk ")]
    assert len(lines) == 1, f"{deck}: {len(lines)} clock sources"
    return lines[0]


def run_clock(folder, line, clocks):
    """The deck's clock source alone on a resistor, with steps of up to 10 ns between its corners."""
    deck = folder / "clock.sp"
    stop = FIRST_EDGE + clocks * PERIOD
    deck.write_text(f"clock\n.param vdd={VDD} period={PERIOD}\n{line}\nRload ck 0 1k\n"
                    f".control\ntran 1n {stop:.6g} 0 10n\nwrdata clock.dat v(ck)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True, capture_output=True)
    data = np.loadtxt(folder / "clock.dat")
    return data[:, 0], data[:, 1]


@pytest.mark.parametrize("bench", CLOCKED_DECKS)
def test_clock_corners_are_time_points(tmp_path, bench):
    clocks = 40
    time, _ = run_clock(tmp_path, clock_line(ROOT / "benches" / bench), clocks)
    corners = FIRST_EDGE + np.add.outer(PERIOD * np.arange(clocks), CLOCK_CORNERS).ravel()
    after = np.clip(np.searchsorted(time, corners), 1, time.size - 1)
    distance = np.minimum(np.abs(time[after] - corners), np.abs(time[after - 1] - corners))
    assert distance.max() < 1e-13


@pytest.mark.parametrize("bench", CLOCKED_DECKS)
def test_clock_is_the_pulse_it_replaces(tmp_path, bench):
    clocks = 40
    time, value = run_clock(tmp_path, clock_line(ROOT / "benches" / bench), clocks)
    table = {"time": time, "clk": value}
    rising = modulator.rising_edges(table, VDD)
    assert rising == pytest.approx(FIRST_EDGE + 0.5e-9 + PERIOD * np.arange(clocks), abs=1e-12)
    falling = np.setdiff1d(crossings(time, value, VDD / 2), rising)
    assert falling == pytest.approx(FIRST_EDGE + PERIOD / 2 + 0.5e-9 + PERIOD * np.arange(clocks), abs=1e-12)
    assert value.max() == pytest.approx(VDD) and value.min() == pytest.approx(0.0, abs=1e-12)
    assert np.all(value[time < FIRST_EDGE] == 0.0)
