"""Tests of the Verilog writer on the made-up typical-corner dict of rcsff_1."""
import re
import subprocess
from pathlib import Path

import pytest

from views import parse_liberty, replace_after, table

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "char" / "verilog.tcl"
LIBERTY = ROOT / "char" / "liberty.tcl"
CASES = ROOT / "tests" / "cases" / "liberty"
TESTBENCH = CASES / "rcsff_1_tb.v"
TYPICAL = "tt_025C_1v80"
MIDDLE, MIDDLE_CONSTRAINT = 2, 1
# The testbench's checks: one before the first edge, three for each of 8
# edges, and with power pins one with VPWR low and one after it returns.
CHECKS = {False: 25, True: 27}


def good(corner=TYPICAL):
    return CASES / f"rcsff_1_{corner}.dict"


def run_writer(out, *dicts):
    return subprocess.run(["tclsh", str(WRITER), str(out), *map(str, dicts)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    out = tmp_path_factory.mktemp("verilog") / "verilog"
    run = run_writer(out, good())
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    assert sorted(path.name for path in out.iterdir()) == ["rcsff_1.v"]
    return out / "rcsff_1.v"


@pytest.fixture(scope="module")
def liberty(tmp_path_factory):
    out = tmp_path_factory.mktemp("liberty") / "typical.lib"
    run = subprocess.run(["tclsh", str(LIBERTY), str(out), str(good())],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return parse_liberty(out.read_text()).one("cell", "rcsff_1")


def simulate(model, tmp_path, *flags):
    binary = tmp_path / "tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2005", *flags, "-o", str(binary),
                               str(TESTBENCH), str(model)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return compiled.stdout + compiled.stderr, ran.stdout


def specify(model):
    """Figures of the specify block by kind and edge."""
    text = model.read_text()
    body = text[text.index("specify"):text.index("endspecify")]
    number = r"(-?[0-9.]+)"
    figures = {}
    for pin, polarity, rise, fall in re.findall(
            rf"\(posedge CLK => \((\w+) ([+-]): D\)\) = \({number}, {number}\);", body):
        figures[("delay", pin)] = (polarity, float(rise), float(fall))
    for edge, setup, hold in re.findall(
            rf"\$setuphold \(posedge CLK &&& powered, (\w+) D, {number}, {number}, notifier\);", body):
        figures[("setuphold", edge)] = (float(setup), float(hold))
    for edge, width in re.findall(rf"\$width \((\w+) CLK &&& powered, {number}, 0, notifier\);", body):
        figures[("width", edge)] = float(width)
    return figures


# Simulation
@pytest.mark.parametrize("power_pins", [False, True])
def test_testbench_passes(model, tmp_path, power_pins):
    flags = ["-DUSE_POWER_PINS"] if power_pins else []
    compiler, output = simulate(model, tmp_path, *flags)
    assert compiler == ""
    assert "FAIL" not in output, output
    assert f"done: {CHECKS[power_pins]} checks, 0 errors" in output


def test_delays_in_simulation(model, liberty, tmp_path):
    compiler, output = simulate(model, tmp_path, "-gspecify")
    # Icarus ignores timing checks and says so once for each of them.
    others = [line for line in compiler.splitlines()
              if line.strip() and "Timing checks are not supported" not in line]
    assert others == []
    assert "done: 25 checks, 0 errors" in output

    seen = {}
    last = {}
    for pin, value, delay in re.findall(r"^edge (Q|Q_N) ([01x]) ([0-9.]+)$", output, re.M):
        if last.get(pin) in ("0", "1") and value != last[pin]:
            seen.setdefault((pin, value), set()).add(float(delay))
        last[pin] = value
    for pin in ("Q", "Q_N"):
        timing = liberty.one("pin", pin).timing("rising_edge")
        for value, key in (("1", "cell_rise"), ("0", "cell_fall")):
            expected = round(table(timing.one(key))[2][MIDDLE][MIDDLE], 3)
            delays = sorted(seen[(pin, value)])
            assert len(delays) == 1 and delays[0] == pytest.approx(expected, abs=1e-6), (pin, key, delays)


# Figures
def test_specify_figures_are_liberty_middle_values(model, liberty):
    figures = specify(model)
    assert len(figures) == 6
    for pin, polarity in (("Q", "+"), ("Q_N", "-")):
        timing = liberty.one("pin", pin).timing("rising_edge")
        rise = table(timing.one("cell_rise"))[2][MIDDLE][MIDDLE]
        fall = table(timing.one("cell_fall"))[2][MIDDLE][MIDDLE]
        assert figures[("delay", pin)] == (polarity, pytest.approx(rise, abs=5e-5), pytest.approx(fall, abs=5e-5))

    data = liberty.one("pin", "D")
    for edge, constraint in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        setup = table(data.timing("setup_rising").one(constraint))[2][MIDDLE_CONSTRAINT][MIDDLE_CONSTRAINT]
        hold = table(data.timing("hold_rising").one(constraint))[2][MIDDLE_CONSTRAINT][MIDDLE_CONSTRAINT]
        assert figures[("setuphold", edge)] == (pytest.approx(setup, abs=5e-5), pytest.approx(hold, abs=5e-5))

    pulse = liberty.one("pin", "CLK").timing("min_pulse_width")
    assert figures[("width", "posedge")] == pytest.approx(table(pulse.one("rise_constraint"))[2][0][MIDDLE_CONSTRAINT], abs=5e-5)
    assert figures[("width", "negedge")] == pytest.approx(table(pulse.one("fall_constraint"))[2][0][MIDDLE_CONSTRAINT], abs=5e-5)


def test_model_shape(model):
    text = model.read_text()
    assert "`timescale 1ns / 1ps" in text
    assert re.search(r"`ifdef USE_POWER_PINS\s+,\s+VPWR,\s+VGND,\s+VPB,\s+VNB\s+`endif", text)
    assert "initial IQ = 1'bx;" in text
    assert "always @(posedge CLK)" in text


# Refusals
@pytest.mark.parametrize("corner", ["ss_n40C_1v60", "ss_100C_1v60"])
def test_other_corner_refused(tmp_path, corner):
    run = run_writer(tmp_path / "verilog", good(), good(corner))
    assert run.returncode == 1
    assert f"verilog: {good(corner)}: cell rcsff_1, key corner: {corner}" in run.stderr
    assert not (tmp_path / "verilog").exists()


@pytest.mark.parametrize("edit, words", [
    (lambda text: replace_after(text, ["    Q {", "cell_rise {"], "0.4721", "NaN"),
     ["pin Q", "cell_rise", "'NaN' is not a number"]),
    (lambda text: replace_after(text, ["    D {", "hold_rising {", "fall {"], "-0.0920 ", ""),
     ["pin D", "hold_rising fall", "2 values instead of 3"]),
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


def test_one_bad_dict_stops_every_model(tmp_path):
    other = tmp_path / "rcsff_2.dict"
    other.write_text(good().read_text().replace("cell rcsff_1", "cell rcsff_2").replace("0.4721", "-0.4721"))
    run = run_writer(tmp_path / "verilog", good(), other)
    assert run.returncode == 1
    assert "cell rcsff_2, pin Q, table cell_rise" in run.stderr
    assert not (tmp_path / "verilog").exists()


def test_absent_dict_refused(tmp_path):
    path = tmp_path / "absent.dict"
    run = run_writer(tmp_path / "verilog", path)
    assert run.returncode == 1
    assert f"verilog: {path}: cannot read" in run.stderr


def test_usage(tmp_path):
    run = subprocess.run(["tclsh", str(WRITER), "verilog"], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "usage: tclsh char/verilog.tcl OUTDIR DICTFILE..." in run.stderr
    assert list(tmp_path.iterdir()) == []
