import numpy as np

from astriq import MeasurementError
from astriq.iftone import lo_lead_deg
from astriq.ngspice import SOLVER_LINE, run_transient
from astriq.receiver import (EDGE, EN_EDGE, IF_LOAD_FARAD, IREF, PAD_FARAD, PIN_SOURCE_OHM, RF_SOURCE_OHM, ROOT,
                             SHORT_START, SHORT_STOP, TARGET_HZ, VTUNE_MID, VTUNE_SOURCE_OHM, one_shot_nodeset,
                             point_from_environment, report)
from astriq.trim import check_reading, read_cells
from astriq.waveform import read_wrdata, window_mean

TOLERANCE = 0.01
RUNS = 3
DAC_UNIT = 1.25e-6
CURRENT_SPAN = (0.0, 63 * DAC_UNIT)     # codes 0 to 63
# 2.41 GHz and d ln f / d current there on the extracted core at tt (runs at 43.5, 47.5 and 53 uA)
CURRENT_FIRST = 47.5e-6
CURRENT_SLOPE = 9.6e3
LO_NODES = ("xcore.lo_ip", "xcore.lo_in", "xcore.lo_qp", "xcore.lo_qn")
SAVES = tuple(f"v({node})" for node in LO_NODES) + ("v(vtrim)",)

# The core is fed as the receiver feeds it: the bias block's transistors make rf_tail,
# vbp_load and the ladder taps, the landed LNA loads rf_tail, vtune comes through
# 10 kohm and each source drives its IF buffer. vtrim comes from the trim DAC's own
# output network with every bit off, fed at its internal node by the search's current.
DECK = """core alone with {current_ua:.4f} uA into the trim DAC's output network
.include "{header}"
.include "{netlist}"
.include "{circuits}/bias.spice"
.include "{circuits}/trim_dac.spice"
.include "{circuits}/lna.spice"
.include "{circuits}/if_buffer.spice"

* SUPPLY AND BIAS
vsup vdd 0 {{vdd}}
iiref vdd iref {iref}
xbias vdd 0 iref vbn ib_lna vbp_load vbp_dac rf_tail vb_trim1 vb_trim2 vb_trim3 vb_tune bias

* TRIM DAC
xdac vdd 0 vbp_dac 0 0 0 0 0 0 vtrim trim_dac
itrim 0 xdac.i_dac {current:.6e}

* LNA ON RF_TAIL
vrf rf_drive 0 0
rrf rf_drive rf_in {rf_ohm}
cpad rf_in 0 {pad_farad}
xlna vdd 0 en rf_in ib_lna vbn rf_tail lna

* PINS
vtune_drive tune_drive 0 {vtune}
rtune tune_drive vtune {vtune_ohm}
ven en_drive 0 pwl(0 0 {en_edge:.4e} 0 {en_top:.4e} {{vdd}})
ren en_drive en {pin_ohm}

* CORE AND IF BUFFERS
xcore vdd 0 en rf_tail vtune vtrim vbp_load vb_trim1 vb_trim2 vb_trim3 vb_tune src_ip src_in src_qp src_qn qvco_core
xbip vdd 0 en src_ip if_ip vbn if_buffer
xbin vdd 0 en src_in if_in vbn if_buffer
xbqp vdd 0 en src_qp if_qp vbn if_buffer
xbqn vdd 0 en src_qn if_qn vbn if_buffer
cip if_ip 0 {load_farad}
cin if_in 0 {load_farad}
cqp if_qp 0 {load_farad}
cqn if_qn 0 {load_farad}
ikick 0 xcore.lo_ip pulse(0 50u 1.5n 20p 20p 80p 1)

{solver}
{nodeset}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save {saves}
tran 4p {stop:.4e} 0 4p
wrdata core.txt {saves}
.endc
.end
"""


def deck(point, current):
    if not CURRENT_SPAN[0] <= current <= CURRENT_SPAN[1]:
        raise MeasurementError(f"{current * 1e6:.2f} uA lies outside the DAC's span of "
                               f"{CURRENT_SPAN[0] * 1e6:g} to {CURRENT_SPAN[1] * 1e6:g} uA")
    return DECK.format(header=point.header, netlist=point.netlist, circuits=ROOT / "circuits", current=current,
                       current_ua=current * 1e6, iref=IREF, rf_ohm=RF_SOURCE_OHM, pad_farad=PAD_FARAD, vtune=VTUNE_MID,
                       vtune_ohm=VTUNE_SOURCE_OHM, en_edge=EN_EDGE, en_top=EN_EDGE + EDGE, pin_ohm=PIN_SOURCE_OHM,
                       load_farad=IF_LOAD_FARAD, solver=SOLVER_LINE, nodeset=one_shot_nodeset("xcore."),
                       saves=" ".join(SAVES), stop=SHORT_STOP)


def reading(record):
    """Both cells' LO and the mean vtrim over the short window."""
    t = record["time"]
    v_i = record[f"v({LO_NODES[0]})"] - record[f"v({LO_NODES[1]})"]
    v_q = record[f"v({LO_NODES[2]})"] - record[f"v({LO_NODES[3]})"]
    cells = read_cells(t, v_i, v_q, SHORT_START, SHORT_STOP)
    return t, v_i, v_q, cells, window_mean(t, record["v(vtrim)"], SHORT_START, SHORT_STOP)


def simulate(point, number, current):
    folder = point.folder / f"core{number}"
    run_transient(folder, "core.spice", deck(point, current))
    return read_wrdata(folder / "core.txt", names=SAVES, until=SHORT_STOP)


def search(measure):
    """Current toward 2.41 GHz in at most RUNS runs of measure(number, current), which returns (frequency, data).

    Returns every (current, frequency, data) tried, the last within TOLERANCE
    of the target.
    """
    tried = []
    current = CURRENT_FIRST
    for number in range(RUNS):
        frequency, data = measure(number, current)
        tried.append((current, frequency, data))
        if abs(frequency / TARGET_HZ - 1) <= TOLERANCE:
            return tried
        if len(tried) == 1:
            slope = CURRENT_SLOPE
        else:
            (current_a, frequency_a, _), (current_b, frequency_b, _) = tried[-2:]
            slope = np.log(frequency_b / frequency_a) / (current_b - current_a)
            if not (np.isfinite(slope) and slope > 0):
                raise MeasurementError(f"{current_a * 1e6:.2f} and {current_b * 1e6:.2f} uA read {frequency_a:.6g} and "
                                       f"{frequency_b:.6g} Hz, which is no rising law")
        current = float(current + np.log(TARGET_HZ / frequency) / slope)
        if not CURRENT_SPAN[0] <= current <= CURRENT_SPAN[1]:
            raise MeasurementError(f"2.41 GHz needs {current * 1e6:.2f} uA, outside the DAC's span")
    raise MeasurementError(f"after {RUNS} runs the core reads {tried[-1][1]:.6g} Hz, more than "
                           f"{100 * TOLERANCE:g} % from 2.41 GHz")


def main():
    point = point_from_environment()

    # CURRENT TOWARD 2.41 GHZ
    def measure(number, current):
        t, v_i, v_q, cells, vtrim = reading(simulate(point, number, current))
        return check_reading(cells, f"{current * 1e6:.2f} uA"), (t, v_i, v_q, vtrim)

    tried = search(measure)
    current, frequency, (t, v_i, v_q, vtrim) = tried[-1]

    # QUADRATURE THERE
    lead = lo_lead_deg(t, v_i, v_q, start=SHORT_START)
    report(iq_phase_error_deg=abs(lead - 90.0), lo_lead_deg=lead, lo_ghz=frequency / 1e9,
           lo_error_pct=100 * (frequency / TARGET_HZ - 1), trim_current_ua=current * 1e6, vtrim_v=vtrim,
           runs=len(tried))


if __name__ == "__main__":
    main()
