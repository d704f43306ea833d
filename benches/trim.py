import sys

from astriq import MeasurementError
from astriq.receiver import SHORT_START, SHORT_STOP, TARGET_HZ, Run, lo_reading, point_from_environment, report, trim_receiver
from astriq.trim import UNTRIMMED_CODE, check_reading, range_margin_pct

# The error is read over the last 20 ns of a 150 ns run at the chosen code, ten
# times the tail bias's recovery from enable, because the search's own readings
# end at 60 ns (design notes, bias time constants).
SETTLED_STOP = 150e-9
SETTLED_WINDOW = 20e-9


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
    settled = check_reading(lo_reading(point, Run(f"settled_code{result.code}", SETTLED_STOP, result.code, nominal=True),
                                       SETTLED_STOP - SETTLED_WINDOW), result.code)
    report(error_pct=abs(100 * (settled / TARGET_HZ - 1)), search_error_pct=abs(result.error_pct),
           untrimmed_error_pct=result.untrimmed_error_pct, trim_code=result.code, trim_runs=len(result.runs))


if __name__ == "__main__":
    main()
