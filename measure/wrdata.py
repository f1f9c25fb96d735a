"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, scale_name, scale, names, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.names = names
        self.vectors = vectors

    def __len__(self):
        return len(self.scale)

    def vector(self, name):
        if name not in self.vectors:
            raise MeasureError(f"{self.path}: no vector {name}; it holds {', '.join(self.names)}")
        return self.vectors[name]

    def is_complex(self, name):
        return np.iscomplexobj(self.vector(name))


def group_columns(names):
    # A complex vector is written as two columns under the same name.
    groups = []
    index = 0
    while index < len(names):
        name = names[index]
        width = 1
        while index + width < len(names) and names[index + width] == name:
            width += 1
        if width > 2:
            raise MeasureError(f"vector {name} appears in {width} adjacent columns")
        groups.append((name, index, width))
        index += width
    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise MeasureError(f"vector {name} appears twice")
        seen.add(name)
    return groups


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path, min_rows=2):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as source:
        lines = [(number, line.split()) for number, line in enumerate(source, start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header_line, header = lines[0]
    if all(is_number(field) for field in header):
        raise MeasureError(f"{path}: no header of vector names (wrdata needs 'set wr_vecnames')")
    if len(header) < 2:
        raise MeasureError(f"{path}: header names a scale and no vector")
    scale_name = header[0]
    try:
        groups = group_columns(header[1:])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds something that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a non-finite value")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    data = np.array(rows)
    vectors = {}
    for name, index, width in groups:
        column = data[:, 1 + index]
        if width == 2:
            column = column + 1j * data[:, 2 + index]
        vectors[name] = column
    return Table(path, scale_name, data[:, 0], [name for name, _, _ in groups], vectors)


def write(path, scale_name, scale, vectors, digits=9):
    """Write a file in the same format, for tests and reference data."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    width = digits + 8
    with open(path, "w") as output:
        output.write(" " + "".join(f"{name:<{width}}" for name in names) + "\n")
        for row in zip(*columns):
            output.write(" " + "".join(f"{value: .{digits - 1}e}".ljust(width) for value in row) + "\n")
