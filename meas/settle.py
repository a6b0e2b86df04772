import sys
from pathlib import Path

import numpy as np

# run as a script, python puts meas/ rather than the repository root on the path
if __package__ in (None, ""):
    sys.path[0] = str(Path(__file__).resolve().parents[1])

from meas.table import MeasureError, Parser, fail, figure_name, finite, positive, read_table, report

POINTS = 200


def settle(time, values, start, period, tolerance, final_periods=2):
    """Settling time of the one-period moving average after start, and the final value."""
    if start < time[0]:
        raise MeasureError(f"start {start:g} s lies before the record, which begins at {time[0]:g} s")
    span = (time[-1] - start) / period
    if span < final_periods + 3 - 1e-9:
        raise MeasureError(
            f"{final_periods + 3} periods are needed after {start:g} s, the record holds {span:.3g}")

    # resample from the enabling edge
    step = period / POINTS
    grid = start + step * np.arange(int(np.floor((time[-1] - start) / step + 1e-6)) + 1)
    samples = np.interp(grid, time, values)

    # boxcar ending at each sample
    average = np.lib.stride_tricks.sliding_window_view(samples, POINTS).mean(axis=1)
    ends = grid[POINTS - 1:]

    tail = final_periods * POINTS
    final = samples[-tail:].mean()
    stray = np.max(np.abs(average[-tail:] - final))
    if stray > tolerance:
        raise MeasureError(
            f"the output has not settled, its average moves {1000 * stray:.3g} mV from final "
            f"in the last {final_periods} periods")

    # the first window ends at start + period minus one step, so skip it
    outside = np.nonzero(np.abs(average[1:] - final) > tolerance)[0]
    if outside.size == 0:
        return period, final
    return ends[1:][outside[-1]] - start, final


def main(argv=None):
    parser = Parser(prog="settle.py", description="Settling time of the one-period average after an edge.")
    parser.add_argument("file")
    parser.add_argument("--column", required=True, help="signal column, in V")
    parser.add_argument("--start", type=finite, required=True, help="time of the enabling edge, in s")
    parser.add_argument("--period", type=positive, required=True, help="chopper period, in s")
    parser.add_argument("--tol", type=positive, required=True, help="half width of the band, in V")
    parser.add_argument("--final-periods", type=int, default=2)
    parser.add_argument("--name", type=figure_name, default="settle_us")
    args = parser.parse_args(argv)
    if args.final_periods < 1:
        parser.error("--final-periods must be at least 1")

    try:
        time, values = read_table(args.file, ["time", args.column], scale="time")
        seconds, final = settle(time, values, args.start, args.period, args.tol, args.final_periods)
        report([(args.name, 1e6 * seconds), ("final_v", final)])
    except MeasureError as problem:
        return fail(parser.prog, problem)
    return 0


if __name__ == "__main__":
    sys.exit(main())
