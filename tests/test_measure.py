"""Tests of the waveform measurements and the constraint search of the characteriser."""

from pathlib import Path

import pytest

import tcldriver

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"


def tcl(tmp_path, body, script="measure.tcl"):
    return tcldriver.run(tmp_path, [ROOT / "char" / script], body)


def value(tmp_path, expression, script="measure.tcl"):
    result = tcl(tmp_path, f"puts [{expression}]", script)
    assert result.returncode == 0, result.stderr
    return float(result.stdout.strip())


# A ramp from 0 to 1 V between 1 and 2 ns, and back to 0 between 4 and 5 ns
RAMP = "set w [dict create time {0 1 2 4 5 6} v {0 0 1 1 0 0}]"


# Crossings

def test_crossing_on_a_ramp(tmp_path):
    assert value(tmp_path, f"{RAMP}; measure::crossing $w v 0.5 rise") == pytest.approx(1.5)
    assert value(tmp_path, f"{RAMP}; measure::crossing $w v 0.2 fall") == pytest.approx(4.8)


def test_crossing_just_below_the_top_is_found(tmp_path):
    assert value(tmp_path, f"{RAMP}; measure::crossing $w v 0.999 rise") == pytest.approx(1.999)


def test_crossing_just_past_the_top_fails(tmp_path):
    result = tcl(tmp_path, f"{RAMP}; puts [measure::crossing $w v 1.001 rise]")
    assert result.returncode != 0
    assert "does not rise through 1.001" in result.stderr


def test_crossing_after_from_skips_an_earlier_one(tmp_path):
    body = ("set w [dict create time {0 1 2 3 4 5} v {0 1 0 1 0 0}]; "
            "measure::crossing $w v 0.5 rise 1.2")
    assert value(tmp_path, body) == pytest.approx(2.5)


def test_crossing_in_the_wrong_direction_fails(tmp_path):
    result = tcl(tmp_path, f"{RAMP}; puts [measure::crossing $w v 0.5 up]")
    assert result.returncode != 0


# Slew: 20 % to 80 % of a 1 ns full ramp is 0.6 ns, either way

def test_slew_of_a_ramp(tmp_path):
    assert value(tmp_path, f"{RAMP}; measure::slew $w v 0 1 rise") == pytest.approx(0.6)
    assert value(tmp_path, f"{RAMP}; measure::slew $w v 0 1 fall 3") == pytest.approx(0.6)


def test_slew_on_a_reduced_swing(tmp_path):
    # the same ramp judged on a 0.5 V swing reaches 80 % at 1.4 ns
    assert value(tmp_path, f"{RAMP}; measure::slew $w v 0 0.5 rise") == pytest.approx(0.3)


def test_slew_of_an_edge_that_stops_short_fails(tmp_path):
    result = tcl(tmp_path, f"{RAMP}; puts [measure::slew $w v 0 1.3 rise]")
    assert result.returncode != 0


# Charge and energy

def test_integral_of_a_constant(tmp_path):
    body = "set w [dict create time {0 1 2 3} i {2e-3 2e-3 2e-3 2e-3}]; measure::integral $w i 0.5 2.5"
    assert value(tmp_path, body) == pytest.approx(4e-3)


def test_integral_of_a_reversed_current_is_negative(tmp_path):
    body = "set w [dict create time {0 1 2 3} i {-2e-3 -2e-3 -2e-3 -2e-3}]; measure::integral $w i 0.5 2.5"
    assert value(tmp_path, body) == pytest.approx(-4e-3)


def test_integral_outside_the_record_fails(tmp_path):
    result = tcl(tmp_path, "set w [dict create time {0 1 2 3} i {1 1 1 1}]; puts [measure::integral $w i 0.5 3.5]")
    assert result.returncode != 0


def test_flop_energy_leaves_out_the_quiescent_current(tmp_path):
    # 1 uA of leakage throughout, and a 1 mA pulse for 0.1 ns: 0.1 pC, so
    # 0.18 pJ at 1.8 V. Times are in ns, currents in A and energy in pJ, as
    # in the characteriser.
    body = ("set w [dict create time {0 1 1.0001 1.1 1.1001 5} "
            "supply {1e-6 1e-6 1.001e-3 1.001e-3 1e-6 1e-6}]; flop::energy $w 1.8 0.5 5")
    assert value(tmp_path, body, "flop.tcl") == pytest.approx(0.18, rel=2e-3)


def test_flop_energy_of_a_reversed_pulse_is_negative(tmp_path):
    body = ("set w [dict create time {0 1 1.0001 1.1 1.1001 5} "
            "supply {1e-6 1e-6 -0.999e-3 -0.999e-3 1e-6 1e-6}]; flop::energy $w 1.8 0.5 5")
    assert value(tmp_path, body, "flop.tcl") == pytest.approx(-0.18, rel=2e-3)


# Waveform files written by ngspice's wrdata

@pytest.mark.parametrize("case, message", [
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_truncated.txt", "the file was cut off"),
    ("wrdata_nan.txt", "not a number"),
    ("wrdata_backwards.txt", "back in time"),
    ("wrdata_one_point.txt", "fewer than two points"),
    ("wrdata_missing.txt", "no waveform file"),
])
def test_bad_waveform_file_fails(tmp_path, case, message):
    result = tcl(tmp_path, f"measure::read_wrdata {{{CASES / case}}} {{v(q) i(vpwr)}}")
    assert result.returncode != 0
    assert message in result.stderr


def test_good_waveform_file_reads(tmp_path):
    body = (f"set w [measure::read_wrdata {{{CASES / 'wrdata_good.txt'}}} {{v(q) i(vpwr)}}]; "
            "measure::crossing $w v(q) 0.9 rise")
    assert value(tmp_path, body) == pytest.approx(1.5e-9)


# The constraint search: a figure with its root at 0.3, sides either way

LINEAR = "proc figure {x} { expr {0.3 - $x} }"


def test_search_finds_the_root_from_above(tmp_path):
    assert value(tmp_path, f"{LINEAR}; measure::search figure 1.0 -1.0 0.001 30") == pytest.approx(0.3, abs=1e-3)


def test_search_finds_the_root_from_below(tmp_path):
    body = "proc figure {x} { expr {$x - 0.3} }; measure::search figure -1.0 1.0 0.001 30"
    assert value(tmp_path, body) == pytest.approx(0.3, abs=1e-3)


def test_search_halves_through_failed_points(tmp_path):
    # below 0.25 the cell does not work at all
    body = ("proc figure {x} { if {$x < 0.25} { return fail }; expr {0.3 - $x + 0.2 * ($x - 0.3) ** 2} }; "
            "measure::search figure 2.0 -1.0 0.001 30")
    assert value(tmp_path, body) == pytest.approx(0.3, abs=1e-3)


def test_search_result_is_on_the_good_side(tmp_path):
    body = f"{LINEAR}; measure::search figure 1.0 -1.0 0.05 30"
    found = value(tmp_path, body)
    assert 0.3 <= found <= 0.35


def test_search_with_starts_swapped_fails(tmp_path):
    result = tcl(tmp_path, f"{LINEAR}; puts [measure::search figure -1.0 1.0 0.001 30]")
    assert result.returncode != 0
    assert "not on the good side" in result.stderr


def test_search_with_both_starts_good_fails(tmp_path):
    result = tcl(tmp_path, f"{LINEAR}; puts [measure::search figure 1.0 0.5 0.001 30]")
    assert result.returncode != 0
    assert "not on the bad side" in result.stderr


def test_search_over_its_count_fails(tmp_path):
    # pass/fail only: bisection needs 11 evaluations for 1 ps from 2 ns
    body = "proc figure {x} { expr {$x < 0.3 ? \"fail\" : -1} }; puts [measure::search figure 1.0 -1.0 0.001 LIMIT]"
    assert tcl(tmp_path, body.replace("LIMIT", "13")).returncode == 0
    result = tcl(tmp_path, body.replace("LIMIT", "12"))
    assert result.returncode != 0
    assert "did not close within 12" in result.stderr


def test_search_stops_at_a_close_figure(tmp_path):
    body = "set count 0; proc figure {x} { incr ::count; expr {0.3 - $x} }; measure::search figure 1.0 -1.0 1e-9 30 0.01; puts $count"
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert int(result.stdout.split()[-1]) < 10


# ngspice answers

@pytest.mark.parametrize("line", [
    "Error: measure  tq  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 9e-08, timestep = 2.5e-23",
    "tran simulation(s) aborted",
    "Error: no such vector v(qx)",
])
def test_spice_fault_lines_are_found(tmp_path, line):
    result = tcl(tmp_path, f"puts [spice::fault_in {{ngspice 5 -> tran\n{line}\nNo. of Data Rows : 12}}]", "spice.tcl")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == line.strip()


def test_spice_quiet_answer_has_no_fault(tmp_path):
    result = tcl(tmp_path, "puts [string length [spice::fault_in {No. of Data Rows : 4572\nWarning: vd: no DC value}]]", "spice.tcl")
    assert result.stdout.strip() == "0"


# Widening a guessed bracket

def test_bracket_that_holds_is_kept(tmp_path):
    result = tcl(tmp_path, f"{LINEAR}; puts [measure::bracket figure 0.5 0.1 8]")
    assert result.returncode == 0, result.stderr
    good, f_good, bad, f_bad = (float(v) for v in result.stdout.split())
    assert (good, bad) == (0.5, 0.1)
    assert f_good == pytest.approx(-0.2) and f_bad == pytest.approx(0.2)


def test_bracket_with_both_guesses_good_moves_out(tmp_path):
    result = tcl(tmp_path, f"{LINEAR}; puts [measure::bracket figure 0.9 0.8 8]")
    good, _, bad, _ = (float(v) for v in result.stdout.split())
    assert good >= 0.3 >= bad


def test_bracket_with_both_guesses_bad_moves_out(tmp_path):
    result = tcl(tmp_path, f"{LINEAR}; puts [measure::bracket figure -0.2 -0.3 8]")
    good, _, bad, _ = (float(v) for v in result.stdout.split())
    assert good >= 0.3 >= bad


def test_bracket_over_its_count_fails(tmp_path):
    # good moves 0.1 -> 0.3 -> 0.7 -> 1.5 -> 3.1 -> 6.3 before it passes the
    # root at 3.3: six evaluations in all
    body = "proc figure {x} { expr {3.3 - $x} }; puts [measure::bracket figure 0.1 0.0 LIMIT]"
    assert tcl(tmp_path, body.replace("LIMIT", "6")).returncode == 0
    result = tcl(tmp_path, body.replace("LIMIT", "5"))
    assert result.returncode != 0
    assert "no good side found within 5" in result.stderr


def test_search_takes_known_start_figures(tmp_path):
    body = ("set count 0; proc figure {x} { incr ::count; expr {0.3 - $x} }; "
            "measure::search figure 1.0 -1.0 0.001 30 0.0 -0.7 1.3; puts $count")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    counted = int(result.stdout.split()[-1])
    body = body.replace(" -0.7 1.3", "")
    assert int(tcl(tmp_path, body).stdout.split()[-1]) == counted + 2
