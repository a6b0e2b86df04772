import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# bare pytest leaves the repository root off the path
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.slope import fit
from meas.table import read_table


def run(*args):
    command = [sys.executable, "meas/slope.py", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def write_table(path, names, columns):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e}  " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def line_table(path, slope, intercept_k, temps, names=("temp-sweep", "v(out)")):
    temps = np.array(temps, dtype=float)
    return write_table(path, names, [temps, slope * (temps + 273.15 - intercept_k)])


# exact lines
@pytest.mark.parametrize("temps", [[-40, 27, 105], [-40, 0, 27, 105]])
@pytest.mark.parametrize("slope, intercept_k, err_max_c", [(0.005, 0.0, 0.0), (0.00495, -13.5, 11.0335)])
def test_exact_line(tmp_path, temps, slope, intercept_k, err_max_c):
    path = line_table(tmp_path / "line.txt", slope, intercept_k, temps)
    fitted, intercept, error = fit(*read_table(path, ["temp-sweep", "v(out)"], scale="temp-sweep"))

    assert 1000 * fitted == pytest.approx(1000 * slope, abs=1e-6)
    assert intercept == pytest.approx(intercept_k, abs=1e-4)
    # for 4.95 mV/K through -13.5 K the worst point is -40 C: |0.99 (233.15 + 13.5) - 233.15|
    assert error == pytest.approx(err_max_c, abs=1e-4)

    printed = figures(run(path, "--x", "temp-sweep", "--y", "v(out)"))
    assert float(printed["slope_mv_k"]) == pytest.approx(1000 * slope, rel=1e-5)


def test_negative_slope(tmp_path):
    path = line_table(tmp_path / "falling.txt", -0.005, 600.0, [-40, 27, 105])
    printed = figures(run(path, "--x", "temp-sweep", "--y", "v(out)"))
    assert float(printed["slope_mv_k"]) == pytest.approx(-5.0, abs=1e-4)
    assert float(printed["intercept_k"]) == pytest.approx(600.0, abs=1e-3)


def test_kelvin_column_moves_intercept(tmp_path):
    celsius = np.array([-40.0, 27.0, 105.0])
    volts = 0.005 * (celsius + 273.15)
    in_celsius = write_table(tmp_path / "celsius.txt", ["temp", "vout"], [celsius, volts])
    in_kelvin = write_table(tmp_path / "kelvin.txt", ["temp", "vout"], [celsius + 273.15, volts])

    right = figures(run(in_celsius, "--x", "temp", "--y", "vout"))
    wrong = figures(run(in_kelvin, "--x", "temp", "--y", "vout"))
    assert float(right["intercept_k"]) == pytest.approx(0.0, abs=1e-4)
    assert float(wrong["intercept_k"]) == pytest.approx(273.15, abs=1e-3)
    assert float(wrong["err_max_c"]) == pytest.approx(273.15, abs=1e-3)


# ngspice wrdata output
def test_ngspice_table():
    result = run(CASES / "slope_ngspice.txt", "--x", "temp-sweep", "--y", "v(out)")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["slope_mv_k", "intercept_k", "err_max_c"]

    printed = figures(result)
    assert float(printed["slope_mv_k"]) == pytest.approx(5.0, abs=1e-6)
    assert float(printed["intercept_k"]) == pytest.approx(0.0, abs=1e-6)
    assert float(printed["err_max_c"]) == pytest.approx(0.0, abs=1e-6)


def test_name_option():
    # ngspice writes names in lower case, and the lookup ignores case
    result = run(CASES / "slope_ngspice.txt", "--x", "temp-sweep", "--y", "V(OUT)", "--name", "slope_lp")
    printed = figures(result)
    assert set(printed) == {"slope_lp", "intercept_k", "err_max_c"}


def test_comment_lines_skipped(tmp_path):
    text = (CASES / "slope_ngspice.txt").read_text().splitlines()
    commented = tmp_path / "commented.txt"
    commented.write_text("\n".join(["# dc temp sweep", text[0], "# rows", *text[1:], ""]))
    printed = figures(run(commented, "--x", "temp-sweep", "--y", "v(out)"))
    assert float(printed["slope_mv_k"]) == pytest.approx(5.0, abs=1e-6)


# broken input
@pytest.mark.parametrize("args, message", [
    ([CASES / "slope_two_points.txt", "--x", "temp-sweep", "--y", "v(out)"], "three distinct"),
    ([CASES / "slope_garbled.txt", "--x", "temp-sweep", "--y", "v(out)"], "not a number"),
    ([CASES / "slope_nan.txt", "--x", "temp-sweep", "--y", "v(out)"], "is nan"),
    ([CASES / "slope_short_row.txt", "--x", "temp-sweep", "--y", "v(out)"], "found 1"),
    ([CASES / "slope_descending.txt", "--x", "temp-sweep", "--y", "v(out)"], "does not increase"),
    ([CASES / "slope_header_only.txt", "--x", "temp-sweep", "--y", "v(out)"], "no data rows"),
    ([CASES / "slope_empty.txt", "--x", "temp-sweep", "--y", "v(out)"], "empty"),
    ([CASES / "slope_ngspice.txt", "--x", "temp-sweep", "--y", "v(vout)"], "no column v(vout)"),
    ([CASES / "no_such_table.txt", "--x", "temp-sweep", "--y", "v(out)"], "cannot read"),
    ([CASES / "slope_ngspice.txt", "--x", "temp-sweep"], "--y"),
])
def test_broken_input_fails(args, message):
    result = run(*args)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr
