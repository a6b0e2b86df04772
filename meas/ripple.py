import sys
from pathlib import Path

import numpy as np

# run as a script, python puts meas/ rather than the repository root on the path
if __package__ in (None, ""):
    sys.path[0] = str(Path(__file__).resolve().parents[1])

from meas.table import MeasureError, Parser, fail, figure_name, finite, positive, read_table, report

POINTS = 200


def ripple(time, values, period, start):
    """Peak to peak of the drift-free synchronous average over the whole periods after start."""
    if start < time[0]:
        raise MeasureError(f"start {start:g} s lies before the record, which begins at {time[0]:g} s")

    # the small allowance keeps a record that ends on a period boundary from losing that period
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if count < 2:
        span = (time[-1] - start) / period
        raise MeasureError(f"two whole periods are needed after {start:g} s, the record holds {span:.3g}")

    # resample
    grid = start + period * (np.arange(count)[:, None] + np.arange(POINTS) / POINTS)
    samples = np.interp(grid, time, values)

    # drift line through period means
    centres = start + period * (np.arange(count) + 0.5)
    means = samples.mean(axis=1)
    spread = centres - centres.mean()
    drift = np.dot(spread, means - means.mean()) / np.dot(spread, spread)
    samples -= means.mean() + drift * (grid - centres.mean())

    folded = samples.mean(axis=0)
    return folded.max() - folded.min()


def main(argv=None):
    parser = Parser(prog="ripple.py", description="Peak-to-peak ripple at the chopper period.")
    parser.add_argument("file")
    parser.add_argument("--column", required=True, help="signal column, in V")
    parser.add_argument("--period", type=positive, required=True, help="chopper period, in s")
    parser.add_argument("--start", type=finite, required=True, help="start of the chopping regime, in s")
    parser.add_argument("--name", type=figure_name, default="ripple_mvpp")
    args = parser.parse_args(argv)

    try:
        time, values = read_table(args.file, ["time", args.column], scale="time")
        report([(args.name, 1000 * ripple(time, values, args.period, args.start))])
    except MeasureError as problem:
        return fail(parser.prog, problem)
    return 0


if __name__ == "__main__":
    sys.exit(main())
