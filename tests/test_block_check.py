"""Tests of the block's reduced-swing check."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "block" / "reduced_swing_check.py"
CASES = ROOT / "tests" / "cases" / "block"
ROUTED = ROOT / "build" / "block" / "results" / "6_final.v"


def run_check(netlist):
    return subprocess.run([sys.executable, str(CHECK), str(netlist)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("case, loads", [
    ("clean.v", {"clock_swing": 2}),
    ("puf_loads.v", {"clock_swing": 4}),
    ("two_drivers.v", {"clock_swing": 1, "clock_other": 1}),
])
def test_clean_netlists_pass(case, loads):
    run = run_check(CASES / case)
    assert run.returncode == 0, run.stdout + run.stderr
    for net, count in loads.items():
        assert f"{net}: {count} CLK pins" in run.stdout
    assert run.stdout.splitlines()[-1].startswith("PASS")


@pytest.mark.parametrize("case, fault", [
    ("buffer_on_swing.v", "kit cell clkbuf_0 (sky130_fd_sc_hd__clkbuf_4) pin A"),
    ("mux_select_on_swing.v", "kit cell stage[1].select (sky130_fd_sc_hd__mux2_1) pin S"),
    ("tie_on_swing.v", "kit cell tie_1 (sky130_fd_sc_hd__conb_1) pin HI"),
    ("flop_data_on_swing.v", "cell stage[1].flop (rcsff_1) pin D"),
    ("driver_chain.v", "cell driver2 (rcdrv_a1_4) pin A"),
    ("port_on_swing.v", "the reduced-swing net of driver is a port"),
    ("assign_on_swing.v", "the reduced-swing net of driver is in an assign"),
])
def test_anything_but_clock_pins_fails(case, fault):
    run = run_check(CASES / case)
    assert run.returncode == 1
    assert f"FAIL clock_swing: {fault}" in run.stdout


# The fault sits on either driver's net, so neither order hides it.
@pytest.mark.parametrize("case, net, driver", [
    ("two_drivers_first_bad.v", "clock_swing", "driver"),
    ("two_drivers_second_bad.v", "clock_other", "driver_other"),
])
def test_each_driver_is_checked(case, net, driver):
    run = run_check(CASES / case)
    assert run.returncode == 1
    faults = [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
    assert len(faults) == 1
    assert faults[0].startswith(f"FAIL {net}: ")
    assert faults[0].endswith(f"on the reduced-swing net of {driver}")


@pytest.mark.parametrize("case, reason", [
    ("truncated.v", "expected one complete module, found 0"),
    ("positional.v", "positional or garbled connection"),
    ("garbled.v", "cannot read"),
    ("no_driver.v", "no rcdrv instance"),
    ("driver_open.v", "has no single net on X"),
    ("two_drivers_one_net.v", "driven by both driver and driver2"),
])
def test_unreadable_netlist_fails(case, reason):
    run = run_check(CASES / case)
    assert run.returncode == 1
    assert reason in run.stdout
    assert "PASS" not in run.stdout


def test_missing_netlist_fails(tmp_path):
    run = run_check(tmp_path / "6_final.v")
    assert run.returncode == 1
    assert "No such file" in run.stdout


def test_empty_netlist_fails(tmp_path):
    empty = tmp_path / "6_final.v"
    empty.write_text("")
    run = run_check(empty)
    assert run.returncode == 1


def test_binary_netlist_fails(tmp_path):
    binary = tmp_path / "6_final.v"
    binary.write_bytes(bytes(range(256)))
    run = run_check(binary)
    assert run.returncode == 1


def test_routed_block_passes():
    assert ROUTED.exists(), f"{ROUTED} is missing: make block runs the flow before the tests"
    run = run_check(ROUTED)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "clock_swing: 16 CLK pins" in run.stdout
