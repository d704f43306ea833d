from astriq import MeasurementError
from astriq.iftone import lo_lead_deg
from astriq.receiver import (EN_EDGE, SHORT_START, SHORT_STOP, TARGET_HZ, VTUNE_MID, Run, lo_pair, point_from_environment,
                             report, simulate, trim_receiver)
from astriq.waveform import lo_reading, settle_time

# Stop time of the settling run at each corner. settle_time takes the final
# amplitude and frequency from the last cycles of the record, so the run lasts
# five times the slowest time constant that en disturbs there: the MOSCap gates on
# the upper ladder taps, 108 ns at tt, 128 ns at ss and 88 ns at ff (design notes,
# bias time constants).
SETTLE_STOP = {"tt": 550e-9, "ss": 650e-9, "ff": 450e-9}
FINAL_WINDOW = 20e-9


def main():
    point = point_from_environment()
    if point.corner not in SETTLE_STOP:
        raise MeasurementError(f"no settling run length is set for corner {point.corner!r}")
    stop = SETTLE_STOP[point.corner]
    code = trim_receiver(point).code

    # SETTLING FROM THE ENABLE EDGE
    t, lo_i, lo_q = lo_pair(simulate(point, Run("startup", stop, code, VTUNE_MID)))
    if t[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the settling run ends at {t[-1]:.6g} s, before {stop:.6g} s")
    settle = max(settle_time(t, lo_i, EN_EDGE), settle_time(t, lo_q, EN_EDGE))

    # The reach and tuning runs read the LO from SHORT_START to SHORT_STOP. How far
    # that reading lies from the final LO shows what those short runs leave out.
    final = lo_reading(t, lo_i, start=stop - FINAL_WINDOW).frequency
    short = lo_reading(t, lo_i, start=SHORT_START, stop=SHORT_STOP).frequency

    # BOTH QUADRATURE SEQUENCES AT START
    leads = {}
    for kick in ("iq", "qi"):
        t, lo_i, lo_q = lo_pair(simulate(point, Run(f"sequence_{kick}", SHORT_STOP, code, VTUNE_MID, kick=kick)))
        leads[kick] = lo_lead_deg(t, lo_i, lo_q, start=SHORT_START)

    report(settle_ns=settle * 1e9, final_error_pct=100 * (final / TARGET_HZ - 1),
           short_reading_offset_pct=100 * (short / final - 1), lead_iq_deg=leads["iq"], lead_qi_deg=leads["qi"],
           sequence_error_deg=max(abs(lead - 90) for lead in leads.values()), trim_code=code)


if __name__ == "__main__":
    main()
