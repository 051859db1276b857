"""The shared wrdata reader of the bench posts, on files written here."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wrdata  # noqa: E402

NAMES = ["time", "v(clk)", "v(q)", "i(vdd)"]
ROWS = [
    "0.0000000000e+00 0.0000000000e+00 1.8000000000e+00 -5.0000000000e-10",
    "1.0000000000e-11 9.0000000000e-01 1.8000000000e+00 -6.0000000000e-10",
    "2.0000000000e-11 1.8000000000e+00 1.7900000000e+00 -7.0000000000e-10",
]


class BenchError(Exception):
    pass


def write(path, header=NAMES, rows=ROWS):
    path.write_text("\n".join([" ".join(header)] + rows) + "\n")
    return path


def fails(path, line):
    """The message of the reader's error, which must name the file and the line."""
    with pytest.raises(BenchError) as caught:
        wrdata.read(path, NAMES, BenchError)
    message = str(caught.value)
    assert str(path) in message
    assert f"line {line}:" in message
    return message


# Good file

def test_columns_by_name(tmp_path):
    columns = wrdata.read(write(tmp_path / "w.txt"), NAMES, BenchError)
    assert list(columns) == NAMES
    assert columns["time"] == [0.0, 1e-11, 2e-11]
    assert columns["v(clk)"] == [0.0, 0.9, 1.8]
    assert columns["i(vdd)"] == [-5e-10, -6e-10, -7e-10]


def test_own_error_without_a_class(tmp_path):
    path = write(tmp_path / "w.txt", rows=ROWS[:1])
    with pytest.raises(wrdata.WrdataError, match="fewer than two time points"):
        wrdata.read(path, NAMES)


# Header

@pytest.mark.parametrize("header, named", [
    (["time", "v(clk)", "i(vdd)"], "v(q) is missing"),
    (NAMES + ["v(d)"], "v(d) is extra"),
    (["time", "v(clk)", "v(d)", "i(vdd)"], "column 3 is v(d), not v(q)"),
    (["time", "v(clk)"], "2 names are missing from v(q) on"),
    (NAMES + ["v(d)", "v(x)"], "2 names are extra from v(d) on"),
    ([], "4 names are missing from time on"),
])
def test_header_not_the_wanted_names(tmp_path, header, named):
    message = fails(write(tmp_path / "w.txt", header=header), 1)
    assert "columns are" in message
    assert named in message


@pytest.mark.parametrize("dropped, swapped, named", [
    (True, False, "v(q39) is missing"),
    (False, True, "column 41 is v(q40), not v(q39)"),
])
def test_long_header_is_shortened(tmp_path, dropped, swapped, named):
    wanted = ["time"] + [f"v(q{i})" for i in range(64)]
    header = list(wanted)
    if dropped:
        del header[40]
    if swapped:
        header[40], header[41] = header[41], header[40]
    path = write(tmp_path / "w.txt", header=header)
    with pytest.raises(BenchError) as caught:
        wrdata.read(path, wanted, BenchError)
    message = str(caught.value)
    assert f"({len(header)} names), not time" in message and "(65 names)" in message
    assert named in message


# Values

@pytest.mark.parametrize("row, message", [
    ("1.0000000000e-11 9.0000000000e-01 1.8000000000e+00", "3 values, not 4"),
    ("1.0000000000e-11 9.0000000000e-01 1.8000000000e+00 -6e-10 0.0", "5 values, not 4"),
    ("", "0 values, not 4"),
    ("1.0000000000e-11 9.0000000000x-01 1.8000000000e+00 -6e-10", "not a number"),
    ("1.0000000000e-11 nan 1.8000000000e+00 -6e-10", "not finite"),
    ("1.0000000000e-11 9.0000000000e-01 inf -6e-10", "not finite"),
    ("1.0000000000e-11 9.0000000000e-01 1.8 -inf", "not finite"),
])
def test_bad_line(tmp_path, row, message):
    path = write(tmp_path / "w.txt", rows=[ROWS[0], row, ROWS[2]])
    assert message in fails(path, 3)


def test_bad_value_is_named_before_bad_time(tmp_path):
    path = write(tmp_path / "w.txt", rows=[ROWS[0], ROWS[0], ROWS[2].replace("e+00", "x", 1)])
    assert "not a number" in fails(path, 4)


# Time

def test_one_time_point(tmp_path):
    assert "fewer than two time points" in fails(write(tmp_path / "w.txt", rows=ROWS[:1]), 2)


def test_header_alone(tmp_path):
    assert "fewer than two time points" in fails(write(tmp_path / "w.txt", rows=[]), 1)


@pytest.mark.parametrize("time", ["1.0000000000e-11", "5.0000000000e-12"])
def test_time_stands_still_or_goes_back(tmp_path, time):
    rows = [ROWS[0], ROWS[1], time + ROWS[2][len(time):]]
    message = fails(write(tmp_path / "w.txt", rows=rows), 4)
    assert "time does not increase" in message


# File

def test_missing_file(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(BenchError, match="cannot read") as caught:
        wrdata.read(path, NAMES, BenchError)
    assert str(path) in str(caught.value)


def test_empty_file(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("")
    with pytest.raises(BenchError, match="is empty") as caught:
        wrdata.read(path, NAMES, BenchError)
    assert str(path) in str(caught.value)


def test_last_line_cut_inside_a_number(tmp_path):
    # -7.0000000000e-10 cut to -7.00000 still reads as four numbers
    cut = write(tmp_path / "cut.txt")
    cut.write_text(cut.read_text()[:-10])
    assert cut.read_text().split("\n")[-1].split()[-1] == "-7.00000"
    assert "was cut off" in fails(cut, 4)
