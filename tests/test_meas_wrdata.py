# Reader of ngspice wrdata tables: real ngspice 45 output (tests/cases/meas_wrdata/rc.cir) and broken copies.
import math
from pathlib import Path

import numpy as np
import pytest

from stailgm_meas.measure import MeasurementError, read_wrdata, write_wrdata

CASES = Path(__file__).parent / "cases" / "meas_wrdata"
AC = CASES / "rc_ac.txt"
TRAN = CASES / "rc_tran.txt"
RC = 1e3 * 1e-9


def test_complex_column_is_the_rc_response():
    data = read_wrdata(AC, ["frequency"], ["h"])
    f, h = data["frequency"], data["h"]
    assert f[0] == 1e3 and h.dtype == complex and f.size == 21
    expected = 1 / (1 + 2j * math.pi * f * RC)
    assert np.allclose(h, expected, rtol=1e-7, atol=0)


def test_real_columns_by_name():
    data = read_wrdata(TRAN, ["v(b)", "time"])
    assert data["time"][0] == 0 and data["time"][1] == pytest.approx(1e-10)
    assert data["v(b)"][1] == pytest.approx(9.99900010e-07, rel=1e-8)
    assert np.all(np.diff(data["time"]) > 0)


def test_write_then_read_round_trip(tmp_path):
    x = np.linspace(-0.2, 0.2, 5)
    gain = np.exp(1j * x)
    write_wrdata(tmp_path / "t.txt", {"x": x, "g": gain})
    data = read_wrdata(tmp_path / "t.txt", ["x"], ["g"])
    assert np.allclose(data["x"], x, rtol=1e-8) and np.allclose(data["g"], gain, rtol=1e-8)


def broken(tmp_path, source, edit):
    lines = source.read_text().splitlines()
    path = tmp_path / "broken.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    return lines[:row] + [" ".join(fields)] + lines[row + 1:]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "empty"),
    (lambda lines: lines[:1], "no data rows"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: lines[:-1] + [lines[-1][:30]], "ragged"),  # truncated last row
    (lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:], "ragged"),
    (lambda lines: replace_field(lines, 4, 2, "1.2e-0x"), "not a number"),
    (lambda lines: replace_field(lines, 4, 1, "nan"), "finite"),
    (lambda lines: replace_field(lines, 4, 1, "-inf"), "finite"),
    (lambda lines: [lines[0].replace("v(b)", "v(c)")] + lines[1:], "found 0 times"),
], ids=["empty", "header_only", "no_header", "truncated_row", "extra_field", "garbled", "nan", "inf",
        "missing_column"])
def test_broken_table_fails(tmp_path, edit, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(broken(tmp_path, TRAN, edit), ["time", "v(b)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "none.txt", ["time"])


def test_complex_wanted_but_one_column_fails():
    with pytest.raises(MeasurementError, match="complex column 'v\\(b\\)'"):
        read_wrdata(TRAN, ["time"], ["v(b)"])


def test_real_wanted_but_complex_fails():
    with pytest.raises(MeasurementError, match="found 2 times"):
        read_wrdata(AC, ["h"])
