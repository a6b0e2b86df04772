import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# bare pytest leaves the repository root off the path
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.ripple import ripple

PERIOD = 1e-3
START = 2e-3
END = 12.3e-3


def run(path, *extra, start=START):
    arguments = [path, "--column", "v(vout)", "--period", PERIOD, "--start", start, *extra]
    command = [sys.executable, "meas/ripple.py", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def ripple_mvpp(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "ripple_mvpp"
    return float(value)


def write_table(path, time, values):
    lines = [" time            v(vout)         "]
    lines += [f"{moment: .8e}  {value: .8e} " for moment, value in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def record():
    # uneven steps near 1 us, as a transient writes them
    steps = PERIOD / 1000 * np.random.default_rng(7).uniform(0.5, 1.5, 20000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= END]


def phase(time, frequency=1 / PERIOD, offset=0.13):
    return (time * frequency + offset) % 1.0


def triangle(time, pp):
    return pp * (np.abs(2 * phase(time) - 1) - 0.5)


def square(time, pp):
    return np.where(phase(time) < 0.5, pp / 2, -pp / 2)


# periodic ripple
def test_triangle(tmp_path):
    time = record()
    path = write_table(tmp_path / "triangle.txt", time, 1.5 + triangle(time, 2.0e-3))
    assert ripple_mvpp(path) == pytest.approx(2.0, rel=0.01)


def test_triangle_on_ramp(tmp_path):
    # 5 mV of drift a period, more than twice the ripple
    time = record()
    path = write_table(tmp_path / "ramp.txt", time, 1.2 + 5.0 * time + triangle(time, 2.0e-3))
    assert ripple_mvpp(path) == pytest.approx(2.0, rel=0.01)


def test_sine_on_ramp(tmp_path):
    # a sine of 1.6 mV pp at the chopper frequency on 3 mV of drift a period, falling
    time = record()
    values = 1.8 - 3.0 * time + 0.8e-3 * np.sin(2 * np.pi * phase(time))
    path = write_table(tmp_path / "sine_ramp.txt", time, values)
    assert ripple_mvpp(path) == pytest.approx(1.6, rel=0.01)


def test_square(tmp_path):
    time = record()
    path = write_table(tmp_path / "square.txt", time, 1.5 + square(time, 1.0e-3))
    assert ripple_mvpp(path) == pytest.approx(1.0, rel=0.01)


def test_other_frequency_averages_down(tmp_path):
    # a tone at 1.37/P folded over the 10 whole periods keeps |sin(1.37 pi 10) / (10 sin(1.37 pi))| = 0.088 of
    # its amplitude, so 2 mV pp leaves about 0.18 mV pp
    time = record()
    values = 1.5 + 1.0e-3 * np.sin(2 * np.pi * 1.37 / PERIOD * time)
    path = write_table(tmp_path / "tone.txt", time, values)
    assert ripple_mvpp(path) < 0.3


def test_partial_period_dropped():
    time = np.linspace(0, 4.5 * PERIOD, 4501)
    tail = np.where(time > 4 * PERIOD, 0.1, 0.0)
    assert ripple(time, 1.5 + triangle(time, 1e-3) + tail, PERIOD, 0.0) == pytest.approx(1e-3, rel=0.01)


def test_name_option(tmp_path):
    time = record()
    path = write_table(tmp_path / "triangle.txt", time, 1.5 + triangle(time, 2.0e-3))
    result = run(path, "--name", "ripple_lp")
    assert result.stdout.startswith("ripple_lp = ")
    assert len(result.stdout.splitlines()) == 1


# broken input
def check_failure(result, message):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr


def test_fewer_than_two_periods(tmp_path):
    time = record()
    path = write_table(tmp_path / "short.txt", time, 1.5 + triangle(time, 2.0e-3))
    check_failure(run(path, start=END - 1.6 * PERIOD), "two whole periods")


def test_decreasing_time(tmp_path):
    time = record()
    path = write_table(tmp_path / "reversed.txt", time[::-1], 1.5 + triangle(time, 2.0e-3))
    check_failure(run(path), "time does not increase")


def test_garbled_number(tmp_path):
    time = record()
    path = write_table(tmp_path / "garbled.txt", time, 1.5 + triangle(time, 2.0e-3))
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e-03", "e-O3", 1)
    path.write_text("\n".join(lines) + "\n")
    check_failure(run(path), "line 5001")


def test_start_before_record(tmp_path):
    time = record()
    path = write_table(tmp_path / "late.txt", time + 1e-3, 1.5 + triangle(time, 2.0e-3))
    check_failure(run(path, start=0.5e-3), "before the record")
