"""wrdata reader tests."""

import numpy as np
import pytest

from sawdex import wrdata

TRANSIENT = """\
 time            v(outp)         v(outn)        
 0.00000000e+00  1.00000000e-01 -1.00000000e-01 
 1.00000000e-12  2.00000000e-01 -3.00000000e-01 
 2.00000000e-12 -4.00000000e-01  5.00000000e-01 
"""

AC = """\
 frequency       v(a)            v(a)            v(b)            v(b)           
 1.00000000e+06  9.00000000e-01 -3.00000000e-01  1.00000000e+00  0.00000000e+00 
 1.00000000e+09  2.00000000e-01  7.00000000e-01  5.00000000e-01  0.00000000e+00 
"""


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_transient_columns(tmp_path):
    data = wrdata.read(write(tmp_path, TRANSIENT), ["time", "v(outn)"])
    assert set(data) == {"time", "v(outn)"}
    np.testing.assert_allclose(data["time"], [0, 1e-12, 2e-12])
    np.testing.assert_allclose(data["v(outn)"], [-0.1, -0.3, 0.5])


def test_names_ignore_case(tmp_path):
    data = wrdata.read(write(tmp_path, TRANSIENT), ["V(OUTP)"])
    np.testing.assert_allclose(data["V(OUTP)"], [0.1, 0.2, -0.4])


def test_complex_columns(tmp_path):
    data = wrdata.read(write(tmp_path, AC), ["frequency", "v(a)", "v(b)"])
    np.testing.assert_allclose(data["frequency"], [1e6, 1e9])
    np.testing.assert_allclose(data["v(a)"], [0.9 - 0.3j, 0.2 + 0.7j])
    np.testing.assert_allclose(data["v(b)"], [1.0, 0.5])
    assert np.iscomplexobj(data["v(a)"])


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt", ["time"])


def test_missing_column(tmp_path):
    with pytest.raises(ValueError, match="no column"):
        wrdata.read(write(tmp_path, TRANSIENT), ["time", "v(inp)"])


def test_garbled_line(tmp_path):
    text = TRANSIENT.replace("2.00000000e-01", "2.0000x000e-01")
    with pytest.raises(ValueError, match="cannot parse"):
        wrdata.read(write(tmp_path, text), ["time"])


def test_short_line(tmp_path):
    text = TRANSIENT + " 3.00000000e-12  1.00000000e-01\n"
    with pytest.raises(ValueError, match="fields"):
        wrdata.read(write(tmp_path, text), ["time"])


def test_empty_record(tmp_path):
    with pytest.raises(ValueError, match="no points"):
        wrdata.read(write(tmp_path, TRANSIENT.splitlines()[0] + "\n"), ["time"])


def test_empty_file(tmp_path):
    with pytest.raises(ValueError, match="no header"):
        wrdata.read(write(tmp_path, ""), ["time"])


def test_last_line_cut_inside_a_number(tmp_path):
    # The writer was stopped inside the last number: 2.5e-12 reads as 2.5e-1.
    text = TRANSIENT + " 3.00000000e-12  1.00000000e-01  2.5e-1"
    with pytest.raises(ValueError, match="newline"):
        wrdata.read(write(tmp_path, text), ["time"])


def test_last_line_without_newline(tmp_path):
    with pytest.raises(ValueError, match="newline"):
        wrdata.read(write(tmp_path, TRANSIENT.rstrip("\n")), ["time"])
