"""Figures of the committed Liberty set beside a second, plain ngspice run of the extracted cell."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

import spiceinit


ROOT = Path(__file__).resolve().parents[1]
TYPICAL = "tt_025C_1v80"
LIBRARY = ROOT / "lib" / f"hapuf__{TYPICAL}.lib"
NETLIST = ROOT / "build" / "extracted" / "rcsff_1.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
LIMITS = tomllib.loads((ROOT / "signoff" / "hapuf.limits.toml").read_text())
VCHAR = next(c for c in LIMITS["corner"] if c["name"] == TYPICAL)["params"]["vchar"]
VDD = 1.8


def number_list(text):
    return [float(value) for value in re.split(r"[,\s\\\"]+", text) if value]


def cell_text():
    text = LIBRARY.read_text()
    start = text.index('cell ("rcsff_1")')
    return text[start:]


def pin_text(pin):
    text = cell_text()
    start = text.index(f'pin ("{pin}")')
    return text[start:]


def table(pin, name):
    """index_1, index_2 and rows of the first table of that name on a pin."""
    text = pin_text(pin)
    start = text.index(f"{name} (")
    body = text[start:text.index("}", start)]
    index_1 = number_list(re.search(r'index_1 \("([^"]*)"\)', body).group(1))
    index_2 = number_list(re.search(r'index_2 \("([^"]*)"\)', body).group(1))
    values = re.search(r"values \((.*?)\);", body, re.S).group(1)
    rows = [number_list(row) for row in re.findall(r'"([^"]*)"', values)]
    return index_1, index_2, rows


def attribute(pin, name):
    return float(re.search(rf"\b{name} : ([-0-9.eE+]+);", pin_text(pin)).group(1))


def run_deck(tmp_path, body):
    spiceinit.write(tmp_path)
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join([
        "* rcsff_1 second run",
        f".lib {MODELS} tt",
        f".include {NETLIST}",
        ".temp 25",
        f"VPWR vpwr 0 {VDD}",
        *body,
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-0-9.eE+]+)", result.stdout, re.M))
    assert "failed" not in result.stdout.lower(), result.stdout[-2000:]
    return {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module", autouse=True)
def built():
    for path in (LIBRARY, NETLIST, MODELS):
        assert path.exists(), f"{path} is missing (make cells extract char views)"


def test_clock_to_q_beside_a_plain_measure(tmp_path):
    # slew 0.01 ns (a 16.7 ps ramp) and the smallest load, where rise and
    # fall lie furthest apart; Q rises on the second edge and falls on the
    # third, whatever state it powers up in
    slews, loads, rise = table("Q", "cell_rise")
    _, _, fall = table("Q", "cell_fall")
    load = loads[0]
    ramp = slews[0] / 0.6
    clock = f"pwl(0 0 10n 0 {10 + ramp:.6f}n {VCHAR} 20n {VCHAR} {20 + ramp:.6f}n 0 " \
            f"30n 0 {30 + ramp:.6f}n {VCHAR} 40n {VCHAR} {40 + ramp:.6f}n 0 " \
            f"50n 0 {50 + ramp:.6f}n {VCHAR} 60n {VCHAR} {60 + ramp:.6f}n 0)"
    figures = run_deck(tmp_path, [
        f"VCLK clk 0 {clock}",
        f"VD d 0 pwl(0 0 25n 0 25.01n {VDD} 45n {VDD} 45.01n 0)",
        "X1 clk d 0 0 vpwr vpwr q qn rcsff_1",
        f"CQ q 0 {load}p",
        "CQN qn 0 0.0005p",
        ".tran 1p 70n 0 5p",
        f".meas tran q_rise trig v(clk) val={VCHAR / 2} rise=2 targ v(q) val={VDD / 2} rise=1",
        f".meas tran q_fall trig v(clk) val={VCHAR / 2} rise=3 targ v(q) val={VDD / 2} td=50n fall=1",
    ])
    assert figures["q_rise"] * 1e9 == pytest.approx(rise[0][0], rel=0.03)
    assert figures["q_fall"] * 1e9 == pytest.approx(fall[0][0], rel=0.03)
    # the two edges differ by more than the tolerance, so a swap shows
    assert abs(rise[0][0] - fall[0][0]) > 0.06 * min(rise[0][0], fall[0][0])


def test_clock_capacitance_is_charge_over_swing(tmp_path):
    # C = Q / V from ngspice's own integral of the CLK source current over
    # one rising edge with D held at the stored value
    figures = run_deck(tmp_path, [
        f"VCLK clk 0 pwl(0 0 10n 0 10.2n {VCHAR} 20n {VCHAR} 20.2n 0 30n 0 30.2n {VCHAR})",
        "VD d 0 0",
        "X1 clk d 0 0 vpwr vpwr q qn rcsff_1",
        "CQ q 0 0.0005p",
        "CQN qn 0 0.0005p",
        ".tran 1p 33n 0 5p",
        ".meas tran q_clk integ i(vclk) from=29.9n to=32.5n",
    ])
    by_hand = -figures["q_clk"] / VCHAR * 1e12
    assert attribute("CLK", "rise_capacitance") == pytest.approx(by_hand, rel=0.05)
