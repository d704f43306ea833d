import numpy as np

from astriq import MeasurementError
from astriq.iftone import lo_lead_deg
from astriq.ngspice import SOLVER_LINE, run_transient
from astriq.receiver import ROOT, TARGET_HZ, point_from_environment, report
from astriq.trim import check_reading, read_cells
from astriq.waveform import read_wrdata

STOP = 30e-9
START = 15e-9
TOLERANCE = 0.01
VTRIM_FIRST = 0.85
VTRIM_SPAN = (0.0, 1.3)
# d ln f / d vtrim near 2.41 GHz on the extracted core at tt
VTRIM_SLOPE = 0.35
RUNS = 3
LO_NODES = ("xcore.lo_ip", "xcore.lo_in", "xcore.lo_qp", "xcore.lo_qn")

# The core is fed as the receiver feeds it: the bias block's transistors make rf_tail,
# vbp_load and the ladder taps, vtrim comes through the trim DAC's filter, vtune through
# 10 kohm, the LNA output sits behind C2, and each source drives its IF buffer.
DECK = """core alone at vtrim {vtrim:.4f} V
.include "{header}"
.include "{netlist}"
.include "{circuits}/bias.spice"
.include "{circuits}/if_buffer.spice"
vsup vdd 0 {{vdd}}
iiref vdd iref 50u
xbias vdd 0 iref vbn ib_lna vbp_load vbp_dac rf_tail vb_trim1 vb_trim2 vb_trim3 vb_tune bias
* the LNA's replica diode and output, as the core sees them through C2
xlnadiode ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 rf_tail lna_out sky130_fd_pr__cap_mim_m3_1 w=32 l=32
rlna lna_out 0 175
vtrim_drive trim_drive 0 {vtrim:.4f}
xrfilter trim_drive vtrim 0 sky130_fd_pr__res_high_po w=0.35 l=50
xcfilter vtrim 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
vtune_drive tune_drive 0 0.9
rtune tune_drive vtune 10k
ven en_drive 0 pwl(0 0 1n 0 1.1n {{vdd}})
ren en_drive en 1k
xcore vdd 0 en rf_tail vtune vtrim vbp_load vb_trim1 vb_trim2 vb_trim3 vb_tune src_ip src_in src_qp src_qn qvco_core
xbip vdd 0 en src_ip if_ip vbn if_buffer
xbin vdd 0 en src_in if_in vbn if_buffer
xbqp vdd 0 en src_qp if_qp vbn if_buffer
xbqn vdd 0 en src_qn if_qn vbn if_buffer
cip if_ip 0 1p
cin if_in 0 1p
cqp if_qp 0 1p
cqn if_qn 0 1p
ikick 0 xcore.lo_ip pulse(0 50u 1.5n 20p 20p 80p 1)
{solver}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save {saves}
tran 4p {stop} 0 4p
wrdata core.txt {saves}
.endc
.end
"""


def simulate(point, number, vtrim):
    folder = point.folder / f"core{number}"
    saves = " ".join(f"v({node})" for node in LO_NODES)
    run_transient(folder, "core.spice", DECK.format(header=point.header, netlist=point.netlist, circuits=ROOT / "circuits",
                                               vtrim=vtrim, saves=saves, stop=STOP, solver=SOLVER_LINE))
    record = read_wrdata(folder / "core.txt")
    v_i = record[f"v({LO_NODES[0]})"] - record[f"v({LO_NODES[1]})"]
    v_q = record[f"v({LO_NODES[2]})"] - record[f"v({LO_NODES[3]})"]
    return record["time"], v_i, v_q


def main():
    point = point_from_environment()

    # VTRIM TOWARD 2.41 GHZ
    tried = []
    vtrim = VTRIM_FIRST
    for number in range(RUNS):
        t, v_i, v_q = simulate(point, number, vtrim)
        frequency = check_reading(read_cells(t, v_i, v_q, start=START), f"vtrim {vtrim:.3f} V")
        tried.append((vtrim, frequency, t, v_i, v_q))
        if abs(frequency / TARGET_HZ - 1) <= TOLERANCE:
            break
        if len(tried) == 1:
            slope = VTRIM_SLOPE
        else:
            (vtrim_a, frequency_a, *_), (vtrim_b, frequency_b, *_) = tried[-2:]
            slope = np.log(frequency_b / frequency_a) / (vtrim_b - vtrim_a)
            if not (np.isfinite(slope) and slope > 0):
                raise MeasurementError(f"vtrim {vtrim_a:.3f} and {vtrim_b:.3f} V read {frequency_a:.6g} and "
                                       f"{frequency_b:.6g} Hz, which is no rising law")
        vtrim = float(vtrim + np.log(TARGET_HZ / frequency) / slope)
        if not VTRIM_SPAN[0] <= vtrim <= VTRIM_SPAN[1]:
            raise MeasurementError(f"2.41 GHz needs vtrim {vtrim:.3f} V, outside the DAC's span")

    vtrim, frequency, t, v_i, v_q = tried[-1]
    if abs(frequency / TARGET_HZ - 1) > TOLERANCE:
        raise MeasurementError(f"after {RUNS} runs the core reads {frequency:.6g} Hz, more than 1 % from 2.41 GHz")

    # QUADRATURE THERE
    lead = lo_lead_deg(t, v_i, v_q, start=START)
    report(iq_phase_error_deg=abs(lead - 90.0), lo_lead_deg=lead, lo_ghz=frequency / 1e9,
           lo_error_pct=100 * (frequency / TARGET_HZ - 1), vtrim_v=vtrim, runs=len(tried))


if __name__ == "__main__":
    main()
