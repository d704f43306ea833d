import sys

from astriq import MeasurementError
from astriq.receiver import (SETTLED_START, SETTLED_STOP, SHORT_START, SHORT_STOP, TARGET_HZ, Run, lo_reading,
                             point_from_environment, report, trim_receiver)
from astriq.trim import UNTRIMMED_CODE, check_reading, range_margin_pct


def main():
    point = point_from_environment()

    # RANGE AT BOTH ENDS OF THE CODE
    ends = {code: check_reading(lo_reading(point, Run(f"range_code{code}", SHORT_STOP, code, nominal=True), SHORT_START), code)
            for code in (0, 63)}
    report(range_margin_pct=range_margin_pct(ends[0], ends[63], TARGET_HZ), code0_ghz=ends[0] / 1e9, code63_ghz=ends[63] / 1e9)

    # TRIM
    # A failed trim leaves error_pct unprinted, so its row stays unmet while the
    # range above is still reported.
    readings = {}
    try:
        result = trim_receiver(point, readings)
    except MeasurementError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        if UNTRIMMED_CODE in readings:
            untrimmed = check_reading(readings[UNTRIMMED_CODE], UNTRIMMED_CODE)
            report(untrimmed_error_pct=100 * (untrimmed / TARGET_HZ - 1))
        return

    # SETTLED READING AT THE CHOSEN CODE
    settled = check_reading(lo_reading(point, Run(f"settled_code{result.code}", SETTLED_STOP, result.code, nominal=True),
                                       SETTLED_START), result.code)
    report(error_pct=abs(100 * (settled / TARGET_HZ - 1)), search_error_pct=abs(result.error_pct),
           untrimmed_error_pct=result.untrimmed_error_pct, trim_code=result.code, trim_runs=len(result.runs))


if __name__ == "__main__":
    main()
