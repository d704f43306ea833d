from astriq.iftone import lo_lead_deg
from astriq.receiver import (EN_EDGE, FINAL_START, SETTLE_STOP, SHORT_START, SHORT_STOP, TARGET_HZ, VTUNE_MID, Run, lo_pair,
                             point_from_environment, report, simulate, trim_receiver)
from astriq.waveform import lo_reading, settle_time


def settling(t, lo_i, lo_q):
    """Settling time of the slower cell against the run's last 20 ns, and cell I's LO over those 20 ns and over the short window."""
    settle = max(settle_time(t, lo_i, EN_EDGE, FINAL_START), settle_time(t, lo_q, EN_EDGE, FINAL_START))
    final = lo_reading(t, lo_i, FINAL_START, SETTLE_STOP).frequency
    short = lo_reading(t, lo_i, SHORT_START, SHORT_STOP).frequency
    return settle, final, short


def main():
    point = point_from_environment()
    code = trim_receiver(point).code

    # SETTLING FROM THE ENABLE EDGE
    settle, final, short = settling(*lo_pair(simulate(point, Run("startup", SETTLE_STOP, code, VTUNE_MID))))

    # BOTH QUADRATURE SEQUENCES AT START
    leads = {}
    for kick in ("iq", "qi"):
        t, lo_i, lo_q = lo_pair(simulate(point, Run(f"sequence_{kick}", SHORT_STOP, code, VTUNE_MID, kick=kick)))
        leads[kick] = lo_lead_deg(t, lo_i, lo_q, start=SHORT_START)

    # The trim, tune and reach runs read the LO from SHORT_START to SHORT_STOP, and
    # short_reading_offset_pct shows how far that reading lies from the LO at 100 ns.
    report(settle_ns=settle * 1e9, final_error_pct=100 * (final / TARGET_HZ - 1),
           short_reading_offset_pct=100 * (short / final - 1), lead_iq_deg=leads["iq"], lead_qi_deg=leads["qi"],
           sequence_error_deg=max(abs(lead - 90) for lead in leads.values()), trim_code=code)


if __name__ == "__main__":
    main()
