import numpy as np
import pytest

from cacus import lfsr, modulator2_bench as bench
from cacus.waves import WaveError
from synthetic import VDD, bitstream, clock, timeline

CLOCKS = bench.SETTLE_CLOCKS + bench.MEAN_CLOCKS + 8


def write_run(path, bits, dither, idd=-70e-6, v2=0.1):
    time = timeline(len(bits))
    retimed = bitstream(time, dither)
    columns = [clock(time), bitstream(time, bits), VDD - bitstream(time, bits), np.full_like(time, idd),
               retimed, VDD - retimed, np.full_like(time, 0.6), np.full_like(time, 0.6),
               np.full_like(time, 0.6 + v2 / 2), np.full_like(time, 0.6 - v2 / 2)]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def test_mean_adds_the_dither_back(tmp_path):
    # three ones in four give y = 0.5; the dither adds g d, with d = +1 on every clock
    bits = ([1, 1, 1, 0] * CLOCKS)[:CLOCKS]
    dither = np.ones(CLOCKS, dtype=int)
    write_run(tmp_path / "plus.dat", bits, dither, idd=-71e-6, v2=-0.2)
    run = bench.half_scale_run(str(tmp_path / "plus.dat"), VDD, dither)
    assert run["mean_fs"] == pytest.approx(0.5 + 1 / 8)
    assert run["idd_ua"] == pytest.approx(71.0)
    assert run["v2_peak_v"] == pytest.approx(0.2)


def test_complemented_dither_mirrors_the_mean(tmp_path):
    dither = lfsr.sequence(CLOCKS)
    bits = ([1, 1, 1, 0] * CLOCKS)[:CLOCKS]
    write_run(tmp_path / "plus.dat", bits, dither)
    write_run(tmp_path / "minus.dat", [1 - bit for bit in bits], 1 - dither)
    plus = bench.half_scale_run(str(tmp_path / "plus.dat"), VDD, dither)["mean_fs"]
    minus = bench.half_scale_run(str(tmp_path / "minus.dat"), VDD, 1 - dither)["mean_fs"]
    assert plus == pytest.approx(-minus)
    assert plus != pytest.approx(0.5)


def test_dither_slip_is_refused(tmp_path):
    dither = lfsr.sequence(CLOCKS)
    write_run(tmp_path / "plus.dat", [1, 0] * (CLOCKS // 2), np.roll(dither, 1))
    with pytest.raises(WaveError, match="retimed dither differs"):
        bench.half_scale_run(str(tmp_path / "plus.dat"), VDD, dither)


def test_short_or_missing_run_fails(tmp_path):
    dither = lfsr.sequence(CLOCKS)
    write_run(tmp_path / "plus.dat", [1, 0] * 100, dither[:200])
    with pytest.raises(WaveError, match="rising clock edges"):
        bench.half_scale_run(str(tmp_path / "plus.dat"), VDD, dither)
    with pytest.raises(WaveError, match="no such file"):
        bench.half_scale_run(str(tmp_path / "missing.dat"), VDD, dither)


def test_run_include_sets_the_input_sign_and_the_dither_state(tmp_path):
    dither = 1 - lfsr.sequence(16)
    path = tmp_path / "run.sp"
    bench.write_run(str(path), -1, 1, dither, VDD, 244.140625e-9)
    lines = path.read_text().splitlines()
    assert lines[0] == ".param polarity=-1 first_bit=1"
    assert lines[1].startswith("Vdith dith_source 0 pwl(0 ")
    assert f"v(xdut.xretime.ds)={dither[0] * VDD:g}" in lines[2]


def test_each_run_has_its_own_include_and_waveform(tmp_path):
    deck = tmp_path / "modulator2.sp"
    deck.write_text(open(bench.DECK).read())
    paths = [bench.run_deck(str(deck), name) for name, *_ in bench.RUNS]
    for (name, *_), path in zip(bench.RUNS, paths):
        text = open(path).read()
        assert f".include modulator2_run_{name}.sp" in text
        assert f"wrdata {name}.dat" in text
        assert "modulator2_run.sp" not in text and "modulator2.dat" not in text


def test_a_deck_without_its_include_is_refused(tmp_path):
    deck = tmp_path / "modulator2.sp"
    deck.write_text("title\n.control\nwrdata modulator2.dat v(a)\n.endc\n.end\n")
    with pytest.raises(WaveError, match="modulator2_run.sp"):
        bench.run_deck(str(deck), "plus")


def test_model_is_compared_at_typical_alone(monkeypatch):
    from cacus import modulator2_bench
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert modulator2_bench.compared_here()
    monkeypatch.setenv("SIGNOFF_SEED", "10001")
    assert not modulator2_bench.compared_here()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    assert not modulator2_bench.compared_here()
