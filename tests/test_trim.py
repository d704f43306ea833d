import numpy as np
import pytest

from astriq import MeasurementError
from astriq.trim import TrimReading, range_margin_pct, trim
from astriq.waveform import LoReading

TARGET = 2.41e9
RATIO = 96.0    # I0 / u of the synthetic oscillator


class Oscillator:
    """f = k (I0 + code u)^a, with k set so that `best` is the exact code for the target."""

    def __init__(self, exponent, best, scale=lambda run, frequency: frequency):
        self.exponent = exponent
        self.k = TARGET / (RATIO + best) ** exponent
        self.scale = scale
        self.codes = []

    def frequency(self, code):
        return self.k * (RATIO + code) ** self.exponent

    def best_code(self):
        codes = np.arange(64)
        return int(np.argmin(np.abs(np.log(self.frequency(codes) / TARGET))))

    def __call__(self, code):
        self.codes.append(code)
        frequency = self.scale(len(self.codes), self.frequency(code))
        periods = int(round(50 * frequency / self.frequency(code)))
        cell = LoReading(frequency, periods, 1 / frequency, 1 / frequency)
        return TrimReading(cell, cell)


# NORMAL TRIM

@pytest.mark.parametrize("exponent, design, best", [
    (0.55, 0.7, 20.3),
    (0.55, 0.7, 50.8),
    (-0.3, -0.22, 45.6),
    (-0.3, -0.22, 8.2),
    (0.12, 0.1, 40.4),
    (-0.08, -0.1, 25.7),
])
def test_trim_finds_best_code(exponent, design, best):
    oscillator = Oscillator(exponent, best)
    result = trim(oscillator, TARGET, design, RATIO)
    assert result.code == oscillator.best_code() == int(round(best))
    assert len(result.runs) == len(oscillator.codes) <= 4
    assert oscillator.codes[0] == 32
    assert result.frequency == pytest.approx(oscillator.frequency(result.code))
    assert result.error_pct == pytest.approx(100 * (oscillator.frequency(result.code) / TARGET - 1))
    assert result.untrimmed_error_pct == pytest.approx(100 * (oscillator.frequency(32) / TARGET - 1))
    assert [code for code, _ in result.runs] == oscillator.codes


@pytest.mark.parametrize("exponent, design, best, codes", [
    (0.55, 0.6875, 9.44, [32, 16, 10, 9]),
    (-0.3, -0.38, 6.48, [32, 14, 7, 6]),
])
def test_trim_fourth_run_steps_one_code(exponent, design, best, codes):
    # With a wrong I0/u the fitted law lands one code off.
    oscillator = Oscillator(exponent, best)
    result = trim(oscillator, TARGET, design, 80.0)
    assert oscillator.codes == codes
    assert result.code == codes[-1] == oscillator.best_code()


def test_trim_stops_on_target():
    oscillator = Oscillator(0.55, 32.2)
    result = trim(oscillator, TARGET, 0.7, RATIO)
    assert oscillator.codes == [32]
    assert result.code == 32
    assert result.error_pct == pytest.approx(result.untrimmed_error_pct)


def test_trim_never_exceeds_four_runs():
    rng = np.random.default_rng(7)
    for _ in range(200):
        exponent = rng.uniform(0.1, 0.9) * rng.choice([-1, 1])
        oscillator = Oscillator(exponent, rng.uniform(6, 57))
        try:
            trim(oscillator, TARGET, exponent * rng.uniform(0.75, 1.3), RATIO * rng.uniform(0.85, 1.15))
        except MeasurementError:
            pass
        assert 1 <= len(oscillator.codes) <= 4
        assert all(0 <= code <= 63 for code in oscillator.codes)


# FAILURES

@pytest.mark.parametrize("scale", [
    lambda run, frequency: 2 * frequency,
    lambda run, frequency: 0.5 * frequency,
    lambda run, frequency: 2 * frequency if run == 2 else frequency,
    lambda run, frequency: 0.5 * frequency if run == 2 else frequency,
], ids=["every crossing", "every other crossing", "second run doubled", "second run halved"])
@pytest.mark.parametrize("exponent, design", [(0.55, 0.7), (-0.3, -0.22)])
def test_trim_rejects_garbled_meter(scale, exponent, design):
    oscillator = Oscillator(exponent, 24.6, scale)
    with pytest.raises(MeasurementError):
        trim(oscillator, TARGET, design, RATIO)
    assert len(oscillator.codes) <= 4


@pytest.mark.parametrize("exponent, best", [(0.55, 75.0), (0.55, -10.0), (-0.3, 70.0)])
def test_trim_out_of_range_is_not_clamped(exponent, best):
    oscillator = Oscillator(exponent, best)
    with pytest.raises(MeasurementError, match="outside 0 to 63"):
        trim(oscillator, TARGET, exponent, RATIO)
    assert all(0 <= code <= 63 for code in oscillator.codes)


def reading(frequency_i=TARGET, frequency_q=TARGET, periods=50, rising=1.0, falling=1.0):
    cell_i = LoReading(frequency_i, periods, rising / frequency_i, falling / frequency_i)
    cell_q = LoReading(frequency_q, periods, 1 / frequency_q, 1 / frequency_q)
    return TrimReading(cell_i, cell_q)


@pytest.mark.parametrize("bad", [
    reading(frequency_q=TARGET * 1.002),
    reading(frequency_i=TARGET * 1.002),
    reading(rising=1.002),
    reading(falling=1.002),
    reading(periods=19),
    reading(frequency_i=np.nan),
    reading(frequency_q=np.inf),
    None,
], ids=["Q high", "I high", "rising long", "falling long", "19 periods", "nan", "inf", "nothing"])
def test_trim_rejects_bad_reading(bad):
    with pytest.raises(MeasurementError):
        trim(lambda code: bad, TARGET, 0.7, RATIO)


def test_trim_accepts_small_disagreement():
    result = trim(lambda code: reading(frequency_q=TARGET * 1.0005, rising=1.0005), TARGET, 0.7, RATIO)
    assert result.code == 32


# RANGE MARGIN

def test_range_margin():
    assert range_margin_pct(2.3e9, 2.6e9, TARGET) == pytest.approx(100 * 0.11 / 2.41)
    assert range_margin_pct(2.6e9, 2.3e9, TARGET) == pytest.approx(100 * 0.11 / 2.41)
    assert range_margin_pct(2.2e9, 2.45e9, TARGET) == pytest.approx(100 * 0.04 / 2.41)
    assert range_margin_pct(2.45e9, 2.6e9, TARGET) == pytest.approx(-100 * 0.04 / 2.41)
    assert range_margin_pct(2.2e9, 2.35e9, TARGET) == pytest.approx(-100 * 0.06 / 2.41)
    assert range_margin_pct(2.35e9, 2.2e9, TARGET) == pytest.approx(-100 * 0.06 / 2.41)
    with pytest.raises(MeasurementError):
        range_margin_pct(np.nan, 2.6e9, TARGET)
    with pytest.raises(MeasurementError):
        range_margin_pct(2.3e9, 2.6e9, 0.0)
