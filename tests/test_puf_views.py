"""sapuf_1's Liberty and Verilog: the puf characterisation, the writers on its dicts, and one arc simulated again."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import charstub
import spiceinit
import tcldriver
from views import parse_liberty, replace_after, table, tcl_dict, tcl_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "puf_views"
CHAR_CASES = ROOT / "tests" / "cases" / "char"
LIBERTY_CASES = ROOT / "tests" / "cases" / "liberty"
TCLSH = shutil.which("tclsh")
TYPICAL = "tt_025C_1v80"
CORNERS = ["tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60"]
OUTPUTS = ["Q", "Q_N"]
DELAY_TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
SETUP = "set setup {name tt_025C_1v80 process tt vdd 1.8 temp 25 vchar 1.01 vclk 1.13 clock 1.01}"
# The second simulation reads the views that `make char` built; HAPUF_BUILD
# names another build folder.
BUILD = Path(os.environ.get("HAPUF_BUILD", ROOT / "build"))


def good(corner=TYPICAL):
    return CASES / f"sapuf_1_{corner}.dict"


def warnings(output):
    return [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]


# char/char.tcl with puf.tcl's runs handed to table_run.tcl, which copies
# the table dicts of tests/cases/puf_views/tables in place of ngspice

@pytest.fixture
def tables(tmp_path):
    copy = tmp_path / "tables"
    shutil.copytree(CASES / "tables", copy)
    return copy


def run_char(tmp_path, tables, lef=True):
    build = tmp_path / "build"
    if lef:
        (build / "cells" / "lef").mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "sapuf_1.lef", build / "cells" / "lef")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    wrapper = bin_dir / "tclsh"
    wrapper.write_text(
        "#!/bin/sh\n"
        'case "$1" in\n'
        f"*/char/puf.tcl) echo \"$@\" >> '{tmp_path / 'runs'}'\n"
        f"    exec '{TCLSH}' '{CHAR_CASES / 'table_run.tcl'}' '{tables}' \"$@\" ;;\n"
        "esac\n"
        f"exec '{TCLSH}' \"$@\"\n")
    wrapper.chmod(0o755)
    return subprocess.run([TCLSH, str(ROOT / "char" / "char.tcl"), "-cells", "sapuf_1", "-corners", TYPICAL,
                           "-jobs", "2", "-out", str(build)],
                          cwd=tmp_path, env={**os.environ, "PATH": f"{bin_dir}:{os.environ['PATH']}"},
                          capture_output=True, text=True)


def test_tables_merge_into_an_answer_cell(tmp_path, tables):
    result = run_char(tmp_path, tables)
    assert result.returncode == 0, result.stderr
    assert "5 tables" in result.stdout
    build = tmp_path / "build"
    runs = [line.split() for line in (tmp_path / "runs").read_text().splitlines()]
    assert sorted(run[3] for run in runs) == sorted(["width", "Q", "Q_N", "pins", "leakage"])
    assert {run[5] for run in runs} == {str(build / "extracted" / "sapuf_1.spice")}

    merged = tcl_dict((build / "char" / TYPICAL / "sapuf_1.dict").read_text())
    assert tcl_dict(merged["answer"]) == {"clocked_on": "CLK", "output": "Q", "output_n": "Q_N"}
    assert float(merged["area"]) == pytest.approx(7.82 * 2.72)
    pins = tcl_dict(merged["pins"])
    assert sorted(pins) == ["CLK", "Q", "Q_N"]
    for output in OUTPUTS:
        assert "function" not in tcl_dict(pins[output])
    assert 'cell ("sapuf_1")' in (build / "lib" / f"hapuf__{TYPICAL}.lib").read_text()
    assert (build / "verilog" / "sapuf_1.v").exists()


def test_a_missing_table_fails(tmp_path, tables):
    (tables / "sapuf_1" / "Q.dict").unlink()
    result = run_char(tmp_path, tables)
    assert result.returncode != 0
    path = tmp_path / "build" / "char" / TYPICAL / "sapuf_1" / "Q" / "Q.dict"
    assert f"sapuf_1 {TYPICAL}: missing table {path}" in result.stderr
    assert not (tmp_path / "build" / "lib").exists()


@pytest.mark.parametrize("text", ["CLK {rise_capacitance 0.0056", "CLK"])
def test_a_garbled_table_fails(tmp_path, tables, text):
    (tables / "sapuf_1" / "pins.dict").write_text(text + "\n")
    result = run_char(tmp_path, tables)
    assert result.returncode != 0
    path = tmp_path / "build" / "char" / TYPICAL / "sapuf_1" / "pins" / "pins.dict"
    assert f"sapuf_1 {TYPICAL}: garbled table {path}" in result.stderr
    assert not (tmp_path / "build" / "lib").exists()


def test_a_table_without_the_clock_energy_fails(tmp_path, tables):
    path = tables / "sapuf_1" / "Q.dict"
    path.write_text(re.sub(r"^clock_power \{\n.*?^\}\n", "", path.read_text(), flags=re.M | re.S))
    result = run_char(tmp_path, tables)
    assert result.returncode != 0
    assert f"sapuf_1 {TYPICAL}: key \"clock_power\" not known" in result.stderr


def test_the_lef_is_read_under_the_output_folder(tmp_path, tables):
    result = run_char(tmp_path, tables, lef=False)
    assert result.returncode != 0
    lef = tmp_path / "build" / "cells" / "lef" / "sapuf_1.lef"
    assert f"no LEF for sapuf_1 at {lef} (run make cells)" in result.stderr


# char/puf.tcl: the deck, the ladder of forces and the leakage table

def puf(tmp_path, body, fake=False):
    sources = [ROOT / "char" / "puf.tcl"] + ([CHAR_CASES / "fake_spice.tcl"] if fake else [])
    return tcldriver.run(tmp_path, sources, f"{SETUP}\n{body}", cwd=tmp_path)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    out = tmp_path_factory.mktemp("cdl")
    subprocess.run(["tclsh", str(ROOT / "gen" / "cdl.tcl"), str(out), "sapuf_1"], cwd=ROOT, check=True)
    return out / "sapuf_1.cdl"


def test_the_deck_moves_the_force_between_p_and_pb(tmp_path, schematic):
    result = puf(tmp_path, f"puts [puf::deck sapuf_1 $setup {{{schematic}}}]")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    # d high puts the force on PB, so P falls first and Q takes 1
    for line in ("X1 clk 0 0 vpb vpwr q qn sapuf_1",
                 "CFORCEP x1.p forcep 0.00003p", "CFORCEPB x1.pb forcepb 0.00003p",
                 "SFORCEP forcep 0 vpwr d force", "SFORCEPB forcepb 0 d 0 force",
                 ".model force sw vt=0.9 vh=0.18 ron=1k roff=1e12"):
        assert line in lines


def test_a_netlist_without_an_inner_node_is_refused(tmp_path):
    netlist = CASES / "sapuf_1_no_pb.spice"
    for deck in ("deck", "leakage_deck"):
        result = puf(tmp_path, f"puts [puf::{deck} sapuf_1 $setup {{{netlist}}}]")
        assert result.returncode != 0
        assert f"{netlist}: sapuf_1 has no inner node pb" in result.stderr


def test_a_missing_netlist_or_subcircuit_is_refused(tmp_path, schematic):
    missing = tmp_path / "extracted" / "sapuf_1.spice"
    result = puf(tmp_path, f"puts [puf::deck sapuf_1 $setup {{{missing}}}]")
    assert result.returncode != 0
    assert f"no extracted netlist {missing} (run make extract)" in result.stderr
    result = puf(tmp_path, f"puts [puf::deck sapuf_2 $setup {{{schematic}}}]")
    assert result.returncode != 0
    assert f"{schematic} has no subcircuit sapuf_2" in result.stderr


# The ideal flop of fake_spice.tcl stands still whenever the force at the
# point is below the one that point needs, as a preset pull would keep it.
def ladder(tmp_path, needed):
    body = (
        "set flop::slews {0.01 0.035}\nset flop::loads {0.0005 0.0021}\n"
        f"set needed {{{needed}}}\n"
        "proc spice::alter {session device value} {\n"
        "    if {$device ne \"cforcep\"} { return }\n"
        "    set point [list [lindex $flop::slews 0] [lindex $flop::loads 0]]\n"
        "    set need [expr {[dict exists $::needed $point] ? [dict get $::needed $point] : 0}]\n"
        "    set fake::shortest_high [expr {[string trimright $value p] < $need ? 100.0 : 0.0}]\n"
        "}\n"
        "set code [catch {puf::output_table session $setup Q} table]\n"
        "puts \"$flop::slews / $flop::loads\"\n"
        "if {$code} { puts stderr $table; exit 1 }\n"
        "foreach key {force cell_rise clock_power} { puts [dict get $table $key] }")
    return puf(tmp_path, body, fake=True)


@pytest.mark.parametrize("needed, force", [("0.0001", 1e-4), ("0.00010001", 2e-4)])
def test_a_point_takes_the_least_force_of_the_ladder_that_works(tmp_path, needed, force):
    result = ladder(tmp_path, f"{{0.035 0.0021}} {needed}")
    assert result.returncode == 0, result.stderr
    restored, forces, rises, clock = result.stdout.splitlines()
    assert restored == "0.01 0.035 / 0.0005 0.0021"
    assert tcl_table(forces) == [[3e-05, 3e-05], [3e-05, force]]
    assert [value for row in tcl_table(rises) for value in row] == pytest.approx([0.2] * 4, abs=1e-6)
    assert len(tcl_dict(clock)["rise"].split()) == 2


def test_the_search_walks_down_after_a_point_that_needed_more(tmp_path):
    result = ladder(tmp_path, "{0.01 0.0005} 0.001")
    assert result.returncode == 0, result.stderr
    assert tcl_table(result.stdout.splitlines()[1]) == [[1e-3, 3e-05], [3e-05, 3e-05]]


def test_the_force_is_left_at_the_rung_found(tmp_path):
    body = ("proc spice::alter {session device value} { set ::forces($device) $value }\n"
            "proc works {} { if {[string trimright $::forces(cforcep) p] < 0.0002} { error weak } }\n"
            "puts [puf::least_force session works 5]\n"
            "puts \"$forces(cforcep) $forces(cforcepb)\"")
    result = puf(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["3 {}", "0.0002p 0.0002p"]


def test_a_point_beyond_the_ladder_fails(tmp_path):
    result = ladder(tmp_path, "{0.01 0.0021} 0.0031")
    assert result.returncode != 0
    assert result.stdout.strip() == "0.01 0.035 / 0.0005 0.0021"
    assert "slew 0.01, load 0.0021: 30 aF: measure: v(q) does not rise" in result.stderr
    assert "; 3000 aF: measure: v(q) does not rise" in result.stderr


# Pulse widths on the ideal flop of fake_spice.tcl, which captures only
# after a CLK high pulse of 0.3 ns and a low pulse of 0.5 ns
def width(tmp_path, settings):
    body = ("set flop::phase $flop::short_phase\nset fake::shortest_high 0.3\nset fake::shortest_low 0.5\n" + settings +
            "\nset table [puf::width_table session $setup]\n"
            "foreach key {high low force} { puts [dict get $table $key] }")
    return puf(tmp_path, body, fake=True)


def test_widths_are_found_at_the_least_force(tmp_path):
    result = width(tmp_path, "")
    assert result.returncode == 0, result.stderr
    high, low, forces = (line.split() for line in result.stdout.splitlines())
    assert float(high[0]) == pytest.approx(0.3, abs=0.003) and float(high[0]) >= 0.3
    assert [float(force) for force in forces] == [3e-05] * 3


def test_a_width_without_both_answers_fails(tmp_path):
    result = width(tmp_path, "set fake::shortest_high 100.0")
    assert result.returncode != 0
    assert "CLK slew 0.01: 30 aF: Q did not take 1 after 0 within the high phase;" in result.stderr
    assert "; 3000 aF: Q did not take 1 after 0" in result.stderr


def leakage(tmp_path, answers, op="ngspice 3 -> op\n"):
    body = charstub.stubbed_leakage_body(answers, op, "puf::leakage_table session $setup")
    return puf(tmp_path, body)


HELD = {0: (1.2e-10, 0.0, 1.8), 1: (1.3e-10, 1.8, 0.0), 2: (3.0e-8, 0.0, 1.8), 3: (3.1e-8, 1.8, 0.0)}


def answers(held=HELD):
    return {index: charstub.leakage_answer(index, power, {"q": q, "qn": qn})
            for index, (power, q, qn) in held.items()}


def test_leakage_of_every_state_in_nw(tmp_path):
    result = leakage(tmp_path, answers())
    assert result.returncode == 0, result.stderr
    figures = dict(line.split() for line in result.stdout.splitlines())
    assert list(figures) == ["!CLK&!Q", "!CLK&Q", "CLK&!Q", "CLK&Q"]
    assert [float(value) for value in figures.values()] == pytest.approx([0.12, 0.13, 30.0, 31.0])


def test_a_leakage_state_that_did_not_hold_fails(tmp_path):
    held = dict(HELD)
    held[3] = (3.1e-8, 0.0, 1.8)
    result = leakage(tmp_path, answers(held))
    assert result.returncode != 0
    assert "state 1 1 did not hold at the operating point" in result.stderr


def test_a_leakage_answer_without_three_numbers_fails(tmp_path):
    broken = answers()
    broken[2] = broken[2].replace("v(qn2) = 1.8\n", "")
    result = leakage(tmp_path, broken)
    assert result.returncode != 0
    assert "no leakage figure for state 1 0" in result.stderr


def test_a_failed_operating_point_fails(tmp_path):
    result = leakage(tmp_path, answers(), op="Error: no convergence in op\n")
    assert result.returncode != 0
    assert "operating point failed: Error: no convergence in op" in result.stderr


# Liberty of the characterised dicts

def run_writer(out, *dicts):
    return subprocess.run(["tclsh", str(ROOT / "char" / "liberty.tcl"), str(out), *map(str, dicts)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    """Per corner, sapuf_1 alone and beside the made-up rcsff_1."""
    base = tmp_path_factory.mktemp("liberty")
    result = {}
    for corner in CORNERS:
        for kind, dicts in (("alone", [good(corner)]),
                            ("mixed", [LIBERTY_CASES / f"rcsff_1_{corner}.dict", good(corner)])):
            out = base / f"{kind}_{corner}.lib"
            run = run_writer(out, *dicts)
            assert run.returncode == 0 and run.stderr == "", run.stderr
            result[(kind, corner)] = out
    return result


def cell_of(path):
    return parse_liberty(path.read_text()).one("cell", "sapuf_1")


# The outputs switch on CLK's rising edge to 1 or to 0, whichever the
# answer is, so the arcs are non_unate, as rcsff_1's are.
@pytest.mark.parametrize("corner", CORNERS)
def test_outputs_have_rising_edge_arcs_and_no_function(libraries, corner):
    cell = cell_of(libraries[("alone", corner)])
    pins = {name: tcl_dict(text) for name, text in tcl_dict(tcl_dict(good(corner).read_text())["pins"]).items()}
    assert cell.all("ff") == [] and cell.all("latch") == []
    for output in OUTPUTS:
        pin = cell.one("pin", output)
        assert pin.values("function") == []
        assert float(pin.attribute("max_capacitance")) == 0.16
        assert len(pin.all("timing")) == 1
        timing = pin.timing("rising_edge")
        assert timing.attribute("related_pin") == "CLK"
        assert timing.attribute("timing_sense") == "non_unate"
        for key in DELAY_TABLES:
            assert table(timing.one(key))[2] == tcl_table(pins[output][key])
    clock = cell.one("pin", "CLK")
    assert clock.attribute("clock") == "true"
    assert [group.attribute("timing_type") for group in clock.all("timing")] == ["min_pulse_width"]
    assert [pin.args[0] for pin in cell.all("pin")] == ["CLK", "Q", "Q_N"]


@pytest.mark.parametrize("kind", ["alone", "mixed"])
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_without_warning(libraries, corner, kind, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{libraries[(kind, corner)]}}}\n"
                      f"report_lib_cell hapuf__{corner}/sapuf_1\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not warnings(output), output
    for arc in ("CLK -> Q\n  Reg Clk to Q", "CLK -> Q_N\n  Reg Clk to Q", "width"):
        assert arc in output
    assert "setup" not in output and "hold" not in output


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_without_warning(libraries, corner):
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {libraries[('mixed', corner)]}"],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not warnings(output), output
    assert "Imported 2 cell types" in output


# OpenSTA at CLK transition 0.43 (slew point 4) and load 0.0021 (load point 2)
def test_opensta_times_the_arcs_from_the_tables(libraries, tmp_path):
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (CLK, Q, Q_N);\n  input CLK;\n  output Q, Q_N;\n"
                       "  sapuf_1 bit (.CLK(CLK), .Q(Q), .Q_N(Q_N));\nendmodule\n")
    script = tmp_path / "points.tcl"
    script.write_text(f"""
read_liberty {{{libraries[("alone", TYPICAL)]}}}
read_verilog {{{netlist}}}
link_design top
create_clock -name clk -period 20 [get_ports CLK]
set_clock_transition 0.43 [get_clocks clk]
set_load 0.0021 [get_ports {{Q Q_N}}]
set_output_delay 0 -clock clk [get_ports {{Q Q_N}}]
foreach edge {{rise fall}} {{
    report_checks -from [get_pins bit/CLK] -${{edge}}_to [get_ports Q] -digits 5
}}
""")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not warnings(output), output
    delays = [float(x) for x in re.findall(r"^\s*([-\d.]+)\s+[-\d.]+ [\^v] bit/Q \(sapuf_1\)", output, re.M)]
    q = tcl_dict(tcl_dict(tcl_dict(good().read_text())["pins"])["Q"])
    assert delays == [tcl_table(q["cell_rise"])[3][1], tcl_table(q["cell_fall"])[3][1]]


def swap(anchors, old, new):
    return lambda text: replace_after(text, anchors, old, new)


REFUSALS = {
    "function": (swap(["    Q {"], "related CLK", "function IQ related CLK"), ["pin Q", "unknown key 'function'"]),
    "setup": (swap(["    CLK {"], "min_pulse_width {",
                   "setup_rising {rise {{0 0 0} {0 0 0} {0 0 0}} fall {{0 0 0} {0 0 0} {0 0 0}}}\n"
                   "        min_pulse_width {"),
              ["pin CLK", "setup_rising", "an answer has no data pin"]),
    "pulse_width": (lambda text: re.sub(r"\n        min_pulse_width \{\n.*\n.*\n        \}", "", text),
                    ["pin CLK", "min_pulse_width", "missing on the clock"]),
    "output_absent": (swap(["answer {"], "output Q ", "output D "), ["key answer", "output 'D' is not an output pin"]),
    "outputs_alike": (swap(["answer {"], "output_n Q_N", "output_n Q"), ["key answer", "output and output_n are both Q"]),
    "output_n_missing": (swap(["answer {"], " output_n Q_N", ""), ["key answer", "key 'output_n' is missing"]),
    "clock_absent": (swap(["answer {"], "clocked_on CLK", "clocked_on Q"),
                     ["key answer", "clocked_on 'Q' is not an input pin with clock true"]),
    "related": (swap(["    Q_N {"], "related CLK", "related Q"), ["pin Q_N", "related", "'Q' is not the clock CLK"]),
    "ff_too": (swap([], "answer {", "ff {state IQ state_n IQ_N clocked_on CLK next_state CLK}\nanswer {"),
               ["ff and answer are both given"]),
    "no_constraint_index": (swap(["index {"], "\n    constraint {0.01 0.5 1.5}", ""),
                            ["index", "key 'constraint' is missing"]),
    "garbled": (swap([], "pins {", "pins {{"), ["not a dict"]),
    "truncated": (lambda text: text[:len(text) // 2], ["not a dict"]),
}


@pytest.mark.parametrize("case", REFUSALS)
def test_refusal(tmp_path, case):
    edit, words = REFUSALS[case]
    text = good().read_text()
    bad = edit(text)
    assert bad != text
    path = tmp_path / "edited.dict"
    path.write_text(bad)
    run = run_writer(tmp_path / "out" / "hapuf.lib", path)
    assert run.returncode == 1
    assert run.stderr.startswith(f"liberty: {path}: ")
    for word in words:
        assert word in run.stderr, run.stderr
    assert not (tmp_path / "out").exists()


def test_an_extra_output_is_refused(tmp_path):
    text = good().read_text()
    start = text.index("    Q_N {")
    end = text.index("\n    }\n", start) + len("\n    }\n")
    path = tmp_path / "edited.dict"
    path.write_text(text[:end] + text[start:end].replace("    Q_N {", "    Q_X {") + text[end:])
    run = run_writer(tmp_path / "hapuf.lib", path)
    assert run.returncode == 1
    assert "pin Q_X: an output that the answer does not name" in run.stderr


# Verilog: Q takes ANSWER and Q_N its complement at each rising CLK

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    out = tmp_path_factory.mktemp("verilog")
    run = subprocess.run(["tclsh", str(ROOT / "char" / "verilog.tcl"), str(out), str(good())],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0 and run.stderr == "", run.stderr
    assert [path.name for path in out.iterdir()] == ["sapuf_1.v"]
    return out / "sapuf_1.v"


def simulate(model, tmp_path, *flags):
    binary = tmp_path / "tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2005", *flags, "-o", str(binary),
                               str(CASES / "sapuf_1_tb.v"), str(model)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return compiled.stdout + compiled.stderr, ran.stdout


@pytest.mark.parametrize("power_pins, checks", [(False, 7), (True, 9)])
def test_answers_one_zero_and_x_under_icarus(model, tmp_path, power_pins, checks):
    compiler, output = simulate(model, tmp_path, *(["-DUSE_POWER_PINS"] if power_pins else []))
    assert compiler == ""
    assert "FAIL" not in output, output
    assert f"done: {checks} checks, 0 errors" in output


def test_delays_are_the_typical_liberty_middle_point(model, libraries, tmp_path):
    compiler, output = simulate(model, tmp_path, "-gspecify")
    assert [line for line in compiler.splitlines() if "Timing checks are not supported" not in line] == []
    assert "done: 7 checks, 0 errors" in output
    cell = cell_of(libraries[("alone", TYPICAL)])
    edges = {(bit, pin, value): float(delay) for bit, pin, value, delay
             in re.findall(r"^edge (one|zero) (Q|Q_N) ([01]) ([0-9.]+)$", output, re.M)}
    expected = {("one", "Q", "1"): ("Q", "cell_rise"), ("one", "Q_N", "0"): ("Q_N", "cell_fall"),
                ("zero", "Q", "0"): ("Q", "cell_fall"), ("zero", "Q_N", "1"): ("Q_N", "cell_rise")}
    assert set(edges) == set(expected)
    for edge, (pin, key) in expected.items():
        figure = table(cell.one("pin", pin).timing("rising_edge").one(key))[2][2][2]
        assert edges[edge] == pytest.approx(round(figure, 3), abs=1e-6), edge
    text = model.read_text()
    assert "parameter ANSWER = 1'bx;" in text
    assert "(posedge CLK => (Q +: ANSWER))" in text and "(posedge CLK => (Q_N -: ANSWER))" in text
    assert "$setuphold" not in text


# Second simulation of one arc of the built typical Liberty: a deck of our
# own with the force of that point fixed on PB (Q rises) or P (Q falls) and
# the slave preset by .ic, against char/puf.tcl's switched force after an
# answer of the opposite value. The point, slew 0.12 ns into 38 fF, has
# rise and fall 40 % apart, so a swapped edge shows.
SLEW_POINT, LOAD_POINT = 2, 3


def test_an_arc_of_the_typical_liberty_agrees_with_a_second_simulation(tmp_path):
    library = BUILD / "lib" / f"hapuf__{TYPICAL}.lib"
    netlist = BUILD / "extracted" / "sapuf_1.spice"
    q_table = BUILD / "char" / TYPICAL / "sapuf_1" / "Q" / "Q.dict"
    for path in (library, netlist, q_table):
        assert path.exists(), f"{path} is missing (make char)"
    cell = parse_liberty(library.read_text()).one("cell", "sapuf_1")
    timing = cell.one("pin", "Q").timing("rising_edge")
    slews, loads, rises = table(timing.one("cell_rise"))
    falls = table(timing.one("cell_fall"))[2]
    slew, load = slews[SLEW_POINT], loads[LOAD_POINT]
    force = tcl_table(tcl_dict(q_table.read_text())["force"])[SLEW_POINT][LOAD_POINT]
    swing = float(parse_liberty(library.read_text()).one(
        "input_voltage", cell.one("pin", "CLK").attribute("input_voltage")).attribute("vih"))

    ports = re.search(r"^\.subckt\s+sapuf_1\s+(.*)$", netlist.read_text(), re.M | re.I).group(1).split()

    def instance(name, q, q_n):
        nodes = {"CLK": "clk", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Q": q, "Q_N": q_n}
        return f"{name} {' '.join(nodes[port] for port in ports)} sapuf_1"

    ramp = slew / 0.6
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = f"""* sapuf_1 CLK to Q, second simulation at slew {slew} ns and {load} pF
.lib {kit} tt
.include {netlist}
.temp 25
VPWR vpwr 0 1.8
VCLK clk 0 pwl(0 0 2n 0 {2 + ramp}n {swing})
{instance("XRISE", "qr", "qnr")}
CRISE qr 0 {load}p
CRISEN qnr 0 0.5f
CRISEF xrise.pb 0 {force}p
{instance("XFALL", "qf", "qnf")}
CFALL qf 0 {load}p
CFALLN qnf 0 0.5f
CFALLF xfall.p 0 {force}p
.ic v(qr)=0 v(qnr)=1.8 v(qf)=1.8 v(qnf)=0
.control
tran 1p 8n 0 5p
meas tran rise trig v(clk) val={swing / 2} rise=1 targ v(qr) val=0.9 rise=1
meas tran fall trig v(clk) val={swing / 2} rise=1 targ v(qf) val=0.9 fall=1
.endc
.end
"""
    spiceinit.write(tmp_path)
    (tmp_path / "second.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(re.findall(r"^(rise|fall)\s+=\s+(\S+)", run.stdout, re.M))
    assert set(figures) == {"rise", "fall"}, run.stdout
    assert float(figures["rise"]) * 1e9 == pytest.approx(rises[SLEW_POINT][LOAD_POINT], rel=0.05)
    assert float(figures["fall"]) * 1e9 == pytest.approx(falls[SLEW_POINT][LOAD_POINT], rel=0.05)
