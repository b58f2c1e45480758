import pytest

from cacus import idle_bench
from cacus.waves import WaveError
from synthetic import write_run

CLOCKS = idle_bench.SETTLE_CLOCKS + idle_bench.MEAN_CLOCKS + 1
DECK = "title\n.control\ntran 1n 70.8u 0 10n\nreset\ntran 1n 70.8u 0 10n\n.endc\n"


def test_both_transients_are_lengthened(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(DECK)
    idle_bench.lengthen(path, 1000)
    lines = [line for line in path.read_text().splitlines() if line.startswith("tran")]
    assert lines == ["tran 1n 0.000244485 0 10n"] * 2


def test_the_real_deck_is_lengthened(tmp_path):
    path = tmp_path / "modulator.sp"
    path.write_text(open(idle_bench.DECK).read())
    idle_bench.lengthen(path, 1000)
    lines = [line for line in path.read_text().splitlines() if line.startswith("tran")]
    assert len(lines) == 2 and all(line.startswith("tran 1n 0.000244485 0 ") for line in lines)


def test_a_deck_with_one_transient_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\ntran 1n 70.8u 0 2n\n")
    with pytest.raises(WaveError, match="1 transient lines, expected two"):
        idle_bench.lengthen(path, 1000)


def test_mean_over_the_long_window(tmp_path):
    bits = ([1, 0] * (CLOCKS // 2 + 1))[:CLOCKS]
    bits[idle_bench.SETTLE_CLOCKS + 11] = 1
    bits[idle_bench.SETTLE_CLOCKS + 21] = 1
    write_run(tmp_path / "run.dat", bits)
    expected = 2 * (idle_bench.MEAN_CLOCKS / 2 + 2) / idle_bench.MEAN_CLOCKS - 1
    assert idle_bench.transistor_mean(tmp_path / "run.dat", 1.2) == pytest.approx(expected)


def test_a_short_run_fails(tmp_path):
    write_run(tmp_path / "run.dat", [1, 0] * 200)
    with pytest.raises(WaveError, match="too few"):
        idle_bench.transistor_mean(tmp_path / "run.dat", 1.2)
