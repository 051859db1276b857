"""char/buffer.tcl: the instance line, the table code on an ideal driver, and ngspice answers."""

from pathlib import Path

import pytest

import charstub
import tcldriver

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
VDD = 1.8
SETUP = f"set setup {{name tt_025C_1v80 process tt vdd {VDD} temp 25 vchar 1.01 vclk 1.13}}"
NODES = "{A a X x VGND 0 VNB 0 VPB vpb VPWR vpwr}"


def tcl(tmp_path, body, fake=False):
    sources = [ROOT / "char" / "buffer.tcl"] + ([CASES / "fake_spice.tcl"] if fake else [])
    return tcldriver.run(tmp_path, sources, f"{SETUP}\n{body}", cwd=tmp_path)


# Instance line from the extracted port order

def test_the_instance_follows_the_netlist_port_order(tmp_path):
    netlist = CASES / "rcdrv_ports_reordered.spice"
    result = tcl(tmp_path, f"puts [buffer::instance X1 rcdrv_a1_4 {{{netlist}}} {NODES}]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "X1 x vpwr vpb 0 0 a rcdrv_a1_4"


def test_a_port_the_bench_does_not_drive_is_refused(tmp_path):
    netlist = CASES / "rcdrv_extra_port.spice"
    result = tcl(tmp_path, f"puts [buffer::instance X1 rcdrv_a1_4 {{{netlist}}} {NODES}]")
    assert result.returncode != 0
    assert "rcdrv_a1_4 has port EN, which the bench does not drive" in result.stderr


@pytest.mark.parametrize("cell", ["rcdrv_a1_8", "rcdrv_a1"])
def test_a_netlist_without_the_subcircuit_is_refused(tmp_path, cell):
    netlist = CASES / "rcdrv_ports_reordered.spice"
    result = tcl(tmp_path, f"puts [buffer::ports {{{netlist}}} {cell}]")
    assert result.returncode != 0
    assert f"{netlist} has no subcircuit {cell}" in result.stderr


def test_a_missing_extracted_netlist_is_refused(tmp_path):
    result = tcl(tmp_path, f"set buffer::root {{{tmp_path}}}\nputs [buffer::deck rcdrv_a1_4 $setup]")
    assert result.returncode != 0
    netlist = tmp_path / "build" / "extracted" / "rcdrv_a1_4.spice"
    assert f"no extracted netlist {netlist} (run make extract)" in result.stderr


# Output table on the ideal driver at one slew and one load. X starts at
# its 1.1 V DC level, falls to the floor and rises to the settle level.

def output_table(tmp_path, settings=""):
    body = charstub.output_table_body("buffer", "buffer::output_table session $setup", settings)
    return tcl(tmp_path, body, fake=True)


def test_output_table_reads_the_delay_of_the_ideal_driver(tmp_path):
    charstub.check_ideal_timing(output_table(tmp_path, "set fake::delay 0.15"), 0.15)


@pytest.mark.parametrize("floor, fallen", [(0.021, False), (0.019, True)])
def test_x_must_fall_below_two_percent_of_its_level(tmp_path, floor, fallen):
    result = output_table(tmp_path, f"set fake::floor {floor}")
    assert (result.returncode == 0) == fallen, result.stderr
    if not fallen:
        assert "X has not fallen below 2 % of its level by the next edge" in result.stderr


@pytest.mark.parametrize("settle, settled", [(0.979, False), (0.981, True)])
def test_x_must_rise_within_two_percent_of_its_level(tmp_path, settle, settled):
    result = output_table(tmp_path, f"set fake::settle {settle}")
    assert (result.returncode == 0) == settled, result.stderr
    if not settled:
        assert "X at 1.077 V is not within 2 % of its DC level 1.1 V" in result.stderr


# Leakage from stubbed answers to print

def leakage_answer(index, power, x):
    return charstub.leakage_answer(index, power, {"x": x})


def leakage(tmp_path, changes=None, op=""):
    answers = {0: leakage_answer(0, "4.4e-11", "1.2e-05"), 1: leakage_answer(1, "5.4e-06", "1.1")}
    answers.update(changes or {})
    return tcl(tmp_path, charstub.stubbed_leakage_body(answers, op, "buffer::leakage_table session $setup"))


def test_leakage_of_both_states_in_nw(tmp_path):
    result = leakage(tmp_path)
    assert result.returncode == 0, result.stderr
    state_low, power_low, state_high, power_high = result.stdout.split()
    assert (state_low, state_high) == ("!A", "A")
    assert float(power_low) == pytest.approx(0.044)
    assert float(power_high) == pytest.approx(5400.0)


def test_a_failed_operating_point_is_named(tmp_path):
    result = leakage(tmp_path, op="Error: no convergence in dc operating point")
    assert result.returncode != 0
    assert "operating point failed: Error: no convergence" in result.stderr


@pytest.mark.parametrize("index, answer", [
    (1, "v(x1) = 1.1\n"),
    (1, leakage_answer(1, "e", "1.1")),
    (0, leakage_answer(0, "4.4e-11", "-")),
    (1, leakage_answer(1, "5.4e-06", "-")),
    (1, leakage_answer(1, "5.4e-06", "1.1") + "Error: no such vector v(x1)\n"),
    (1, ""),
])
def test_an_answer_without_two_numbers_fails(tmp_path, index, answer):
    result = leakage(tmp_path, {index: answer})
    assert result.returncode != 0
    assert f"no leakage figure for A = {index}" in result.stderr


# X counts as high above a quarter of VDD, 0.45 V

@pytest.mark.parametrize("index, x, held", [
    (0, 0.46, False), (0, 0.44, True), (1, 0.44, False), (1, 0.46, True)])
def test_x_must_follow_a_at_the_operating_point(tmp_path, index, x, held):
    result = leakage(tmp_path, {index: leakage_answer(index, "1e-10", x)})
    assert (result.returncode == 0) == held, result.stderr
    if not held:
        assert f"X at {x} V with A = {index} at the operating point" in result.stderr


# A transient that ngspice voids

def test_a_voided_transient_stops_the_table(tmp_path):
    body = ("set buffer::slews {0.01}\nset buffer::loads {0.0005}\n"
            "proc spice::ask {session command} {\n"
            "    if {[string match tran* $command]} {\n"
            "        return \"doAnalyses: iteration limit reached\\nsimulation(s) aborted\\n\"\n"
            "    }\n"
            "    return \"\"\n"
            "}\n"
            f"puts [buffer::output_table [dict create dir {{{tmp_path}}}] $setup]")
    result = tcl(tmp_path, body)
    assert result.returncode != 0
    assert "iteration limit reached" in result.stderr
    assert result.stdout == ""
