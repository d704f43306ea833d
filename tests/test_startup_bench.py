import importlib.util
from pathlib import Path

import numpy as np
import pytest

from astriq import MeasurementError
from astriq.receiver import EN_EDGE, FINAL_START, SETTLE_STOP
from signals import uneven_time

BENCH = Path(__file__).resolve().parent.parent / "benches" / "startup.py"
spec = importlib.util.spec_from_file_location("startup_bench", BENCH)
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

F_LO = 2.41e9
PULL = 0.05            # LO 5 % low at the edge
PULL_TIME = 5e-9


def start_up(t, pull=PULL, pull_time=PULL_TIME, lag=0.0, step=0.0, step_time=None):
    """Cell output from the enable edge: amplitude within 1 ns, frequency pulled low and settling exponentially.

    With step, the LO moves by that fraction at step_time.
    """
    after = np.clip(t - EN_EDGE, 0.0, None)
    envelope = 0.4 * (1 - np.exp(-after / 0.3e-9))
    phase = F_LO * (after - pull * pull_time * (1 - np.exp(-after / pull_time)))
    if step:
        phase += step * F_LO * np.clip(t - step_time, 0.0, None)
    return envelope * np.sin(2 * np.pi * (phase - lag))


def short_offset(pull=PULL, pull_time=PULL_TIME):
    """Mean LO over 15 to 30 ns against the final LO, from the phase law."""
    a, b = 15e-9 - EN_EDGE, 30e-9 - EN_EDGE
    return -pull * pull_time * (np.exp(-a / pull_time) - np.exp(-b / pull_time)) / (b - a)


def test_settling_figures():
    t = uneven_time(SETTLE_STOP, 400000)
    settle, final, short = startup.settling(t, start_up(t), start_up(t, lag=0.25))

    # frequency within 1 % once 5 % exp(-x / 5 ns) has fallen to 1 %
    assert settle == pytest.approx(PULL_TIME * np.log(PULL / 0.01), abs=0.5e-9)
    assert final == pytest.approx(F_LO, rel=1e-5)
    assert short / final - 1 == pytest.approx(short_offset(), rel=0.05)
    assert short < final


def test_slower_cell_sets_the_settling():
    t = uneven_time(SETTLE_STOP, 400000)
    settle, _, _ = startup.settling(t, start_up(t), start_up(t, pull_time=2 * PULL_TIME, lag=0.25))
    assert settle == pytest.approx(2 * PULL_TIME * np.log(PULL / 0.01), abs=0.5e-9)


def test_settling_run_that_ends_early_fails():
    t = uneven_time(SETTLE_STOP - 5e-9, 400000)
    with pytest.raises(MeasurementError):
        startup.settling(t, start_up(t), start_up(t, lag=0.25))


def test_lo_moving_in_the_final_window_fails():
    # a 3 % step halfway through the last 20 ns
    t = uneven_time(SETTLE_STOP, 400000)
    step = dict(step=0.03, step_time=FINAL_START + 10e-9)
    with pytest.raises(MeasurementError, match="not steady"):
        startup.settling(t, start_up(t, **step), start_up(t, lag=0.25, **step))


def test_final_window_is_the_last_20_ns():
    assert SETTLE_STOP == pytest.approx(100e-9)
    assert SETTLE_STOP - FINAL_START == pytest.approx(20e-9)

    # A step just before the final window is taken as the final LO.
    t = uneven_time(SETTLE_STOP, 400000)
    step = dict(step=0.03, step_time=FINAL_START - 2e-9)
    settle, final, _ = startup.settling(t, start_up(t, **step), start_up(t, lag=0.25, **step))
    assert final == pytest.approx(1.03 * F_LO, rel=1e-4)
    assert settle == pytest.approx(FINAL_START - 2e-9 - EN_EDGE, abs=0.5e-9)
