"""Reader for the tables that ngspice writes with wrdata under wr_singlescale and wr_vecnames.
Vectors are picked by name, and a file that is missing, garbled or out of order raises MeasureError."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot be read or measured."""


def read_table(path):
    """Header names and rows of a wrdata file, every field a finite float."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    (_, names), rows = numbered[0], numbered[1:]
    if is_number(names[0]):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")

    table = np.array([parse_row(path, number, fields, len(names)) for number, fields in rows])
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}:{rows[row][0]}: {names[column]} is {table[row, column]}")
    return names, table


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def parse_row(path, number, fields, width):
    if len(fields) != width:
        raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header names {width}")
    try:
        return [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{path}:{number}: a field is not a number: {' '.join(fields)}") from None


def column_layout(path, names):
    """Columns of each vector: one for a real vector, two adjacent (real, imaginary) for a complex one."""
    layout = {}
    for index, name in enumerate(names[1:], start=1):
        key = name.lower()
        if key == names[0].lower():
            raise MeasureError(f"{path}: the scale {name} repeats (set wr_singlescale)")
        columns = layout.setdefault(key, [])
        if columns and (len(columns) == 2 or columns[-1] != index - 1):
            raise MeasureError(f"{path}: vector {name} is written more than once")
        columns.append(index)
    return layout


def read_vectors(path, names):
    """Scale and the named vectors (ngspice names are case-insensitive); complex where the file holds two columns."""
    header, table = read_table(path)
    layout = column_layout(path, header)

    scale = table[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasureError(f"{path}: {header[0]} does not increase at data row {row + 1} ({scale[row - 1]} then {scale[row]})")

    vectors = []
    for name in names:
        columns = layout.get(name.lower())
        if columns is None:
            raise MeasureError(f"{path}: no vector {name} (the file holds {', '.join(header[1:])})")
        if len(columns) == 2:
            vectors.append(table[:, columns[0]] + 1j * table[:, columns[1]])
        else:
            vectors.append(table[:, columns[0]])
    return scale, vectors


def read_real(path, names):
    scale, vectors = read_vectors(path, names)
    for name, vector in zip(names, vectors):
        if np.iscomplexobj(vector):
            raise MeasureError(f"{path}: {name} is complex where a real vector is needed")
    return scale, vectors


def read_complex(path, name):
    scale, (vector,) = read_vectors(path, [name])
    if not np.iscomplexobj(vector):
        raise MeasureError(f"{path}: {name} has one column, where an AC vector has two (real, imaginary)")
    return scale, vector


def dc_value(path, name, load):
    """Vector at one load current, from a DC sweep of the load source written by wrdata."""
    scale, (vector,) = read_real(path, [name])
    if not scale[0] <= load <= scale[-1]:
        raise MeasureError(f"{path}: load {load} lies outside the sweep of {scale[0]} to {scale[-1]}")
    return float(np.interp(load, scale, vector))
