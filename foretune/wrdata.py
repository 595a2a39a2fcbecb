# ngspice wrdata reader

import io
import os
import re

import numpy as np

MIN_ROWS = 5


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.label = os.path.basename(path)
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, index):
        return self.data[:, index]

    def fail(self, text):
        raise MeasureError(f"{self.label}: {text}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path, min_rows=MIN_ROWS, scale=True):
    label = os.path.basename(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{label}: missing (looked in {os.path.dirname(path) or '.'})")

    # Read the header line
    with open(path, encoding="ascii", errors="replace") as stream:
        header = stream.readline()
        names = [name.lower() for name in header.split()]
        if not names:
            raise MeasureError(f"{label}: empty file or blank header line")
        if _is_number(names[0]):
            raise MeasureError(f"{label}: no header line of vector names (set wr_vecnames)")

        rows = stream.read()

    # Parse the rows
    if not rows.strip():
        raise MeasureError(f"{label}: header but no data rows")
    try:
        data = np.loadtxt(io.StringIO(rows), dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable row"
        reason = re.sub(r"at row (\d+)", lambda match: f"at line {int(match.group(1)) + 2}", reason)
        raise MeasureError(f"{label}: garbled data ({reason})") from None

    # Check shape and values
    if data.shape[1] != len(names):
        raise MeasureError(f"{label}: {data.shape[1]} columns of data under {len(names)} names")
    if data.shape[0] < min_rows:
        raise MeasureError(f"{label}: only {data.shape[0]} rows, at least {min_rows} needed")
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise MeasureError(f"{label}: {data[row, col]} in column {names[col]} at data row {row + 1}")
    if scale and data.shape[0] > 1:
        steps = np.diff(data[:, 0])
        if (steps <= 0).any():
            row = int(np.argmax(steps <= 0)) + 2
            raise MeasureError(f"{label}: {names[0]} does not increase at data row {row}")
    return Table(path, names, data)


def _pairs(table):
    # Indices of adjacent columns of one name, the real and imaginary parts
    return [index for index in range(1, len(table.names) - 1) if table.names[index] == table.names[index + 1]]


def complex_vector(table):
    pairs = _pairs(table)
    if len(pairs) > 1:
        pairs = [index for index in pairs if table.names[index] == "t"]
    if len(pairs) != 1:
        table.fail(f"expected one complex vector (two columns of one name), header is {' '.join(table.names)}")
    return named_complex(table, table.names[pairs[0]])


def named_complex(table, name):
    pairs = [index for index in _pairs(table) if table.names[index] == name]
    if len(pairs) != 1:
        table.fail(f"expected one complex vector {name} (two columns of that name), header is "
                   f"{' '.join(table.names)}")
    index = pairs[0]
    return table.data[:, index] + 1j * table.data[:, index + 1]


def _node(name):
    inner = name[2:-1] if name.startswith(("v(", "i(")) and name.endswith(")") else name
    return inner.split(".")[-1].split(":")[-1]


def find_column(table, key, skip_scale=True):
    # Prefer a vector whose node is exactly the key, then one containing it
    first = 1 if skip_scale else 0
    indices = range(first, len(table.names))
    exact = [index for index in indices if _node(table.names[index]) == key]
    if len(exact) == 1:
        return exact[0]
    loose = [index for index in indices if key in table.names[index]]
    if len(loose) == 1:
        return loose[0]
    found = exact or loose
    if not found:
        table.fail(f"no column for {key}, header is {' '.join(table.names)}")
    table.fail(f"several columns match {key}: {' '.join(table.names[index] for index in found)}")


def find_current(table):
    # Pick the supply current, a vector named i(...) or ...#branch
    currents = [index for index in range(1, len(table.names))
                if table.names[index].startswith("i(") or table.names[index].endswith("#branch")]
    if len(currents) > 1:
        currents = [index for index in currents if "vdd" in table.names[index]]
    if len(currents) != 1:
        table.fail(f"expected one supply current column i(...), header is {' '.join(table.names)}")
    return currents[0]
