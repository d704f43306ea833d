import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from astriq import MeasurementError
from astriq.iftone import Tone, conversion_gain_db, fit_tone
from astriq.ngspice import SOLVER_LINE, run_transient
from astriq.trim import read_cells, trim
from astriq.waveform import check_trace, read_wrdata, window
from astriq.waveform import lo_reading as cell_reading

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "circuits" / "astriq_rx.spice"

TARGET_HZ = 2.41e9
IF_HZ = 40e6
NOMINAL = {"vdd": 1.8, "temp": 27.0}
VTUNE_RANGE = (0.3, 1.5)
VTUNE_MID = 0.9

# Design law of the trim, ln f = ln f(32) + s (code - 32) + c (code - 32)^2. The
# procedure replayed on the extracted receiver's readings at tt, ss and ff found the
# best code at each with these (design notes, trim procedure at ss).
TRIM_SLOPE = 7.0e-3
TRIM_CURVATURE = 5.0e-5

EN_EDGE = 1e-9
EDGE = 100e-12

RF_SOURCE_OHM = 50.0
RF_LEVEL_DBM = -60.0                # available, chain and quadrature benches
PAD_FARAD = 200e-15
VTUNE_SOURCE_OHM = 10e3
PIN_SOURCE_OHM = 1e3
IF_LOAD_FARAD = 1e-12
IREF = 50e-6

# RUN LENGTHS AND READING WINDOWS
# The LO settles within 20 ns of the enable edge by the start-up row's measure, so the
# runs stay short. At tt and ff it still falls after 100 ns, as the core's sources walk
# toward their running value through the bank capacitors.
SHORT_STOP = 30e-9                      # trim, tune, reach and start-up sequence runs
SHORT_START = 15e-9
SETTLED_STOP = 60e-9                    # trim bench, reading at the chosen code
SETTLED_START = 40e-9
SETTLE_STOP = 100e-9                    # start-up bench, settling run at every corner
FINAL_START = SETTLE_STOP - 20e-9       # its last 20 ns, the reference of the start-up figures
LONG_STOP = 70e-9                       # chain, quiet and tone runs
FIGURE_START = LONG_STOP - 2 / IF_HZ    # two IF periods
QUADRATURE_STOP = 60e-9

# Seeded start-up current at each cell's output. Its rms is the output noise current
# of the core held balanced from .noise (design notes, start-up), taken over the
# 25 ps steps of the source.
KICK_STEP = 25e-12
KICK_RMS = 2e-6
KICK_LENGTH = 3e-9
KICK_SEED = 20261223

LO_NODES = ("xdut.xcore.lo_ip", "xdut.xcore.lo_in", "xdut.xcore.lo_qp", "xdut.xcore.lo_qn")


@dataclass(frozen=True)
class Point:
    """One corner or sample as the sign-off command hands it to a bench."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    corner: str
    seed: str = ""


def point_from_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not run by the sign-off command: {', '.join(missing)} unset")
    point = Point(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                  Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_SEED", ""))
    for path in (point.header, point.netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    return point


def top_level():
    """The top level's own subcircuit. Its blocks come from the netlist under test."""
    text = TOP_LEVEL.read_text()
    if not re.search(r"(?im)^\.subckt\s+astriq_rx\b", text):
        raise MeasurementError(f"{TOP_LEVEL}: no .subckt astriq_rx")
    return "\n".join(line for line in text.splitlines() if not re.match(r"(?i)\s*\.inc", line))


@dataclass
class Run:
    """Conditions and stimulus of one transient of the whole receiver."""

    name: str
    stop: float = SHORT_STOP
    code: int = 32
    vtune: float = VTUNE_MID
    nominal: bool = False               # 1.8 V and 27 C whatever the corner
    rf_hz: float = 0.0
    rf_volts: float = 0.0               # open-circuit amplitude of the 50 ohm source
    kick: str = "noise"                 # noise, iq (I first) or qi (Q first)
    saves: list = field(default_factory=list)
    step: float = 4e-12


def _pwl(times, values):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in zip(times, values)) + ")"


def _kick_sources(kind):
    if kind == "noise":
        generator = np.random.default_rng(KICK_SEED)
        times = EN_EDGE + np.arange(0.0, KICK_LENGTH, KICK_STEP)
        lines = []
        for number, node in enumerate((LO_NODES[0], LO_NODES[2])):
            values = generator.normal(0.0, KICK_RMS, times.size)
            values[-1] = 0.0
            lines.append(f"ikick{number} 0 {node} {_pwl(np.r_[0.0, times], np.r_[0.0, values])}")
        return lines
    if kind in ("iq", "qi"):
        # A quarter of the nominal LO period between the two cells' kicks.
        first, second = (LO_NODES[0], LO_NODES[2]) if kind == "iq" else (LO_NODES[2], LO_NODES[0])
        start, quarter = EN_EDGE + 0.5e-9, 0.25 / TARGET_HZ
        pulse = "pulse(0 50u {:.4e} 20p 20p 80p 1)"
        return [f"ikick0 0 {first} " + pulse.format(start), f"ikick1 0 {second} " + pulse.format(start + quarter)]
    raise MeasurementError(f"unknown kick {kind!r}")


def one_shot_nodeset(prefix):
    return f".nodeset v({prefix}pulse)=0 v({prefix}bypass)=0 v({prefix}bypass_n)={{vdd}}"


def deck(point, run):
    if not 0 <= run.code <= 63:
        raise MeasurementError(f"code {run.code} lies outside 0 to 63")
    bits = [(run.code >> bit) & 1 for bit in range(6)]
    lines = [f"* astriq_rx {run.name} at {point.corner}", f'.include "{point.header}"']
    if run.nominal:
        # the last .temp and the last .param win
        lines += [f".temp {NOMINAL['temp']}", f".param vdd={NOMINAL['vdd']}"]
    lines += [f'.include "{point.netlist}"', top_level(), ""]

    # SUPPLY AND REFERENCE
    lines += ["vsup vdd 0 {vdd}", f"iiref vdd iref {IREF}"]

    # PINS
    lines += [f"ven en_drive 0 pwl(0 0 {EN_EDGE:.4e} 0 {EN_EDGE + EDGE:.4e} {{vdd}})", f"ren en_drive en {PIN_SOURCE_OHM}"]
    for bit, value in enumerate(bits):
        lines += [f"vtrim{bit} trim{bit}_drive 0 {{{value}*vdd}}", f"rtrim{bit} trim{bit}_drive trim{bit} {PIN_SOURCE_OHM}"]
    lines += [f"vvtune vtune_drive 0 {run.vtune}", f"rvtune vtune_drive vtune {VTUNE_SOURCE_OHM}"]
    lines += [f"vrf rf_drive 0 sin(0 {run.rf_volts} {run.rf_hz})" if run.rf_volts else "vrf rf_drive 0 0",
              f"rrf rf_drive rf_in {RF_SOURCE_OHM}", f"cpad rf_in 0 {PAD_FARAD}"]

    # LOADS
    lines += [f"cload_{name} {name} 0 {IF_LOAD_FARAD}" for name in ("if_ip", "if_in", "if_qp", "if_qn")]

    # DEVICE UNDER TEST
    lines += ["xdut vdd 0 rf_in vtune iref en trim0 trim1 trim2 trim3 trim4 trim5 if_ip if_in if_qp if_qn astriq_rx"]
    lines += _kick_sources(run.kick)

    # SOLVER
    # A starting guess on the settling one-shot's outputs, which are low and high in both power-down and
    # operation. Without it the plain Newton solve can turn the bank switches on and overflow a varactor.
    lines += [SOLVER_LINE, one_shot_nodeset("xdut.xcore.")]

    saves = [f"v({node})" for node in LO_NODES] + list(run.saves)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"save {' '.join(saves)}", f"tran {run.step:.3e} {run.stop:.4e} 0 {run.step:.3e}",
              f"wrdata {run.name}.txt {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(point, run):
    """Run one transient in its own folder and return its record."""
    folder = point.folder / run.name
    run_transient(folder, f"{run.name}.spice", deck(point, run))
    return read_wrdata(folder / f"{run.name}.txt", until=run.stop)


def lo_pair(record):
    t = record["time"]
    return t, record[f"v({LO_NODES[0]})"] - record[f"v({LO_NODES[1]})"], record[f"v({LO_NODES[2]})"] - record[f"v({LO_NODES[3]})"]


def lo_reading(point, run, start):
    """Both cells' LO over the end of a run without RF."""
    t, v_i, v_q = lo_pair(simulate(point, run))
    return read_cells(t, v_i, v_q, start=start)


def available_amplitude(dbm, ohms=RF_SOURCE_OHM):
    """Open-circuit amplitude of a source of `ohms` that delivers `dbm` into a matched load."""
    try:
        dbm, ohms = float(dbm), float(ohms)
    except (TypeError, ValueError):
        raise MeasurementError(f"level {dbm!r} dBm or source {ohms!r} ohm is not a number") from None
    if not (np.isfinite(dbm) and np.isfinite(ohms) and ohms > 0):
        raise MeasurementError(f"level {dbm!r} dBm from {ohms!r} ohm gives no amplitude")
    return float(np.sqrt(8.0 * ohms * 1e-3 * 10.0 ** (dbm / 10.0)))


def tone_amplitude(t, v, frequency, start=None, stop=None, others=()):
    """Amplitude of a tone of known frequency, by least squares on a uniform grid.

    Tones at the `others` frequencies are fitted alongside, so a nearby LO
    leak does not bias the reading when the window is not a whole number of
    beat periods.
    """
    frequencies = [frequency, *others]
    if not all(np.isfinite(value) and value > 0 for value in frequencies):
        raise MeasurementError(f"tone frequencies {frequencies!r} must be positive")
    t, v = window(*check_trace(t, v), start, stop)
    if (t[-1] - t[0]) * frequency < 2:
        raise MeasurementError("fewer than two periods of the tone in the window")
    grid = np.linspace(t[0], t[-1], max(int(40 * (t[-1] - t[0]) * max(frequencies)), 64))
    y = np.interp(grid, t, v)
    angles = [2 * np.pi * value * (grid - grid[0]) for value in frequencies]
    basis = np.column_stack([np.cos(angles[0]), np.sin(angles[0]), np.ones_like(grid)]
                            + [function(angle) for angle in angles[1:] for function in (np.cos, np.sin)])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasurementError(f"tones at {frequencies!r} Hz cannot be told apart in the window")
    coefficients = np.linalg.lstsq(basis, y, rcond=None)[0]
    return float(np.hypot(coefficients[0], coefficients[1]))


# PROCEDURES SHARED BY THE BENCHES

def trim_receiver(point, readings=None):
    """Trim at 1.8 V and 27 C of the point's own process, vtune at mid range.

    Each reading is also kept in `readings` by code, so a caller can report
    what was measured when the procedure itself fails.
    """
    kept = {} if readings is None else readings

    def measure(code):
        kept[code] = lo_reading(point, Run(f"trim_code{code}", SHORT_STOP, code, nominal=True), SHORT_START)
        return kept[code]

    return trim(measure, TARGET_HZ, TRIM_SLOPE, TRIM_CURVATURE)


def tune_lo(point, code, tolerance=0.005, runs=4):
    """Move vtune at the point's own supply and temperature until the LO is within tolerance of the target.

    Returns (vtune, reading) of the closest run; the caller decides what a miss means.
    """
    tried = []
    vtune = VTUNE_MID
    for number in range(runs):
        reading = lo_reading(point, Run(f"tune{number}", SHORT_STOP, code, vtune), SHORT_START)
        tried.append((vtune, reading))
        if abs(reading.frequency / TARGET_HZ - 1) <= tolerance:
            break
        if len(tried) == 1:
            vtune = VTUNE_MID + (0.3 if reading.frequency < TARGET_HZ else -0.3)
        else:
            (v_a, r_a), (v_b, r_b) = tried[-2], tried[-1]
            if r_b.frequency == r_a.frequency:
                break
            vtune = v_b + (TARGET_HZ - r_b.frequency) * (v_b - v_a) / (r_b.frequency - r_a.frequency)
        vtune = float(np.clip(vtune, *VTUNE_RANGE))
        if any(abs(vtune - old) < 1e-3 for old, _ in tried):
            break
    return min(tried, key=lambda pair: abs(pair[1].frequency / TARGET_HZ - 1))


# LONG RUNS OF THE CHAIN

IF_SAVES = ("v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)", "v(rf_in)")


def long_run(name, code, vtune, saves, rf_hz=0.0, rf_volts=0.0):
    """A long run of the whole receiver.

    The runs with and without the tone are both made here, so that they
    differ only in the RF source.
    """
    return Run(name, LONG_STOP, code, vtune, rf_hz=rf_hz, rf_volts=rf_volts, saves=list(saves))


def window_lo(record, start=FIGURE_START):
    """LO of cell I from start to the end of a long run."""
    t, lo_i, _ = lo_pair(record)
    if t[-1] < LONG_STOP * (1 - 1e-9):
        raise MeasurementError(f"{record.source}: the record ends at {t[-1]:.6g} s, before {LONG_STOP:.6g} s")
    return cell_reading(t, lo_i, start=start).frequency


@dataclass(frozen=True)
class Downconversion:
    tone_i: Tone
    tone_q: Tone
    rf_amplitude: float     # V at rf_in
    lo: float               # Hz, cell I over the same window

    @property
    def gain_db(self):
        return conversion_gain_db(self.tone_i.amplitude, self.tone_q.amplitude, self.rf_amplitude)


def downconversion(record, rf_hz, start=FIGURE_START):
    """Both IF tones, the RF at rf_in and the LO of a long run with the tone."""
    lo_hz = window_lo(record, start)
    t = record["time"]
    tones = [fit_tone(t, record[f"v(if_{cell}p)"] - record[f"v(if_{cell}n)"], rf_hz - lo_hz, lo_hz, start=start)
             for cell in "iq"]
    rf_amplitude = tone_amplitude(t, record["v(rf_in)"], rf_hz, start=start, others=(lo_hz,))
    return Downconversion(*tones, rf_amplitude, lo_hz)


def report(**figures):
    """Print figures as the sign-off command reads them."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
