import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from astriq import MeasurementError
from astriq.receiver import SHORT_START, SHORT_STOP, TARGET_HZ, Point
from signals import lo_record

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "core.py"
spec = importlib.util.spec_from_file_location("core_bench", BENCH)
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


@pytest.fixture
def point(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return Point(header, netlist, tmp_path, 1.8, 27.0, "tt")


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if re.match(r"[a-z]", line)}


# DECK

def test_deck_feeds_vtrim_through_the_dac(point):
    text = core.deck(point, 40e-6)
    lines = instances(text)
    assert lines["xdac"] == ["vdd", "0", "vbp_dac", "0", "0", "0", "0", "0", "0", "vtrim", "trim_dac"]
    assert lines["itrim"] == ["0", "xdac.i_dac", "4.000000e-05"]
    assert lines["xbias"][6] == "vbp_dac"
    includes = re.findall(r'(?m)^\.include "(.*)"$', text)
    assert str(ROOT / "circuits" / "trim_dac.spice") in includes
    assert all(Path(path).is_file() for path in includes[2:])


def test_deck_loads_rf_tail_with_the_lna(point):
    lines = instances(core.deck(point, 40e-6))
    assert lines["xlna"] == ["vdd", "0", "en", "rf_in", "ib_lna", "vbn", "rf_tail", "lna"]
    assert lines["xcore"][2:4] == ["en", "rf_tail"]
    assert lines["xbias"][3:7] == ["vbn", "ib_lna", "vbp_load", "vbp_dac"] and lines["xbias"][7] == "rf_tail"
    assert lines["rrf"] == ["rf_drive", "rf_in", "50.0"]
    assert lines["cpad"] == ["rf_in", "0", "2e-13"]
    assert lines["vrf"] == ["rf_drive", "0", "0"]


def test_deck_copies_no_network(point):
    text = core.deck(point, 40e-6)
    for name in ("xlnadiode", "xc2", "rlna", "xrfilter", "xcfilter", "vtrim_drive"):
        assert name not in instances(text)
    assert "res_high_po" not in text and "cap_mim" not in text


def test_dac_has_the_injected_node():
    text = (ROOT / "circuits" / "trim_dac.spice").read_text()
    body = text[text.index(".subckt trim_dac"):text.index(".ends trim_dac")]
    assert re.search(r"(?m)^xrtrim i_dac vss ", body)
    assert re.search(r"(?m)^xrfilter i_dac vtrim ", body)


@pytest.mark.parametrize("current", [-1e-6, 80e-6])
def test_deck_current_outside_the_dac(point, current):
    with pytest.raises(MeasurementError, match="span"):
        core.deck(point, current)


# READING

def core_record(frequency, vtrim, stop=SHORT_STOP):
    record = lo_record(stop, frequency, prefix="xcore.", early=0.95 * frequency)
    record["v(vtrim)"] = vtrim + 0.02 * np.exp(-record["time"] / 3e-9)
    return record


def test_reading_of_a_run():
    t, v_i, v_q, cells, vtrim = core.reading(core_record(2.43e9, 0.81))
    assert cells.i.frequency == pytest.approx(2.43e9, rel=1e-5)
    assert cells.q.frequency == pytest.approx(2.43e9, rel=1e-5)
    assert vtrim == pytest.approx(0.81, abs=1e-4)
    assert t[0] == 0 and v_i.size == v_q.size == t.size


def test_reading_fails_on_bad_records():
    short = core_record(2.43e9, 0.81, stop=SHORT_STOP - 2e-9)
    with pytest.raises(MeasurementError):
        core.reading(short)
    missing = core_record(2.43e9, 0.81)
    del missing["v(vtrim)"]
    with pytest.raises(MeasurementError, match="vtrim"):
        core.reading(missing)


def test_window_starts_late():
    # The LO runs 5 % slow before SHORT_START, and only the later part may count.
    assert SHORT_START == pytest.approx(15e-9)
    _, _, _, cells, _ = core.reading(core_record(2.41e9, 0.8))
    assert cells.i.frequency == pytest.approx(2.41e9, rel=1e-5)


# SEARCH

def law(best, slope):
    """An LO that reaches 2.41 GHz at `best` amperes, with d ln f / d current of `slope` there and some bend."""
    def measure(number, current):
        offset = current - best
        return TARGET_HZ * np.exp(slope * offset + 2e7 * offset * offset), number
    return measure


@pytest.mark.parametrize("best, slope", [(47.5e-6, 9.6e3), (30e-6, 9.6e3), (65e-6, 9.6e3), (40e-6, 4.8e3),
                                         (55e-6, 19.2e3), (20e-6, 14e3)])
def test_search_reaches_one_percent_in_three_runs(best, slope):
    tried = core.search(law(best, slope))
    assert len(tried) <= core.RUNS == 3
    current, frequency, number = tried[-1]
    assert abs(frequency / TARGET_HZ - 1) <= 0.01
    assert number == len(tried) - 1
    assert tried[0][0] == core.CURRENT_FIRST


def test_search_stops_when_met():
    tried = core.search(law(core.CURRENT_FIRST + 0.3e-6, 9.6e3))
    assert len(tried) == 1


@pytest.mark.parametrize("measure, message", [
    (law(40e-6, -9.6e3), "no rising law"),
    (law(-20e-6, 9.6e3), "outside the DAC's span"),
    (law(120e-6, 9.6e3), "outside the DAC's span"),
    (lambda number, current: (1.05 * TARGET_HZ * (1 + 1e-3 * number), number), "no rising law"),
], ids=["falling", "below span", "above span", "no response"])
def test_search_failures(measure, message):
    with pytest.raises(MeasurementError, match=message):
        core.search(measure)


def test_search_gives_up_after_three_runs():
    # readings that jump by 2 % from run to run keep the search from closing in
    def measure(number, current):
        return TARGET_HZ * np.exp(9.6e3 * (current - 60e-6)) * (1 + 0.02 * (-1) ** number), number

    with pytest.raises(MeasurementError, match="after 3 runs"):
        core.search(measure)
