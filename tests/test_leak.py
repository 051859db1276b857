"""The leak bench's measurement on waveforms drawn by hand, and its figure against a plain operating point."""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import spiceinit

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "leak.py"
DECK = ROOT / "benches" / "leak.sp"
CASES = ROOT / "tests" / "cases" / "leak"
sys.path.insert(0, str(ROOT / "benches"))
import leak  # noqa: E402

VDD = 1.8
VCLK = 1.18
STOP = 5e-6


def limits():
    return tomllib.loads((ROOT / "signoff" / "hapuf.limits.toml").read_text())


def row_max():
    return next(row for row in limits()["spec"] if row["name"] == "leak_high_tt")["max"]


def ramp(t, start, width, low, high):
    if t <= start:
        return low
    if t >= start + width:
        return high
    return low + (high - low) * (t - start) / width


def grid(stop=STOP):
    times = [i * 10e-12 for i in range(301)]
    t = 20e-9
    while t <= stop + 1e-15:
        times.append(t)
        t += 20e-9
    return times


def constant(amps):
    return lambda t: amps


def write(path, one=constant(0.5e-9), zero=constant(0.4e-9), stop=STOP, clock_level=VCLK,
          clock_start=0.0, q_one=VDD, q_zero=0.0):
    """one and zero give each flop's VPWR current in A at time t."""
    lines = [" ".join(leak.COLUMNS)]
    for t in grid(stop):
        clock = ramp(t, 2e-9, 0.1e-9, clock_start, clock_level)
        row = [t, clock, q_one, q_zero, -one(t), -zero(t)]
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(path, vdd=VDD, vclk=VCLK):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--vdd", str(vdd), "--vclk", str(vclk)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


# Average and worst

@pytest.mark.parametrize("one, zero", [(0.5e-9, 0.4e-9), (0.4e-9, 0.5e-9)])
def test_worst_of_the_two_values_in_both_orders(tmp_path, one, zero):
    result, figures = measure(write(tmp_path / "w.txt", constant(one), constant(zero)))
    assert result.returncode == 0, result.stderr
    assert figures["value1_na"] == pytest.approx(one * 1e9, rel=1e-6)
    assert figures["value0_na"] == pytest.approx(zero * 1e9, rel=1e-6)
    assert figures["clock_high_na"] == pytest.approx(0.5, rel=1e-6)


def test_average_by_hand(tmp_path):
    # 0.4 nA with a 0.2 nA triangle 400 ns wide inside the window adds
    # 0.2 * 0.4 / 2 / 1 = 0.04 nA over the microsecond; its halves agree
    # within 5 % because the triangle straddles the middle.
    def shaped(t):
        return 0.4e-9 + 0.2e-9 * max(0.0, 1 - abs(t - 4.5e-6) / 0.2e-6)
    result, figures = measure(write(tmp_path / "w.txt", shaped, constant(0.3e-9)))
    assert result.returncode == 0, result.stderr
    assert figures["value1_na"] == pytest.approx(0.44, rel=1e-6)


def test_spike_before_the_window_is_left_out(tmp_path):
    def spiked(t):
        return 0.4e-9 + (50e-9 if 3.5e-6 <= t <= 3.98e-6 else 0.0)
    result, figures = measure(write(tmp_path / "w.txt", spiked, constant(0.3e-9)))
    assert result.returncode == 0, result.stderr
    assert figures["value1_na"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_current_just_inside_and_past_the_limit(tmp_path, share):
    amps = row_max() * share * 1e-9
    result, figures = measure(write(tmp_path / "w.txt", constant(0.1e-9), constant(amps)))
    assert result.returncode == 0, result.stderr
    assert (figures["clock_high_na"] <= row_max()) == (share < 1)


# Checks on the record

@pytest.mark.parametrize("gap, code", [(0.049, 0), (0.051, 2)])
def test_current_that_has_not_settled(tmp_path, gap, code):
    # A current rising linearly over the window by a share rise has half
    # means 1 + rise / 4 and 1 + 3 rise / 4, so they differ by gap of the
    # larger for rise = gap / (1/2 - 3 gap / 4).
    rise = gap / (0.5 - 0.75 * gap)

    def drifting(t):
        return 1e-9 * (1 + rise * max(0.0, t - (STOP - 1e-6)) / 1e-6)
    result, _ = measure(write(tmp_path / "w.txt", drifting, constant(0.3e-9)))
    assert result.returncode == code, result.stderr


@pytest.mark.parametrize("offset, code", [(0.004, 0), (0.006, 2)])
def test_clock_level_just_inside_and_past_its_tolerance(tmp_path, offset, code):
    result, _ = measure(write(tmp_path / "w.txt"), vclk=VCLK + offset)
    assert result.returncode == code, result.stderr


def test_clock_high_from_the_start_fails(tmp_path):
    result, _ = measure(write(tmp_path / "w.txt", clock_start=VCLK))
    assert result.returncode == 2
    assert "no evaluation" in result.stderr


@pytest.mark.parametrize("stop, code", [(2.02e-6, 0), (1.98e-6, 2)])
def test_record_just_long_enough_and_too_short(tmp_path, stop, code):
    result, _ = measure(write(tmp_path / "w.txt", stop=stop))
    assert result.returncode == code, result.stderr


@pytest.mark.parametrize("levels, message", [
    ({"q_one": 0.89 * VDD}, "value 1 does not hold 1"),
    ({"q_zero": 0.11 * VDD}, "value 0 does not hold 0"),
])
def test_flop_that_does_not_hold_its_value_fails(tmp_path, levels, message):
    result, figures = measure(write(tmp_path / "w.txt", **levels))
    assert result.returncode == 2
    assert message in result.stderr
    assert figures == {}


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "not a number"),
    ("truncated.txt", "values, not"),
    ("columns.txt", "columns are"),
    ("nan.txt", "not finite"),
    ("empty.txt", "empty"),
    ("absent.txt", "cannot read"),
])
def test_unreadable_output_fails(case, message):
    result, figures = measure(CASES / case)
    assert result.returncode == 2
    assert message in result.stderr
    assert figures == {}


def test_missing_clock_level_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(write(tmp_path / "w.txt")), "--vdd", "1.8"],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
    assert "vclk are needed" in result.stderr


def test_deck_writes_the_columns_the_measurement_reads():
    line = next(line for line in DECK.read_text().splitlines() if line.startswith("wrdata "))
    assert ["time"] + line.split()[2:] == leak.COLUMNS


# Second simulation

def operating_point(tmp_path, netlist, corner):
    """VPWR current in nA of one flop for each stored value, from .op with
    CLK at vclk and the latch set by nodesets."""
    vdd, vclk = corner["vdd"], corner["params"]["vclk"]
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = f"""* rcsff_1 VPWR current at an operating point, CLK at vclk
.lib {library} {corner["process"]}
.temp {corner["temp"]}
.include {netlist}
VCLK clk 0 {vclk}
VDD1 vdd1 0 {vdd}
VDD0 vdd0 0 {vdd}
VD1 d1 0 {vdd}
X1 clk d1 0 0 vdd1 vdd1 q1 qn1 rcsff_1
X0 clk 0 0 0 vdd0 vdd0 q0 qn0 rcsff_1
.nodeset v(x1.p)=0 v(x1.pb)={vdd} v(q1)={vdd} v(qn1)=0
.nodeset v(x0.p)={vdd} v(x0.pb)=0 v(q0)=0 v(qn0)={vdd}
.control
op
let one_na = -i(vdd1) * 1e9
let zero_na = -i(vdd0) * 1e9
let q1_v = v(q1)
let q0_v = v(q0)
print one_na zero_na q1_v q0_v
.endc
.end
"""
    spiceinit.write(tmp_path)
    (tmp_path / "op.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(values) == {"one_na", "zero_na", "q1_v", "q0_v"}, result.stdout
    assert float(values["q1_v"]) > 0.9 * vdd and float(values["q0_v"]) < 0.1 * vdd
    return float(values["one_na"]), float(values["zero_na"])


def test_bench_agrees_with_operating_point(tmp_path):
    netlist = ROOT / "build" / "extracted" / "rcsff_1.spice"
    assert netlist.exists(), "run make extract first"
    corner = next(c for c in limits()["corner"] if c["name"] == "tt_025C_1v80")
    one, zero = operating_point(tmp_path, netlist, corner)

    bench = subprocess.run(["signoff", "sim", "signoff/hapuf.toml", "leak", "--corner", "tt_025C_1v80",
                            "--samples", "0", "--out", str(tmp_path / "signoff")],
                           cwd=ROOT, capture_output=True, text=True)
    assert bench.returncode == 0, bench.stdout + bench.stderr
    line = re.search(r"^leak tt_025C_1v80: (.*)$", bench.stdout, re.MULTILINE)
    assert line, bench.stdout
    figures = {name: float(value) for name, value in (item.split("=") for item in line.group(1).split(", "))}

    # within 5 %, so a current read at half or twice its value fails
    assert figures["value1_na"] == pytest.approx(one, rel=0.05)
    assert figures["value0_na"] == pytest.approx(zero, rel=0.05)
    assert figures["clock_high_na"] == max(figures["value1_na"], figures["value0_na"])

    # the row's limit is at most twice the design's figure and never over 33 nA
    assert row_max() <= min(2 * figures["clock_high_na"], 33)
