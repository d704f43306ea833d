import re

import numpy as np
import pytest

from astriq import MeasurementError
from astriq.receiver import KICK_RMS, KICK_STEP, Point, Run, deck, tone_amplitude, top_level


def uneven_time(stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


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
