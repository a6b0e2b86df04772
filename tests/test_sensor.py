import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

ENABLE = 5e-6
PERIOD = 1e-6
TAU = 5e-6
LOOP_TAU = 2.5e-6
TOL = 2.5e-3
WINDOW = 72e-6
END = 80e-6
TIME = np.linspace(0.0, END, 32001)

# v = 1.5 - 0.3 exp(-s/tau) after EN; its one-period average enters the 2.5 mV band at
# tau ln(0.3/0.0025) plus the lag of the trailing window (meas/settle.py's own test)
EXPECTED = TAU * math.log(0.3 / TOL) + TAU * math.log(TAU / PERIOD * math.expm1(PERIOD / TAU))

FIGURES = {"err_c": -0.91, "idd_ua": 75.5}


def step(time, tau=TAU):
    elapsed = np.clip(time - ENABLE, 0.0, None)
    return 1.5 - 0.3 * np.exp(-elapsed / tau)


def phase(time, period=PERIOD, high=3.3):
    # P1 high for the first half of each chopper period, with 20 ns edges
    position = np.mod(time - 0.3e-6, period) / period
    return high * np.clip(np.minimum(position, 0.5 - position) * period / 20e-9 + 0.5, 0.0, 1.0)


def write_table(path, time, values, phases=None):
    phases = phase(time) if phases is None else phases
    lines = [" time            v(vout)          v(xdut.xcore.p1) "]
    lines += [f"{moment: .8e}  {value: .8e}  {level: .8e} " for moment, value, level in zip(time, values, phases)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_window(path, first=-18.0, second=-19.5, **changes):
    values = {"window_start": WINDOW, "enable": ENABLE, "chopper_period": PERIOD, "loop_tau": LOOP_TAU,
              "residual_uv": (first + second) / 2, "residual_first_uv": first, "residual_second_uv": second,
              **FIGURES}
    values.update(changes)
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


def run(table, window):
    command = [sys.executable, "meas/sensor.py", str(table), "--window", str(window),
               "--column", "v(vout)", "--phase", "v(xdut.xcore.p1)", "--tol", str(TOL)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def check_failure(result, message):
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


# known answers
def test_settled_run(tmp_path):
    figures = printed(run(write_table(tmp_path / "sensor.txt", TIME, step(TIME)), write_window(tmp_path / "w.txt")))
    assert figures["wake_us"] == pytest.approx(1e6 * EXPECTED, rel=0.02)
    assert figures["residual_uv"] == pytest.approx(-18.75)
    for name, value in FIGURES.items():
        assert figures[name] == pytest.approx(value)
    assert figures["chop_period_ns"] == pytest.approx(1000.0, abs=0.01)


def test_slow_chopper_period(tmp_path):
    # a chopper 0.5 % slow is still counted, and its own period is printed
    table = write_table(tmp_path / "sensor.txt", TIME, step(TIME), phase(TIME, 1.005 * PERIOD))
    figures = printed(run(table, write_window(tmp_path / "w.txt")))
    assert figures["chop_period_ns"] == pytest.approx(1005.0, abs=0.05)


def test_slower_settling_reads_later(tmp_path):
    # twice the time constant gives nearly twice the wake-up
    table = write_table(tmp_path / "sensor.txt", TIME, step(TIME, tau=2 * TAU))
    figures = printed(run(table, write_window(tmp_path / "w.txt")))
    assert figures["wake_us"] == pytest.approx(1e6 * 2 * TAU * math.log(0.3 / TOL), rel=0.03)


@pytest.mark.parametrize("first, second", [(-18.0, -23.5), (-23.5, -18.0)])
def test_split_residual_held_back(tmp_path, first, second):
    table = write_table(tmp_path / "sensor.txt", TIME, step(TIME))
    result = run(table, write_window(tmp_path / "w.txt", first, second))
    figures = printed(result)
    assert "residual_uv" not in figures
    assert "wake_us" in figures and "err_c" in figures
    assert "half-windows differ by" in result.stderr


@pytest.mark.parametrize("first, second", [(-18.0, -22.5), (-22.5, -18.0)])
def test_close_halves_give_residual(tmp_path, first, second):
    table = write_table(tmp_path / "sensor.txt", TIME, step(TIME))
    assert printed(run(table, write_window(tmp_path / "w.txt", first, second)))["residual_uv"] == pytest.approx(-20.25)


# states that fail the check
def test_window_before_settling(tmp_path):
    # settles about 59 us after EN, so with four loop time constants the window must open past 74 us
    table = write_table(tmp_path / "sensor.txt", TIME, step(TIME, tau=13e-6))
    check_failure(run(table, write_window(tmp_path / "w.txt")), "the window should open at")


def test_unsettled_record(tmp_path):
    table = write_table(tmp_path / "sensor.txt", TIME, 1.2 + 5e3 * np.clip(TIME - ENABLE, 0.0, None))
    check_failure(run(table, write_window(tmp_path / "w.txt")), "not settled")


def test_window_not_eight_periods(tmp_path):
    table = write_table(tmp_path / "sensor.txt", TIME, step(TIME))
    check_failure(run(table, write_window(tmp_path / "w.txt", window_start=70e-6)), "is not 8 chopper periods")


def test_chopper_following_the_clock(tmp_path):
    # a divider that follows CLK chops at twice the frequency
    table = write_table(tmp_path / "sensor.txt", TIME, step(TIME), phase(TIME, PERIOD / 2))
    check_failure(run(table, write_window(tmp_path / "w.txt")), "does not run at half the clock frequency")


def test_chopper_skipping_a_period(tmp_path):
    levels = phase(TIME)
    levels[(TIME > 75.2e-6) & (TIME < 76.2e-6)] = 0.0
    table = write_table(tmp_path / "sensor.txt", TIME, step(TIME), levels)
    check_failure(run(table, write_window(tmp_path / "w.txt")), "period of 2000")


def test_frozen_chopper(tmp_path):
    table = write_table(tmp_path / "sensor.txt", TIME, step(TIME), np.full_like(TIME, 3.3))
    check_failure(run(table, write_window(tmp_path / "w.txt")), "does not move")


# broken input
def test_missing_window_name(tmp_path):
    window = write_window(tmp_path / "w.txt")
    window.write_text("".join(line + "\n" for line in window.read_text().splitlines() if not line.startswith("idd_ua")))
    check_failure(run(write_table(tmp_path / "sensor.txt", TIME, step(TIME)), window), "lacks idd_ua")


def test_garbled_window_value(tmp_path):
    window = write_window(tmp_path / "w.txt", err_c="-0.9l")
    check_failure(run(write_table(tmp_path / "sensor.txt", TIME, step(TIME)), window), "is not a number")


def test_nan_window_value(tmp_path):
    window = write_window(tmp_path / "w.txt", idd_ua="nan")
    check_failure(run(write_table(tmp_path / "sensor.txt", TIME, step(TIME)), window), "idd_ua is nan")


def test_repeated_window_name(tmp_path):
    window = write_window(tmp_path / "w.txt")
    window.write_text(window.read_text() + "err_c 3.0\n")
    check_failure(run(write_table(tmp_path / "sensor.txt", TIME, step(TIME)), window), "given twice")


def test_missing_window_file(tmp_path):
    check_failure(run(write_table(tmp_path / "sensor.txt", TIME, step(TIME)), tmp_path / "none.txt"), "cannot read")


def test_garbled_table(tmp_path):
    table = write_table(tmp_path / "sensor.txt", TIME, step(TIME))
    lines = table.read_text().splitlines()
    lines[16000] = lines[16000].replace(" 1.", " l.", 1)
    table.write_text("\n".join(lines) + "\n")
    check_failure(run(table, write_window(tmp_path / "w.txt")), "line 16001")
