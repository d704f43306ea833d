from astriq.receiver import SHORT_START, SHORT_STOP, TARGET_HZ, VTUNE_MID, VTUNE_RANGE, Run, lo_reading, point_from_environment, report, trim_receiver
from astriq.trim import check_reading, range_margin_pct


def main():
    point = point_from_environment()
    code = trim_receiver(point).code
    low, middle, high = [check_reading(lo_reading(point, Run(f"reach_vtune{vtune}", SHORT_STOP, code, vtune), SHORT_START), code)
                         for vtune in (VTUNE_RANGE[0], VTUNE_MID, VTUNE_RANGE[1])]
    report(margin_pct=range_margin_pct(low, high, TARGET_HZ), low_ghz=low / 1e9, high_ghz=high / 1e9,
           drift_pct=100 * (middle / TARGET_HZ - 1), trim_code=code)


if __name__ == "__main__":
    main()
