"""One time rule for both waveform readers: char/measure.tcl and benches/wrdata.py."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wrdata  # noqa: E402

NAMES = ["v(q)", "i(vpwr)"]

# Time and the two values of each line; the third line is the one judged
START = [("0.00000000e+00", "0.00000000e+00", "-1.00000000e-09"),
         ("1.00000000e-09", "0.00000000e+00", "-1.00000000e-09")]
CASES = {
    "rises": ("2.00000000e-09", "1.80000000e+00", "-5.00000000e-05"),
    "rises by the last digit": ("1.00000001e-09", "1.80000000e+00", "-5.00000000e-05"),
    "repeats the whole line": ("1.00000000e-09", "0.00000000e+00", "-1.00000000e-09"),
    "repeats the time alone": ("1.00000000e-09", "1.80000000e+00", "-5.00000000e-05"),
    "goes back": ("9.99999990e-10", "1.80000000e+00", "-5.00000000e-05"),
}
ACCEPTED = {"rises", "rises by the last digit"}
MEASURE_REFUSALS = {
    "repeats the whole line": "line 3 repeats the time of the line before",
    "repeats the time alone": "line 3 repeats the time of the line before",
    "goes back": "line 3 goes back in time",
}


def rows(case):
    return START + [CASES[case], ("3.00000000e-09", "1.80000000e+00", "-1.00000000e-09")]


def measure_file(path, case):
    """ngspice's plain wrdata: a time column before every vector."""
    path.write_text("".join(f" {t}  {q}  {t}  {i}\n" for t, q, i in rows(case)))
    return path


def bench_file(path, case):
    """wrdata under wr_singlescale and wr_vecnames, as the bench posts write it."""
    lines = [" ".join(["time"] + NAMES)] + [" ".join(row) for row in rows(case)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("case", CASES)
def test_measure_reader(tmp_path, case):
    path = measure_file(tmp_path / "wave.txt", case)
    script = tmp_path / "read.tcl"
    script.write_text(f"source {{{ROOT / 'char' / 'measure.tcl'}}}\n"
                      f"puts [llength [dict get [measure::read_wrdata {{{path}}} {{{' '.join(NAMES)}}}] time]]\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    if case in ACCEPTED:
        assert result.returncode == 0, result.stderr
        assert result.stdout.split() == ["4"]
    else:
        assert result.returncode != 0
        assert MEASURE_REFUSALS[case] in result.stderr


@pytest.mark.parametrize("case", CASES)
def test_bench_reader(tmp_path, case):
    path = bench_file(tmp_path / "wave.txt", case)
    if case in ACCEPTED:
        assert len(wrdata.read(path, ["time"] + NAMES)["time"]) == 4
    else:
        with pytest.raises(wrdata.WrdataError, match="line 4: time does not increase"):
            wrdata.read(path, ["time"] + NAMES)


def test_both_readers_refuse_a_last_line_cut_inside_a_number(tmp_path):
    # The last current, -1.00000000e-09, cut to -1.000 still reads as a number.
    measured = measure_file(tmp_path / "plain.txt", "rises")
    measured.write_text(measured.read_text()[:-10])
    script = tmp_path / "read.tcl"
    script.write_text(f"source {{{ROOT / 'char' / 'measure.tcl'}}}\n"
                      f"measure::read_wrdata {{{measured}}} {{{' '.join(NAMES)}}}\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "the file was cut off" in result.stderr

    bench = bench_file(tmp_path / "bench.txt", "rises")
    bench.write_text(bench.read_text()[:-10])
    with pytest.raises(wrdata.WrdataError, match="the file was cut off"):
        wrdata.read(bench, ["time"] + NAMES)
