# =============================================================================
# waveform.py : reading waveform tables that the decks write
# =============================================================================

import csv
import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform is missing or garbled, or a figure cannot be measured."""


def read_table(path, names):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    Returns the scale as 'scale' and each requested vector by its name. A name
    that appears twice in the header is a complex vector (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")

    header = lines[0]
    if header[0] not in ("time", "frequency", "v-sweep", "i-sweep"):
        raise MeasurementError(f"{path}: header does not start with a scale name")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    data = np.array(rows)

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: the scale does not increase")

    table = {"scale": scale}
    for name in names:
        columns = [index for index, label in enumerate(header) if label.lower() == name.lower()]
        if len(columns) == 1:
            table[name] = data[:, columns[0]]
        elif len(columns) == 2:
            table[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            raise MeasurementError(f"{path}: vector {name} not found once or as a complex pair")
    return table


def read_columns(path, names):
    """Read named columns of a CSV record whose first column must increase."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    rows = [row for row in rows if any(field.strip() for field in row)]
    if len(rows) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")

    header = [field.strip() for field in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    indices = [header.index(name) for name in names]

    data = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            values = [float(row[index]) for index in indices]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        data.append(values)
    data = np.array(data)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: {names[0]} does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}
