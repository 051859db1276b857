"""studies/puf_stack.tcl: the extracted sapuf_1 with its NAND stacks turned back to the flop's order."""
from pathlib import Path

import tcldriver

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "puf" / "stack_drawn.spice"


def flop_order(tmp_path, text):
    netlist = tmp_path / "in.spice"
    netlist.write_text(text)
    return tcldriver.run(tmp_path, [ROOT / "studies" / "puf_stack.tcl"],
                         f"puts -nonewline [stack::flop_order [stack::read_file {{{netlist}}}]]")


def test_the_four_slave_nfets_change_gates_and_nothing_else(tmp_path):
    drawn = CASE.read_text()
    result = flop_order(tmp_path, drawn)
    assert result.returncode == 0, result.stderr
    changed = {before.split()[0]: (before.split()[2], after.split()[2])
               for before, after in zip(drawn.splitlines(), result.stdout.splitlines()) if before != after}
    # next to the output the nfet now takes P (PB), next to VGND Q_N (Q)
    assert changed == {"X3": ("Q_N", "p"), "X7": ("Q", "pb"), "X11": ("pb", "Q"), "X17": ("p", "Q_N")}
    assert len(result.stdout.splitlines()) == len(drawn.splitlines())


def test_a_netlist_already_in_the_flops_order_fails(tmp_path):
    first = flop_order(tmp_path, CASE.read_text())
    again = flop_order(tmp_path, first.stdout)
    assert again.returncode == 1
    assert "found 0 of the four slave nfets" in again.stderr


def test_a_missing_slave_nfet_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("X11 "))
    result = flop_order(tmp_path, text)
    assert result.returncode == 1
    assert "found 3 of the four slave nfets" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = tcldriver.run(tmp_path, [ROOT / "studies" / "puf_stack.tcl"],
                           f"stack::read_file {{{tmp_path / 'none.spice'}}}")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
