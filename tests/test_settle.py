import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# bare pytest leaves the repository root off the path
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.settle import settle

EDGE = 10e-6
PERIOD = 1e-6
TAU = 5e-6
TOL = 2.5e-3
END = 150e-6

# After the edge v = 1.5 - 0.3 exp(-s/tau) with s = t - T0. Its average over the window (t - P, t] is
# 1.5 - 0.3 exp(-s/tau) (tau/P) (exp(P/tau) - 1), which enters the 2.5 mV band at
# s = tau ln(0.3/0.0025) + tau ln((tau/P) (exp(P/tau) - 1)) = 23.937 us + 0.508 us.
# The second term is the lag of the trailing window, close to half a period.
EXPECTED = TAU * math.log(0.3 / TOL) + TAU * math.log(TAU / PERIOD * math.expm1(PERIOD / TAU))


def run(path, *extra, column="v(vout)"):
    arguments = [path, "--column", column, "--start", EDGE, "--period", PERIOD, "--tol", TOL, *extra]
    command = [sys.executable, "meas/settle.py", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def measure(path, *extra):
    result = run(path, *extra)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in pairs] == ["settle_us", "final_v"]
    return {name: float(value) for name, value in pairs}


def write_table(path, time, values):
    lines = [" time            v(vout)         "]
    lines += [f"{moment: .8e}  {value: .8e} " for moment, value in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def step(time, begin=EDGE, before=1.2, after=1.5):
    elapsed = np.clip(time - begin, 0.0, None)
    return after + (before - after) * np.exp(-elapsed / TAU)


TIME = np.linspace(0.0, END, 15001)


# first-order step
def test_first_order_step(tmp_path):
    assert EXPECTED == pytest.approx(24.446e-6, abs=1e-9)
    printed = measure(write_table(tmp_path / "step.txt", TIME, step(TIME)))
    assert printed["settle_us"] == pytest.approx(1e6 * EXPECTED, rel=0.02)
    assert printed["final_v"] == pytest.approx(1.5, abs=1e-6)


def test_step_down_matches_step_up():
    rising = settle(TIME, step(TIME, before=1.2, after=1.5), EDGE, PERIOD, TOL)
    falling = settle(TIME, step(TIME, before=1.5, after=1.2), EDGE, PERIOD, TOL)
    assert falling[0] == pytest.approx(rising[0], abs=1e-12)
    assert rising[1] == pytest.approx(1.5, abs=1e-9)
    assert falling[1] == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("before, after", [(1.2, 1.5), (1.5, 1.2)])
@pytest.mark.parametrize("shift", [-2e-6, 5e-6])
def test_later_step_settles_later(tmp_path, before, after, shift):
    # a step before the enabling edge shortens the time by as much as one after it lengthens it
    prompt = measure(write_table(tmp_path / "prompt.txt", TIME, step(TIME, EDGE, before, after)))
    shifted = measure(write_table(tmp_path / "shifted.txt", TIME, step(TIME, EDGE + shift, before, after)))
    assert shifted["settle_us"] - prompt["settle_us"] == pytest.approx(1e6 * shift, abs=0.02)


def test_chopper_ripple_is_averaged(tmp_path):
    # 20 mV pp at the chopper period, eight times the band, leaves the time unchanged
    ripple = 20e-3 * (np.abs(2 * ((TIME / PERIOD + 0.3) % 1.0) - 1) - 0.5)
    printed = measure(write_table(tmp_path / "chopped.txt", TIME, step(TIME) + ripple))
    assert printed["settle_us"] == pytest.approx(1e6 * EXPECTED, rel=0.02)


def test_quiet_output_gives_one_window(tmp_path):
    printed = measure(write_table(tmp_path / "quiet.txt", TIME, np.full_like(TIME, 1.5)))
    assert printed["settle_us"] == pytest.approx(1.0, abs=1e-9)


def test_final_periods_option(tmp_path):
    time = np.linspace(0.0, EDGE + 4.5 * PERIOD, 1451)
    path = write_table(tmp_path / "short.txt", time, np.full_like(time, 1.5))
    assert measure(path, "--final-periods", 1)["settle_us"] == pytest.approx(1.0, abs=1e-9)


def test_name_option(tmp_path):
    path = write_table(tmp_path / "step.txt", TIME, step(TIME))
    result = run(path, "--name", "wake_us")
    assert result.stdout.splitlines()[0].startswith("wake_us = ")


# broken input
def check_failure(result, message):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr


def test_still_ramping(tmp_path):
    values = 1.2 + 5e3 * np.clip(TIME - EDGE, 0.0, None)
    path = write_table(tmp_path / "ramp.txt", TIME, values)
    check_failure(run(path), "not settled")


def test_short_record(tmp_path):
    # two final periods need five after the edge, and this record holds 4.5
    time = np.linspace(0.0, EDGE + 4.5 * PERIOD, 1451)
    path = write_table(tmp_path / "short.txt", time, np.full_like(time, 1.5))
    check_failure(run(path), "5 periods")


def test_garbled_number(tmp_path):
    path = write_table(tmp_path / "garbled.txt", TIME, step(TIME))
    lines = path.read_text().splitlines()
    lines[9000] = lines[9000].replace(" 1.", " l.", 1)
    path.write_text("\n".join(lines) + "\n")
    check_failure(run(path), "line 9001")


def test_missing_column(tmp_path):
    path = write_table(tmp_path / "step.txt", TIME, step(TIME))
    check_failure(run(path, column="v(out)"), "no column")
