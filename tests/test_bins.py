import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "bins"


def bins(*arguments, env=None, tclsh="tclsh"):
    return subprocess.run([tclsh, "studies/bins.tcl", *arguments],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def tables(stdout):
    """Split the output into {(corner, cell, device): id} and {(corner, cell, device): reason}."""
    measured = {}
    failed = {}
    section = measured
    for line in stdout.splitlines():
        if line == "failed:":
            section = failed
        elif line.strip() and not line.startswith(("corner ", "bins:")):
            fields = line.split(None, 6)
            section[tuple(fields[:3])] = fields[6]
    return measured, failed


def expected_rows(sizes, corners):
    script = (
        f"source {sizes}\n"
        "dict for {cell table} $sizes::cells {\n"
        "    dict for {device size} $table {\n"
        "        if {[catch {dict exists $size model} has] || !$has} continue\n"
        "        puts \"$cell $device\"\n"
        "        if {[dict exists $size nf] && [dict get $size nf] > 1} { puts \"$cell $device.finger\" }\n"
        "    }\n"
        "}\n"
    )
    listing = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True, check=True)
    devices = [tuple(line.split()) for line in listing.stdout.splitlines()]
    return {(corner, cell, device) for corner in corners for cell, device in devices}


def test_every_size_passes_at_every_corner():
    result = bins()
    assert result.returncode == 0, result.stdout + result.stderr
    measured, failed = tables(result.stdout)
    corners = ["tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60"]
    assert set(measured) == expected_rows(ROOT / "gen" / "sizes.tcl", corners)
    assert failed == {}
    for key, current in measured.items():
        assert float(current) > 0, key
    drawn = {"follower", "follower.finger", "pulldown", "input_n", "input_p", "gate_n", "gate_p",
             "bleeder_top", "bleeder_bottom"}
    assert {device for corner, cell, device in measured if cell == "rcdrv_a1_4"} == drawn


def test_unknown_model_fails(tmp_path):
    # The sizes table as it stands, with n1 of rcsff_1, drawn in two fingers,
    # on a model the kit lacks.
    table = (ROOT / "gen" / "sizes.tcl").read_text()
    start = table.index("dict set sizes::cells rcsff_1 {")
    end = table.index("}\n}\n", start)
    original = "n1   {model nfet_01v8_lvt "
    assert table[start:end].count(original) == 1
    nokit = tmp_path / "sizes_nokit.tcl"
    nokit.write_text(table[:start] + table[start:end].replace(original, "n1   {model nokit_01v8 ") + table[end:])
    result = bins("-sizes", str(nokit), "-corner", "tt_025C_1v80",
                  "-out", str(RUNS / "test_nokit"))
    assert result.returncode == 1
    measured, failed = tables(result.stdout)
    assert set(failed) == {("tt_025C_1v80", "rcsff_1", "n1"), ("tt_025C_1v80", "rcsff_1", "n1.finger")}
    for reason in failed.values():
        assert "sky130_fd_pr__nokit_01v8" in reason
    passing = {key for key, current in measured.items() if current != "failed"}
    assert ("tt_025C_1v80", "rcsff_1", "n3") in passing
    assert len(passing) == len(measured) - 2


def test_sizes_without_bin_fail_alone():
    result = bins("-sizes", str(CASES / "sizes_r10.tcl"), "-corner", "ss_n40C_1v60",
                  "-out", str(RUNS / "test_r10"))
    assert result.returncode == 1
    measured, failed = tables(result.stdout)
    corner = "ss_n40C_1v60"
    assert set(failed) == {(corner, "bins_case", "long"), (corner, "bins_case", "narrow")}
    assert "Fatal" in failed[(corner, "bins_case", "long")]
    assert "could not find a valid modelname" in failed[(corner, "bins_case", "narrow")]
    assert float(measured[(corner, "bins_case", "clean")]) > 0
    assert float(measured[(corner, "bins_case", "edge")]) > 0


@pytest.mark.parametrize("value, verdict", [
    ("2.5e-05", ""),
    ("1e-15", ""),
    ("0.000000e+00", "does not flow"),
    ("-1.0e-15", "does not flow"),
    ("nan", "not finite"),
    ("-inf", "not finite"),
    ("", "not finite"),
])
def test_current_judgement(value, verdict):
    script = f"source studies/bins.tcl\nputs [current_problem {{{value}}}]\n"
    result = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    if verdict:
        assert verdict in result.stdout
    else:
        assert result.stdout.strip() == ""


def test_log_names_failing_device():
    log = ("vdut3#branch = 1.0e-05\\n"
           "Fatal: Dsub = -0.1 is negative.\\n"
           "    model xdut4:phighvt_model.46 of device instance m.xdut4.msky130_fd_pr__pfet_01v8_hvt\\n")
    script = f"source studies/bins.tcl\nlassign [read_log \"{log}\"] currents problems named\nputs $named\nputs [llength $problems]\n"
    result = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["4", "1"]


def write(path, text):
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("sizes, message", [
    ("missing", "cannot read sizes file"),
    ("namespace eval sizes {variable cells {c {a {model nfet_01v8 w 1 l 0.15}}}\n", "missing close-brace"),
    ("namespace eval sizes {variable cells {c {a {model nfet_01v8 l 0.15}}}}\n", "has a model but no w"),
    ("namespace eval sizes {variable cells {c {a {model nfet_01v8 w 0.42x l 0.15}}}}\n", "not a positive length"),
    ("namespace eval sizes {variable cells {c {a {model nfet_01v8 w 0 l 0.15}}}}\n", "not a positive length"),
    ("namespace eval sizes {variable cells {c {bleed_ua 1.0}}}\n", "no device with a model"),
])
def test_garbled_sizes_fail(tmp_path, sizes, message):
    path = str(tmp_path / "missing.tcl") if sizes == "missing" else write(tmp_path / "sizes.tcl", sizes)
    result = bins("-sizes", path, "-out", str(RUNS / "test_garbled"))
    assert result.returncode == 1
    assert message in result.stderr


def test_unknown_corner_fails():
    result = bins("-corner", "ff_nokit", "-out", str(RUNS / "test_garbled"))
    assert result.returncode == 1
    assert "unknown corner 'ff_nokit'" in result.stderr


def test_missing_ngspice_fails(tmp_path):
    environment = {"PATH": str(tmp_path), "PDK_ROOT": os.environ["PDK_ROOT"]}
    result = bins("-out", str(RUNS / "test_garbled"), env=environment, tclsh=shutil.which("tclsh"))
    assert result.returncode == 1
    assert "ngspice is not on the PATH" in result.stderr
