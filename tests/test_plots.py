# =============================================================================
# test_plots.py : reading the records behind the datasheet curves
# =============================================================================

import numpy as np
import pytest

from talvo.plots import PSR_COLUMNS, main, transistor_rejection
from talvo.waveform import MeasurementError, read_columns


def write_rejection(folder, table_writer, gain_0ma, gain_5ma, frequency=(1e3, 1e5, 1e6)):
    folder.mkdir(exist_ok=True)
    for load, gain in (("0ma", gain_0ma), ("5ma", gain_5ma)):
        vin = np.full(len(frequency), 1 + 0j)
        table_writer(folder / f"psr_{load}.txt", "frequency", frequency, {"v(vin)": vin, "v(vout)": vin * gain})


def test_columns_known_answer(tmp_path):
    path = tmp_path / "psr.csv"
    path.write_text("rejection_5ma_db,frequency_hz,rejection_0ma_db\n20,100,40\n10,1000,30\n")
    table = read_columns(path, PSR_COLUMNS)
    assert list(table["frequency_hz"]) == [100, 1000]
    assert list(table["rejection_0ma_db"]) == [40, 30]
    assert list(table["rejection_5ma_db"]) == [20, 10]


@pytest.mark.parametrize(
    "text",
    [
        "",
        "frequency_hz,rejection_0ma_db,rejection_5ma_db\n100,40,20\n",
        "frequency_hz,rejection_0ma_db\n100,40\n1000,30\n",
        "frequency_hz,rejection_0ma_db,rejection_5ma_db\n100,40,20\n1000,thirty,10\n",
        "frequency_hz,rejection_0ma_db,rejection_5ma_db\n100,40,20\n1000,30\n",
        "frequency_hz,rejection_0ma_db,rejection_5ma_db\n100,40,20\n1000,nan,10\n",
        "frequency_hz,rejection_0ma_db,rejection_5ma_db\n1000,40,20\n100,30,10\n",
    ],
)
def test_garbled_columns_fail(tmp_path, text):
    path = tmp_path / "psr.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_columns(path, PSR_COLUMNS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        read_columns(tmp_path / "absent.csv", PSR_COLUMNS)


def test_rejection_known_answer(tmp_path, table_writer):
    write_rejection(tmp_path / "psr", table_writer, 0.01, 0.1j)
    frequency, curves = transistor_rejection(tmp_path / "psr")
    assert list(frequency) == [1e3, 1e5, 1e6]
    assert curves["0ma"] == pytest.approx([40.0] * 3)
    assert curves["5ma"] == pytest.approx([20.0] * 3)


def test_rejection_sweeps_must_agree(tmp_path, table_writer):
    folder = tmp_path / "psr"
    write_rejection(folder, table_writer, 0.01, 0.1)
    vin = np.ones(3)
    table_writer(folder / "psr_5ma.txt", "frequency", [1e3, 2e5, 1e6], {"v(vin)": vin, "v(vout)": vin})
    with pytest.raises(MeasurementError, match="differ"):
        transistor_rejection(folder)


def test_missing_waveform_exits_nonzero(tmp_path, capsys):
    code = main(["--out", str(tmp_path / "out"), "--loadstep", str(tmp_path / "absent"),
                 "--linestep", str(tmp_path), "--wake", str(tmp_path), str(tmp_path),
                 "--stability", str(tmp_path), "--psr", str(tmp_path),
                 "--model-psr", str(tmp_path / "psr.csv"), "--keyed-rail", str(tmp_path / "record.csv")])
    assert code == 1
    assert "no such waveform file" in capsys.readouterr().err
