from dataclasses import dataclass
from pathlib import Path

import numpy as np

from astriq import MeasurementError

SCALE_NAMES = ("time", "frequency")


class Record(dict):
    """Columns of one wrdata file keyed by their header names."""

    def __init__(self, source):
        super().__init__()
        self.source = source

    def __missing__(self, name):
        raise MeasurementError(f"{self.source}: no vector named {name!r} (has {', '.join(self)})")


# READING

def read_wrdata(path, names=(), min_rows=2, until=None):
    """Columns of a wrdata file. With `until`, a record whose scale stops short of it fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = lines[0][1]
    if header[0] not in SCALE_NAMES:
        raise MeasurementError(f"{path}: first column is {header[0]!r}, expected time or frequency")
    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} values for {len(header)} columns")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            try:
                [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        raise
    if not np.all(np.isfinite(table)):
        index = int(np.nonzero(~np.all(np.isfinite(table), axis=1))[0][0])
        raise MeasurementError(f"{path}:{rows[index][0]}: NaN or Inf")

    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        index = int(np.nonzero(np.diff(scale) <= 0)[0][0]) + 1
        raise MeasurementError(f"{path}:{rows[index][0]}: {header[0]} is not strictly increasing")

    # A run that stops early still writes what it has.
    if until is not None and not scale[-1] >= float(until) * (1 - 1e-9):
        raise MeasurementError(f"{path}: the record ends at {scale[-1]:.6g}, before {float(until):.6g}")

    record = Record(str(path))
    record[header[0]] = scale
    column = 1
    while column < len(header):
        name = header[column]
        if name in record:
            raise MeasurementError(f"{path}: vector {name!r} appears twice")

        # Complex vectors (ac analysis) are written as two columns under one name.
        if column + 1 < len(header) and header[column + 1] == name:
            record[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            record[name] = table[:, column]
            column += 1

    missing = [name for name in names if name not in record]
    if missing:
        raise MeasurementError(f"{path}: no vector named {', '.join(missing)} (has {', '.join(record)})")
    return record


# TRACES AND WINDOWS

def check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasurementError("time and signal must be one-dimensional")
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} samples, signal has {v.size}")
    if t.size < 2:
        raise MeasurementError(f"{t.size} samples, at least 2 needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("NaN or Inf in the trace")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return t, v


def window_bounds(t, start, stop):
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise MeasurementError("window limits must be finite")
    if not stop > start:
        raise MeasurementError(f"window {start:.6g} s to {stop:.6g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"window {start:.6g} s to {stop:.6g} s lies outside the record {t[0]:.6g} s to {t[-1]:.6g} s")
    return start, stop


def window(t, v, start=None, stop=None):
    t, v = check_trace(t, v)
    start, stop = window_bounds(t, start, stop)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than 2 samples in the window {start:.6g} s to {stop:.6g} s")
    return t[inside], v[inside]


def window_mean(t, v, start=None, stop=None):
    t, v = check_trace(t, v)
    start, stop = window_bounds(t, start, stop)

    # trapezoid over the window, ends interpolated
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return area / (stop - start)


# CROSSINGS

def crossings(t, v, level=0.0, edge="rising"):
    t, v = check_trace(t, v)
    if not np.isfinite(level):
        raise MeasurementError("crossing level must be finite")

    # A sample exactly at the level counts as below it, so a touch from below is no crossing.
    above = v > level
    if edge == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "falling":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"edge must be rising or falling, not {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# LO READING

@dataclass(frozen=True)
class LoReading:
    frequency: float        # Hz, from both mean periods
    periods: int            # whole periods on the rarer edge
    period_rising: float    # s
    period_falling: float   # s


def lo_reading(t, v, start=None, stop=None, min_periods=1):
    if min_periods < 1:
        raise MeasurementError("min_periods must be at least 1")
    t, v = window(t, v, start, stop)
    rising = crossings(t, v, edge="rising")
    falling = crossings(t, v, edge="falling")
    periods = max(min(rising.size, falling.size) - 1, 0)
    if periods < min_periods:
        raise MeasurementError(f"{periods} whole LO periods in the window, at least {min_periods} needed")

    period_rising = (rising[-1] - rising[0]) / (rising.size - 1)
    period_falling = (falling[-1] - falling[0]) / (falling.size - 1)
    frequency = 2.0 / (period_rising + period_falling)
    return LoReading(frequency, periods, period_rising, period_falling)


# PER-CYCLE AMPLITUDE AND FREQUENCY

@dataclass(frozen=True)
class Cycles:
    time: np.ndarray        # s, rising crossing that opens each cycle
    amplitude: np.ndarray   # V, half the peak-to-peak swing
    frequency: np.ndarray   # Hz


def cycles(t, v, start=None, stop=None, level=0.0):
    t, v = window(t, v, start, stop)
    rising = crossings(t, v, level, edge="rising")
    if rising.size < 2:
        raise MeasurementError(f"{max(rising.size - 1, 0)} whole cycles in the window, at least 1 needed")

    amplitude = np.empty(rising.size - 1)
    for k in range(rising.size - 1):
        first, last = np.searchsorted(t, rising[k:k + 2])
        segment = v[first:last]
        amplitude[k] = 0.5 * (segment.max() - segment.min())
    return Cycles(rising[:-1], amplitude, 1.0 / np.diff(rising))


# SETTLING

def settle_time(t, v, edge, final_start=None, final_cycles=10, amplitude_tolerance=0.10,
                frequency_tolerance=0.01, min_amplitude=1e-3):
    """Time from the edge after which every cycle stays near the final amplitude and frequency.

    The final values are medians over the cycles that open at or after
    final_start, or over the last final_cycles cycles without it, and each of
    those cycles must itself be steady.
    """
    t, v = check_trace(t, v)
    if not t[0] <= edge < t[-1]:
        raise MeasurementError(f"enable edge at {edge:.6g} s lies outside the record")
    if final_cycles < 1:
        raise MeasurementError("final_cycles must be at least 1")
    if final_start is not None and not edge < final_start < t[-1]:
        raise MeasurementError(f"final window from {final_start:.6g} s lies outside {edge:.6g} to {t[-1]:.6g} s")

    try:
        table = cycles(t, v, start=edge)
    except MeasurementError as error:
        raise MeasurementError(f"oscillation never starts after the edge ({error})") from None
    if table.time.size < 2 * final_cycles:
        raise MeasurementError(
            f"{table.time.size} cycles after the edge, at least {2 * final_cycles} needed to judge settling")

    # final values
    if final_start is None:
        final = np.arange(table.time.size) >= table.time.size - final_cycles
    else:
        final = table.time >= final_start
        if np.count_nonzero(final) < final_cycles:
            raise MeasurementError(
                f"{np.count_nonzero(final)} cycles from {final_start:.6g} s, at least {final_cycles} needed")
    final_amplitude = np.median(table.amplitude[final])
    final_frequency = np.median(table.frequency[final])

    # A stalled cell can still ring at the microvolt level from solver noise.
    if final_amplitude < min_amplitude:
        raise MeasurementError(
            f"final amplitude {final_amplitude:.3g} V is below {min_amplitude:.3g} V, oscillation never starts")

    good = ((np.abs(table.amplitude / final_amplitude - 1.0) <= amplitude_tolerance)
            & (np.abs(table.frequency / final_frequency - 1.0) <= frequency_tolerance))
    if not np.all(good[final]):
        raise MeasurementError(
            f"the final {np.count_nonzero(final)} cycles are not steady within {100 * amplitude_tolerance:g} % "
            f"in amplitude and {100 * frequency_tolerance:g} % in frequency")

    bad = np.nonzero(~good)[0]
    first_good = 0 if bad.size == 0 else bad[-1] + 1
    return table.time[first_good] - edge


# SUPPLY POWER

def supply_power(t, current, vdd, start=None, stop=None):
    """Power delivered by a supply source from its ngspice branch current.

    ngspice reports the current of a source that delivers power as negative,
    so the sign is inverted here.
    """
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise MeasurementError(f"supply voltage {vdd!r} is not a number") from None
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"supply voltage {vdd!r} must be positive")
    power = -window_mean(t, current, start, stop) * vdd
    if not power > 0:
        raise MeasurementError(f"supply absorbs {-power:.4g} W instead of delivering power")
    return power
