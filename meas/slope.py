import sys
from pathlib import Path

import numpy as np

# run as a script, python puts meas/ rather than the repository root on the path
if __package__ in (None, ""):
    sys.path[0] = str(Path(__file__).resolve().parents[1])

from meas.table import MeasureError, Parser, fail, figure_name, read_table, report

ZERO_CELSIUS = 273.15
IDEAL_SLOPE = 0.005


def fit(temp_c, volts):
    """Least-squares line through volts against kelvin: slope in V/K, intercept in K, worst error in C."""
    distinct = np.unique(temp_c).size
    if distinct < 3:
        raise MeasureError(f"the fit needs at least three distinct temperatures, the table has {distinct}")

    kelvin = temp_c + ZERO_CELSIUS
    spread = kelvin - kelvin.mean()
    slope = np.dot(spread, volts - volts.mean()) / np.dot(spread, spread)
    offset = volts.mean() - slope * kelvin.mean()
    if slope == 0:
        raise MeasureError("the fitted slope is zero, so the line never crosses 0 V")

    error = np.max(np.abs(volts / IDEAL_SLOPE - kelvin))
    return slope, -offset / slope, error


def main(argv=None):
    parser = Parser(prog="slope.py", description="Fit the output voltage against temperature.")
    parser.add_argument("file")
    parser.add_argument("--x", required=True, help="temperature column, in C")
    parser.add_argument("--y", required=True, help="output voltage column, in V")
    parser.add_argument("--name", type=figure_name, default="slope_mv_k")
    args = parser.parse_args(argv)

    try:
        temp_c, volts = read_table(args.file, [args.x, args.y], scale=args.x)
        slope, intercept, error = fit(temp_c, volts)
        report([(args.name, 1000 * slope), ("intercept_k", intercept), ("err_max_c", error)])
    except MeasureError as problem:
        return fail(parser.prog, problem)
    return 0


if __name__ == "__main__":
    sys.exit(main())
