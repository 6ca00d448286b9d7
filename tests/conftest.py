# =============================================================================
# conftest.py : synthetic waveform writers for the measurement tests
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def write_table(path, scale_name, scale, vectors):
    """Write a table in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    header = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values.astype(float))
    rows = np.column_stack(columns)
    lines = [" ".join(f"{label:<15}" for label in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.fixture
def table_writer():
    return write_table
