# ==============================================================================
# record.py            reading ngspice wrdata tables
# ==============================================================================
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def resolve(path):
    """A relative path is taken from the run folder that signoff names, if any."""
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def read_table(path, columns):
    """Read a wrdata file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict of numpy arrays, one per requested column name.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file; the deck did not write its record")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line: {line.strip()[:60]}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value that is not finite")
            rows.append(values)
    if not header:
        raise MeasureError(f"{path}: empty file")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    names = [name.lower() for name in header]
    result = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path}: no column {column} (has {', '.join(header)})")
        result[column] = table[:, names.index(column.lower())]
    if np.any(np.diff(result[columns[0]]) < 0):
        raise MeasureError(f"{path}: time column is not monotonic")
    return result


def record_lines(record, columns):
    """Control lines that run a deck and write a record that read_table reads:
    columns is a list of (name, vector), one column each, after the time."""
    return (["save " + " ".join(vector for _, vector in columns), "run"]
            + [f"let {name} = {vector}" for name, vector in columns]
            + ["set wr_singlescale", "set wr_vecnames", f"wrdata {record} " + " ".join(name for name, _ in columns)])


def report(tool, compute):
    """Print the figures that compute returns as 'name = value' lines, or the
    error on stderr. Returns the exit code."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0
