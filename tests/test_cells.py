"""The cell table gen/cells.tcl against its readers."""
import subprocess
import tomllib
from pathlib import Path

import tcldriver

ROOT = Path(__file__).resolve().parents[1]


def tcl(body, tmp_path):
    return tcldriver.run(tmp_path, [ROOT / "gen" / "cells.tcl", ROOT / "gen" / "sizes.tcl"], body)


def names():
    result = subprocess.run(["tclsh", "gen/cells.tcl", "names"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def test_signoff_lists_the_cells_of_the_table():
    configuration = tomllib.loads((ROOT / "signoff" / "hapuf.toml").read_text())
    assert configuration["library"]["cells"] == names()


def test_every_cell_has_sizes_and_its_template(tmp_path):
    for name in names():
        result = tcl(f"puts [cells::get {name} schematic]; sizes::cell {name}", tmp_path)
        assert result.returncode == 0, result.stderr
        assert (ROOT / result.stdout.strip()).exists()


def test_unknown_cell_and_field_fail(tmp_path):
    result = tcl("cells::get nand2_1 family", tmp_path)
    assert result.returncode != 0
    assert "no cell 'nand2_1' in gen/cells.tcl" in result.stderr
    result = tcl("cells::get rcsff_1 colour", tmp_path)
    assert result.returncode != 0
    assert "has no colour" in result.stderr


def test_command_line_other_than_names_fails():
    result = subprocess.run(["tclsh", "gen/cells.tcl", "list"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "usage" in result.stderr
