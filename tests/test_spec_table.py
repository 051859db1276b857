import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import spec_table  # noqa: E402

SCRIPT = ROOT / "doc" / "spec_table.py"

BASE = """
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

# a deck that is not in the project, so that its rows read as not built
[[bench]]
name = "leak"
deck = "benches/absent.sp"

[[bench]]
name = "rng"
command = "tclsh benches/rng.tcl"
cell = "rndbit_1"
"""


def run(args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def write(tmp_path, text):
    path = tmp_path / "case.limits.toml"
    path.write_text(text)
    return path


# Limits

@pytest.mark.parametrize("row, text", [
    ({"max": 33, "unit": "nA"}, "at most 33 nA"),
    ({"min": 90, "unit": "% of vclk"}, "at least 90 % of vclk"),
    ({"min": -50, "max": 50, "unit": "mV"}, "-50 to 50 mV"),
    ({"max": 16, "unit": "um2", "stretch": True}, "stretch, at most 16 um2"),
    ({"min": 100000, "unit": "bits"}, "at least 100,000 bits"),
    ({}, "printed"),
])
def test_limit_text(row, text):
    assert spec_table.limit_text(row) == text


def test_limit_not_a_number_fails():
    with pytest.raises(spec_table.SpecError):
        spec_table.limit_text({"max": "33"})


# Bench status

def test_status_follows_every_named_file(tmp_path):
    (tmp_path / "benches").mkdir()
    deck = {"name": "clock", "deck": "benches/clock.sp", "post": "python3 benches/clock_delay.py"}
    assert spec_table.bench_status(deck, tmp_path) == "bench not built"
    (tmp_path / "benches" / "clock.sp").write_text("* clock\n")
    assert spec_table.bench_status(deck, tmp_path) == "bench not built"
    (tmp_path / "benches" / "clock_delay.py").write_text("")
    assert spec_table.bench_status(deck, tmp_path) == "bench written"


def test_bench_without_deck_or_command_fails(tmp_path):
    with pytest.raises(spec_table.SpecError):
        spec_table.bench_status({"name": "empty"}, tmp_path)


# Whole files

def test_good_file_renders(tmp_path):
    path = write(tmp_path, BASE + """
[[spec]]
name = "leak_high_tt"
figure = "leak.clock_high_na"
max = 33
unit = "nA"
corners = ["tt_025C_1v80"]
reason = "typical only"
about = "VPWR current with CLK at vclk."

[[spec]]
name = "area"
figure = "rcsff_1.area_um2"
max = 20.02
""")
    result = run([str(path)])
    assert result.returncode == 0, result.stderr
    assert "leak_high_tt" in result.stdout and "bench not built" in result.stdout
    assert "measured by signoff" in result.stdout


@pytest.mark.parametrize("rows, message", [
    ('[[spec]]\nname = "x"\nfigure = "nobench.value"\nmax = 1\n', "no bench named nobench"),
    ('[[spec]]\nname = "x"\nfigure = "leak"\nmax = 1\n', "not BENCH.NAME"),
    ('[[spec]]\nname = "x"\nfigure = "leak.a"\nmax = 1\ncorners = ["nokit_corner"]\n', "unknown corner"),
    ("", "no [[spec]] row"),
])
def test_bad_rows_fail(tmp_path, rows, message):
    result = run([str(write(tmp_path, BASE + rows))])
    assert result.returncode != 0
    assert message in result.stderr


def test_garbled_file_fails(tmp_path):
    result = run([str(write(tmp_path, BASE + "[[spec]\nname = \n"))])
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run([str(tmp_path / "absent.limits.toml")])
    assert result.returncode != 0
    assert "no limits file" in result.stderr


ROW = '[[spec]]\nname = "x"\nfigure = "leak.a"\nmax = 1\n'
SECOND = """
[[corner]]
name = "ss_n40C_1v60"
process = "ss"
vdd = 1.60
temp = -40
"""


def test_corner_parameters_become_columns(tmp_path):
    text = BASE.replace("temp = 25\n", "temp = 25\nparams = {vclk = 1.18, vchar = 1.06}\n")
    text += SECOND + "params = {vclk = 0.88, vchar = 0.79}\n" + ROW
    result = run([str(write(tmp_path, text))])
    assert result.returncode == 0, result.stderr
    assert "vclk    vchar" in result.stdout
    assert "0.88 V  0.79 V" in result.stdout


def test_vedge_is_explained_where_the_corners_have_it(tmp_path):
    text = BASE.replace("temp = 25\n", "temp = 25\nparams = {vclk = 1.18, vchar = 1.06, vedge = 1.17}\n")
    result = run([str(write(tmp_path, text + ROW))])
    assert result.returncode == 0, result.stderr
    assert "vedge is the level" in " ".join(result.stdout.split())
    text = BASE.replace("temp = 25\n", "temp = 25\nparams = {vclk = 1.18, vchar = 1.06}\n")
    result = run([str(write(tmp_path, text + ROW))])
    assert result.returncode == 0, result.stderr
    assert "vedge" not in result.stdout


def test_corner_without_a_parameter_the_others_have_fails(tmp_path):
    text = BASE.replace("temp = 25\n", "temp = 25\nparams = {vclk = 1.18}\n") + SECOND + ROW
    result = run([str(write(tmp_path, text))])
    assert result.returncode != 0
    assert "corner ss_n40C_1v60 has no parameter vclk" in result.stderr
