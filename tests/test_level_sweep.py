import csv
import importlib.util
import sys
from pathlib import Path

import pytest

from astriq import MeasurementError
from astriq.receiver import IF_HZ, LONG_STOP, Point
from signals import F_LO, long_record

TOOL = Path(__file__).resolve().parent.parent / "tools" / "level_sweep.py"
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("level_sweep", TOOL)
level_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(level_sweep)


def rows(gains):
    return [{"row": "tone", "level_dbm": level, "conversion_gain_db": gain} for level, gain in gains.items()]


def test_compression_interpolated():
    level, bracket, note = level_sweep.compression_point(rows({-70: 11.5, -60: 11.5, -50: 11.4, -40: 11.0, -30: 9.5}))
    assert level == pytest.approx(-40 + 10 * 0.5 / 1.5)
    assert bracket == (-40, -30)
    assert "between -40 and -30 dBm" in note


def test_compression_takes_first_crossing():
    level, bracket, _ = level_sweep.compression_point(rows({-70: 10.0, -60: 8.0, -50: 12.0, -40: 7.0}))
    assert level == pytest.approx(-65.0)
    assert bracket == (-70, -60)


def test_compression_not_bracketed():
    level, bracket, note = level_sweep.compression_point(rows({-70: 11.5, -50: 11.3, -30: 10.8}))
    assert level is None and bracket is None
    assert note.startswith("not bracketed") and "0.7 dB at -30 dBm" in note


def test_compression_needs_lowest_level():
    table = rows({-60: 11.5, -50: 11.0, -40: 9.0})
    table.append({"row": "tone", "level_dbm": -70, "note": "failed: no IF tone"})
    level, _, note = level_sweep.compression_point(table)
    assert level is None
    assert "-70 dBm level failed" in note


def test_compression_across_failed_level():
    table = rows({-70: 11.5, -50: 11.3, -30: 9.0})
    table.append({"row": "tone", "level_dbm": -40, "note": "failed: no IF tone"})
    level, bracket, note = level_sweep.compression_point(table)
    assert bracket == (-50, -30)
    assert "failed levels -40" in note


def test_refine_levels():
    assert level_sweep.refine_levels(-40.0, -30.0) == [-37.5, -35.0, -32.5]


def test_run_names_are_distinct():
    names = {level_sweep.run_name(level) for level in (-70, -37.5, -35, 5, 0)}
    assert len(names) == 5
    assert level_sweep.run_name(-37.5) == "tone_m37p5"


def extracted_core(folder):
    path = folder / "qvco_core.merged.spice"
    path.write_text("* qvco_core, extracted\n.subckt qvco_core vdd vss\n.ends qvco_core\n")
    return path


def test_inputs_take_the_extracted_core(tmp_path):
    core = extracted_core(tmp_path)
    header, netlist = level_sweep.write_inputs(tmp_path, "/pdk", core)
    assert ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" in header.read_text()
    included = [Path(line.split('"')[1]) for line in netlist.read_text().splitlines() if line.startswith(".include")]
    circuits = level_sweep.TOP_LEVEL.parent
    assert included.count(core) == 1
    assert sorted(path.name for path in included if path != core) == ["bias.spice", "if_buffer.spice", "lna.spice",
                                                                      "trim_dac.spice"]
    assert all(path.parent == circuits for path in included if path != core)
    assert circuits / "qvco_core.spice" not in included


def test_inputs_default_to_the_build():
    assert level_sweep.EXTRACTED == level_sweep.ROOT / "build" / "extracted" / "qvco_core.merged.spice"


def test_inputs_without_the_extracted_core(tmp_path):
    with pytest.raises(MeasurementError, match="make extracted"):
        level_sweep.write_inputs(tmp_path, "/pdk", tmp_path / "absent.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(MeasurementError, match="no .subckt qvco_core"):
        level_sweep.write_inputs(tmp_path, "/pdk", empty)


def test_inputs_missing_cell(tmp_path, monkeypatch):
    top = tmp_path / "astriq_rx.spice"
    top.write_text(".include nowhere.spice\n.include qvco_core.spice\n.subckt astriq_rx a\n.ends\n")
    monkeypatch.setattr(level_sweep, "TOP_LEVEL", top)
    with pytest.raises(MeasurementError, match="nowhere"):
        level_sweep.write_inputs(tmp_path, "/pdk", extracted_core(tmp_path))


def test_levels():
    assert {-70.0, -66.0, -60.0, -54.0, -50.0, -40.0, -30.0} == set(level_sweep.LEVELS)
    assert level_sweep.LEVELS == sorted(level_sweep.LEVELS)


# TONE RUNS

QUIET_LO = F_LO


@pytest.mark.parametrize("shift", [0.3e6, -1.2e6])
def test_level_records_lo_shift(monkeypatch, shift):
    def tone_run(point, run):
        assert run.stop == LONG_STOP and run.rf_hz == QUIET_LO + IF_HZ
        return long_record(lo_hz=QUIET_LO + shift, rf_hz=run.rf_hz)

    monkeypatch.setattr(level_sweep, "simulate", tone_run)
    row = level_sweep.measure_level(None, 20, 0.9, QUIET_LO, -54.0)
    assert "note" not in row
    assert row["level_dbm"] == -54.0
    assert row["source_mv"] == pytest.approx(1.2619, rel=1e-3)
    assert row["lo_shift_mhz"] == pytest.approx(shift / 1e6, abs=0.02)
    assert row["if_frequency_error_mhz"] == pytest.approx(abs(shift) / 1e6, abs=0.02)
    assert row["if_mhz"] == pytest.approx((IF_HZ - shift) / 1e6, abs=0.02)


def test_main_trims_on_the_extracted_core(monkeypatch, tmp_path):
    core = extracted_core(tmp_path)
    output = tmp_path / "level.csv"
    trimmed = []

    class Trim:
        code = 21

    def trim(point):
        assert isinstance(point, Point) and (point.vdd, point.temp, point.corner) == (1.8, 27.0, "tt")
        trimmed.append(point.netlist.read_text())
        return Trim()

    def run(point, run):
        if run.rf_volts:
            return long_record(lo_hz=F_LO - 0.5e6, rf_hz=run.rf_hz)
        return long_record()

    monkeypatch.setattr(level_sweep, "ROOT", tmp_path)
    monkeypatch.setattr(level_sweep, "EXTRACTED", core)
    monkeypatch.setattr(level_sweep, "trim_receiver", trim)
    monkeypatch.setattr(level_sweep, "tune_lo", lambda point, code: (0.85, None))
    monkeypatch.setattr(level_sweep, "simulate", run)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(sys, "argv", ["level_sweep.py", "--levels", "-60", "--workers", "1", "--output", str(output)])
    level_sweep.main()

    assert len(trimmed) == 1 and str(core) in trimmed[0]
    lines = output.read_text().splitlines()
    assert lines[0] == level_sweep.TITLE
    assert "extracted core, trimmed to code 21, vtune 0.85 V" in lines[1]
    table = list(csv.DictReader(lines[2:]))
    assert [row["row"] for row in table] == ["no_tone", "tone", "input_p1db"]
    assert float(table[1]["lo_shift_mhz"]) == pytest.approx(-0.5, abs=0.02)
    assert float(table[1]["level_dbm"]) == -60


def test_table_keeps_failures(tmp_path):
    path = tmp_path / "level.csv"
    table = rows({-70: 11.5}) + [{"row": "tone", "level_dbm": -30, "note": "failed: no IF tone, within 25 %"}]
    level_sweep.write_table(path, table, "# test")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by tools/level_sweep.py")
    assert lines[2].startswith("row,level_dbm")
    assert lines[4] == 'tone,-30,,,,,,,,,,"failed: no IF tone, within 25 %"'


def test_failed_level_is_a_row(monkeypatch, tmp_path):
    def collapse(point, run):
        raise MeasurementError(f"{run.name}: 0 whole LO periods in the window")

    monkeypatch.setattr(level_sweep, "simulate", collapse)
    row = level_sweep.measure_level(None, 27, 0.9, 2.41e9, -30.0)
    assert row["row"] == "tone" and row["level_dbm"] == -30.0
    assert row["source_mv"] == pytest.approx(20.0)
    assert row["note"] == "failed: tone_m30: 0 whole LO periods in the window"
    assert "conversion_gain_db" not in row


def test_table_of_a_run_keeps_its_format(tmp_path):
    # written by a run of the tool at one level
    case = CASES / "level_sweep_one_level.csv"
    lines = case.read_text().splitlines()
    assert lines[0] == level_sweep.TITLE
    assert lines[2].split(",") == level_sweep.COLUMNS
    table = list(csv.DictReader(lines[2:]))
    assert [row["row"] for row in table] == ["no_tone", "tone", "input_p1db"]
    quiet, tone = (float(row["lo_ghz"]) for row in table[:2])
    assert float(table[1]["lo_shift_mhz"]) == pytest.approx(1e3 * (tone - quiet), abs=0.01)

    copy = tmp_path / "copy.csv"
    level_sweep.write_table(copy, [{name: value or None for name, value in row.items()} for row in table], lines[1])
    assert copy.read_text() == case.read_text()
