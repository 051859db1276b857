"""The block's shift testbench on the written netlist and on a miswired copy."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
TESTBENCH = ROOT / "block" / "puf_readout_tb.v"
NETLIST = ROOT / "block" / "puf_readout.v"
ROUTED = ROOT / "build" / "block" / "results" / "6_final.v"


def simulate(netlist, tmp_path):
    binary = tmp_path / "tb.vvp"
    models = [ROOT / "verilog" / "rcsff_1.v", ROOT / "verilog" / "rcdrv_a1_4.v",
              KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v"]
    compiled = subprocess.run(["iverilog", "-g2005", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(binary),
                               str(TESTBENCH), str(netlist), *map(str, models)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return [line for line in ran.stdout.splitlines() if line.startswith(("PASS", "FAIL"))]


def test_netlist_shifts_the_pattern(tmp_path):
    assert simulate(NETLIST, tmp_path) == ["PASS 32 bits shifted out of 16 stages"]


def test_stage_fed_from_itself_fails(tmp_path):
    text = NETLIST.read_text()
    wrong = ".A0(chain[i + 1])"
    assert text.count(".A0(chain[i])") == 1
    miswired = tmp_path / "puf_readout.v"
    miswired.write_text(text.replace(".A0(chain[i])", wrong))
    lines = simulate(miswired, tmp_path)
    assert lines[-1].startswith("FAIL") and "bits wrong" in lines[-1]


def test_routed_netlist_shifts_the_pattern(tmp_path):
    assert ROUTED.exists(), f"{ROUTED} is missing: make block runs the flow before the tests"
    assert simulate(ROUTED, tmp_path) == ["PASS 32 bits shifted out of 16 stages"]
