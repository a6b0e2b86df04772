import argparse
import math
import re
import sys

import numpy as np

NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class MeasureError(Exception):
    pass


def read_lines(path, kind="text table"):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a {kind}")


def read_table(path, names, scale):
    """Return the named columns of a wrdata table, checking that scale increases."""
    lines = read_lines(path)

    header = None
    rows = []
    numbers = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if header is None:
            header = fields
            continue
        if len(fields) != len(header):
            raise MeasureError(
                f"{path} line {number}: expected {len(header)} fields as in the header, found {len(fields)}")
        rows.append([parse(field, column, path, number) for field, column in zip(fields, header)])
        numbers.append(number)

    if header is None:
        raise MeasureError(f"{path} is empty")
    if not rows:
        raise MeasureError(f"{path} has a header but no data rows")

    # ngspice writes vector names in lower case, so match without case
    folded = [column.lower() for column in header]
    data = np.array(rows)
    columns = []
    for name in names:
        hits = [index for index, column in enumerate(folded) if column == name.lower()]
        if not hits:
            raise MeasureError(f"{path} has no column {name} (columns: {' '.join(header)})")
        if len(hits) > 1:
            raise MeasureError(f"{path} has column {name} {len(hits)} times, so it is ambiguous")
        columns.append(data[:, hits[0]])

    steps = np.diff(columns[names.index(scale)])
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path} line {numbers[index]}: {scale} does not increase")
    return columns


def parse(field, column, path, number):
    # match the number first because float() also takes nan, inf and digits grouped with underscores
    if NUMBER.fullmatch(field):
        return float(field)
    try:
        value = float(field)
    except ValueError:
        value = None
    if value is not None and not math.isfinite(value):
        raise MeasureError(f"{path} line {number}: {column} is {field}")
    raise MeasureError(f"{path} line {number}: {column} field {field!r} is not a number")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(1)


def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def figure_name(text):
    if not FIGURE_NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a figure name")
    return text


def report(figures):
    """Print name = value lines once every value is known to be finite."""
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def fail(prog, error):
    print(f"{prog}: {error}", file=sys.stderr)
    return 1
