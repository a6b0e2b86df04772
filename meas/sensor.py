import math
import sys
from pathlib import Path

import numpy as np

# run as a script, python puts meas/ rather than the repository root on the path
if __package__ in (None, ""):
    sys.path[0] = str(Path(__file__).resolve().parents[1])

from meas.settle import settle
from meas.table import MeasureError, Parser, fail, positive, read_lines, read_table, report

WINDOW_KEYS = ("window_start", "enable", "chopper_period", "loop_tau", "err_c", "idd_ua",
               "residual_uv", "residual_first_uv", "residual_second_uv")
FINAL_PERIODS = 8
PERIOD_TOLERANCE = 0.01


def read_window(path):
    """Name and value pairs that the deck measured over its final window."""
    lines = read_lines(path, "text file")

    values = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path} line {number}: expected a name and a value, found {line!r}")
        name, text = fields
        if name not in WINDOW_KEYS:
            raise MeasureError(f"{path} line {number}: unknown name {name}")
        if name in values:
            raise MeasureError(f"{path} line {number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path} line {number}: {name} value {text!r} is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: {name} is {text}")
        values[name] = value

    missing = [name for name in WINDOW_KEYS if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return values


def chopper_period(time, phase, start, period):
    """Mean period of the phase's rising edges after start, each held to the nominal period."""
    inside = time >= start
    low, high = np.min(phase[inside]), np.max(phase[inside])
    if high - low <= 0:
        raise MeasureError(f"the chopper phase does not move after {start:g} s")
    middle = (low + high) / 2
    above = phase > middle
    crossings = np.nonzero(~above[:-1] & above[1:] & (time[1:] > start))[0]
    # rising edge times by interpolation between the two samples around each crossing
    edges = time[crossings] + (middle - phase[crossings]) * (time[crossings + 1] - time[crossings]) / (
        phase[crossings + 1] - phase[crossings])
    needed = FINAL_PERIODS - 1
    if edges.size < needed:
        raise MeasureError(f"the chopper phase rises {edges.size} times in the window, {needed} are needed")
    intervals = np.diff(edges)
    worst = intervals[np.argmax(np.abs(intervals - period))]
    if abs(worst - period) > PERIOD_TOLERANCE * period:
        raise MeasureError(
            f"the chopper phase has a period of {1e9 * worst:.6g} ns against {1e9 * period:.6g} ns, "
            f"so the chopper does not run at half the clock frequency")
    return float(np.mean(intervals))


def sensor_figures(time, vout, phase, window, tolerance, taus, split_uv):
    """Wake-up from the record and the window's figures, once the window is known to be settled.

    Returns the figures to print and a note on any figure held back."""
    start = window["enable"]
    period = window["chopper_period"]
    tail = window["window_start"]
    if abs((time[-1] - tail) - FINAL_PERIODS * period) > 1e-3 * period:
        raise MeasureError(
            f"the window from {tail:g} s to the record's end at {time[-1]:g} s is not "
            f"{FINAL_PERIODS} chopper periods of {period:g} s")

    wake, _ = settle(time, vout, start, period, tolerance, FINAL_PERIODS)
    ready = start + wake + taus * window["loop_tau"]
    if ready > tail:
        raise MeasureError(
            f"the output settled {1e6 * wake:.4g} us after EN, so the window should open at "
            f"{1e6 * ready:.4g} us or later, not at {1e6 * tail:.4g} us")

    measured_period = chopper_period(time, phase, tail, period)
    figures = [("wake_us", 1e6 * wake), ("err_c", window["err_c"]), ("idd_ua", window["idd_ua"]),
               ("chop_period_ns", 1e9 * measured_period)]
    split = window["residual_first_uv"] - window["residual_second_uv"]
    if abs(split) > split_uv:
        note = (f"residual_uv not printed: its two half-windows differ by {split:.3g} uV "
                f"({window['residual_first_uv']:.4g} and {window['residual_second_uv']:.4g} uV)")
        return figures, note
    return figures + [("residual_uv", window["residual_uv"])], None


def main(argv=None):
    parser = Parser(prog="sensor.py", description="Figures of the whole-sensor wake-up run.")
    parser.add_argument("file", help="wrdata table of the output")
    parser.add_argument("--window", required=True, help="name and value pairs of the final window")
    parser.add_argument("--column", required=True, help="output column, in V")
    parser.add_argument("--phase", required=True, help="chopper phase column, in V")
    parser.add_argument("--tol", type=positive, required=True, help="half width of the settling band, in V")
    parser.add_argument("--taus", type=positive, default=4.0, help="loop time constants between wake-up and window")
    parser.add_argument("--split", type=positive, default=5.0, help="largest residual difference of the half-windows, in uV")
    args = parser.parse_args(argv)

    try:
        window = read_window(args.window)
        time, vout, phase = read_table(args.file, ["time", args.column, args.phase], scale="time")
        figures, note = sensor_figures(time, vout, phase, window, args.tol, args.taus, args.split)
        report(figures)
    except MeasureError as problem:
        return fail(parser.prog, problem)
    if note:
        print(f"{parser.prog}: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
