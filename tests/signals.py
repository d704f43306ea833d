import numpy as np

from astriq.receiver import IF_HZ, LONG_STOP
from astriq.waveform import Record

F_LO = 2.41e9
IF_AMPLITUDE = 1.6e-3
RF_AMPLITUDE = 0.42e-3


def uneven_time(stop, count, seed=3):
    """Strictly increasing time points with ngspice-like uneven steps."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    t = np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()
    t[-1] = stop
    return t


def lo_cells(t, phase):
    """Differential outputs of both cells for an LO phase in cycles, cell Q a quarter period behind."""
    return {cell: 0.3 * np.tanh(3 * np.sin(2 * np.pi * (phase - lag))) for cell, lag in (("i", 0.0), ("q", 0.25))}


def lo_record(stop, frequency, prefix="xdut.xcore.", early=None, seed=5):
    """Record of a run without RF whose LO runs at `early` Hz until 15 ns and at `frequency` after."""
    t = uneven_time(stop, int(stop / 4e-12), seed)
    before = frequency if early is None else early
    phase = np.where(t < 15e-9, before * t, before * 15e-9 + frequency * (t - 15e-9))
    record = Record("synthetic")
    record["time"] = t
    for cell, lo in lo_cells(t, phase).items():
        record[f"v({prefix}lo_{cell}p)"] = 1.4 + lo
        record[f"v({prefix}lo_{cell}n)"] = 1.4 - lo
    return record


def long_record(lo_hz=F_LO, rf_hz=F_LO + IF_HZ, harmonic=20e-6, spur=0.0, stop=LONG_STOP, settle=2.5e-9, seed=5):
    """A long run of the receiver with a -60 dBm tone, LO feedthrough and an enable transient of time constant `settle`."""
    t = uneven_time(stop, int(stop / 4e-12), seed)
    record = Record("synthetic")
    record["time"] = t
    for cell, lo in lo_cells(t, lo_hz * t).items():
        record[f"v(xdut.xcore.lo_{cell}p)"] = 1.4 + lo
        record[f"v(xdut.xcore.lo_{cell}n)"] = 1.4 - lo
    if_hz = rf_hz - lo_hz

    transient = 5e-3 * np.exp(-t / settle)
    for cell, lead in (("i", 0.0), ("q", 0.5 * np.pi)):
        angle = 2 * np.pi * if_hz * t + 0.4 + lead
        half = 0.5 * (IF_AMPLITUDE * np.cos(angle) + harmonic * np.cos(2 * angle) + spur * np.cos(2 * np.pi * 150e6 * t)
                      + 0.7e-3 * np.cos(2 * np.pi * lo_hz * t) + 0.1e-3 * np.cos(4 * np.pi * lo_hz * t) + transient)
        record[f"v(if_{cell}p)"] = 1.2 + half
        record[f"v(if_{cell}n)"] = 1.2 - half
    record["v(rf_in)"] = RF_AMPLITUDE * np.cos(2 * np.pi * rf_hz * t) + 0.09e-3 * np.cos(2 * np.pi * lo_hz * t + 0.3)
    return record
