# ---------------------------------------------------------------------------
# test_waveform.py : wrdata reader on good and garbled files
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from gabrix.waveform import WaveformError, Waveforms, read

CASES = Path(__file__).parent / "cases"


def test_good_file():
    waves = read(CASES / "good.dat")
    assert waves.names == ["v(lo_i)", "v(lo_q)"]
    assert np.allclose(waves.time, [0.0, 10e-12, 20e-12, 30e-12], rtol=0, atol=1e-18)
    assert np.array_equal(waves["lo_i"], [0.0, 0.6, 1.2, 1.2])
    assert np.array_equal(waves["v(lo_q)"], [1.2, 0.6, 0.0, 0.0])
    assert "lo_q" in waves and "V(LO_Q)" in waves and "lo_ib" not in waves


def test_unknown_name():
    waves = read(CASES / "good.dat")
    with pytest.raises(WaveformError, match="lo_ib"):
        waves["lo_ib"]


def test_missing_file(tmp_path):
    path = tmp_path / "absent.dat"
    with pytest.raises(WaveformError, match="no such") as caught:
        read(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("name, reason", [
    ("empty.dat",          "empty"),
    ("no_header.dat",      "missing header"),
    ("no_time_column.dat", "not time"),
    ("truncated_row.dat",  "line 4: 2 columns"),
    ("text_value.dat",     "'high' is not a number"),
    ("time_backwards.dat", "does not increase"),
    ("one_row.dat",        "1 data rows"),
])
def test_garbled_file(name, reason):
    path = CASES / name
    with pytest.raises(WaveformError, match=reason) as caught:
        read(path)
    assert str(path) in str(caught.value)


def test_vector_length_mismatch():
    with pytest.raises(WaveformError, match="lo_i"):
        Waveforms([0.0, 1.0, 2.0], {"lo_i": [0.0, 1.0]})
