"""The swing bench's formula levels on fixed-point states made here, and its refusals."""
import os
import subprocess
import tempfile
import tomllib
from pathlib import Path

import pytest

import tcldriver

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "swing.tcl"
CASES = ROOT / "tests" / "cases" / "swing"
TYPICAL = "tt_025C_1v80"


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "hapuf.limits.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "swing_a1")
    return row["min"], row["max"]


def tcl(body):
    with tempfile.TemporaryDirectory() as folder:
        return tcldriver.run(Path(folder), [SCRIPT], body)


def formula(state_file, corner=TYPICAL, vdd=1.8):
    return tcl(f"""set in [open {{{CASES / state_file}}}]
set state [read $in]
close $in
set levels [swing::formula $state {corner} a1 {vdd}]
puts [format "%.6f %.6f %.6f %.6f" [dict get $levels formula] [dict get $levels single] \\
    [dict get $levels vth] [dict get $levels vsb]]""")


def test_formula_by_hand():
    result = formula("settled.txt")
    assert result.returncode == 0, result.stderr
    level, single, vth, vsb = map(float, result.stdout.split())
    assert level == pytest.approx(1.8 - 0.6185, abs=1e-9)
    assert single == pytest.approx(level, abs=1e-9)
    assert (vth, vsb) == (pytest.approx(0.6185), pytest.approx(1.1815))


def test_unconverged_fixed_point_is_refused():
    result = formula("unsettled.txt")
    assert result.returncode != 0
    assert "did not converge" in result.stderr


def test_missing_corner_is_refused():
    result = formula("settled.txt", corner="ss_n40C_1v60")
    assert result.returncode != 0
    assert "holds no corner ss_n40C_1v60" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("no_follower.txt", "holds no device a1.follower"),
    ("garbled.txt", "gives no vth"),
])
def test_damaged_state_is_refused(case, message):
    result = formula(case)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("offset_mv, passes", [(49.9, True), (50.1, False), (-49.9, True), (-50.1, False)])
def test_error_just_past_the_limits(offset_mv, passes):
    low, high = limits()
    result = tcl(f"puts [swing::error_mv [expr {{1.2 + {offset_mv} / 1000.0}}] {{formula 1.2}}]")
    assert result.returncode == 0, result.stderr
    error = float(result.stdout)
    assert error == pytest.approx(offset_mv, abs=1e-9)
    assert (low <= error <= high) == passes


def test_garbled_level_is_refused():
    result = tcl("swing::error_mv 1.2x {formula 1.2}")
    assert result.returncode != 0


def environment(**values):
    base = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    base.update(values)
    return base


def test_command_needs_signoff_environment():
    result = subprocess.run(["tclsh", str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env=environment())
    assert result.returncode != 0
    assert "SIGNOFF_CORNER is not set" in result.stderr
    assert "a1_error_mv" not in result.stdout


def test_command_refuses_an_unknown_corner(tmp_path):
    result = subprocess.run(["tclsh", str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env=environment(SIGNOFF_CORNER="nokit_hot", SIGNOFF_DIR=str(tmp_path),
                                            SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice",
                                            SIGNOFF_VDD="1.8", SIGNOFF_VCLK="1.18"))
    assert result.returncode != 0
    assert "unknown corner 'nokit_hot'" in result.stderr
    assert "a1_error_mv" not in result.stdout


SETTLED_LOG = """v(x) = 1.138900e+00
supply = 2.988609e-06
@@vth-done
"""


def settled(tmp_path, log):
    # ngspice replaced by a pool::run that writes the log a run would leave
    (tmp_path / "planted.log").write_text(log)
    return tcl(f"""proc pool::run {{jobs count}} {{
    file copy -force {{{tmp_path / 'planted.log'}}} [file join [lindex $jobs 0 0] ngspice.log]
    return 0
}}
puts [swing::settled {{{tmp_path / 'settle'}}} header.spice cells.spice rcdrv_a1_4]""")


def test_settled_level_and_supply_are_read_from_the_log(tmp_path):
    result = settled(tmp_path, SETTLED_LOG)
    assert result.returncode == 0, result.stderr
    values = dict(zip(*[iter(result.stdout.split())] * 2))
    assert float(values["v(x)"]) == pytest.approx(1.1389)
    assert float(values["supply"]) == pytest.approx(2.988609e-6)


def test_settled_log_cut_short_is_refused(tmp_path):
    result = settled(tmp_path, SETTLED_LOG.replace("@@vth-done\n", ""))
    assert result.returncode != 0
    assert "cut short" in result.stderr
