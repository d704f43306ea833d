import numpy as np

from astriq.iftone import fit_tone, iq_phase_error_deg, lo_lead_deg
from astriq.receiver import (IF_HZ, QUADRATURE_STOP, RF_LEVEL_DBM, Run, available_amplitude, lo_pair, lo_reading,
                             point_from_environment, report, simulate)
from astriq.waveform import lo_reading as cell_reading
from astriq.waveform import window

FIT_PERIODS = 1.6
# The tone is fitted over the last 1.6 IF periods, and the LO that places it is read
# over the same window of a run identical to the tone run, because a mismatch sample's
# LO can still move by a few percent in the first tens of ns after enable.
FIT_START = QUADRATURE_STOP - FIT_PERIODS / IF_HZ
TAIL = "v(xdut.xcore.tail_i)"


def main():
    point = point_from_environment()

    # LO OF THIS SAMPLE AT MID CODE, OVER THE FIT WINDOW
    lo_hz = lo_reading(point, Run("lo", QUADRATURE_STOP), FIT_START).frequency

    # THE TONE RUN
    rf_hz = lo_hz + IF_HZ
    saves = ["v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)", TAIL]
    record = simulate(point, Run("quadrature", QUADRATURE_STOP, rf_hz=rf_hz, rf_volts=available_amplitude(RF_LEVEL_DBM),
                                 saves=saves))
    t, lo_i, lo_q = lo_pair(record)
    lo_run = cell_reading(t, lo_i, start=FIT_START).frequency
    tones = [fit_tone(t, record[f"v(if_{cell}p)"] - record[f"v(if_{cell}n)"], rf_hz - lo_run, lo_run, periods=FIT_PERIODS)
             for cell in "iq"]

    # The LO lead of cell I over cell Q shows the sequence. A flipped sample reads near -90.
    report(phase_error_deg=iq_phase_error_deg(*tones), lo_ghz=lo_hz / 1e9,
           lo_lead_deg=lo_lead_deg(t, lo_i, lo_q, start=FIT_START),
           tail_drain_min_v=float(np.min(window(t, record[TAIL], FIT_START)[1])))


if __name__ == "__main__":
    main()
