import os
import numpy as np
import pytest

from cacus import characterize as ch
from cacus.waves import WaveError

K = {"K1": 55e-6, "K2": 2e-6, "K3": -400e-6, "K4": 0.0, "K5": 0.0, "K6": 0.0, "K7": 0.0}


def write_sweep(path, vin, ip, in_):
    np.savetxt(path, np.column_stack([vin, ip, vin, in_]))


# v/i transfer

def test_fit_recovers_the_polynomial():
    vin = np.linspace(-0.16, 0.16, 65)
    current = 30e-9 + ch.polynomial_current(K, vin)
    terms = ch.fit_transfer(vin, current)
    assert terms["K1"] == pytest.approx(55e-6, rel=1e-6)
    assert terms["K2"] == pytest.approx(2e-6, rel=1e-4)
    assert terms["K3"] == pytest.approx(-400e-6, rel=1e-4)
    assert abs(terms["K5"]) < 1e-6


def test_fit_refuses_a_falling_curve():
    vin = np.linspace(-0.16, 0.16, 65)
    with pytest.raises(WaveError, match="falls"):
        ch.fit_transfer(vin, -ch.polynomial_current(K, vin))


def test_fit_refuses_a_curve_it_cannot_follow():
    vin = np.linspace(-0.16, 0.16, 65)
    current = ch.polynomial_current(K, vin) + 1e-6 * (vin > 0.1)
    with pytest.raises(WaveError, match="misses"):
        ch.fit_transfer(vin, current)


def test_fit_refuses_too_few_or_bad_points():
    with pytest.raises(WaveError, match="too few"):
        ch.fit_transfer(np.linspace(-0.1, 0.1, 10), np.linspace(-1e-6, 1e-6, 10))
    vin = np.linspace(-0.16, 0.16, 65)
    current = ch.polynomial_current(K, vin)
    current[3] = np.nan
    with pytest.raises(WaveError):
        ch.fit_transfer(vin, current)


def test_vi_over_idac_at_half_scale(tmp_path):
    # a tanh pair of 4.16 uA at 70 mV, read by two ammeters on a 20 uA common mode, with the
    # dac's 8 uA moving 8 uA out of one ammeter and into the other
    vin = np.linspace(-0.16, 0.16, 65)
    signal = 4.16e-6 * np.tanh(vin / 0.1) / np.tanh(0.7)
    write_sweep(tmp_path / "vi_sweep.dat", vin, 20e-6 + signal / 2, 20e-6 - signal / 2)
    swept, current = ch.read_sweep(str(tmp_path / "vi_sweep.dat"))
    terms = ch.fit_transfer(swept, current)
    idac = ch.dac_current(into_foldp=8e-6, into_foldn=-8e-6)
    assert idac == pytest.approx(8e-6)
    assert ch.polynomial_current(terms, 0.07) / idac == pytest.approx(0.52, abs=0.002)


def test_operating_transfer_is_the_mean_of_both_dac_sides(tmp_path):
    # each side carries the dac's 8 uA and an input-dependent share that the split state never shows
    vin = np.linspace(-0.16, 0.16, 65)
    signal = ch.polynomial_current(K, vin)
    share = 1.3e-6 * vin
    write_sweep(tmp_path / "vi_sweep_p.dat", vin, 20e-6 + (signal + share) / 2 + 4e-6, 20e-6 - (signal + share) / 2 - 4e-6)
    write_sweep(tmp_path / "vi_sweep_n.dat", vin, 20e-6 + (signal + share) / 2 - 4e-6, 20e-6 - (signal + share) / 2 + 4e-6)
    swept, current = ch.operating_transfer(str(tmp_path))
    assert np.allclose(swept, vin)
    assert np.allclose(current, signal + share, rtol=0, atol=1e-12)


def test_operating_transfer_refuses_unequal_sweeps(tmp_path):
    vin = np.linspace(-0.16, 0.16, 65)
    write_sweep(tmp_path / "vi_sweep_p.dat", vin, vin, -vin)
    with pytest.raises(WaveError, match="no such file"):
        ch.operating_transfer(str(tmp_path))
    write_sweep(tmp_path / "vi_sweep_n.dat", vin[:-1], vin[:-1], -vin[:-1])
    with pytest.raises(WaveError, match="differ"):
        ch.operating_transfer(str(tmp_path))


def test_dac_current_refuses_swapped_sides():
    with pytest.raises(WaveError):
        ch.dac_current(into_foldp=-8e-6, into_foldn=8e-6)


def test_sweep_file_garbled(tmp_path):
    path = tmp_path / "vi_sweep.dat"
    path.write_text("-0.16 1e-6 -0.16\n-0.155 1e-6 -0.155 2e-6\n")
    with pytest.raises(WaveError):
        ch.read_sweep(str(path))
    with pytest.raises(WaveError, match="no such file"):
        ch.read_sweep(str(tmp_path / "missing.dat"))


# integrator

def impedance_curves(resistance, capacitance, gm=53e-6):
    frequency = np.logspace(3, 5, 9)
    held = np.full(frequency.size, gm, dtype=complex)
    free = gm * resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
    return frequency, held, free


def test_integrator_impedance():
    resistance, capacitance = ch.integrator_impedance(*impedance_curves(7e6, 21.6e-12))
    assert resistance == pytest.approx(7e6, rel=1e-6)
    assert capacitance == pytest.approx(21.6e-12, rel=1e-6)


def test_integrator_impedance_refuses_swapped_curves():
    frequency, held, free = impedance_curves(7e6, 21.6e-12)
    with pytest.raises(WaveError, match="negative"):
        ch.integrator_impedance(frequency, free, held)


def test_integrator_impedance_refuses_a_moving_capacitance():
    frequency, held, free = impedance_curves(7e6, 21.6e-12)
    free = free / (1 + 1j * frequency / 1e5)
    with pytest.raises(WaveError, match="moves"):
        ch.integrator_impedance(frequency, held, free)


def test_integrator_impedance_needs_the_band():
    frequency, held, free = impedance_curves(7e6, 21.6e-12)
    with pytest.raises(WaveError, match="fewer than two"):
        ch.integrator_impedance(frequency * 100, held, free)


def test_swing_in_either_order():
    assert ch.swing(-0.86, 0.85) == (-0.86, 0.85)
    with pytest.raises(WaveError):
        ch.swing(0.85, -0.86)


def test_offset_sign():
    # the servo needs +0.3 mV at the input to null, so the circuit acts as if -0.3 mV were added
    assert ch.input_offset(0.3) == pytest.approx(-0.3e-3)
    assert ch.input_offset(-0.2) == pytest.approx(0.2e-3)


# comparator

VDD = 1.2
PERIOD = ch.CLOCK_PERIOD


def latch_table(steps, offset, td_1mv, td_slope, start=0):
    """Clock, q and qb with 1 ns clock edges and the bit set after a log-law delay."""
    edges = ch.COMPARATOR_FIRST_EDGE + np.arange(len(steps)) * PERIOD
    decisions = (np.asarray(steps) > offset).astype(int)
    delays = td_1mv - td_slope * np.log(np.abs(np.asarray(steps) - offset) / 1e-3)
    time = np.arange(0.0, edges[-1] + PERIOD, 5e-12)
    phase = (time - edges[0] + 0.5e-9) % PERIOD
    clk = np.where(time < edges[0] - 0.5e-9, 0.0,
                   np.clip(np.minimum(phase, PERIOD / 2 + 1e-9 - phase) / 1e-9, 0, 1) * VDD)
    q = np.full(time.size, VDD * start)
    for edge, decision, delay in zip(edges, decisions, delays):
        after = time >= edge + delay
        q[after] = VDD * decision
    q = np.convolve(np.pad(q, (10, 10), mode="edge"), np.ones(21) / 21, mode="valid")
    return {"time": time, "clk": clk, "q": q, "qb": VDD - q}, decisions, delays


def test_comparator_delays_and_fit():
    steps = ch.comparator_steps()
    table, decisions, delays = latch_table(steps, 0.3e-3, 2.0e-9, 0.15e-9)
    read_decisions, read_delays = ch.comparator_delays(table, VDD, steps)
    assert list(read_decisions) == list(decisions)
    measured = np.isfinite(read_delays)
    assert measured.sum() >= 16
    assert np.allclose(read_delays[measured], delays[measured], atol=5e-12)
    fit = ch.fit_delay(steps, read_decisions, read_delays)
    assert fit["V_OS"] == pytest.approx(0.3e-3, abs=0.03e-3)
    assert fit["TD_1MV"] == pytest.approx(2.0e-9, rel=0.01)
    assert fit["TD_SLOPE"] == pytest.approx(0.15e-9, rel=0.03)
    assert fit["TD_MIN"] == pytest.approx(np.nanmin(read_delays))
    assert fit["TD_MIN"] < fit["TD_1MV"] < fit["TD_MAX"] <= PERIOD / 2


def test_fit_offset_of_either_sign():
    steps = ch.comparator_steps()
    for offset in (0.3e-3, -0.3e-3):
        decisions = (steps > offset).astype(int)
        delays = 2e-9 - 0.15e-9 * np.log(np.abs(steps - offset) / 1e-3)
        fit = ch.fit_delay(steps, decisions, delays)
        assert fit["V_OS"] == pytest.approx(offset, abs=0.02e-3)


def test_fit_delay_least_delay_in_either_order():
    steps = ch.comparator_steps()
    decisions = (steps > 0).astype(int)
    delays = 2e-9 - 0.15e-9 * np.log(np.abs(steps) / 1e-3)
    forward = ch.fit_delay(steps, decisions, delays)
    backward = ch.fit_delay(steps[::-1], decisions[::-1], delays[::-1])
    assert forward["TD_MIN"] == pytest.approx(delays.min())
    assert backward["TD_MIN"] == pytest.approx(delays.min())


def test_fit_delay_refuses_decisions_against_the_input():
    steps = ch.comparator_steps()
    decisions = (steps < 0).astype(int)
    delays = 2e-9 - 0.15e-9 * np.log(np.abs(steps) / 1e-3)
    with pytest.raises(WaveError, match="decisions"):
        ch.fit_delay(steps, decisions, delays)


def test_fit_delay_refuses_a_rising_delay():
    steps = ch.comparator_steps()
    decisions = (steps > 0).astype(int)
    delays = 2e-9 + 0.15e-9 * np.log(np.abs(steps) / 1e-3)
    with pytest.raises(WaveError, match="does not fall"):
        ch.fit_delay(steps, decisions, delays)


def test_comparator_undecided_latch_fails():
    steps = ch.comparator_steps()
    table, _, _ = latch_table(steps, 0.0, 2.0e-9, 0.15e-9)
    table["qb"] = table["q"].copy()
    with pytest.raises(WaveError, match="q equals qb"):
        ch.comparator_delays(table, VDD, steps)


def test_comparator_missing_clocks_fail():
    steps = ch.comparator_steps()
    table, _, _ = latch_table(steps, 0.0, 2.0e-9, 0.15e-9)
    with pytest.raises(WaveError, match="rising clock edges"):
        ch.comparator_delays(table, VDD, np.concatenate([steps, steps]))


def test_steps_file(tmp_path):
    steps = ch.comparator_steps()
    ch.write_steps(str(tmp_path / "steps.sp"), steps)
    text = (tmp_path / "steps.sp").read_text()
    assert text.startswith("Vstep step 0 pwl(")
    values = np.array(text[text.index("(") + 1:text.rindex(")")].split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    at_edges = np.interp(ch.COMPARATOR_FIRST_EDGE + np.arange(len(steps)) * PERIOD, values[:, 0], values[:, 1])
    assert np.allclose(at_edges, steps)


# figures printed by the decks

def test_read_figures():
    values = ch.read_figures("vos_mv = -0.125\nnoise\nvout_dac_n_v = -8.6e-01\n")
    assert values == {"vos_mv": -0.125, "vout_dac_n_v": -0.86}
    with pytest.raises(WaveError, match="unreadable"):
        ch.read_figures("vos_mv = nope\n")
    with pytest.raises(WaveError, match="printed no"):
        ch.needed(values, "vos_mv", "vout_dac_p_v")


# decks

def test_compose_puts_the_corner_and_cells_first(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title line\n.include circuits/cacus_modulator.spice\nR1 a 0 1k\n.end\n")
    path = ch.compose(str(template), str(tmp_path / ".."), "/h/header.spice", "/n/cells.spice", modulator=True)
    lines = open(path).read().splitlines()
    assert lines[:4] == ["title line", ".include /h/header.spice", ".include /n/cells.spice",
                         f".include {ch.MODULATOR}"]
    assert "circuits/cacus_modulator.spice" not in "\n".join(lines[4:])


def test_run_reads_figures_and_fails_on_errors(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb_v = v(b)\n"
                    "echo \"vb_v = $&vb_v\"\n.endc\n.end\n")
    assert ch.run_ngspice(str(good), str(tmp_path))["vb_v"] == pytest.approx(0.75)
    bad = tmp_path / "bad.sp"
    bad.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\ntran 1n 10n\n"
                   "wrdata out.dat v(nowhere)\n.endc\n.end\n")
    with pytest.raises(WaveError, match="bad.sp"):
        ch.run_ngspice(str(bad), str(tmp_path))


# dac lag

def dac_step_table(lag_rise, lag_fall, idac=7.4e-6, tau=20e-9):
    """Folded current that follows the dac drive through a delay and a first-order settling."""
    time = np.arange(0.0, 420e-9, 0.1e-9)
    d = np.interp(time, [0, 20e-9, 21e-9, 220e-9, 221e-9, 420e-9], [0, 0, VDD, VDD, 0, 0])
    current = np.full(time.size, idac)
    for edge, lag, start, end in ((20.5e-9, lag_rise, idac, -idac), (220.5e-9, lag_fall, -idac, idac)):
        delay = lag - tau
        after = time >= edge + delay
        current[after] = end + (start - end) * np.exp(-(time[after] - edge - delay) / tau)
    return {"time": time, "ip": 20e-6 + current / 2, "in": 20e-6 - current / 2, "d": d}


def test_dac_lag():
    assert ch.dac_lag(dac_step_table(27e-9, 27e-9), VDD, 7.4e-6) == pytest.approx(27e-9, rel=0.01)


def test_dac_lag_is_the_mean_in_either_order():
    assert ch.dac_lag(dac_step_table(25e-9, 30e-9), VDD, 7.4e-6) == pytest.approx(27.5e-9, rel=0.01)
    assert ch.dac_lag(dac_step_table(30e-9, 25e-9), VDD, 7.4e-6) == pytest.approx(27.5e-9, rel=0.01)


def test_dac_lag_refuses_a_wrong_current_or_drive():
    with pytest.raises(WaveError, match="moves by"):
        ch.dac_lag(dac_step_table(27e-9, 27e-9), VDD, 3.7e-6)
    table = dac_step_table(27e-9, 27e-9)
    table["d"] = np.zeros_like(table["d"])
    with pytest.raises(WaveError, match="crosses"):
        ch.dac_lag(table, VDD, 7.4e-6)


def test_retimed_drive_adds_clkd_flipflop_and_lag():
    retime = {"clkd_ns": 9.0, "flipflop_ns": 0.4, "capture_ns": 9.6}
    with pytest.raises(WaveError, match="out of order"):
        ch.retimed_drive(retime, 27e-9, 3e-9)
    retime["capture_ns"] = 8.7
    drive = ch.retimed_drive(retime, 27e-9, 3e-9)
    assert drive["T_DAC"] == pytest.approx(36.4e-9)
    assert drive["T_CAPTURE"] == pytest.approx(8.7e-9)


def test_retimed_drive_refuses_a_capture_before_the_slowest_decision():
    retime = {"clkd_ns": 9.0, "flipflop_ns": 0.4, "capture_ns": 8.7}
    with pytest.raises(WaveError, match="slowest"):
        ch.retimed_drive(retime, 27e-9, 8.8e-9)
    with pytest.raises(WaveError, match="half a clock"):
        ch.retimed_drive(retime, 200e-9, 3e-9)


def test_dither_current_is_an_eighth_of_the_dac():
    assert ch.dither_current(8e-6, 1.0) == pytest.approx(1e-6)
    assert ch.dither_current(8e-6, 1.01) == pytest.approx(1.01e-6)
    with pytest.raises(WaveError):
        ch.dither_current(8e-6, 8.0)
    with pytest.raises(WaveError):
        ch.dither_current(8e-6, -1.0)


def fake_ngspice(tmp_path, stops):
    """An ngspice stand-in that stops with a time step too small while the deck's options hold reltol=1e-4."""
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\n"
                      f"if grep -q '^.options.*reltol=1e-4' \"$2\" && [ {int(stops)} = 1 ]; then\n"
                      "  echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-05'; exit 1\n"
                      "fi\n"
                      "echo 'span_fs = 1.0'\n")
    script.chmod(0o755)
    return script


def test_transient_reruns_at_the_tight_tolerance_after_a_stop(tmp_path, monkeypatch):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n* reltol=1e-4 in a comment stays\n.options method=gear reltol=1e-4 klu\n.end\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    fake_ngspice(tmp_path, stops=True)
    figures, reruns = ch.run_transient(str(deck), str(tmp_path))
    assert figures == {"span_fs": 1.0} and reruns == 1
    assert ".options method=gear reltol=1e-5 klu\n" in deck.read_text()
    assert "* reltol=1e-4 in a comment stays" in deck.read_text()
    assert "Timestep too small" in (tmp_path / "run_stopped.log").read_text()
    assert "Timestep" not in (tmp_path / "run.log").read_text()


def test_transient_without_a_stop_keeps_the_loose_tolerance(tmp_path, monkeypatch):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.options method=gear reltol=1e-4 klu\n.end\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    fake_ngspice(tmp_path, stops=False)
    assert ch.run_transient(str(deck), str(tmp_path)) == ({"span_fs": 1.0}, 0)
    assert "reltol=1e-4" in deck.read_text()
    assert not (tmp_path / "run_stopped.log").exists()


def stopping_run(tmp_path, monkeypatch, tolerance, message):
    """A deck at the given tolerance, and an ngspice on the path that prints message and fails."""
    deck = tmp_path / "run.sp"
    deck.write_text(f"title\n.options method=gear {tolerance} klu\n.end\n")
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{message}'\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    return deck


def test_transient_stop_at_the_tight_tolerance_fails(tmp_path, monkeypatch):
    deck = stopping_run(tmp_path, monkeypatch, "reltol=1e-5", "doAnalyses: TRAN:  Timestep too small; time = 1e-05")
    with pytest.raises(WaveError, match="Timestep too small"):
        ch.run_transient(str(deck), str(tmp_path))


def test_second_stop_after_the_rerun_fails(tmp_path, monkeypatch):
    deck = stopping_run(tmp_path, monkeypatch, "reltol=1e-4", "doAnalyses: TRAN:  Timestep too small; time = 1e-05")
    with pytest.raises(WaveError, match="Timestep too small"):
        ch.run_transient(str(deck), str(tmp_path))
    assert "reltol=1e-5" in deck.read_text()


def test_other_failures_are_not_rerun(tmp_path, monkeypatch):
    deck = stopping_run(tmp_path, monkeypatch, "reltol=1e-4", "Error: no such vector v(x)")
    with pytest.raises(WaveError, match="no such vector"):
        ch.run_transient(str(deck), str(tmp_path))
    assert "reltol=1e-4" in deck.read_text()


def test_decisions_take_the_settled_level_after_a_glitch():
    # q rises part way, falls back and qb stays high: a zero, where the delay reading refuses the glitch
    time = np.linspace(0, 2 * PERIOD, 4001)
    edge = 100e-9
    clk = np.where((time >= edge) & ((time - edge) % PERIOD < PERIOD / 2), VDD, 0.0)
    q = np.where((time > edge + 1e-9) & (time < edge + 2e-9), 0.8 * VDD, 0.0)
    table = {"time": time, "clk": clk, "q": q, "qb": np.full_like(time, VDD)}
    assert list(ch.comparator_decisions(table, VDD, 1)) == [0]
    with pytest.raises(WaveError, match="more than once"):
        ch.comparator_delays(table, VDD, [0.001])


def test_settle_clocks_give_no_delay():
    # the same glitch on the first clock is the latch leaving its operating point, and is not read
    time = np.linspace(0, 2 * PERIOD, 4001)
    edge = 100e-9
    clk = np.where((time >= edge) & ((time - edge) % PERIOD < PERIOD / 2), VDD, 0.0)
    q = np.where((time > edge + 1e-9) & (time < edge + 2e-9), 0.8 * VDD, 0.0)
    table = {"time": time, "clk": clk, "q": q, "qb": np.full_like(time, VDD)}
    decisions, delays = ch.comparator_delays(table, VDD, [0.001], settle=1)
    assert list(decisions) == [0] and np.isnan(delays[0])


def test_steps_about_a_center():
    steps = ch.comparator_steps(0.03)
    assert np.allclose(steps - 0.03, ch.comparator_steps())


def test_next_center_from_a_bracket():
    steps = ch.comparator_steps()[len(ch.COMPARATOR_SETTLE_MV):]
    offset = 0.03
    decisions = (steps > offset).astype(int)
    low, high = ch.decision_bracket(steps, decisions)
    assert low < offset < high
    center = ch.next_center(low, high)
    assert low < center < high
    # centred again, every magnitude above the distance to the offset toggles the bit
    again = ch.comparator_steps(center)[len(ch.COMPARATOR_SETTLE_MV):]
    toggled = np.abs(again - center) > abs(offset - center)
    assert toggled.sum() >= ch.COMPARATOR_MEASURED


def test_next_center_with_one_side_open():
    assert ch.next_center(-np.inf, 0.02) == pytest.approx(0.02 - 1e-3 * max(ch.COMPARATOR_STEPS_MV))
    assert ch.next_center(0.02, np.inf) == pytest.approx(0.02 + 1e-3 * max(ch.COMPARATOR_STEPS_MV))
    with pytest.raises(WaveError, match="no decision"):
        ch.next_center(-np.inf, np.inf)


def test_split_runs_cuts_the_control_block_at_its_first_alterparam(tmp_path):
    deck = tmp_path / "modulator.sp"
    deck.write_text("title\nR1 a 0 1\n.control\ntran 1n 1u\necho \"a = 1\"\n* second run\n"
                    "alterparam polarity=-1\nalterparam first_bit=1\nreset\ntran 1n 1u\necho \"b = 2\"\n.endc\n.end\n")
    first, second = ch.split_runs(str(deck))
    one = open(first).read().splitlines()
    two = open(second).read().splitlines()
    assert one == ["title", "R1 a 0 1", ".control", "tran 1n 1u", "echo \"a = 1\"", "* second run", ".endc", ".end"]
    assert two == ["title", "R1 a 0 1", ".control", "alterparam polarity=-1", "alterparam first_bit=1", "reset",
                   "tran 1n 1u", "echo \"b = 2\"", ".endc", ".end"]


def test_split_runs_needs_a_second_run(tmp_path):
    deck = tmp_path / "modulator.sp"
    deck.write_text("title\n.control\ntran 1n 1u\n.endc\n.end\n")
    with pytest.raises(WaveError, match="alterparam"):
        ch.split_runs(str(deck))


def test_the_real_modulator_deck_splits_into_two_runs(tmp_path):
    deck = tmp_path / "modulator.sp"
    deck.write_text(open(os.path.join(ch.ROOT, "benches", "modulator.sp")).read())
    first, second = (open(path).read() for path in ch.split_runs(str(deck)))
    assert "plus.dat" in first and "minus.dat" not in first
    assert "minus.dat" in second and "plus.dat" not in second
    assert first.count("tran ") == second.count("tran ") == 1


@pytest.mark.parametrize("bench", ["modulator.sp", "modulator2.sp"])
def test_the_real_decks_can_be_run_again_at_the_tight_setting(bench):
    text = open(os.path.join(ch.ROOT, "benches", bench)).read()
    options = [line for line in text.splitlines() if line.lower().startswith(".options")]
    assert len(options) == 1 and options[0].count(ch.LOOSE_TOLERANCE) == 1


def test_transients_side_by_side_keep_their_order(tmp_path, monkeypatch):
    decks = []
    for name in ("one", "two"):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"title\n* {name}\n.options method=gear reltol=1e-4 klu\n.end\n")
        decks.append(str(deck))
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\nif grep -q one \"$2\"; then sleep 0.2; echo 'a = 1'; else echo 'a = 2'; fi\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    assert ch.run_transients(decks, str(tmp_path)) == [({"a": 1.0}, 0), ({"a": 2.0}, 0)]
