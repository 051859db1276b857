import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

GOOD = """rise_s = 6.7e-10 targ= 1.17e-08 trig= 1.10e-08
rise_ns = 6.706893e-01
fall_ns = 4.705629e-01
level_pct = 9.526754e+01
high_v = 1.136055e+00
bleed_ua = 3.349660e+00
"""


def parse(text):
    script = ("source studies/rcdrv_drive.tcl\n"
              f"if {{[catch {{drive::parse {{{text}}}}} values]}} {{ puts stderr $values; exit 1 }}\n"
              "puts $values\n")
    return subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True)


def test_good_log_parses():
    result = parse(GOOD)
    assert result.returncode == 0, result.stderr
    values = result.stdout.split()
    assert values[values.index("bleed_ua") + 1] == "3.349660e+00"
    assert values[values.index("rise_ns") + 1] == "6.706893e-01"


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("bleed_ua = 3.349660e+00\n", ""), "no value for bleed_ua"),
    (GOOD + "high_v = 1.2\n", "high_v given 2 times"),
    (GOOD.replace("1.136055e+00", "1.13x"), "'1.13x', not a number"),
    (GOOD + "Error: measure  rise_s  :  out of interval\n", "ngspice reported"),
    ("", "no value for rise_ns"),
])
def test_bad_log_fails(text, message):
    result = parse(text)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run(["tclsh", "studies/rcdrv_drive.tcl", "-netlist", str(tmp_path / "none.spice"),
                             "-out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read netlist" in result.stderr


def test_deck_loads_the_drawn_load():
    script = "source studies/rcdrv_drive.tcl\nputs [drive::deck tt_025C_1v80 /nokit/x.spice]\n"
    result = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "cload x 0 117.6f" in result.stdout
    limits = tomllib.loads((ROOT / "signoff" / "hapuf.limits.toml").read_text())
    vclk = next(c for c in limits["corner"] if c["name"] == "tt_025C_1v80")["params"]["vclk"]
    assert f"val={0.9 * vclk:g}" in result.stdout
