"""Numeric columns of a CSV file written by a bench or the model, for the plot scripts."""

import csv
import math
import sys


def columns(path, names, finite=True):
    """{name: values} of the named columns; exits on a missing file or column, or a value that is not a number."""
    if not path.is_file():
        sys.exit(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or any(name not in rows[0] for name in names):
        sys.exit(f"{path}: needs the columns {', '.join(names)}")
    values = {name: [] for name in names}
    for row in rows:
        for name in names:
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                sys.exit(f"{path}: '{row[name]}' in {name} is not a number")
            if finite and not math.isfinite(value):
                sys.exit(f"{path}: a value in {name} is not a number")
            values[name].append(value)
    return values
