import numpy as np

from astriq.iftone import conversion_gain_db, fit_tone, if_frequency_error, iq_phase_error_deg, worst_purity_db
from astriq.receiver import IF_HZ, TARGET_HZ, Run, lo_pair, point_from_environment, report, simulate, tone_amplitude, trim_receiver, tune_lo
from astriq.waveform import lo_reading, supply_power, window

LONG_STOP = 100e-9
WINDOW = 2 / IF_HZ
RF_VOLTS = 4e-3
TAIL = "v(xdut.xcore.xi.tail)"


def main():
    point = point_from_environment()

    # TRIM, THEN TUNE AT THE POINT'S OWN SUPPLY AND TEMPERATURE
    code = trim_receiver(point).code
    vtune, reading = tune_lo(point, code)
    rf_hz = reading.frequency + IF_HZ

    # LONG RUN WITH THE TONE
    saves = ["v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)", "v(rf_in)", "i(vsup)", TAIL, "v(xdut.rf_tail)",
             "v(xdut.src_ip)", "v(xdut.src_in)"]
    record = simulate(point, Run("chain", LONG_STOP, code, vtune, rf_hz=rf_hz, rf_volts=RF_VOLTS, saves=saves))
    t, lo_i, _ = lo_pair(record)
    start = LONG_STOP - WINDOW
    lo_hz = lo_reading(t, lo_i, start=start).frequency

    tone_i = fit_tone(t, record["v(if_ip)"] - record["v(if_in)"], rf_hz - lo_hz, lo_hz, start=start)
    tone_q = fit_tone(t, record["v(if_qp)"] - record["v(if_qn)"], rf_hz - lo_hz, lo_hz, start=start)
    rf_amplitude = tone_amplitude(t, record["v(rf_in)"], rf_hz, start=start)
    tail_amplitude = tone_amplitude(t, record["v(xdut.rf_tail)"], rf_hz, start=start)
    core_i = fit_tone(t, record["v(xdut.src_ip)"] - record["v(xdut.src_in)"], rf_hz - lo_hz, lo_hz, start=start)
    phase_error = iq_phase_error_deg(tone_i, tone_q)

    report(conversion_gain_db=conversion_gain_db(tone_i.amplitude, tone_q.amplitude, rf_amplitude),
           iq_phase_error_deg=abs(phase_error),
           iq_phase_signed_deg=phase_error,
           if_purity_db=worst_purity_db(tone_i, tone_q),
           lna_gain_db=20 * np.log10(tail_amplitude / rf_amplitude),
           core_gain_db=20 * np.log10(core_i.amplitude / tail_amplitude),
           buffer_gain_db=20 * np.log10(tone_i.amplitude / core_i.amplitude),
           if_frequency_error_mhz=if_frequency_error(tone_i.frequency, tone_q.frequency, rf_hz, lo_hz) / 1e6,
           power_mw=1e3 * supply_power(t, record["i(vsup)"], point.vdd, start=start),
           lo_ghz=lo_hz / 1e9,
           lo_error_pct=100 * (lo_hz / TARGET_HZ - 1),
           trim_code=code,
           vtune_v=vtune,
           tail_drain_min_v=float(np.min(window(t, record[TAIL], start)[1])))


if __name__ == "__main__":
    main()
