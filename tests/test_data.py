"""read_table on good, garbled and missing tables."""

import pytest

from isacarry import MeasurementError
from isacarry.data import read_table


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_reads_named_columns_in_any_order(tmp_path):
    path = write(tmp_path, " time            v(out)          iout\n"
                           " 0.00000000e+00  1.0e+00  -1.5e-06\n"
                           " 1.00000000e-09  2.0e+00   2.5e-06\n")
    table = read_table(path, ["iout", "time"])
    assert list(table) == ["iout", "time"]
    assert table["iout"].tolist() == [-1.5e-06, 2.5e-06]
    assert table["time"].tolist() == [0.0, 1e-09]


def test_comment_lines_above_header(tmp_path):
    path = write(tmp_path, "# made by hand\ncode iout\n0 0\n1023 1e-3\n")
    assert read_table(path, ["code"])["code"].tolist() == [0.0, 1023.0]


@pytest.mark.parametrize("text, where", [
    pytest.param("time iout\n0 1\n1e-9\n", "line 3", id="short"),
    pytest.param("time iout\n0 1\n1e-9 2 3\n", "line 3", id="long"),
    pytest.param("time iout\n0 1\n1e-9 2x\n", "line 3", id="word"),
    pytest.param("time iout\n0 1\n\n2e-9 1\n", "line 3", id="empty"),
    pytest.param("time iout\n0 nan\n", "line 2", id="nan"),
    pytest.param("time iout\n0 1\n1e-9 -inf\n", "line 3", id="infinite"),
    pytest.param("time iout\n0 1\n# late comment\n", "line 3", id="comment"),
])
def test_garbled_line_fails_naming_file_and_line(tmp_path, text, where):
    path = write(tmp_path, text)
    with pytest.raises(MeasurementError) as error:
        read_table(path, ["time", "iout"])
    assert str(path) in str(error.value)
    assert where in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(tmp_path / "absent.txt", ["time"])


def test_empty_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no header"):
        read_table(write(tmp_path, ""), ["time"])


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no column 'iout'"):
        read_table(write(tmp_path, "time v(out)\n0 1\n"), ["time", "iout"])


def test_repeated_column_fails(tmp_path):
    with pytest.raises(MeasurementError, match="2 times"):
        read_table(write(tmp_path, "time iout iout\n0 1 2\n"), ["iout"])


def test_too_few_rows_fails(tmp_path):
    path = write(tmp_path, "code iout\n0 0\n1023 1e-3\n")
    assert len(read_table(path, ["code"], min_rows=2)["code"]) == 2
    with pytest.raises(MeasurementError, match="2 data rows, at least 128"):
        read_table(path, ["code"], min_rows=128)


def test_header_alone_fails(tmp_path):
    with pytest.raises(MeasurementError, match="0 data rows"):
        read_table(write(tmp_path, "time iout\n"), ["time"])
