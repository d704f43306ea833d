import re

import numpy as np
import pytest

from astriq import MeasurementError
from astriq.iftone import if_frequency_error, iq_phase_error_deg, purity_db, worst_purity_db
from astriq import receiver
from astriq.receiver import (FIGURE_START, FINAL_START, IF_HZ, IF_SAVES, KICK_RMS, KICK_STEP, LONG_STOP, QUADRATURE_STOP,
                             SETTLE_STOP, SETTLED_START, SETTLED_STOP, SHORT_START, SHORT_STOP, Point, Run,
                             available_amplitude, deck, downconversion, long_run, simulate, tone_amplitude, top_level,
                             trim_receiver, window_lo)
from astriq.trim import MIN_PERIODS, check_reading, read_cells
from signals import F_LO, IF_AMPLITUDE, RF_AMPLITUDE, lo_record, long_record, uneven_time


@pytest.fixture
def point(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return Point(header, netlist, tmp_path, 1.62, -20.0, "ss")


# RF AMPLITUDE

def test_tone_amplitude_known():
    t = uneven_time(20e-9, 40000)
    v = 0.3 + 2e-3 * np.cos(2 * np.pi * 2.45e9 * t + 0.7) + 1e-3 * np.cos(2 * np.pi * 40e6 * t)
    assert tone_amplitude(t, v, 2.45e9, start=5e-9) == pytest.approx(2e-3, rel=2e-3)


def test_tone_amplitude_other_frequency_is_not_taken():
    t = uneven_time(20e-9, 40000)
    v = 2e-3 * np.cos(2 * np.pi * 2.45e9 * t)
    assert tone_amplitude(t, v, 2.0e9, start=5e-9) < 2e-4


@pytest.mark.parametrize("frequency", [0.0, -1e9, np.nan])
def test_tone_amplitude_bad_frequency(frequency):
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasurementError):
        tone_amplitude(t, np.sin(t), frequency)


def test_tone_amplitude_short_window():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasurementError):
        tone_amplitude(t, np.sin(2 * np.pi * 1e8 * t), 1e8, start=5e-9)


# DECK

def test_top_level_has_no_includes():
    text = top_level()
    assert ".subckt astriq_rx" in text
    assert not re.search(r"(?im)^\s*\.inc", text)


def test_deck_code_bits(point):
    text = deck(point, Run("trim_code37", code=37))
    levels = dict(re.findall(r"(?m)^vtrim(\d) \S+ 0 \{(\d)\*vdd\}", text))
    assert [int(levels[str(bit)]) for bit in range(6)] == [1, 0, 1, 0, 0, 1]


@pytest.mark.parametrize("code", [-1, 64])
def test_deck_code_out_of_range(point, code):
    with pytest.raises(MeasurementError):
        deck(point, Run("bad", code=code))


def test_deck_nominal_after_header(point):
    text = deck(point, Run("nominal", nominal=True))
    assert text.index(".temp 27") > text.index(str(point.header))
    assert text.index(".param vdd=1.8") < text.index(str(point.netlist))
    assert ".temp" not in deck(point, Run("corner"))


def test_deck_guesses_the_one_shot_outputs(point):
    guess = [line for line in deck(point, Run("guess")).splitlines() if line.startswith(".nodeset")]
    assert guess == [".nodeset v(xdut.xcore.pulse)=0 v(xdut.xcore.bypass)=0 v(xdut.xcore.bypass_n)={vdd}"]


def test_deck_rf_source(point):
    text = deck(point, Run("rf", rf_hz=2.45e9, rf_volts=4e-3))
    assert "sin(0 0.004 2450000000.0)" in text
    assert "rrf rf_drive rf_in 50.0" in text
    assert "cpad rf_in 0 2e-13" in text


def test_noise_kick_is_seeded_and_sized(point):
    first = deck(point, Run("a"))
    assert first == deck(point, Run("a"))
    values = [float(value) for value in re.findall(r"(?m)^ikick0 .*", first)[0].split()[4:-1:2]]
    assert np.std(values[1:-1]) == pytest.approx(KICK_RMS, rel=0.15)
    times = [float(value.strip("pwl(")) for value in re.findall(r"(?m)^ikick0 .*", first)[0].split()[3::2]]
    assert np.median(np.diff(times[1:])) == pytest.approx(KICK_STEP)


def test_sequence_kicks_swap(point):
    iq = re.findall(r"(?m)^ikick(\d) 0 (\S+) pulse\(0 50u (\S+)", deck(point, Run("iq", kick="iq")))
    qi = re.findall(r"(?m)^ikick(\d) 0 (\S+) pulse\(0 50u (\S+)", deck(point, Run("qi", kick="qi")))
    first_iq = min(iq, key=lambda kick: float(kick[2]))[1]
    first_qi = min(qi, key=lambda kick: float(kick[2]))[1]
    assert first_iq.endswith("lo_ip") and first_qi.endswith("lo_qp")


def test_unknown_kick(point):
    with pytest.raises(MeasurementError):
        deck(point, Run("x", kick="both"))


# SOURCE LEVEL

def test_available_amplitude():
    assert available_amplitude(-60.0) == pytest.approx(0.632456e-3, rel=1e-5)
    assert available_amplitude(-40.0) / available_amplitude(-60.0) == pytest.approx(10.0)
    assert available_amplitude(0.0, 75.0) == pytest.approx(np.sqrt(0.6))
    for level, ohms in ((np.nan, 50.0), (-60.0, 0.0), ("low", 50.0)):
        with pytest.raises(MeasurementError):
            available_amplitude(level, ohms)


def test_tone_amplitude_beside_lo_leak():
    # 1.3 beat periods, so the leak is not orthogonal to the tone over the window
    t = uneven_time(40e-9, 40000)
    v = 0.42e-3 * np.cos(2 * np.pi * 2.45e9 * t) + 0.1e-3 * np.cos(2 * np.pi * 2.41e9 * t + 1.0)
    alone = tone_amplitude(t, v, 2.45e9, start=7.5e-9)
    beside = tone_amplitude(t, v, 2.45e9, start=7.5e-9, others=(2.41e9,))
    assert beside == pytest.approx(0.42e-3, rel=1e-3)
    assert abs(alone / 0.42e-3 - 1) > 0.01
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v, 2.45e9, start=7.5e-9, others=(2.45e9,))
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v, 2.45e9, start=7.5e-9, others=(np.nan,))


# LONG RUNS

def test_quiet_and_tone_runs_differ_only_in_rf(point):
    saves = IF_SAVES + ("i(vsup)",)
    quiet = deck(point, long_run("quiet", 27, 0.85, saves)).splitlines()
    tone = deck(point, long_run("chain", 27, 0.85, saves, 2.45e9, available_amplitude(-60.0))).splitlines()
    assert len(quiet) == len(tone)
    differ = [(a, b) for a, b in zip(quiet, tone) if a != b]
    assert [a.split()[0] for a, _ in differ] == ["*", "vrf", "wrdata"]
    assert differ[1] == ("vrf rf_drive 0 0", "vrf rf_drive 0 sin(0 0.0006324555320336759 2450000000.0)")
    assert f"tran 4.000e-12 {LONG_STOP:.4e}" in "\n".join(tone)


def test_downconversion_at_minus_60_dbm():
    result = downconversion(long_record(), F_LO + IF_HZ)
    assert result.lo == pytest.approx(F_LO, rel=1e-5)
    assert result.rf_amplitude == pytest.approx(RF_AMPLITUDE, rel=1e-3)
    assert result.gain_db == pytest.approx(20 * np.log10(IF_AMPLITUDE / RF_AMPLITUDE), abs=0.02)
    for tone in (result.tone_i, result.tone_q):
        assert tone.frequency == pytest.approx(IF_HZ, abs=20e3)
        assert purity_db(tone) == pytest.approx(20 * np.log10(IF_AMPLITUDE / 20e-6), abs=0.5)
    assert iq_phase_error_deg(result.tone_i, result.tone_q) == pytest.approx(0.0, abs=0.2)


def test_downconversion_purity_counts_a_spur():
    result = downconversion(long_record(harmonic=0.0, spur=IF_AMPLITUDE / 100), F_LO + IF_HZ)
    assert worst_purity_db(result.tone_i, result.tone_q) == pytest.approx(40.0, abs=0.5)


def test_pulled_lo_shows_in_shift_and_if_error():
    # The tone pulls the LO up by 0.3 MHz, so the IF comes out at 39.7 MHz.
    quiet_lo = window_lo(long_record())
    rf_hz = quiet_lo + IF_HZ
    result = downconversion(long_record(lo_hz=F_LO + 0.3e6, rf_hz=rf_hz), rf_hz)
    assert (result.lo - quiet_lo) == pytest.approx(0.3e6, abs=20e3)
    assert result.tone_i.frequency == pytest.approx(IF_HZ - 0.3e6, abs=20e3)
    error = if_frequency_error(result.tone_i.frequency, result.tone_q.frequency, rf_hz, quiet_lo)
    assert error == pytest.approx(0.3e6, abs=20e3)


def test_long_run_readings_fail_on_bad_records():
    short = long_record(stop=LONG_STOP - 10e-9)
    with pytest.raises(MeasurementError, match="ends at"):
        window_lo(short)
    missing = long_record()
    del missing["v(if_qp)"]
    with pytest.raises(MeasurementError, match="if_qp"):
        downconversion(missing, F_LO + IF_HZ)
    garbled = long_record()
    garbled["v(rf_in)"] = garbled["v(rf_in)"].copy()
    garbled["v(rf_in)"][-100] = np.nan
    with pytest.raises(MeasurementError):
        downconversion(garbled, F_LO + IF_HZ)
    silent = long_record()
    for name in ("v(xdut.xcore.lo_ip)", "v(xdut.xcore.lo_in)"):
        silent[name] = np.full(silent["time"].size, 1.4)
    with pytest.raises(MeasurementError):
        window_lo(silent)


def test_purity_reads_an_unsettled_bias():
    # An enable transient still decaying over the fit window counts against purity.
    result = downconversion(long_record(harmonic=0.0, settle=8e-9), F_LO + IF_HZ)
    assert worst_purity_db(result.tone_i, result.tone_q) < 25.0


# RUN LENGTHS AND WINDOWS

LOWEST_LO = 1.6e9     # code 0 at ss


@pytest.mark.parametrize("stop, start", [(SHORT_STOP, SHORT_START), (SETTLED_STOP, SETTLED_START),
                                         (SETTLE_STOP, FINAL_START)], ids=["short", "settled", "final"])
def test_lo_windows_hold_enough_periods(stop, start):
    for seed in range(3):
        record = lo_record(stop, LOWEST_LO, seed=seed)
        t, v_i, v_q = receiver.lo_pair(record)
        assert check_reading(read_cells(t, v_i, v_q, start, stop), 0) == pytest.approx(LOWEST_LO, rel=1e-5)
        assert read_cells(t, v_i, v_q, start, stop).i.periods >= MIN_PERIODS


def test_short_window_needs_its_periods():
    t, v_i, v_q = receiver.lo_pair(lo_record(SHORT_STOP, 1.3e9))
    with pytest.raises(MeasurementError, match="periods"):
        check_reading(read_cells(t, v_i, v_q, SHORT_START, SHORT_STOP), 0)


def test_if_windows_hold_two_periods():
    assert (LONG_STOP - FIGURE_START) * IF_HZ == pytest.approx(2.0)
    assert FIGURE_START == pytest.approx(20e-9)
    assert QUADRATURE_STOP == pytest.approx(60e-9)
    assert SHORT_START >= 15e-9 and FINAL_START >= SETTLE_STOP - 20e-9


def wrdata_text(stop, step=1e-9):
    times = np.arange(0.0, stop + 0.5 * step, step)
    return " time v(a)\n" + "".join(f" {time:.8e} {0.1 * number:.8e}\n" for number, time in enumerate(times))


@pytest.mark.parametrize("written, fails", [(30e-9, False), (20e-9, True), (29e-9, True)])
def test_simulate_fails_on_a_record_that_ends_early(point, monkeypatch, written, fails):
    def transient(folder, name, text):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name.replace(".spice", ".txt")).write_text(wrdata_text(written))

    monkeypatch.setattr(receiver, "run_transient", transient)
    run = Run("trim_code32", SHORT_STOP)
    if fails:
        with pytest.raises(MeasurementError, match="ends at"):
            simulate(point, run)
    else:
        assert simulate(point, run)["time"][-1] == pytest.approx(SHORT_STOP)


# TRIM

def law(code):
    """An LO whose best code for 2.41 GHz is 20."""
    return F_LO * np.exp(7.5e-3 * (code - 20) + 5e-5 * ((code - 32) ** 2 - 144))


def trim_runs(monkeypatch, q_ratio=1.0):
    runs = []

    def fake(point, run):
        runs.append(run)
        code_lo = law(run.code)
        # 10 % slow before SHORT_START, so a reading that starts early is wrong
        record = lo_record(run.stop, code_lo, early=0.9 * code_lo)
        if q_ratio != 1.0:
            slow = lo_record(run.stop, q_ratio * code_lo, early=0.9 * q_ratio * code_lo)
            for name in ("v(xdut.xcore.lo_qp)", "v(xdut.xcore.lo_qn)"):
                record[name] = slow[name]
        return record

    monkeypatch.setattr(receiver, "simulate", fake)
    return runs


def test_trim_runs_every_time(point, monkeypatch):
    runs = trim_runs(monkeypatch)
    readings = {}
    first = trim_receiver(point, readings)
    assert first.code == 20
    assert first.frequency == pytest.approx(law(20), rel=1e-5)
    assert first.untrimmed_error_pct == pytest.approx(100 * (law(32) / F_LO - 1), abs=1e-3)
    assert sorted(readings) == sorted(code for code, _ in first.runs)
    assert all(run.stop == SHORT_STOP and run.nominal and run.name == f"trim_code{run.code}" for run in runs)

    count = len(runs)
    second = trim_receiver(point)
    assert len(runs) == 2 * count
    assert [run.code for run in runs[count:]] == [run.code for run in runs[:count]]
    assert second.code == first.code


def test_failed_trim_keeps_its_readings(point, monkeypatch):
    trim_runs(monkeypatch, q_ratio=1.002)
    readings = {}
    with pytest.raises(MeasurementError, match="disagree"):
        trim_receiver(point, readings)
    assert list(readings) == [32]
    assert readings[32].i.frequency == pytest.approx(law(32), rel=1e-5)
