from pathlib import Path

import numpy as np
import pytest

from astriq import MeasurementError
from astriq.waveform import crossings, cycles, lo_reading, read_wrdata, settle_time, supply_power, window_mean

CASES = Path(__file__).parent / "cases"
F_LO = 2.41e9


def uneven_time(stop, count, seed=1):
    """Strictly increasing time points with ngspice-like uneven steps."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


# READING

def test_read_ngspice_file():
    record = read_wrdata(CASES / "wrdata_rc.txt", names=["v(a)", "v(b)"])
    assert list(record) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert record["time"].size == 74
    assert record["time"][-1] == pytest.approx(8e-9)

    # RC of 1 ns after a 100 ps ramp starting at 1 ns
    rising = crossings(record["time"], record["v(b)"], 0.5, "rising")
    assert rising[0] == pytest.approx(1.05e-9 + np.log(2) * 1e-9, abs=0.02e-9)


def test_read_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(b) v(b) vdb(b)\n 1e6 1.0 -0.5 0.0\n 1e7 0.5 -0.25 -3.0\n")
    record = read_wrdata(path)
    assert record["v(b)"][1] == 0.5 - 0.25j
    assert record["vdb(b)"][1] == -3.0


GOOD = " time v(a)\n 0 0.1\n 1e-9 0.2\n 2e-9 0.3\n"


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 0.1\n",
    " time v(a)\n 0 0.1\n 1e-9 0.2 0.4\n 2e-9 0.3\n",
    " time v(a)\n 0 0.1\n 1e-9 zero\n 2e-9 0.3\n",
    " time v(a)\n 0 0.1\n 1e-9 nan\n 2e-9 0.3\n",
    " time v(a)\n 0 0.1\n 1e-9 inf\n 2e-9 0.3\n",
    " time v(a)\n 0 0.1\n 2e-9 0.2\n 1e-9 0.3\n",
    " time v(a)\n 0 0.1\n 1e-9 0.2\n 1e-9 0.3\n",
    " v(a) time\n 0 0.1\n 1e-9 0.2\n 2e-9 0.3\n",
    " time v(a) v(a) v(a)\n 0 0.1 0 0\n 1e-9 0.2 0 0\n",
], ids=["empty", "header only", "one row", "long row", "word", "nan", "inf", "backwards", "repeated time",
        "no scale", "repeated name"])
def test_read_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_read_until_the_stop_time():
    assert read_wrdata(CASES / "wrdata_rc.txt", until=8e-9)["time"][-1] == pytest.approx(8e-9)
    with pytest.raises(MeasurementError, match="ends at"):
        read_wrdata(CASES / "wrdata_rc.txt", until=10e-9)
    with pytest.raises(MeasurementError, match="ends at"):
        read_wrdata(CASES / "wrdata_rc.txt", until=8.01e-9)


def test_read_missing_file_and_name(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt")
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    assert read_wrdata(path)["v(a)"][2] == 0.3
    with pytest.raises(MeasurementError):
        read_wrdata(path, names=["v(b)"])
    with pytest.raises(MeasurementError):
        read_wrdata(path)["v(b)"]


# CROSSINGS

def test_crossings_rising_and_falling():
    t = uneven_time(10e-9, 20000)
    v = 0.8 * np.sin(2 * np.pi * 1e9 * t + 0.3)
    rising = crossings(t, v)
    falling = crossings(t, v, edge="falling")
    shift = 0.3 / (2 * np.pi * 1e9)
    assert np.allclose(rising, np.arange(1, 11) * 1e-9 - shift, atol=1e-13)
    assert np.allclose(falling, np.arange(0, 10) * 1e-9 + 0.5e-9 - shift, atol=1e-13)

    # level of 0.4 V is reached 1/12 of a period after the zero crossing
    high = crossings(t, v, level=0.4)
    assert np.allclose(high, np.arange(0, 10) * 1e-9 - shift + 1e-9 / 12, atol=1e-13)


def test_crossings_touch_and_garbage():
    t = np.arange(5.0)
    assert crossings(t, np.array([-1.0, 0.0, -1.0, 0.0, 1.0])).tolist() == [3.0]
    with pytest.raises(MeasurementError):
        crossings(t, np.array([-1.0, 0.0, np.nan, 0.0, 1.0]))
    with pytest.raises(MeasurementError):
        crossings(t[::-1], np.array([-1.0, 0.0, 1.0, 0.0, 1.0]))
    with pytest.raises(MeasurementError):
        crossings(t, np.zeros(4))
    with pytest.raises(MeasurementError):
        crossings(t, np.zeros(5), edge="both")


# LO READING

def pulse_train(rising, falling):
    """Trapezoid wave through +-1 V with 10 ps edges centred on the given times."""
    edges = np.sort(np.concatenate((rising, falling)))
    level = np.where(np.isin(edges, rising), 1.0, -1.0)
    t = np.column_stack((edges - 5e-12, edges + 5e-12)).ravel()
    v = np.column_stack((-level, level)).ravel()
    return np.concatenate(([0.0], t, [t[-1] + 0.1e-9])), np.concatenate(([v[0]], v, [v[-1]]))


def test_lo_reading_keeps_edges_apart():
    # Rising edges are regular, the duty cycle drifts from 30 to 70 %.
    period = 1 / F_LO
    rising = period * np.arange(1, 22)
    falling = period * (np.arange(1, 22) + np.linspace(0.3, 0.7, 21))
    t, v = pulse_train(rising, falling)
    reading = lo_reading(t, v)
    assert reading.periods == 20
    assert reading.period_rising == pytest.approx(period, rel=1e-9)
    assert reading.period_falling == pytest.approx(period * (1 + 0.4 / 20), rel=1e-9)
    assert reading.frequency == pytest.approx(1 / (period * (1 + 0.2 / 20)), rel=1e-9)


def test_lo_reading_square_wave():
    t = uneven_time(20e-9, 100000)
    v = 0.4 * np.tanh(4 * np.sin(2 * np.pi * F_LO * t))
    reading = lo_reading(t, v, start=1e-9, stop=19e-9)
    assert reading.frequency == pytest.approx(F_LO, rel=1e-5)
    assert reading.periods == 42
    assert reading.period_rising == pytest.approx(1 / F_LO, rel=1e-5)
    with pytest.raises(MeasurementError):
        lo_reading(t, v, start=1e-9, stop=19e-9, min_periods=44)
    with pytest.raises(MeasurementError):
        lo_reading(t, np.full(t.size, 0.3))
    with pytest.raises(MeasurementError):
        lo_reading(t, v, start=5e-9, stop=25e-9)


# PER-CYCLE AMPLITUDE AND FREQUENCY

def test_cycles_amplitude_is_half_swing():
    t = uneven_time(10e-9, 50000)
    v = 0.9 + 0.3 * np.sin(2 * np.pi * 1e9 * t - 1.0)
    table = cycles(t, v, level=0.9)
    assert table.time.size == 9
    assert np.allclose(table.amplitude, 0.3, rtol=1e-3)
    assert np.allclose(table.frequency, 1e9, rtol=1e-6)
    assert np.allclose(table.time, (np.arange(9) + 1 / (2 * np.pi)) * 1e-9, atol=1e-13)


# SETTLING

def start_up(t, edge, amplitude_time, frequency_time, pull=0.05):
    """Oscillator enabled at the edge with exponential amplitude and frequency settling."""
    after = np.clip(t - edge, 0.0, None)
    envelope = 0.5 * (1 - np.exp(-after / amplitude_time))
    # instantaneous frequency F_LO (1 + pull exp(-x / tf)), integrated
    phase = F_LO * (after + pull * frequency_time * (1 - np.exp(-after / frequency_time)))
    return envelope * np.sin(2 * np.pi * phase)


def test_settle_by_amplitude():
    edge = 2e-9
    t = uneven_time(60e-9, 300000)
    v = start_up(t, edge, amplitude_time=3e-9, frequency_time=0.5e-9)
    expected = 3e-9 * np.log(10)
    assert settle_time(t, v, edge) == pytest.approx(expected, abs=0.5e-9)


def test_settle_by_frequency():
    edge = 2e-9
    t = uneven_time(60e-9, 300000)
    v = start_up(t, edge, amplitude_time=0.5e-9, frequency_time=5e-9)
    expected = 5e-9 * np.log(5)
    assert settle_time(t, v, edge) == pytest.approx(expected, abs=0.5e-9)


def test_settle_final_values_from_end_of_run():
    # The LO steps by 3 % at 90 ns, so only the last cycles of the run are final.
    edge = 2e-9
    t = uneven_time(100e-9, 500000)
    v = start_up(t, edge, amplitude_time=0.5e-9, frequency_time=0.5e-9)
    late = t > 90e-9
    stepped = v.copy()
    phase = F_LO * (t - edge) + 0.03 * F_LO * (t - 90e-9)
    stepped[late] = 0.5 * np.sin(2 * np.pi * phase[late])
    assert settle_time(t, stepped, edge) == pytest.approx(90e-9 - edge, abs=0.5e-9)


def test_settle_final_window():
    # With a final window, every cycle in it must be steady and the medians come from all of them.
    edge = 2e-9
    t = uneven_time(100e-9, 500000)
    v = start_up(t, edge, amplitude_time=0.5e-9, frequency_time=0.5e-9)
    stepped = v.copy()
    late = t > 90e-9
    phase = F_LO * (t - edge) + 0.03 * F_LO * (t - 90e-9)
    stepped[late] = 0.5 * np.sin(2 * np.pi * phase[late])
    assert settle_time(t, v, edge, final_start=80e-9) == pytest.approx(settle_time(t, v, edge), abs=1e-12)
    assert settle_time(t, stepped, edge, final_start=91e-9) == pytest.approx(90e-9 - edge, abs=0.5e-9)
    with pytest.raises(MeasurementError, match="not steady"):
        settle_time(t, stepped, edge, final_start=80e-9)


def test_settle_final_window_failures():
    edge = 2e-9
    t = uneven_time(100e-9, 500000)
    v = start_up(t, edge, amplitude_time=0.5e-9, frequency_time=0.5e-9)
    for start in (1e-9, 120e-9):
        with pytest.raises(MeasurementError, match="final window"):
            settle_time(t, v, edge, final_start=start)
    with pytest.raises(MeasurementError, match="cycles from"):
        settle_time(t, v, edge, final_start=99e-9)


def test_settle_needs_the_whole_run():
    # A run cut before five time constants takes a drifting LO as final.
    edge = 2e-9
    t = uneven_time(100e-9, 500000)
    v = start_up(t, edge, amplitude_time=0.5e-9, frequency_time=15e-9)
    full = settle_time(t, v, edge)
    assert full == pytest.approx(15e-9 * np.log(5), abs=1e-9)
    short = t < edge + 30e-9
    assert settle_time(t[short], v[short], edge) < full - 5e-9


def test_settle_failures():
    edge = 2e-9
    t = uneven_time(60e-9, 300000)
    with pytest.raises(MeasurementError, match="never starts"):
        settle_time(t, np.zeros(t.size), edge)
    noise = 1e-6 * np.random.default_rng(3).standard_normal(t.size)
    with pytest.raises(MeasurementError):
        settle_time(t, noise, edge)

    # squegging, the amplitude keeps swinging by 30 %
    squegging = start_up(t, edge, 0.5e-9, 0.5e-9) * (1 + 0.3 * np.sin(2 * np.pi * t / 4e-9))
    with pytest.raises(MeasurementError, match="not steady"):
        settle_time(t, squegging, edge)

    # too few cycles after the edge
    short = t < 8e-9
    with pytest.raises(MeasurementError):
        settle_time(t[short], start_up(t[short], edge, 0.5e-9, 0.5e-9), edge)
    with pytest.raises(MeasurementError):
        settle_time(t, start_up(t, edge, 0.5e-9, 0.5e-9), 70e-9)


# SUPPLY POWER

def test_supply_power_time_weighted():
    # Dense samples in the light half would pull a plain sample mean towards 2 mA.
    t = np.concatenate((np.linspace(0, 5e-9, 5001), np.linspace(5.1e-9, 10e-9, 50)))
    current = np.where(t < 5.05e-9, -2e-3, -8e-3)
    power = supply_power(t, current, 1.8, start=0.0, stop=10e-9)
    assert power == pytest.approx(1.8 * 4.97e-3, rel=1e-6)
    assert window_mean(t, current, 5.5e-9, 9e-9) == pytest.approx(-8e-3)


def test_supply_power_sign_and_garbage():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        supply_power(t, np.full(11, 1e-3), 1.8)
    with pytest.raises(MeasurementError):
        supply_power(t, np.full(11, -1e-3), -1.8)
    with pytest.raises(MeasurementError):
        supply_power(t, np.full(10, -1e-3), 1.8)
    with pytest.raises(MeasurementError):
        supply_power(t, np.full(11, -1e-3), 1.8, start=0.5e-9, stop=2e-9)
