"""char/flop.tcl: the CLK and D waveforms, the table code on an ideal flop, and ngspice answers."""

from pathlib import Path

import pytest

import charstub
import tcldriver

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
VDD = 1.8
VCHAR = 1.01
SETUP = f"set setup {{name tt_025C_1v80 process tt vdd {VDD} temp 25 vchar {VCHAR} vclk 1.13 clock {VCHAR}}}"


def tcl(tmp_path, body, fake=False):
    sources = [ROOT / "char" / "flop.tcl"] + ([CASES / "fake_spice.tcl"] if fake else [])
    return tcldriver.run(tmp_path, sources, f"{SETUP}\n{body}", cwd=tmp_path)


def words(line):
    return line.split()


def pwl(line):
    values = words(line)
    return [(float(t.rstrip("n")), float(v)) for t, v in zip(values[::2], values[1::2])]


def crossings(points, level, direction):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (direction == "rise" and v0 < level <= v1) or (direction == "fall" and v0 > level >= v1):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def stimulus(tmp_path, edges, clock_slew=0.12):
    body = (f"lassign [flop::stimulus {{{edges}}} {clock_slew} 0.01 {VDD}] clock data middles stop\n"
            "puts $clock\nputs $data\nputs $middles\nputs $stop")
    return tcl(tmp_path, body)


# CLK phases against the ramp. A slew of 0.12 ns is a full ramp of 0.2 ns.
# ngspice 45 takes a pwl whose times go back without a word, so stimulus
# is the only guard.

RAMP = 0.2


@pytest.mark.parametrize("phase", ["high", "low"])
def test_a_phase_just_longer_than_its_ramp_is_built(tmp_path, phase):
    width = 1.001 * RAMP
    result = stimulus(tmp_path, f"{{clk {VCHAR} d 0}} {{clk {VCHAR} d 1}} {{clk {VCHAR} d 0 {phase} {width}}}")
    assert result.returncode == 0, result.stderr
    clock_line, _, middles_line, _ = result.stdout.splitlines()
    clock = pwl(clock_line)
    middles = [float(value) for value in words(middles_line)]
    times = [t for t, _ in clock]
    assert times == sorted(times)
    assert max(v for _, v in clock) == VCHAR
    rises = crossings(clock, VCHAR / 2, "rise")
    falls = crossings(clock, VCHAR / 2, "fall")
    assert rises == pytest.approx(middles, abs=1e-4)
    if phase == "high":
        assert falls[2] - rises[2] == pytest.approx(width, abs=1e-4)
    else:
        assert rises[2] - falls[1] == pytest.approx(width, abs=1e-4)


@pytest.mark.parametrize("phase", ["high", "low"])
def test_a_phase_just_shorter_than_its_ramp_is_refused(tmp_path, phase):
    result = stimulus(tmp_path, f"{{clk {VCHAR} d 0}} {{clk {VCHAR} d 1}} {{clk {VCHAR} d 0 {phase} {0.999 * RAMP}}}")
    assert result.returncode != 0
    assert "CLK phases shorter than its ramp" in result.stderr


@pytest.mark.parametrize("share, refused", [(0.499, True), (0.501, False)])
def test_the_first_rise_starts_after_time_zero(tmp_path, share, refused):
    result = stimulus(tmp_path, f"{{clk {VCHAR} d 0 low {share * RAMP}}}")
    assert (result.returncode != 0) == refused, result.stderr
    if refused:
        assert "CLK phases shorter than its ramp" in result.stderr


def test_data_changes_out_of_order_are_refused(tmp_path):
    # D takes 1 half the low phase before the edge, then is sent back
    # earlier still
    result = stimulus(tmp_path, f"{{clk {VCHAR} d 0}} {{clk {VCHAR} d 1 then -6.0}}")
    assert result.returncode != 0
    assert "D changes out of order" in result.stderr


def test_a_deck_without_an_extracted_netlist_is_refused(tmp_path):
    body = (f"set flop::root {{{tmp_path}}}\n"
            "foreach deck {deck leakage_deck} {\n"
            "    if {![catch {flop::$deck rcsff_1 $setup} message]} { exit 3 }\n"
            "    puts $message\n"
            "}")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    netlist = tmp_path / "build" / "extracted" / "rcsff_1.spice"
    assert result.stdout.splitlines() == [f"no extracted netlist {netlist} (run make extract)"] * 2


# Pulse widths on an ideal flop that captures only after a CLK high pulse
# of 0.3 ns and a low pulse of 0.5 ns. Slews of 0.5 and 1.5 ns have ramps
# longer than both, so their widths stop at 1.001 ramps.

def test_pulse_widths_stop_at_the_shortest_phase_that_holds_the_ramp(tmp_path):
    body = ("set flop::phase $flop::short_phase\n"
            "set flop::constraint_slews {0.01 0.5 1.5}\n"
            "set fake::shortest_high 0.3\n"
            "set fake::shortest_low 0.5\n"
            "set table [flop::width_table session $setup]\n"
            "puts [dict get $table high]\n"
            "puts [dict get $table low]\n"
            "foreach pulse $fake::pulses { puts $pulse }")
    result = tcl(tmp_path, body, fake=True)
    assert result.returncode == 0, result.stderr
    high_line, low_line, *pulse_lines = result.stdout.splitlines()
    high = [float(value) for value in words(high_line)]
    low = [float(value) for value in words(low_line)]
    ramps = [slew / 0.6 for slew in (0.01, 0.5, 1.5)]
    assert high == pytest.approx([0.3, 1.001 * ramps[1], 1.001 * ramps[2]], abs=0.003)
    assert low == pytest.approx([0.5, 1.001 * ramps[1], 1.001 * ramps[2]], abs=0.003)
    assert high[0] >= 0.3 and low[0] >= 0.5

    # Every pulse that reached the flop held its ramp, and the shortest
    # allowed was tried. The pwl carries six figures, 0.1 ps at 20 ns, which
    # is 0.6 % of the shortest ramp.
    shares = [float(width) / float(ramp) for _, width, ramp in map(words, pulse_lines)]
    assert min(shares) > 0.994
    assert min(shares) == pytest.approx(1.001, abs=0.006)


# Output table on the ideal flop at one slew and one load

def output_table(tmp_path, settings=""):
    body = charstub.output_table_body("flop", "flop::output_table session $setup Q", settings)
    return tcl(tmp_path, body, fake=True)


def test_output_table_reads_the_delay_of_the_ideal_flop(tmp_path):
    charstub.check_ideal_timing(output_table(tmp_path, "set fake::delay 0.3"), 0.3)


@pytest.mark.parametrize("level, settled", [(0.979, False), (0.981, True)])
def test_q_must_settle_within_two_percent(tmp_path, level, settled):
    result = output_table(tmp_path, f"set fake::high {level}")
    assert (result.returncode == 0) == settled, result.stderr
    if not settled:
        assert "Q at 1.762 V is not settled before the edge after edge 1" in result.stderr


@pytest.mark.parametrize("delay, follows", [(10.1, False), (9.9, True)])
def test_q_must_follow_within_the_high_phase(tmp_path, delay, follows):
    result = output_table(tmp_path, f"set fake::delay {delay}")
    assert (result.returncode == 0) == follows, result.stderr
    if not follows:
        assert "Q did not follow edge 1 within the high phase" in result.stderr


def test_q_that_moves_on_the_holding_edge_fails(tmp_path):
    result = output_table(tmp_path, "set fake::stray {3}")
    assert result.returncode != 0
    assert "Q moved on the edge that captures the value it holds" in result.stderr


def test_q_that_never_moves_fails(tmp_path):
    result = output_table(tmp_path, "set fake::shortest_high 100.0")
    assert result.returncode != 0
    assert "measure: v(q) does not rise through 0.9" in result.stderr


# push_out judges Q at the end of the high phase: above 90 % of VDD for
# a 1 and below 10 % for a 0

@pytest.mark.parametrize("value, level, captured", [
    (1, "high 0.899", False), (1, "high 0.901", True),
    (0, "low 0.101", False), (0, "low 0.099", True)])
def test_push_out_limits(tmp_path, value, level, captured):
    edges = f"[list {{clk {VCHAR} d {1 - value}}} {{clk {VCHAR} d {value}}}]"
    body = (f"set fake::{level}\n"
            "set flop::phase $flop::short_phase\n"
            f"puts [flop::push_out session $setup {edges} 0.01 0.01 {{}}]")
    result = tcl(tmp_path, body, fake=True)
    assert result.returncode == 0, result.stderr
    if captured:
        # the fake's Q ramp ends short of VDD, which moves its 50 % point
        assert float(result.stdout) == pytest.approx(0.2, abs=0.005)
    else:
        assert result.stdout.strip() == "fail"


# Leakage from stubbed answers to print

def leakage_answer(index, power, q, qn):
    return charstub.leakage_answer(index, power, {"q": q, "qn": qn})


def leakage(tmp_path, changes=None, op=""):
    answers = {}
    for index in range(8):
        stored = index % 2
        q, qn = ("1.800000e+00", "2.677980e-08") if stored else ("2.677980e-08", "1.800000e+00")
        answers[index] = leakage_answer(index, f"{6.5 + index:.1f}e-11", q, qn)
    answers.update(changes or {})
    return tcl(tmp_path, charstub.stubbed_leakage_body(answers, op, "flop::leakage_table session $setup"))


def test_leakage_of_every_state_in_nw(tmp_path):
    result = leakage(tmp_path)
    assert result.returncode == 0, result.stderr
    states = {state: float(power) for state, power in map(words, result.stdout.splitlines())}
    assert list(states) == ["!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q", "!CLK&D&Q",
                            "CLK&!D&!Q", "CLK&!D&Q", "CLK&D&!Q", "CLK&D&Q"]
    assert list(states.values()) == pytest.approx([0.065 + 0.01 * index for index in range(8)])


def test_a_failed_operating_point_is_named(tmp_path):
    result = leakage(tmp_path, op="Error: no convergence in dc operating point")
    assert result.returncode != 0
    assert "operating point failed: Error: no convergence" in result.stderr


@pytest.mark.parametrize("answer", [
    "v(q2) = 2.677980e-08\nv(qn2) = 1.800000e+00\n",
    leakage_answer(2, "e", "2.677980e-08", "1.800000e+00"),
    leakage_answer(2, "6.5e-11", "-", "1.800000e+00"),
    leakage_answer(2, "6.5e-11", "2.677980e-08", "1.8e"),
    leakage_answer(2, "6.5e-11", "2.677980e-08", "1.800000e+00") + "Error: no such vector v(qn2)\n",
    "",
])
def test_an_answer_without_three_numbers_fails(tmp_path, answer):
    result = leakage(tmp_path, {2: answer})
    assert result.returncode != 0
    assert "no leakage figure for state 0 1 0" in result.stderr


@pytest.mark.parametrize("q, held", [(0.91, False), (0.89, True)])
def test_a_state_that_did_not_hold_fails(tmp_path, q, held):
    # state 0 0 0 keeps Q low; its Q_N is left high
    result = leakage(tmp_path, {0: leakage_answer(0, "6.5e-11", q, "1.8")})
    assert (result.returncode == 0) == held, result.stderr
    if not held:
        assert f"state 0 0 0 did not hold at the operating point (Q {q}, Q_N 1.8)" in result.stderr


# A transient that ngspice voids

def test_a_voided_transient_stops_the_table(tmp_path):
    body = ("proc spice::ask {session command} {\n"
            "    if {[string match tran* $command]} {\n"
            "        return \"doAnalyses: iteration limit reached\\nsimulation(s) aborted\\n\"\n"
            "    }\n"
            "    return \"\"\n"
            "}\n"
            f"puts [flop::output_table [dict create dir {{{tmp_path}}}] $setup Q]")
    result = tcl(tmp_path, "set flop::slews {0.01}\nset flop::loads {0.0005}\n" + body)
    assert result.returncode != 0
    assert "iteration limit reached" in result.stderr
    assert result.stdout == ""


# One real ngspice run of a deck with no devices but the sources: a CLK
# high and low phase of 1.001 ramps at the smallest slew arrive whole

def test_phases_just_longer_than_the_ramp_reach_ngspice(tmp_path):
    width = 1.001 * 0.01 / 0.6
    body = (f"set edges [list {{clk {VCHAR} d 0}} {{clk {VCHAR} d 1 high {width}}} {{clk {VCHAR} d 0 low {width}}}]\n"
            "set deck [join {{* clock phases} {VPWR vpwr 0 1.8} {VPB vpb 0 1.8}\n"
            "    {VCLK clk 0 pwl(0 0 1 0)} {VD d 0 pwl(0 0 1 0)}\n"
            "    {RCLK clk 0 1k} {RD d 0 1k} {RQ q 0 1k} {RQN qn 0 1k} .end} \\n]\n"
            "set command [list apply {{edges setup session} {\n"
            "    lassign [flop::run_edges $session $edges 0.01 0.01 $setup] wave middles\n"
            "    set level [expr {[dict get $setup vchar] / 2.0}]\n"
            "    foreach count {1 2 3} {\n"
            "        lappend rises [measure::crossing $wave v(clk) $level rise 0 $count]\n"
            "        lappend falls [measure::crossing $wave v(clk) $level fall 0 $count]\n"
            "    }\n"
            "    set top [tcl::mathfunc::max {*}[dict get $wave v(clk)]]\n"
            "    return [join [list $middles $rises $falls $top] \\n]\n"
            "}} $edges $setup]\n"
            f"spice::run_table {{{tmp_path / 'run'}}} clock.sp $deck phases $command\n"
            f"puts -nonewline [read [open {{{tmp_path / 'run' / 'phases.dict'}}}]]")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    middles, rises, falls, top = ([float(value) for value in words(line)] for line in result.stdout.splitlines())
    assert top == pytest.approx([VCHAR], abs=1e-6)
    assert rises == pytest.approx(middles, abs=1e-4)
    assert falls[1] - rises[1] == pytest.approx(width, abs=1e-4)
    assert rises[2] - falls[1] == pytest.approx(width, abs=1e-4)


# Setup on the row, every D at once, on a made-up row

def row_table(tmp_path, settings=""):
    body = (f"source {{{CASES / 'fake_row.tcl'}}}\n{settings}\n"
            "set flop::clock_edge {}\nset flop::driver_table X.dict\n"
            "set table [flop::row_table session $setup]\n"
            "puts \"[dict get $table rise] [dict get $table fall] [dict get $table clock_slew] $fake_row::runs\"")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    rise, fall, clock_slew, runs = result.stdout.split()
    return float(rise), float(fall), float(clock_slew), int(runs)


def test_row_setup_is_the_last_flop_to_meet_it(tmp_path):
    # flop 15 has the latest limit, 15 ps after the first; the search stops
    # at a lead whose worst figure is within 0.2 % of the shortest
    # reference (2 ps) of the limit
    rise, fall, clock_slew, runs = row_table(tmp_path)
    assert -0.285 - 1e-9 <= rise <= -0.285 + 0.0021
    assert -0.385 - 1e-9 <= fall <= -0.385 + 0.0021
    assert clock_slew == 0.2
    assert runs <= 20


def test_row_setup_sense_by_sense(tmp_path):
    # the senses are searched apart: another fall limit leaves the rise alone
    rise, fall, _, _ = row_table(tmp_path, "set fake_row::limit {rise -0.3 fall 0.1}")
    assert -0.285 - 1e-9 <= rise <= -0.285 + 0.0021
    assert 0.115 - 1e-9 <= fall <= 0.115 + 0.0021


@pytest.mark.parametrize("figures, worst", [
    ("0 1.12 1 1.0", 0.02),
    ("0 1.0 1 1.12", 0.02),
    ("0 1.0 1 fail", "fail"),
])
def test_row_figure_takes_the_worst_flop(tmp_path, figures, worst):
    body = f"puts [flop::row_figure {{{figures}}} {{0 1.0 1 1.0}}]"
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    if worst == "fail":
        assert result.stdout.strip() == "fail"
    else:
        assert float(result.stdout) == pytest.approx(worst)


def test_row_reference_that_misses_fails(tmp_path):
    body = (f"source {{{CASES / 'fake_row.tcl'}}}\n"
            "set fake_row::limit {rise 5.0 fall -0.4}\n"
            "set flop::clock_edge {}\nset flop::driver_table X.dict\n"
            "flop::row_table session $setup")
    result = tcl(tmp_path, body)
    assert result.returncode != 0
    assert "missed D's rise with D settled" in result.stderr
