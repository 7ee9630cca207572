from pathlib import Path

import pytest

from copperband import BadRecord
from copperband.wrdata import read_values, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


# RECORDS

def test_record_columns():
    record = read_wrdata(CASES / "record.txt")
    assert list(record) == ["time", "v(rfout)", "v(xdut.c4)"]
    assert record["time"].size == 151
    assert record["time"][0] == 0.0
    assert record["v(xdut.c4)"][0] == pytest.approx(1.45)


def test_missing_record():
    with pytest.raises(BadRecord):
        read_wrdata(CASES / "absent.txt")


def test_short_row():
    with pytest.raises(BadRecord):
        read_wrdata(CASES / "record_short_row.txt")


def test_nan_in_a_record():
    with pytest.raises(BadRecord):
        read_wrdata(CASES / "record_nan.txt")


def test_header_only_and_no_header(tmp_path):
    header_only = tmp_path / "header_only.txt"
    header_only.write_text(" time v(rfout)\n")
    with pytest.raises(BadRecord):
        read_wrdata(header_only)
    no_header = tmp_path / "no_header.txt"
    no_header.write_text(" 0.0 1.0\n 1.0 2.0\n")
    with pytest.raises(BadRecord):
        read_wrdata(no_header)


def test_binary_file(tmp_path):
    binary = tmp_path / "record.raw"
    binary.write_bytes(bytes(range(256)))
    with pytest.raises(BadRecord):
        read_wrdata(binary)


# PRINTED VALUES

def test_values():
    text = "Doing analysis at TEMP = 27.000000\npower_mw = 9.1e+01\nI_S1_MA = 1.3e+01\nwindow 2 step 0.1 dB\n"
    assert read_values(text) == {"power_mw": 91.0, "i_s1_ma": 13.0}


@pytest.mark.parametrize("text", [
    "power_mw = failed\n",
    "power_mw = nan\n",
    "power_mw = 91\npower_mw = 92\n",
])
def test_bad_values(text):
    with pytest.raises(BadRecord):
        read_values(text)
