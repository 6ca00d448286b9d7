# =============================================================================
# test_waveform.py : waveform table reader
# =============================================================================

import numpy as np
import pytest

from talvo.waveform import MeasurementError, read_table


def test_reads_real_and_complex_vectors(tmp_path, table_writer):
    path = tmp_path / "t.txt"
    table_writer(path, "frequency", [1.0, 10.0, 100.0], {"v(x)": np.array([1 + 2j, 3 - 4j, 5j]), "i(vt)": [0.1, 0.2, 0.3]})
    table = read_table(path, ["v(x)", "i(vt)"])
    assert table["v(x)"][1] == pytest.approx(3 - 4j)
    assert table["i(vt)"][2] == pytest.approx(0.3)
    assert table["scale"][-1] == 100.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        read_table(tmp_path / "absent.txt", ["v(x)"])


def test_missing_vector_fails(tmp_path, table_writer):
    path = tmp_path / "t.txt"
    table_writer(path, "time", [0.0, 1.0, 2.0], {"v(a)": [0, 1, 2]})
    with pytest.raises(MeasurementError, match="v\\(b\\)"):
        read_table(path, ["v(b)"])


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(a)\n 0 1\n",
        " 0 1\n 1 2\n 2 3\n",
        " time v(a)\n 0 1\n 1 two\n",
        " time v(a)\n 0 1\n 1\n",
        " time v(a)\n 0 1\n 1 nan\n",
        " time v(a)\n 0 1\n 0 2\n",
    ],
    ids=["empty", "one-row", "no-header", "word", "short-row", "nan", "scale-stalls"],
)
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path, ["v(a)"])
