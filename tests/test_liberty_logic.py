"""Tests of the Liberty writer on made-up dicts of the clock driver rcdrv_a1_4."""
import re
import subprocess
from pathlib import Path

import pytest

from views import (drop_block, parse_liberty, replace_after, table, tcl_dict,
                   tcl_table, tcl_vector)

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "char" / "liberty.tcl"
CASES = ROOT / "tests" / "cases" / "liberty"
# vdd and the driver's own swing (vclk)
CORNERS = {
    "tt_025C_1v80": (1.8, 1.18),
    "ss_n40C_1v60": (1.6, 0.88),
    "ss_100C_1v60": (1.6, 0.99),
}
TYPICAL = "tt_025C_1v80"
DELAY_TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def good(corner=TYPICAL):
    return CASES / f"rcdrv_a1_4_{corner}.dict"


def flop(corner=TYPICAL):
    return CASES / f"rcsff_1_{corner}.dict"


def run_writer(out, *dicts):
    return subprocess.run(["tclsh", str(WRITER), str(out), *map(str, dicts)],
                          cwd=ROOT, capture_output=True, text=True)


def write_library(tmp_path, *dicts):
    out = tmp_path / "out" / "hapuf.lib"
    run = run_writer(out, *dicts)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    return out


def edited(tmp_path, text, name="edited.dict"):
    path = tmp_path / name
    path.write_text(text)
    return path


def cell_of(library_path, name="rcdrv_a1_4"):
    library = parse_liberty(library_path.read_text())
    return library, library.one("cell", name)


def dict_pins(corner=TYPICAL):
    top = tcl_dict(good(corner).read_text())
    return top, {name: tcl_dict(text) for name, text in tcl_dict(top["pins"]).items()}


def warnings(output):
    return [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    """Per corner, the driver alone and in one library with rcsff_1."""
    base = tmp_path_factory.mktemp("liberty")
    result = {}
    for corner in CORNERS:
        for kind, dicts in (("alone", [good(corner)]), ("mixed", [flop(corner), good(corner)]),
                            ("flop", [flop(corner)])):
            out = base / f"{kind}_{corner}.lib"
            run = run_writer(out, *dicts)
            assert run.returncode == 0, run.stderr
            result[(kind, corner)] = out
    return result


# Readers
@pytest.mark.parametrize("kind", ["alone", "mixed"])
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_without_warning(libraries, corner, kind, tmp_path):
    script = tmp_path / "read.tcl"
    cells = ["rcdrv_a1_4"] + (["rcsff_1"] if kind == "mixed" else [])
    script.write_text(f"read_liberty {{{libraries[(kind, corner)]}}}\n" +
                      "".join(f"report_lib_cell hapuf__{corner}/{cell}\n" for cell in cells))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not warnings(output), output
    assert " A input" in output and " X output function=A" in output
    assert re.search(r"A -> X\s+combinational\s+\^ -> \^\s+v -> v", output), output
    if kind == "mixed":
        assert "CLK -> Q" in output and " Q_N output function=IQ_N" in output


@pytest.mark.parametrize("kind, count", [("alone", 1), ("mixed", 2)])
@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_without_warning(libraries, corner, kind, count):
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {libraries[(kind, corner)]}"],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not warnings(output), output
    assert f"Imported {count} cell types" in output


# OpenSTA's figures at a grid point away from the middle and off the
# diagonal: A transition 0.5 is slew point 4, load 0.005 is load point 2.
def test_opensta_takes_table_points(libraries, tmp_path):
    _, pins = dict_pins()
    netlist = tmp_path / "top.v"
    netlist.write_text(
        "module top (A, X);\n  input A;\n  output X;\n"
        "  rcdrv_a1_4 driver (.A(A), .X(X));\nendmodule\n")
    script = tmp_path / "points.tcl"
    script.write_text(f"""
read_liberty {{{libraries[('alone', TYPICAL)]}}}
read_verilog {{{netlist}}}
link_design top
set_input_transition 0.5 [get_ports A]
set_load 0.005 [get_ports X]
foreach edge {{rise fall}} {{
    report_checks -from [get_ports A] -${{edge}}_to [get_ports X] -unconstrained -digits 5
}}
""")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not warnings(output), output
    delays = [float(x) for x in re.findall(r"^\s*([-\d.]+)\s+[-\d.]+ [\^v] driver/X \(rcdrv_a1_4\)",
                                           output, re.M)]
    assert delays == [tcl_table(pins["X"]["cell_rise"])[3][1], tcl_table(pins["X"]["cell_fall"])[3][1]]


# Library contents
@pytest.mark.parametrize("corner", CORNERS)
def test_tables_are_the_dicts(libraries, corner):
    top, pins = dict_pins(corner)
    index = tcl_dict(top["index"])
    slew, load = tcl_vector(index["slew"]), tcl_vector(index["load"])
    _, cell = cell_of(libraries[("alone", corner)])
    assert float(cell.attribute("area")) == float(top["area"])
    assert cell.all("ff") == []

    inputs = cell.one("pin", "A")
    assert inputs.attribute("direction") == "input"
    assert inputs.values("clock") == []
    assert float(inputs.attribute("rise_capacitance")) == float(pins["A"]["rise_capacitance"])
    assert float(inputs.attribute("fall_capacitance")) == float(pins["A"]["fall_capacitance"])
    assert inputs.all("timing") == []
    power = tcl_dict(pins["A"]["power"])
    for edge in ("rise", "fall"):
        assert table(inputs.one("internal_power").one(f"{edge}_power")) == \
            (slew, None, [tcl_vector(power[edge])])

    output = cell.one("pin", "X")
    assert output.attribute("direction") == "output"
    assert output.attribute("function") == "A"
    assert float(output.attribute("max_capacitance")) == 0.3
    for pin in (inputs, output):
        assert pin.attribute("related_power_pin") == "VPWR"
        assert pin.attribute("related_ground_pin") == "VGND"
    timing = output.timing("combinational")
    assert timing.attribute("related_pin") == "A"
    assert timing.attribute("timing_sense") == "positive_unate"
    for key in DELAY_TABLES:
        assert table(timing.one(key)) == (slew, load, tcl_table(pins["X"][key])), key
    internal = output.one("internal_power")
    assert internal.attribute("related_pin") == "A"
    power = tcl_dict(pins["X"]["power"])
    for edge in ("rise", "fall"):
        assert table(internal.one(f"{edge}_power")) == (slew, load, tcl_table(power[edge]))

    leakage = {name: float(value) for name, value in tcl_dict(top["leakage"]).items()}
    written = {group.attribute("when"): float(group.attribute("value"))
               for group in cell.all("leakage_power")}
    assert written == leakage == {"!A": written["!A"], "A": written["A"]}
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(sum(leakage.values()) / 2, abs=1e-9)
    assert sorted(group.args[0] for group in cell.all("pg_pin")) == ["VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("corner", CORNERS)
def test_output_swing(libraries, corner):
    vdd, swing = CORNERS[corner]
    library, cell = cell_of(libraries[("alone", corner)])
    levels = library.one("output_voltage")
    assert [float(levels.attribute(key)) for key in ("vol", "voh", "vomin", "vomax")] == [0, swing, 0, swing]
    assert cell.one("pin", "X").attribute("output_voltage") == levels.args[0]
    assert library.all("input_voltage") == []
    assert cell.one("pin", "A").values("input_voltage") == []
    assert float(library.attribute("nom_voltage")) == vdd


# The flop's text is the same with the driver beside it, apart from the
# driver's output_voltage group in the header.
@pytest.mark.parametrize("corner", CORNERS)
def test_flop_unchanged_beside_driver(libraries, corner):
    alone = libraries[("flop", corner)].read_text()
    mixed = libraries[("mixed", corner)].read_text()
    assert "output_voltage" not in alone
    mixed, count = re.subn(r'    output_voltage \("output_swing_[0-9v]+"\) \{\n(?:        .*\n)*    \}\n', "", mixed)
    assert count == 1
    driver = mixed.index('\n    cell ("rcdrv_a1_4")')
    assert mixed[:driver] + "}\n" == alone


def test_cells_keep_their_order(libraries):
    library = parse_liberty(libraries[("mixed", TYPICAL)].read_text())
    assert [group.args[0] for group in library.all("cell")] == ["rcsff_1", "rcdrv_a1_4"]


def test_inverting_function_is_negative_unate(tmp_path):
    text = replace_after(good().read_text(), ["    X {"], "function A ", "function !A ")
    _, cell = cell_of(write_library(tmp_path, edited(tmp_path, text)))
    pin = cell.one("pin", "X")
    assert pin.attribute("function") == "!A"
    assert pin.timing("combinational").attribute("timing_sense") == "negative_unate"


# Two inputs, each driving its own output
def test_two_outputs(tmp_path):
    text = good().read_text()
    start, end = text.index("    A {"), text.index("    X {")
    second_input = text[start:end].replace("    A {", "    B {")
    output_end = text.index("\n}\nleakage")
    second_output = text[end:output_end].replace("    X {", "    Y {").replace(
        "function A related A", "function !(B) related B")
    text = text[:end] + second_input + text[end:output_end] + "\n" + second_output + text[output_end:]
    _, cell = cell_of(write_library(tmp_path, edited(tmp_path, text)))
    for pin, related, sense in (("X", "A", "positive_unate"), ("Y", "B", "negative_unate")):
        timing = cell.one("pin", pin).timing("combinational")
        assert (timing.attribute("related_pin"), timing.attribute("timing_sense")) == (related, sense)
        assert cell.one("pin", pin).one("internal_power").attribute("related_pin") == related


# Limits: each taken at its bound, and refused just past it below
@pytest.mark.parametrize("anchors, old, new", [
    (["    X {", "cell_rise {"], "0.0439", "0.0"),
    (["    X {", "fall_transition {"], "0.0163", "0.0001"),
    (["    A {"], "fall_capacitance 0.0020", "fall_capacitance 0.0"),
    (["leakage {"], "1.2", "0.0"),
    (["    X {"], "swing 1.18", "swing 1.79"),
])
def test_bound_is_taken(tmp_path, anchors, old, new):
    text = replace_after(good().read_text(), anchors, old, new)
    write_library(tmp_path, edited(tmp_path, text))


# Refusals
def drop(anchors, key):
    return lambda text: drop_block(text, anchors, key)


def swap(anchors, old, new):
    return lambda text: replace_after(text, anchors, old, new)


def with_input_b(text):
    return replace_after(text, [], "    X {", "    B {direction input rise_capacitance 0.0021 "
                         "fall_capacitance 0.0020 power {rise {1 1 1 1 1} fall {1 1 1 1 1}}}\n    X {")


REFUSALS = {
    "missing_table": (drop(["    X {"], "rise_transition {"), ["pin X", "rise_transition", "missing"]),
    "missing_input_power": (drop(["    A {"], "power {"), ["pin A", "power", "missing"]),
    "missing_output_power": (drop(["    X {", "fall_transition {"], "power {"), ["pin X", "power", "missing"]),
    "missing_leakage": (drop([], "leakage {"), ["leakage", "missing"]),
    "missing_capacitance": (swap(["    A {"], "rise_capacitance 0.0021 ", ""), ["pin A", "rise_capacitance", "missing"]),
    "missing_function": (swap(["    X {"], "function A ", ""), ["pin X", "function", "missing"]),
    "nan": (swap(["    X {", "cell_fall {"], "0.0789", "NaN"), ["pin X", "cell_fall", "row 3", "'NaN' is not a number"]),
    "nan_power": (swap(["    A {", "power {", "fall "], "0.00075", "nan"), ["pin A", "power fall", "'nan'"]),
    "negative_delay": (swap(["    X {", "cell_rise {"], "0.0808", "-0.0001"), ["pin X", "cell_rise", "row 2", "negative"]),
    "negative_transition": (swap(["    X {", "rise_transition {"], "0.0208", "-0.0001"),
                            ["pin X", "rise_transition", "not above zero"]),
    "zero_transition": (swap(["    X {", "fall_transition {"], "0.0163", "0.0"), ["pin X", "fall_transition", "not above zero"]),
    "negative_capacitance": (swap(["    A {"], "fall_capacitance 0.0020", "fall_capacitance -0.0001"),
                             ["pin A", "fall_capacitance", "negative"]),
    "negative_leakage": (swap(["leakage {"], "25.0", "-0.0001"), ["leakage", "when A", "negative"]),
    "zero_max_capacitance": (swap(["    X {"], "max_capacitance 0.3", "max_capacitance 0"),
                             ["pin X", "max_capacitance", "not above zero"]),
    "short_row": (swap(["    X {", "cell_fall {"], "0.0789 ", ""), ["pin X", "cell_fall", "row 3", "4 values instead of 5"]),
    "long_row": (swap(["    X {", "cell_fall {"], "0.0789 ", "0.0789 0.0790 "), ["pin X", "cell_fall", "6 values instead of 5"]),
    "missing_row": (swap(["    X {", "fall_transition {"], "{0.0657 0.0744 0.1072 0.2383 0.7190}", ""),
                    ["pin X", "fall_transition", "4 rows instead of 5"]),
    "flat_table": (swap(["    X {", "power {", "rise {"], "{0.00614 0.00614 0.00612 0.00607 0.00587}", "0.00614"),
                   ["pin X", "power rise", "row 1", "1 value instead of 5"]),
    "short_vector": (swap(["    A {", "power {", "rise "], "0.00083 ", ""), ["pin A", "power rise", "4 values instead of 5"]),
    "unknown_key": (swap(["    X {"], "cell_rise {", "cell_rice {"), ["pin X", "unknown key 'cell_rice'"]),
    "key_twice": (swap(["    A {"], "rise_capacitance 0.0021", "rise_capacitance 0.0021 rise_capacitance 0.0022"),
                  ["pin A", "'rise_capacitance' is given twice"]),
    "pin_twice": (lambda text: with_input_b(text).replace("    B {", "    A {"), ["key pins", "'A' is given twice"]),
    "constraint_index": (swap(["index {", "load "], "}", "}\n    constraint {0.01 0.5 1.5}"),
                         ["index", "unknown key 'constraint'"]),
    "clock_key": (swap(["    A {"], "direction input ", "direction input clock true "), ["pin A", "unknown key 'clock'"]),
    "function_pin_absent": (swap(["    X {"], "function A ", "function B "), ["pin X", "function", "names B", "not an input pin"]),
    "function_names_output": (swap(["    X {"], "function A ", "function X "), ["pin X", "function", "names X", "not an input pin"]),
    "function_two_pins": (lambda text: swap(["    X {"], "function A ", "function {A & B} ")(with_input_b(text)),
                          ["pin X", "function", "names B as well as the related pin A"]),
    "function_garbled": (swap(["    X {"], "function A ", "function {A &} "), ["pin X", "function", "'A &' ends early"]),
    "function_operator": (swap(["    X {"], "function A ", "function A+A "), ["pin X", "function", "'A+A' is not a function"]),
    "function_constant": (swap(["    X {"], "function A ", "function {A & !A} "),
                          ["pin X", "function", "does not follow the related pin A"]),
    "related_absent": (swap(["    X {"], "related A", "related B"), ["pin X", "related", "'B' is not an input pin"]),
    "swing_at_vdd": (swap(["    X {"], "swing 1.18", "swing 1.80"), ["pin X", "swing", "not below"]),
    "swing_zero": (swap(["    X {"], "swing 1.18", "swing 0"), ["pin X", "swing", "not above zero"]),
    "leakage_pin_absent": (swap(["leakage {"], "{A} 25.0", "{B} 25.0"), ["leakage", "names B", "not a pin"]),
    "unknown_corner": (swap([], "name tt_025C_1v80", "name nokit_025C_1v80"), ["corner", "'nokit_025C_1v80'"]),
    "garbled": (swap([], "pins {", "pins {{"), ["not a dict"]),
    "truncated": (lambda text: text[:len(text) // 2], ["not a dict"]),
    "truncated_at_line": (lambda text: text[:text.index("leakage {")], ["leakage", "missing"]),
}


@pytest.mark.parametrize("case", REFUSALS)
def test_refusal(tmp_path, case):
    edit, words = REFUSALS[case]
    text = good().read_text()
    bad = edit(text)
    assert bad != text
    path = edited(tmp_path, bad)
    out = tmp_path / "out" / "hapuf.lib"
    run = run_writer(out, path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith(f"liberty: {path}: ")
    if case not in ("garbled", "truncated"):
        assert "cell rcdrv_a1_4" in run.stderr
    for word in words:
        assert word in run.stderr, run.stderr
    assert not (tmp_path / "out").exists()


# A bad driver dict stops the flop's library as well.
def test_bad_driver_stops_mixed_library(tmp_path):
    bad = edited(tmp_path, REFUSALS["nan"][0](good().read_text()))
    out = tmp_path / "hapuf.lib"
    run = run_writer(out, flop(), bad)
    assert run.returncode == 1
    assert "cell rcdrv_a1_4, pin X, table cell_fall" in run.stderr
    assert not out.exists()


def test_mixed_corners_refused(tmp_path):
    out = tmp_path / "hapuf.lib"
    run = run_writer(out, flop(TYPICAL), good("ss_n40C_1v60"))
    assert run.returncode == 1
    assert f"liberty: {good('ss_n40C_1v60')}: cell rcdrv_a1_4, key corner: ss_n40C_1v60" in run.stderr
    assert not out.exists()
