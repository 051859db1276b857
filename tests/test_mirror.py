"""Mirror check of the net pairs of an extracted cell (studies/mirror.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mirror"
SYMMETRIC = CASES / "sapuf_symmetric.spice"
EXTRACTED = ROOT / "build" / "extracted" / "sapuf_1.spice"
PAIRS = ["P:PB", "X:Y", "Q:Q_N", "QA:QB"]


def mirror(netlist, *arguments, pairs=PAIRS):
    return subprocess.run([sys.executable, "studies/mirror.py", str(netlist), "sapuf_1", *pairs, *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    """{(net, net, figure): (value, value, percent, verdict)} from the figure lines."""
    table = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) == 11 and fields[6] == "diff":
            table[tuple(fields[:3])] = (float(fields[3]), float(fields[4]), float(fields[8]), fields[10])
    return table


def test_symmetric_netlist_passes():
    result = mirror(SYMMETRIC, "--max-cap-diff-pct", "0")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == (
        "mirror: sapuf_1: 19 transistors, 8 mirror pairs, 3 their own image, 0 without an image")
    table = figures(result.stdout)
    assert table[("P", "PB", "diffusion-area")] == (0.297, 0.297, 0.0, "pass")
    assert table[("P", "PB", "cap-total")] == (1089.0, 1089.0, 0.0, "pass")
    assert table[("P", "PB", "cap-to-Q/Q_N")] == (87.07, 87.07, 0.0, "pass")
    assert table[("P", "PB", "cap-to-ground")] == (2.1, 2.1, 0.0, "pass")
    assert table[("X", "Y", "diffusion-perimeter")] == (2.52, 2.52, 0.0, "pass")
    assert table[("Q", "Q_N", "gate-area")] == (0.1455, 0.1455, 0.0, "pass")
    assert "P/PB X/Y Q/Q_N QA/QB mirror each other" in result.stdout


def test_inner_stack_nets_need_a_pair():
    result = mirror(SYMMETRIC, pairs=["P:PB", "X:Y", "Q:Q_N"])
    assert result.returncode == 1
    assert result.stderr.count("has no mirror image") == 4
    assert "X12 (sky130_fd_pr__nfet_01v8_lvt gate P, ends qa and VGND" in result.stderr


# unequal geometry, P larger and PB larger
@pytest.mark.parametrize("case, figure, values", [
    ("p_area_larger.spice", "diffusion-area", (0.3, 0.297)),
    ("pb_area_larger.spice", "diffusion-area", (0.297, 0.3)),
    ("p_perimeter_larger.spice", "diffusion-perimeter", (2.68, 2.66)),
    ("pb_perimeter_larger.spice", "diffusion-perimeter", (2.66, 2.68)),
])
def test_unequal_diffusion_fails(case, figure, values):
    result = mirror(CASES / case)
    assert result.returncode == 1
    assert figures(result.stdout)[("P", "PB", figure)][:2] == values
    assert f"{figure} of P and PB differs by" in result.stderr
    assert "has no mirror image" not in result.stderr


@pytest.mark.parametrize("case", ["p_area_larger.spice", "pb_area_larger.spice"])
def test_diffusion_tolerance_limit(case):
    # 0.003 of 0.3 um2 is exactly 1 %
    assert mirror(CASES / case, "--tolerance-pct", "1").returncode == 0
    result = mirror(CASES / case, "--tolerance-pct", "0.99")
    assert result.returncode == 1
    assert "differs by 0.003 um2 (1.00 %), over 0.99 %" in result.stderr


@pytest.mark.parametrize("case, values", [
    ("p_cap_larger.spice", (232.61, 221.61)),
    ("pb_cap_larger.spice", (221.61, 232.61)),
])
def test_unequal_wiring_is_printed_and_judged_only_on_request(case, values):
    result = mirror(CASES / case)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[("P", "PB", "cap-to-VPWR")] == (*values, 1.0, "info")

    # 11 aF of a 1100 aF total is exactly 1 %
    assert mirror(CASES / case, "--max-cap-diff-pct", "1").returncode == 0
    result = mirror(CASES / case, "--max-cap-diff-pct", "0.99")
    assert result.returncode == 1
    assert "cap-to-VPWR of P and PB differs by 11 aF (1.00 % of 1100 aF), over 0.99 %" in result.stderr
    assert "cap-total of P and PB differs by 11 aF" in result.stderr


@pytest.mark.parametrize("case, unpaired", [
    ("no_image_missing.spice", ["X0"]),
    ("no_image_width.spice", ["X2", "X3"]),
])
def test_device_without_mirror_image_fails(case, unpaired):
    result = mirror(CASES / case, "--tolerance-pct", "100")
    assert result.returncode == 1
    named = [line.split()[2] for line in result.stderr.splitlines() if "has no mirror image" in line]
    assert named == unpaired


@pytest.mark.parametrize("case, message", [
    ("no_such.spice", "cannot read"),
    ("garbled.spice", "line 7: 'as' follows the parameters"),
    ("missing_ps.spice", "line 7: X4 has no ps"),
    ("bad_cap.spice", "line 25: Cw3: '1.5349e-1x6' is not a number"),
    ("resistor.spice", "line 40: R0 is neither a kit transistor nor a capacitor"),
    ("truncated.spice", "subcircuit sapuf_1 has no .ends"),
])
def test_unreadable_netlist_fails(case, message):
    result = mirror(CASES / case)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_net_not_in_netlist_fails():
    result = mirror(SYMMETRIC, pairs=["P:PX", "X:Y"])
    assert result.returncode == 2
    assert "sapuf_1 has no net PX" in result.stderr


@pytest.mark.parametrize("pairs, message", [
    (["P:P"], "pairs a net with itself"),
    (["P:PB", "PB:X"], "net PB is in two pairs"),
    (["P-PB"], "a net pair is written NET:NET"),
])
def test_bad_pair_is_refused(pairs, message):
    result = mirror(SYMMETRIC, pairs=pairs)
    assert result.returncode == 2
    assert message in result.stderr


def test_other_subckt_fails():
    result = subprocess.run([sys.executable, "studies/mirror.py", str(SYMMETRIC), "nokit_1", *PAIRS],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "has no subcircuit nokit_1" in result.stderr


def test_extracted_sapuf_1_mirrors():
    # geometry only: P and PB must cross the centre line on different tracks
    assert EXTRACTED.exists(), "run make extract first"
    result = mirror(EXTRACTED)
    assert result.returncode == 0, result.stdout + result.stderr
