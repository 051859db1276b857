"""The studies' reader of ngspice answers and their RST table writer."""
from pathlib import Path

import pytest

import tcldriver

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "studies" / "results.tcl"
CASES = ROOT / "tests" / "cases"
STACK_NAMES = "v(a1_follower_s) v(a2_follower_s) v(a2_drop_s)"


def tcl(tmp_path, body):
    return tcldriver.run(tmp_path, [RESULTS], body)


# Parser of ngspice output

def test_parser_reads_stack_log(tmp_path):
    run = tcl(tmp_path, f"puts [results::parse_file {{{CASES / 'vth_stack_tt.txt'}}} {{{STACK_NAMES}}}]")
    assert run.returncode == 0, run.stderr
    values = dict(zip(run.stdout.split()[::2], map(float, run.stdout.split()[1::2])))
    assert values == {"v(a1_follower_s)": 1.075355, "v(a2_follower_s)": 1.075355,
                      "v(a2_drop_s)": 0.4154978}


@pytest.mark.parametrize("case, message", [
    ("vth_stack_truncated.txt", "cut short"),
    ("vth_stack_garbled.txt", "not a number"),
    ("vth_stack_missing.txt", "not available"),
    ("vth_stack_absent.txt", "cannot read"),
])
def test_parser_refuses_bad_log(tmp_path, case, message):
    run = tcl(tmp_path, f"puts [results::parse_file {{{CASES / case}}} {{{STACK_NAMES}}}]")
    assert run.returncode != 0
    assert message in run.stderr
    assert run.stdout == ""


def test_parser_refuses_a_value_given_twice(tmp_path):
    text = (CASES / "vth_stack_tt.txt").read_text()
    log = tmp_path / "twice.txt"
    log.write_text(text.replace("v(a2_drop_s) = 4.154978e-01\n",
                                "v(a2_drop_s) = 4.154978e-01\nv(a2_drop_s) = 4.154978e-01\n"))
    run = tcl(tmp_path, f"puts [results::parse_file {{{log}}} {{{STACK_NAMES}}}]")
    assert run.returncode != 0
    assert "gives v(a2_drop_s) 2 times" in run.stderr


# RST tables

def table(tmp_path, header, rows):
    body = "set rows {}\n" + "".join(f"lappend rows {{{row}}}\n" for row in rows)
    return tcl(tmp_path, body + f"puts [results::rst_table {{{header}}} $rows]")


def test_table_columns_take_the_widest_cell(tmp_path):
    run = table(tmp_path, "corner {vchar (V)}", ["ss_n40C_1v60 0.79", "tt 1.01"])
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == [
        "============  =========",
        "corner        vchar (V)",
        "============  =========",
        "ss_n40C_1v60  0.79",
        "tt            1.01",
        "============  =========",
    ]


@pytest.mark.parametrize("rows", [["wide_cell 1", "a 2"], ["a 2", "wide_cell 1"]])
def test_table_width_from_either_row(tmp_path, rows):
    run = table(tmp_path, "x y", rows)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[0] == "=========  ="


@pytest.mark.parametrize("row", ["only_one", "one two three"])
def test_table_refuses_a_row_that_does_not_fit_the_header(tmp_path, row):
    run = table(tmp_path, "x y", ["a 1", row])
    assert run.returncode != 0
    assert "cells, the header 2" in run.stderr
