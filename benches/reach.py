from astriq.receiver import SHORT_START, SHORT_STOP, TARGET_HZ, VTUNE_RANGE, Run, lo_reading, point_from_environment, report, trim_receiver
from astriq.trim import check_reading, range_margin_pct


def main():
    point = point_from_environment()
    code = trim_receiver(point).code
    ends = [check_reading(lo_reading(point, Run(f"reach_vtune{vtune}", SHORT_STOP, code, vtune), SHORT_START), code)
            for vtune in VTUNE_RANGE]
    report(margin_pct=range_margin_pct(*ends, TARGET_HZ), low_ghz=ends[0] / 1e9, high_ghz=ends[1] / 1e9, trim_code=code)


if __name__ == "__main__":
    main()
