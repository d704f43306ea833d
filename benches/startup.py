from astriq.iftone import lo_lead_deg
from astriq.receiver import EN_EDGE, SHORT_START, SHORT_STOP, VTUNE_MID, Run, lo_pair, point_from_environment, report, simulate, trim_receiver
from astriq.waveform import settle_time

# Several times the slowest bias time constant, so the final values are final.
LONG_STOP = 100e-9


def main():
    point = point_from_environment()
    code = trim_receiver(point).code

    # SETTLING FROM THE ENABLE EDGE
    t, lo_i, lo_q = lo_pair(simulate(point, Run("startup", LONG_STOP, code, VTUNE_MID)))
    settle = max(settle_time(t, lo_i, EN_EDGE), settle_time(t, lo_q, EN_EDGE))

    # BOTH QUADRATURE SEQUENCES AT START
    leads = {}
    for kick in ("iq", "qi"):
        t, lo_i, lo_q = lo_pair(simulate(point, Run(f"sequence_{kick}", SHORT_STOP, code, VTUNE_MID, kick=kick)))
        leads[kick] = lo_lead_deg(t, lo_i, lo_q, start=SHORT_START)

    report(settle_ns=settle * 1e9, lead_iq_deg=leads["iq"], lead_qi_deg=leads["qi"],
           sequence_error_deg=max(abs(lead - 90) for lead in leads.values()), trim_code=code)


if __name__ == "__main__":
    main()
