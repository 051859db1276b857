"""Tests of the Verilog writer on the made-up typical-corner dict of rcdrv_a1_4."""
import re
import subprocess
from pathlib import Path

import pytest

from views import parse_liberty, replace_after, table

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "char" / "verilog.tcl"
LIBERTY = ROOT / "char" / "liberty.tcl"
CASES = ROOT / "tests" / "cases" / "liberty"
TESTBENCH = CASES / "rcdrv_a1_4_tb.v"
TYPICAL = "tt_025C_1v80"
MIDDLE = 2
# One check with A low before the first change, then one for each of 8 steps
CHECKS = 9


def good(corner=TYPICAL):
    return CASES / f"rcdrv_a1_4_{corner}.dict"


def run_writer(out, *dicts):
    return subprocess.run(["tclsh", str(WRITER), str(out), *map(str, dicts)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    out = tmp_path_factory.mktemp("verilog") / "verilog"
    run = run_writer(out, CASES / f"rcsff_1_{TYPICAL}.dict", good())
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    assert sorted(path.name for path in out.iterdir()) == ["rcdrv_a1_4.v", "rcsff_1.v"]
    return out


@pytest.fixture(scope="module")
def model(models):
    return models / "rcdrv_a1_4.v"


@pytest.fixture(scope="module")
def liberty(tmp_path_factory):
    out = tmp_path_factory.mktemp("liberty") / "typical.lib"
    run = subprocess.run(["tclsh", str(LIBERTY), str(out), str(good())],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return parse_liberty(out.read_text()).one("cell", "rcdrv_a1_4")


def simulate(model, tmp_path, *flags):
    binary = tmp_path / "tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2005", *flags, "-o", str(binary),
                               str(TESTBENCH), str(model)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return compiled.stdout + compiled.stderr, ran.stdout


# Simulation
@pytest.mark.parametrize("power_pins", [False, True])
def test_testbench_passes(model, tmp_path, power_pins):
    flags = ["-DUSE_POWER_PINS"] if power_pins else []
    compiler, output = simulate(model, tmp_path, *flags)
    assert compiler == ""
    assert "FAIL" not in output, output
    assert f"done: {CHECKS} checks, 0 errors" in output


def test_delays_in_simulation(model, liberty, tmp_path):
    compiler, output = simulate(model, tmp_path, "-gspecify")
    assert compiler == ""
    assert f"done: {CHECKS} checks, 0 errors" in output

    seen = {}
    last = None
    for value, delay in re.findall(r"^edge X ([01x]) ([0-9.]+)$", output, re.M):
        if last in ("0", "1") and value != last:
            seen.setdefault(value, set()).add(float(delay))
        last = value
    timing = liberty.one("pin", "X").timing("combinational")
    for value, key in (("1", "cell_rise"), ("0", "cell_fall")):
        expected = round(table(timing.one(key))[2][MIDDLE][MIDDLE], 3)
        delays = sorted(seen[value])
        assert len(delays) == 1 and delays[0] == pytest.approx(expected, abs=1e-6), (key, delays)


# Figures
def test_specify_figure_is_liberty_middle_value(model, liberty):
    text = model.read_text()
    body = text[text.index("    specify"):text.index("endspecify")]
    paths = re.findall(r"\((\w+) => (\w+)\) = \((-?[0-9.]+), (-?[0-9.]+)\);", body)
    assert len(paths) == 1
    related, pin, rise, fall = paths[0]
    assert (related, pin) == ("A", "X")
    timing = liberty.one("pin", "X").timing("combinational")
    assert float(rise) == pytest.approx(table(timing.one("cell_rise"))[2][MIDDLE][MIDDLE], abs=5e-5)
    assert float(fall) == pytest.approx(table(timing.one("cell_fall"))[2][MIDDLE][MIDDLE], abs=5e-5)


def test_model_shape(model):
    text = model.read_text()
    assert "`timescale 1ns / 1ps" in text
    assert re.search(r"module rcdrv_a1_4 \(\s+X,\s+A\s+`ifdef USE_POWER_PINS\s+,\s+VPWR,\s+VGND,\s+VPB,\s+VNB\s+`endif\s+\);",
                     text)
    assert "    buf (X, A);" in text
    assert "reg" not in text and "assign" not in text


# A flop written in the same run keeps its model.
def test_flop_model_beside_driver(models, tmp_path):
    run = run_writer(tmp_path / "alone", CASES / f"rcsff_1_{TYPICAL}.dict")
    assert run.returncode == 0, run.stderr
    assert (models / "rcsff_1.v").read_text() == (tmp_path / "alone" / "rcsff_1.v").read_text()


# Other functions take an assign. A double negation must not come out as ~~,
# which Verilog reads as reduction XNOR.
@pytest.mark.parametrize("function, expression", [
    ("!A", "~A"),
    ("{!(!A)}", "~(~A)"),
    ("{!!!A}", "~(~(~A))"),
])
def test_assign_from_function(tmp_path, function, expression):
    path = tmp_path / "inverter.dict"
    path.write_text(replace_after(good().read_text(), ["    X {"], "function A ", f"function {function} "))
    run = run_writer(tmp_path / "verilog", path)
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "verilog" / "rcdrv_a1_4.v").read_text()
    assert f"    assign X = {expression};" in text
    for flags in ([], ["-DUSE_POWER_PINS"]):
        compiled = subprocess.run(["iverilog", "-g2005", *flags, "-o", str(tmp_path / "model.vvp"),
                                   str(tmp_path / "verilog" / "rcdrv_a1_4.v")],
                                  capture_output=True, text=True, timeout=120)
        assert compiled.returncode == 0 and compiled.stdout + compiled.stderr == "", compiled.stderr


def test_expression_precedence():
    script = (f"source {{{WRITER}}}\n"
              "foreach function {{A & B ^ C | !D} {(A | B) & C}} {\n"
              "    puts [verilog::expression [celldict::parse_function $function test]]\n"
              "}\n")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["((A & (B ^ C)) | ~D)", "((A | B) & C)"]


# Refusals
@pytest.mark.parametrize("corner", ["ss_n40C_1v60", "ss_100C_1v60"])
def test_other_corner_refused(tmp_path, corner):
    run = run_writer(tmp_path / "verilog", good(), good(corner))
    assert run.returncode == 1
    assert f"verilog: {good(corner)}: cell rcdrv_a1_4, key corner: {corner}" in run.stderr
    assert not (tmp_path / "verilog").exists()


@pytest.mark.parametrize("edit, words", [
    (lambda text: replace_after(text, ["    X {", "cell_rise {"], "0.0959", "NaN"),
     ["pin X", "cell_rise", "'NaN' is not a number"]),
    (lambda text: replace_after(text, ["    X {"], "function A ", "function C "),
     ["pin X", "function", "names C"]),
    (lambda text: text[:len(text) // 3], ["not a dict"]),
])
def test_bad_dict_refused(tmp_path, edit, words):
    path = tmp_path / "bad.dict"
    path.write_text(edit(good().read_text()))
    run = run_writer(tmp_path / "verilog", path)
    assert run.returncode == 1
    assert run.stderr.startswith(f"verilog: {path}: ")
    for word in words:
        assert word in run.stderr, run.stderr
    assert not (tmp_path / "verilog").exists()
