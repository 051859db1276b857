"""char/char.tcl: options, the table runs through the pool, and the merge into cell dicts, Liberty and Verilog."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
TCLSH = shutil.which("tclsh")
TYPICAL = "tt_025C_1v80"
FLOP_TABLES = ["edge", "setup", "hold", "width", "row", "Q", "Q_N", "pins", "leakage"]


@pytest.fixture(scope="module", autouse=True)
def built():
    for cell in ("rcsff_1", "rcdrv_a1_4"):
        lef = ROOT / "build" / "cells" / "lef" / f"{cell}.lef"
        assert lef.exists(), f"{lef} is missing (make cells)"


@pytest.fixture
def tables(tmp_path):
    # The table dicts behind the committed tt_025C_1v80 Liberty; each test
    # edits its own copy.
    copy = tmp_path / "tables"
    shutil.copytree(CASES / "tables", copy)
    return copy


def run_char(tmp_path, tables, *options):
    # A tclsh ahead on PATH hands flop.tcl and buffer.tcl runs to
    # table_run.tcl, which copies the dicts in place of ngspice, and passes
    # liberty.tcl and verilog.tcl to the real one.
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    wrapper = bin_dir / "tclsh"
    wrapper.write_text(
        "#!/bin/sh\n"
        'case "$1" in\n'
        f"*/char/flop.tcl|*/char/buffer.tcl) exec '{TCLSH}' '{CASES / 'table_run.tcl'}' '{tables}' \"$@\" ;;\n"
        "esac\n"
        f"exec '{TCLSH}' \"$@\"\n")
    wrapper.chmod(0o755)
    path = f"{bin_dir}:{os.environ['PATH']}"
    return subprocess.run([TCLSH, str(ROOT / "char" / "char.tcl"), *options],
                          cwd=tmp_path, env={**os.environ, "PATH": path},
                          capture_output=True, text=True)


def out_options(tmp_path, cells="rcsff_1", corners=TYPICAL, jobs="2"):
    return ["-cells", cells, "-corners", corners, "-jobs", jobs, "-out", str(tmp_path / "build")]


# Whole runs

def test_tables_merge_into_cell_dicts_liberty_and_verilog(tmp_path, tables):
    result = run_char(tmp_path, tables, *out_options(tmp_path, cells="rcsff_1 rcdrv_a1_4", jobs="1"))
    assert result.returncode == 0, result.stderr
    assert "12 tables" in result.stdout and "on 1 processes" in result.stdout
    build = tmp_path / "build"
    for cell in ("rcsff_1", "rcdrv_a1_4"):
        merged = (build / "char" / TYPICAL / f"{cell}.dict").read_text()
        assert merged.startswith(f"cell {cell}\n")
        assert f'cell ("{cell}")' in (build / "lib" / f"hapuf__{TYPICAL}.lib").read_text()
        assert (build / "verilog" / f"{cell}.v").exists()


def test_every_flop_table_runs_once(tmp_path, tables):
    result = run_char(tmp_path, tables, *out_options(tmp_path))
    assert result.returncode == 0, result.stderr
    cell_dir = tmp_path / "build" / "char" / TYPICAL / "rcsff_1"
    assert sorted(path.name for path in cell_dir.iterdir()) == sorted(FLOP_TABLES)
    for table in FLOP_TABLES:
        log = (cell_dir / table / "ngspice.log").read_text()
        assert log.strip() == f"flop.tcl: rcsff_1 {TYPICAL} {table} status 0"
        assert (cell_dir / table / "done").exists()


# Options

@pytest.mark.parametrize("jobs", ["0", "-1", "two", "1.5", ""])
def test_jobs_below_one_or_not_a_whole_number_is_refused(tmp_path, tables, jobs):
    result = run_char(tmp_path, tables, *out_options(tmp_path, jobs=jobs))
    assert result.returncode != 0
    assert f"-jobs must be a whole number above zero, not '{jobs}'" in result.stderr
    assert not (tmp_path / "build").exists()


def test_unknown_option_is_refused(tmp_path, tables):
    result = run_char(tmp_path, tables, "-cell", "rcsff_1", "-out", str(tmp_path / "build"))
    assert result.returncode != 0
    assert "unknown option '-cell' (known: -cells, -corners, -jobs, -out)" in result.stderr
    assert not (tmp_path / "build").exists()


def test_option_without_value_is_refused(tmp_path, tables):
    result = run_char(tmp_path, tables, *out_options(tmp_path), "-jobs")
    assert result.returncode != 0
    assert "usage: tclsh char/char.tcl" in result.stderr
    assert not (tmp_path / "build").exists()


def test_unknown_cell_is_refused(tmp_path, tables):
    result = run_char(tmp_path, tables, *out_options(tmp_path, cells="nand2_1"))
    assert result.returncode != 0
    assert "no characterisation for cell 'nand2_1'" in result.stderr


def test_unknown_corner_is_refused(tmp_path, tables):
    result = run_char(tmp_path, tables, *out_options(tmp_path, corners="tt_100C_1v80"))
    assert result.returncode != 0
    assert "unknown corner 'tt_100C_1v80'" in result.stderr


@pytest.mark.parametrize("options", [{"cells": "rcsff_1 nand2_1"}, {"corners": f"{TYPICAL} tt_100C_1v80"}])
def test_a_bad_name_late_in_a_list_keeps_earlier_results(tmp_path, tables, options):
    assert run_char(tmp_path, tables, *out_options(tmp_path)).returncode == 0
    result = run_char(tmp_path, tables, *out_options(tmp_path, **options))
    assert result.returncode != 0
    assert (tmp_path / "build" / "char" / TYPICAL / "rcsff_1" / "Q" / "Q.dict").exists()


# Runs and merge

def test_a_failed_table_is_named_with_its_log(tmp_path, tables):
    (tables / "rcsff_1" / "setup.status").write_text("3\n")
    result = run_char(tmp_path, tables, *out_options(tmp_path))
    assert result.returncode != 0
    assert f"{TYPICAL}/rcsff_1/setup failed (3)" in result.stderr
    assert f"flop.tcl: rcsff_1 {TYPICAL} setup status 3" in result.stderr
    assert "1 of 9 tables failed" in result.stderr
    assert not (tmp_path / "build" / "lib").exists()


def test_a_missing_table_dict_is_named(tmp_path, tables):
    # a dict left by an earlier run must not stand in for the missing one
    stale = tmp_path / "build" / "char" / TYPICAL / "rcsff_1" / "Q"
    stale.mkdir(parents=True)
    shutil.copy(tables / "rcsff_1" / "Q.dict", stale / "Q.dict")
    (tables / "rcsff_1" / "Q.dict").unlink()
    result = run_char(tmp_path, tables, *out_options(tmp_path))
    assert result.returncode != 0
    assert f"rcsff_1 {TYPICAL}: missing table {stale / 'Q.dict'}" in result.stderr
    assert not (tmp_path / "build" / "lib").exists()


@pytest.mark.parametrize("text", ["CLK {rise_capacitance 0.0061", "CLK"])
def test_a_garbled_table_dict_is_named(tmp_path, tables, text):
    (tables / "rcsff_1" / "pins.dict").write_text(text + "\n")
    result = run_char(tmp_path, tables, *out_options(tmp_path))
    assert result.returncode != 0
    path = tmp_path / "build" / "char" / TYPICAL / "rcsff_1" / "pins" / "pins.dict"
    assert f"rcsff_1 {TYPICAL}: garbled table {path}" in result.stderr


@pytest.mark.parametrize("table, change, message", [
    ("hold", "drop", "the hold table of rcsff_1 at tt_025C_1v80 names no CLK slews"),
    ("width", "other", "the width table of rcsff_1 at tt_025C_1v80 has other CLK slews than its setup table"),
    ("hold", "other", "the hold table of rcsff_1 at tt_025C_1v80 has other CLK slews than its setup table"),
])
def test_constraint_tables_on_other_clk_slews_fail(tmp_path, tables, table, change, message):
    path = tables / "rcsff_1" / f"{table}.dict"
    text, count = re.subn(r" clock_slews \{[^}]*\}", "", path.read_text())
    assert count == 1
    if change == "other":
        text = text.rstrip("\n") + " clock_slews {0.01 0.15 0.3 1.5}\n"
    path.write_text(text)
    result = run_char(tmp_path, tables, *out_options(tmp_path))
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "build" / "lib").exists()


# The row's own setup in the setup table

def setup_rows(tmp_path, sense):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import liberty_lookup
    library = liberty_lookup.read(tmp_path / "build" / "lib" / f"hapuf__{TYPICAL}.lib")
    table = liberty_lookup.constraint(library, "rcsff_1", "D", "CLK", "setup_rising", f"{sense}_constraint")
    return table.slews, table.values


def row_text(tables, **changes):
    path = tables / "rcsff_1" / "row.dict"
    text = path.read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"\b{key} \S+", f"{key} {value}", text)
        assert count == 1, key
    path.write_text(text)


@pytest.mark.parametrize("rise_over, fall_over", [(0.01, -0.01), (-0.01, 0.01)])
def test_row_setup_grows_the_row_slews_setup(tmp_path, tables, rise_over, fall_over):
    # the committed tables at the row's CLK slew, interpolated at D 0.06 ns
    (tmp_path / "plain").mkdir()
    plain = run_char(tmp_path / "plain", tables, *out_options(tmp_path / "plain"))
    assert plain.returncode == 0, plain.stderr
    before = {sense: setup_rows(tmp_path / "plain", sense) for sense in ("rise", "fall")}
    slews, _ = before["rise"]
    row = slews.index(0.1581)
    stated = {sense: 0.5 * (before[sense][1][row][1] + before[sense][1][row][2]) for sense in ("rise", "fall")}
    row_text(tables, rise=stated["rise"] + rise_over, fall=stated["fall"] + fall_over)
    result = run_char(tmp_path, tables, *out_options(tmp_path))
    assert result.returncode == 0, result.stderr
    for sense, over in (("rise", rise_over), ("fall", fall_over)):
        _, values = setup_rows(tmp_path, sense)
        for i, (old, new) in enumerate(zip(before[sense][1], values)):
            grow = max(over, 0.0) if i == row else 0.0
            assert new == pytest.approx([value + grow for value in old], abs=2e-6), (sense, i)


@pytest.mark.parametrize("change, message", [
    ({"rise": "fast"}, "the row table of rcsff_1 at tt_025C_1v80 has no rise"),
    ({"clock_slew": 0.2}, "the row table of rcsff_1 at tt_025C_1v80 is at CLK slew 0.2"),
])
def test_a_row_table_that_does_not_fit_fails(tmp_path, tables, change, message):
    row_text(tables, **change)
    result = run_char(tmp_path, tables, *out_options(tmp_path))
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "build" / "lib").exists()


def test_a_table_dict_without_a_pin_fails(tmp_path, tables):
    (tables / "rcdrv_a1_4" / "pins.dict").write_text("B {rise_capacitance 0.01 fall_capacitance 0.01}\n")
    result = run_char(tmp_path, tables, *out_options(tmp_path, cells="rcdrv_a1_4"))
    assert result.returncode != 0
    assert f"rcdrv_a1_4 {TYPICAL}: key \"A\" not known" in result.stderr


def test_a_figure_that_is_not_a_number_stops_the_liberty(tmp_path, tables):
    (tables / "rcdrv_a1_4" / "leakage.dict").write_text("leakage {!A nan A 5379.496}\n")
    result = run_char(tmp_path, tables, *out_options(tmp_path, cells="rcdrv_a1_4"))
    assert result.returncode != 0
    assert f"Liberty of {TYPICAL}" in result.stderr and "'nan' is not a number" in result.stderr
    assert not (tmp_path / "build" / "lib" / f"hapuf__{TYPICAL}.lib").exists()


@pytest.mark.parametrize("seconds", ["fast", "1.2.3"])
def test_a_garbled_run_time_is_named(tmp_path, tables, seconds):
    (tables / "rcsff_1" / "pins.seconds").write_text(seconds + "\n")
    result = run_char(tmp_path, tables, *out_options(tmp_path))
    assert result.returncode != 0
    assert f"garbled run time '{seconds}'" in result.stderr
    assert "rcsff_1/pins/seconds" in result.stderr
