"""Readers of a finished signoff run's files: bench logs, CSV tables and the mismatch samples."""

import csv
import re

import numpy as np

SAMPLES = 30
LOGGED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


class RunError(ValueError):
    pass


def read_log(path):
    """Values of the name = number lines of a bench log. Other lines are skipped."""
    values = {}
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, start=1):
            match = LOGGED.match(line)
            if not match:
                continue
            name, text = match.group(1), match.group(2).strip()
            try:
                value = float(text)
            except ValueError:
                raise RunError(f"{path} line {number}: {name} = {text!r} is not a number") from None
            if name in values:
                raise RunError(f"{path} line {number}: {name} is given twice")
            values[name] = value
    return values


def logged(path, name):
    values = read_log(path)
    if name not in values:
        raise RunError(f"{path} has no line {name} = ...")
    return values[name]


def read_table(path, columns):
    """Rows of a CSV file with exactly the given header, as a list of dicts of strings."""
    with open(path, encoding="utf-8", newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(field.strip() for field in header) != columns:
            raise RunError(f"{path} header is {header}, not {','.join(columns)}")
        rows = []
        for fields in reader:
            if not fields:
                continue
            if len(fields) != len(columns):
                raise RunError(f"{path} line {reader.line_num} has {len(fields)} fields, not {len(columns)}")
            rows.append(dict(zip(columns, (field.strip() for field in fields))))
    if not rows:
        raise RunError(f"{path} holds a header but no rows")
    return rows


def number(path, row, column):
    try:
        value = float(row[column])
    except ValueError:
        raise RunError(f"{path}: {column} = {row[column]!r} is not a number") from None
    if not np.isfinite(value):
        raise RunError(f"{path}: {column} is {value}")
    return value


def require(path):
    if not path.is_file():
        raise RunError(f"{path} is missing")
    return path


def transistor_samples(spec):
    untrimmed, tc = [], []
    for index in range(1, SAMPLES + 1):
        values = read_log(require(spec / "tc" / f"typical_sample_{index}" / "command.log"))
        for name, store in (("vref_untrimmed_v", untrimmed), ("tc_ppm", tc)):
            if name not in values:
                raise RunError(f"{spec}/tc/typical_sample_{index}/command.log has no line {name} = ...")
            store.append(values[name])
    return np.array(untrimmed), np.array(tc)
