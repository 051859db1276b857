"""Tests of the Liberty writer on made-up characterisation dicts of rcsff_1."""
import re
import subprocess
from pathlib import Path

import pytest

from views import (drop_block, parse_liberty, replace_after, table, tcl_dict,
                   tcl_table, tcl_vector)

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "char" / "liberty.tcl"
CASES = ROOT / "tests" / "cases" / "liberty"
CORNERS = {
    "tt_025C_1v80": (1.8, 25.0, 1.06),
    "ss_n40C_1v60": (1.6, -40.0, 0.79),
    "ss_100C_1v60": (1.6, 100.0, 0.89),
}
TYPICAL = "tt_025C_1v80"
OUTPUTS = ["Q", "Q_N"]
DELAY_TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def good(corner=TYPICAL):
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


def cell_of(library_path):
    library = parse_liberty(library_path.read_text())
    return library, library.one("cell", "rcsff_1")


def dict_pins(corner=TYPICAL):
    top = tcl_dict(good(corner).read_text())
    return top, {name: tcl_dict(text) for name, text in tcl_dict(top["pins"]).items()}


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    base = tmp_path_factory.mktemp("liberty")
    result = {}
    for corner in CORNERS:
        out = base / f"{corner}.lib"
        run = run_writer(out, good(corner))
        assert run.returncode == 0, run.stderr
        result[corner] = out
    return result


# Library per corner
@pytest.mark.parametrize("corner", CORNERS)
def test_header_of_each_corner(libraries, corner):
    vdd, temp, swing = CORNERS[corner]
    library, _ = cell_of(libraries[corner])
    assert library.args == [f"hapuf__{corner}"]
    assert library.attribute("time_unit") == "1ns"
    assert library.attribute("voltage_unit") == "1V"
    assert library.attribute("leakage_power_unit") == "1nW"
    assert library.attribute("current_unit") == "1mA"
    assert library.attribute("pulling_resistance_unit") == "1kohm"
    assert library.attribute("capacitive_load_unit") == ["1", "pf"]
    for edge in ("rise", "fall"):
        assert float(library.attribute(f"input_threshold_pct_{edge}")) == 50
        assert float(library.attribute(f"output_threshold_pct_{edge}")) == 50
        assert float(library.attribute(f"slew_lower_threshold_pct_{edge}")) == 20
        assert float(library.attribute(f"slew_upper_threshold_pct_{edge}")) == 80
    assert float(library.attribute("slew_derate_from_library")) == 1

    conditions = library.one("operating_conditions", corner)
    assert float(conditions.attribute("voltage")) == vdd
    assert float(conditions.attribute("temperature")) == temp
    assert library.attribute("default_operating_conditions") == corner
    assert float(library.attribute("nom_voltage")) == vdd
    assert float(library.attribute("nom_temperature")) == temp
    assert float(library.attribute("nom_process")) == 1
    maps = {name: float(volts) for name, volts in library.values("voltage_map")}
    assert maps == {"VPWR": vdd, "VGND": 0, "VPB": vdd, "VNB": 0}

    levels = library.one("input_voltage")
    assert [float(levels.attribute(key)) for key in ("vil", "vih", "vimin", "vimax")] == \
        [0, swing, 0, swing]


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_without_warning(libraries, corner, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{libraries[corner]}}}\n"
                      f"report_lib_cell hapuf__{corner}/rcsff_1\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)], output
    for arc in ("CLK -> Q", "CLK -> Q_N", "setup", "hold", "width"):
        assert arc in output
    assert " CLK input" in output and " Q_N output function=IQ_N" in output


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_without_warning(libraries, corner):
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {libraries[corner]}"],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)], output
    assert "Imported 1 cell types" in output


# OpenSTA's figures at grid points away from the middle, so that a table
# written with rows and columns swapped gives other numbers.
def test_opensta_takes_table_points(libraries, tmp_path):
    top, pins = dict_pins()
    netlist = tmp_path / "top.v"
    netlist.write_text(
        "module top (CLK, D, Q, Q_N);\n"
        "  input CLK, D;\n  output Q, Q_N;\n"
        "  rcsff_1 flop (.CLK(CLK), .D(D), .Q(Q), .Q_N(Q_N));\n"
        "endmodule\n")
    script = tmp_path / "points.tcl"
    # CLK transition 0.5 is slew point 4 and constraint point 2, D transition
    # 1.5 constraint point 3, load 0.002 load point 2.
    script.write_text(f"""
read_liberty {{{libraries[TYPICAL]}}}
read_verilog {{{netlist}}}
link_design top
create_clock -name clk -period 20 [get_ports CLK]
set_clock_transition 0.5 [get_clocks clk]
set_load 0.002 [get_ports {{Q Q_N}}]
set_input_transition 1.5 [get_ports D]
set_input_delay 1 -clock clk [get_ports D]
set_output_delay 0 -clock clk [get_ports {{Q Q_N}}]
foreach edge {{rise fall}} {{
    foreach port {{Q Q_N}} {{
        report_checks -from [get_pins flop/CLK] -${{edge}}_to [get_ports $port] -digits 5
    }}
    report_checks -${{edge}}_to [get_pins flop/D] -path_delay max -digits 5
    report_checks -${{edge}}_to [get_pins flop/D] -path_delay min -digits 5
}}
report_check_types -min_pulse_width -verbose -digits 5
""")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)], output

    delays = [float(x) for x in re.findall(r"^\s*([-\d.]+)\s+[-\d.]+ [\^v] flop/Q(?:_N)? \(rcsff_1\)",
                                           output, re.M)]
    setups = [-float(x) for x in re.findall(r"^\s*([-\d.]+)\s+[-\d.]+\s+library setup time", output, re.M)]
    holds = [float(x) for x in re.findall(r"^\s*([-\d.]+)\s+[-\d.]+\s+library hold time", output, re.M)]
    pulses = [float(x) for x in re.findall(r"^\s*([-\d.]+)\s+required pulse width", output, re.M)]

    def at(pin, key, row, column):
        return tcl_table(pins[pin][key])[row][column]

    def check(pin, key, edge, row, column):
        return tcl_table(tcl_dict(pins[pin][key])[edge])[row][column]

    assert delays == [at("Q", "cell_rise", 3, 1), at("Q_N", "cell_rise", 3, 1),
                      at("Q", "cell_fall", 3, 1), at("Q_N", "cell_fall", 3, 1)]
    assert setups == [check("D", "setup_rising", "rise", 1, 2), check("D", "setup_rising", "fall", 1, 2)]
    assert holds == [check("D", "hold_rising", "rise", 1, 2), check("D", "hold_rising", "fall", 1, 2)]
    high = tcl_vector(tcl_dict(pins["CLK"]["min_pulse_width"])["high"])[1]
    assert pulses == [high]


# Every figure of the dict, at its place in the library
@pytest.mark.parametrize("corner", CORNERS)
def test_tables_are_the_dicts(libraries, corner):
    top, pins = dict_pins(corner)
    index = tcl_dict(top["index"])
    slew, load, constraint = (tcl_vector(index[key]) for key in ("slew", "load", "constraint"))
    _, cell = cell_of(libraries[corner])
    assert float(cell.attribute("area")) == float(top["area"])

    ff = cell.one("ff")
    assert ff.args == ["IQ", "IQ_N"]
    assert ff.attribute("clocked_on") == "CLK" and ff.attribute("next_state") == "D"

    for name, spec in pins.items():
        pin = cell.one("pin", name)
        assert pin.attribute("direction") == spec["direction"]
        assert pin.attribute("related_power_pin") == "VPWR"
        assert pin.attribute("related_ground_pin") == "VGND"
        if spec["direction"] == "input":
            power = tcl_dict(spec["power"])
            internal = pin.one("internal_power")
            for edge in ("rise", "fall"):
                assert table(internal.one(f"{edge}_power")) == (slew, None, [tcl_vector(power[edge])])
            continue

        assert pin.attribute("function") == spec["function"]
        assert float(pin.attribute("max_capacitance")) == float(spec["max_capacitance"])
        timing = pin.timing("rising_edge")
        assert timing.attribute("related_pin") == "CLK"
        assert timing.attribute("timing_sense") == "non_unate"
        for key in DELAY_TABLES:
            assert table(timing.one(key)) == (slew, load, tcl_table(spec[key])), (name, key)
        internal = pin.one("internal_power")
        assert internal.attribute("related_pin") == "CLK"
        power = tcl_dict(spec["power"])
        for edge in ("rise", "fall"):
            assert table(internal.one(f"{edge}_power")) == (slew, load, tcl_table(power[edge]))

    clock = cell.one("pin", "CLK")
    assert clock.attribute("clock") == "true"
    widths = tcl_dict(pins["CLK"]["min_pulse_width"])
    pulse = clock.timing("min_pulse_width")
    assert pulse.attribute("related_pin") == "CLK"
    assert table(pulse.one("rise_constraint")) == (constraint, None, [tcl_vector(widths["high"])])
    assert table(pulse.one("fall_constraint")) == (constraint, None, [tcl_vector(widths["low"])])

    data = cell.one("pin", "D")
    for check in ("setup_rising", "hold_rising"):
        timing = data.timing(check)
        assert timing.attribute("related_pin") == "CLK"
        tables = tcl_dict(pins["D"][check])
        for edge in ("rise", "fall"):
            assert table(timing.one(f"{edge}_constraint")) == \
                (constraint, constraint, tcl_table(tables[edge])), (check, edge)

    leakage = {name: float(value) for name, value in tcl_dict(top["leakage"]).items()}
    written = {group.attribute("when"): float(group.attribute("value"))
               for group in cell.all("leakage_power")}
    assert written == leakage
    assert float(cell.attribute("cell_leakage_power")) == \
        pytest.approx(sum(leakage.values()) / len(leakage), abs=1e-9)


def test_supply_pins(libraries):
    _, cell = cell_of(libraries[TYPICAL])
    expected = {
        "VGND": ("primary_ground", "related_bias_pin", "VNB"),
        "VNB": ("pwell", "physical_connection", "device_layer"),
        "VPB": ("nwell", "physical_connection", "device_layer"),
        "VPWR": ("primary_power", "related_bias_pin", "VPB"),
    }
    assert sorted(group.args[0] for group in cell.all("pg_pin")) == sorted(expected)
    for name, (kind, key, value) in expected.items():
        pin = cell.one("pg_pin", name)
        assert pin.attribute("pg_type") == kind
        assert pin.attribute(key) == value
        assert pin.attribute("voltage_name") == name


def test_reduced_swing_only_on_clk(libraries):
    library, cell = cell_of(libraries[TYPICAL])
    levels = library.one("input_voltage")
    assert cell.one("pin", "CLK").attribute("input_voltage") == levels.args[0]
    assert cell.one("pin", "D").values("input_voltage") == []


# capacitance is the larger of rise and fall, whichever is larger
@pytest.mark.parametrize("rise, fall", [("0.0017", "0.0016"), ("0.0016", "0.0017")])
def test_capacitance_is_larger_of_rise_and_fall(tmp_path, rise, fall):
    text = replace_after(good().read_text(), ["    D {"],
                         "rise_capacitance 0.0017 fall_capacitance 0.0016",
                         f"rise_capacitance {rise} fall_capacitance {fall}")
    _, cell = cell_of(write_library(tmp_path, edited(tmp_path, text)))
    pin = cell.one("pin", "D")
    assert float(pin.attribute("capacitance")) == 0.0017
    assert (pin.attribute("rise_capacitance"), pin.attribute("fall_capacitance")) == (rise, fall)


# Limits: each refused just past its bound and taken at it or just inside
@pytest.mark.parametrize("anchors, old, new", [
    (["    Q {", "cell_rise {"], "0.4243", "0.0"),
    (["    Q_N {", "fall_transition {"], "0.0192", "0.0001"),
    (["    CLK {", "min_pulse_width {"], "0.3040", "0.0"),
    (["leakage {"], "2.8000", "0.0"),
])
def test_bound_is_taken(tmp_path, anchors, old, new):
    text = replace_after(good().read_text(), anchors, old, new)
    write_library(tmp_path, edited(tmp_path, text))


def test_negative_setup_and_hold_are_taken(libraries):
    _, cell = cell_of(libraries[TYPICAL])
    rows = table(cell.one("pin", "D").timing("hold_rising").one("rise_constraint"))[2]
    assert min(min(row) for row in rows) < 0


def test_swing_just_below_vdd_is_taken(tmp_path):
    text = replace_after(good().read_text(), ["    CLK {"], "swing 1.06", "swing 1.79")
    library, _ = cell_of(write_library(tmp_path, edited(tmp_path, text)))
    assert float(library.one("input_voltage").attribute("vih")) == 1.79


def test_every_cell_of_the_corner_is_written(tmp_path):
    text = good().read_text().replace("cell rcsff_1", "cell rcsff_2")
    library, _ = cell_of(write_library(tmp_path, good(), edited(tmp_path, text)))
    assert [group.args[0] for group in library.all("cell")] == ["rcsff_1", "rcsff_2"]


# Refusals
def drop(anchors, key):
    return lambda text: drop_block(text, anchors, key)


def swap(anchors, old, new):
    return lambda text: replace_after(text, anchors, old, new)


REFUSALS = {
    "missing_table": (drop(["    Q {"], "cell_fall {"), ["pin Q", "cell_fall", "missing"]),
    "missing_power": (drop(["    D {"], "power {"), ["pin D", "power", "missing"]),
    "missing_hold": (drop(["    D {"], "hold_rising {"), ["pin D", "hold_rising", "missing"]),
    "missing_pulse_width": (drop(["    CLK {"], "min_pulse_width {"), ["pin CLK", "min_pulse_width", "missing"]),
    "missing_leakage": (drop([], "leakage {"), ["leakage", "missing"]),
    "missing_key": (swap(["    D {"], "rise_capacitance 0.0017 ", ""), ["pin D", "rise_capacitance", "missing"]),
    "nan": (swap(["    Q {", "cell_rise {"], "0.4721", "NaN"), ["pin Q", "cell_rise", "row 3", "'NaN' is not a number"]),
    "inf": (swap(["    D {", "setup_rising {", "fall {"], "0.2480", "inf"), ["pin D", "setup_rising fall", "'inf'"]),
    "huge": (swap(["    D {", "setup_rising {", "fall {"], "0.2480", "1e999"), ["pin D", "setup_rising fall", "out of range"]),
    "empty": (swap(["    Q_N {", "rise_transition {"], "0.0682", "{}"), ["pin Q_N", "rise_transition", "'' is not a number"]),
    "text": (swap(["    CLK {", "power {", "fall "], "0.00730", "fast"), ["pin CLK", "power fall", "'fast'"]),
    "hex": (swap(["    Q {", "power {", "rise {"], "0.01271", "0x1"), ["pin Q", "power rise", "'0x1'"]),
    "negative_delay": (swap(["    Q_N {", "cell_fall {"], "0.4738", "-0.0001"), ["pin Q_N", "cell_fall", "negative"]),
    "negative_transition": (swap(["    Q {", "rise_transition {"], "0.0240", "-0.0001"), ["pin Q", "rise_transition", "not above zero"]),
    "zero_transition": (swap(["    Q_N {", "fall_transition {"], "0.0192", "0.0"), ["pin Q_N", "fall_transition", "not above zero"]),
    "negative_capacitance": (swap(["    D {"], "fall_capacitance 0.0016", "fall_capacitance -0.0001"), ["pin D", "fall_capacitance", "negative"]),
    "negative_pulse_width": (swap(["    CLK {", "low "], "0.4250", "-0.0001"), ["pin CLK", "min_pulse_width low", "negative"]),
    "negative_leakage": (swap(["leakage {"], "0.8262", "-0.0001"), ["leakage", "CLK&D&Q", "negative"]),
    "zero_max_capacitance": (swap(["    Q {"], "max_capacitance 0.12", "max_capacitance 0"), ["pin Q", "max_capacitance", "not above zero"]),
    "short_row": (swap(["    Q {", "cell_fall {"], "0.4388 ", ""), ["pin Q", "cell_fall", "row 3", "4 values instead of 5"]),
    "long_row": (swap(["    Q {", "cell_fall {"], "0.4388 ", "0.4388 0.4390 "), ["pin Q", "cell_fall", "6 values instead of 5"]),
    "missing_row": (swap(["    Q {", "fall_transition {"], "{0.0371 0.0435 0.0690 0.1625 0.5450}", ""),
                    ["pin Q", "fall_transition", "4 rows instead of 5"]),
    "extra_row": (swap(["    Q {", "fall_transition {"], "{0.0371", "{0.0380 0.0440 0.0700 0.1630 0.5460}\n{0.0371"),
                  ["pin Q", "fall_transition", "6 rows instead of 5"]),
    "flat_table": (swap(["    D {", "hold_rising {", "rise {"], "{-0.0412 -0.0902 -0.1902}", "-0.0412"),
                   ["pin D", "hold_rising rise", "row 1", "1 value instead of 3"]),
    "short_vector": (swap(["    D {", "power {", "rise "], "0.00216 ", ""), ["pin D", "power rise", "4 values instead of 5"]),
    "short_index": (swap(["index {"], "0.15 ", ""), ["index slew", "4 values instead of 5"]),
    "index_not_increasing": (swap(["index {", "load "], "0.008 0.03", "0.03 0.008"), ["index load", "not increasing"]),
    "unknown_key": (swap(["    Q {"], "cell_rise {", "cell_rice {"), ["pin Q", "unknown key 'cell_rice'"]),
    "key_twice": (swap(["    D {"], "rise_capacitance 0.0017", "rise_capacitance 0.0017 rise_capacitance 0.0018"),
                  ["pin D", "'rise_capacitance' is given twice"]),
    "swing_at_vdd": (swap(["    CLK {"], "swing 1.06", "swing 1.80"), ["pin CLK", "swing", "not below"]),
    "unknown_corner": (swap([], "name tt_025C_1v80", "name nokit_025C_1v80"), ["corner", "'nokit_025C_1v80'"]),
    "corner_vdd": (swap([], "vdd 1.80", "vdd 1.60"), ["corner", "vdd 1.80, not 1.60"]),
    "function": (swap(["    Q {"], "function IQ ", "function D "), ["pin Q", "function", "'D'"]),
    "related": (swap(["    Q_N {"], "related CLK", "related D"), ["pin Q_N", "related", "'D'"]),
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
    if not case.startswith(("garbled", "truncated")) or case == "truncated_at_line":
        assert "cell rcsff_1" in run.stderr
    for word in words:
        assert word in run.stderr, run.stderr
    assert not (tmp_path / "out").exists()


def test_mixed_corners_refused(tmp_path):
    out = tmp_path / "hapuf.lib"
    for first, second in ((TYPICAL, "ss_100C_1v60"), ("ss_100C_1v60", TYPICAL)):
        run = run_writer(out, good(first), good(second))
        assert run.returncode == 1
        assert f"liberty: {good(second)}: cell rcsff_1, key corner: {second}" in run.stderr
        assert first in run.stderr
        assert list(tmp_path.iterdir()) == []


def test_cell_twice_refused(tmp_path):
    out = tmp_path / "hapuf.lib"
    run = run_writer(out, good(), good())
    assert run.returncode == 1
    assert "cell rcsff_1 is given twice" in run.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name", ["absent.dict", "."])
def test_unreadable_refused(tmp_path, name):
    path = tmp_path / name
    run = run_writer(tmp_path / "hapuf.lib", good(), path)
    assert run.returncode == 1
    assert f"liberty: {path}: cannot read" in run.stderr
    assert not (tmp_path / "hapuf.lib").exists()


def test_refusal_keeps_earlier_library(tmp_path):
    out = write_library(tmp_path, good())
    before = out.read_text()
    bad = edited(tmp_path, REFUSALS["nan"][0](good().read_text()))
    run = run_writer(out, bad)
    assert run.returncode == 1
    assert out.read_text() == before
    assert sorted(path.name for path in out.parent.iterdir()) == ["hapuf.lib"]


@pytest.mark.parametrize("arguments", [[], ["only.lib"], ["out.txt", "x.dict"]])
def test_usage(tmp_path, arguments):
    run = subprocess.run(["tclsh", str(WRITER), *arguments], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "usage: tclsh char/liberty.tcl OUT.lib DICTFILE..." in run.stderr
    assert list(tmp_path.iterdir()) == []
