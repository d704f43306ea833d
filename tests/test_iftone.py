import numpy as np
import pytest

from astriq import MeasurementError
from astriq.iftone import (Tone, conversion_gain_db, fit_tone, if_frequency_error, iq_phase_error_deg, lo_lead_deg,
                           purity_db, worst_purity_db, wrap_deg)

F_LO = 2.41e9
F_IF = 40.2e6


def uneven_time(stop, count, seed=2):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


T = uneven_time(150e-9, 60000)


def if_output(phase_deg, amplitude=0.12, harmonic=0.0, frequency=F_IF, offset=0.85):
    """IF tone with LO feedthrough at the fundamental and second harmonic."""
    angle = 2 * np.pi * frequency * T + np.deg2rad(phase_deg)
    return (offset + amplitude * np.cos(angle) + harmonic * np.cos(2 * angle)
            + 0.3 * np.cos(2 * np.pi * F_LO * T + 0.7) + 0.1 * np.cos(4 * np.pi * F_LO * T))


# TONE FIT

def test_fit_recovers_tone():
    tone = fit_tone(T, if_output(30.0, harmonic=0.006), 40e6, F_LO)
    assert tone.amplitude == pytest.approx(0.12, rel=1e-4)
    assert np.rad2deg(tone.phase) == pytest.approx(30.0, abs=0.3)
    assert tone.frequency == pytest.approx(F_IF, abs=20e3)
    assert tone.offset == pytest.approx(0.85, abs=1e-3)
    assert tone.center == pytest.approx(150e-9 - 0.5 / F_LO - 1 / 40e6)


def test_fit_uses_cosine_phase():
    tone = fit_tone(T, np.sin(2 * np.pi * F_IF * T), 40e6, F_LO)
    assert np.rad2deg(tone.phase) == pytest.approx(-90.0, abs=0.3)


def test_fit_failures():
    v = if_output(0.0)
    with pytest.raises(MeasurementError):
        fit_tone(T, v, 40e6, F_LO, start=140e-9)
    with pytest.raises(MeasurementError):
        fit_tone(T[T < 40e-9], v[T < 40e-9], 40e6, F_LO)
    with pytest.raises(MeasurementError):
        fit_tone(T, v, 40e6, F_LO, start=100e-9, stop=160e-9)
    with pytest.raises(MeasurementError):
        fit_tone(T, if_output(0.0, frequency=60e6), 40e6, F_LO)
    with pytest.raises(MeasurementError):
        fit_tone(T, v, 40e6, 0.0)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        fit_tone(T, bad, 40e6, F_LO)


# GAIN

def test_gain_takes_worse_channel():
    assert conversion_gain_db(0.5, 0.4, 0.05) == pytest.approx(20 * np.log10(8))
    assert conversion_gain_db(0.4, 0.5, 0.05) == pytest.approx(20 * np.log10(8))
    with pytest.raises(MeasurementError):
        conversion_gain_db(0.4, 0.0, 0.05)
    with pytest.raises(MeasurementError):
        conversion_gain_db(0.4, 0.5, np.nan)


# I/Q PHASE

def test_phase_error_sign():
    tone_i = fit_tone(T, if_output(20.0), 40e6, F_LO)
    assert iq_phase_error_deg(tone_i, fit_tone(T, if_output(20.0 + 93.0), 40e6, F_LO)) == pytest.approx(3.0, abs=0.3)
    assert iq_phase_error_deg(tone_i, fit_tone(T, if_output(20.0 + 86.0), 40e6, F_LO)) == pytest.approx(-4.0, abs=0.3)

    # flipped LO sequence, Q lags by 87 degrees
    flipped = iq_phase_error_deg(tone_i, fit_tone(T, if_output(20.0 - 87.0), 40e6, F_LO))
    assert flipped == pytest.approx(-177.0, abs=0.3)


def test_phase_error_at_common_instant():
    # Q reads 10 kHz high, so its lead grows by 3.6 degrees per microsecond.
    center = 1e-6
    tone_i = Tone(0.1, 0.0, 40e6, 0.0, center, 1e-9)
    lead = np.deg2rad(92.0) + 2 * np.pi * 40e6 * center - 2 * np.pi * 40.01e6 * center
    tone_q = Tone(0.1, lead, 40.01e6, 0.0, center, 1e-9)
    assert iq_phase_error_deg(tone_i, tone_q) == pytest.approx(2.0, abs=1e-6)


def test_wrap():
    assert wrap_deg(180.0) == 180.0
    assert wrap_deg(-180.0) == 180.0
    assert wrap_deg(190.0) == pytest.approx(-170.0)
    assert wrap_deg(-400.0) == pytest.approx(-40.0)


def cell(t, lag_deg):
    return 0.3 * np.tanh(3 * np.sin(2 * np.pi * F_LO * t - np.deg2rad(lag_deg)))


@pytest.mark.parametrize("lead", [90.0, -90.0, 120.0, 179.0, -179.0, 5.0])
def test_lo_lead(lead):
    t = uneven_time(10e-9, 40000)
    assert lo_lead_deg(t, cell(t, 0.0), cell(t, lead)) == pytest.approx(lead, abs=0.2)


def test_lo_lead_failures():
    t = uneven_time(10e-9, 40000)
    with pytest.raises(MeasurementError):
        lo_lead_deg(t, cell(t, 0.0), np.zeros(t.size))
    with pytest.raises(MeasurementError):
        lo_lead_deg(t, cell(t, 0.0), cell(t[:-1], 90.0))
    with pytest.raises(MeasurementError):
        lo_lead_deg(t, cell(t, 0.0), cell(t, 90.0), start=1e-9, stop=1.5e-9)


# PURITY

def test_purity():
    clean = fit_tone(T, if_output(0.0, harmonic=0.01), 40e6, F_LO)
    dirty = fit_tone(T, if_output(0.0, harmonic=0.03), 40e6, F_LO)
    assert purity_db(clean) == pytest.approx(20 * np.log10(12), abs=0.2)
    assert purity_db(dirty) == pytest.approx(20 * np.log10(4), abs=0.2)
    assert worst_purity_db(clean, dirty) == purity_db(dirty)
    assert worst_purity_db(dirty, clean) == purity_db(dirty)


def test_purity_ignores_lo_and_counts_spurs():
    spur = 0.012 * np.cos(2 * np.pi * 150e6 * T)
    tone = fit_tone(T, if_output(0.0) + spur, 40e6, F_LO)
    assert purity_db(tone) == pytest.approx(20.0, abs=0.3)
    with pytest.raises(MeasurementError):
        purity_db(Tone(0.1, 0.0, 40e6, 0.0, 0.0, 0.0))


# IF FREQUENCY

def test_if_frequency_error_takes_larger():
    assert if_frequency_error(40.1e6, 39.7e6, 2.45e9, 2.41e9) == pytest.approx(0.3e6)
    assert if_frequency_error(39.7e6, 40.1e6, 2.45e9, 2.41e9) == pytest.approx(0.3e6)
    assert if_frequency_error(40.0e6, 40.45e6, 2.45e9, 2.41e9) == pytest.approx(0.45e6)
    with pytest.raises(MeasurementError):
        if_frequency_error(40e6, np.inf, 2.45e9, 2.41e9)
