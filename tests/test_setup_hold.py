"""The setup and hold bench: its Liberty figures, its searches and figures, and its measurement on a made-up row."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

import tcldriver

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "setup_hold"
BENCH = ROOT / "benches" / "setup_hold.tcl"
HELPER = ROOT / "benches" / "setup_hold_liberty.py"
sys.path.insert(0, str(ROOT / "benches"))
import clock_delay  # noqa: E402
import liberty_lookup  # noqa: E402
import setup_hold_liberty  # noqa: E402


# Liberty figures

@pytest.fixture(scope="module")
def made_up():
    return liberty_lookup.read(CASES / "made_up.lib")


def test_figures_by_hand(made_up):
    # load: the wire's 24.96 fF and 16 CLK pins of 5 fF, 104.96 fF, 4.96 %
    # of the way from 0.1 to 0.2 pF; A's slew of 0.06 ns is halfway
    found = setup_hold_liberty.figures(made_up, 0.06, {"rise": 0.2, "fall": 0.1})
    share = (clock_delay.WIRE_PF + 16 * 0.005 - 0.1) / 0.1
    assert found["driver_delay"] == pytest.approx(0.4 + 0.1 * share, abs=1e-12)
    clock = 0.2 + 0.1 * share
    assert found["clock_slew"] == pytest.approx(clock, abs=1e-12)
    # the CLK slew's share of the constraint axis 0.1 to 0.3
    a = (clock - 0.1) / 0.2
    # D rise at 0.2 ns, halfway: rows (1, 2) and (3, 5)
    assert found["hold_rise"] == pytest.approx(0.5 * ((1 - a) * 3 + a * 8), abs=1e-12)
    # D fall at 0.1 ns, the first column, under a template whose first
    # variable is D's slew: 1 and 3 along the CLK slew
    assert found["hold_fall"] == pytest.approx((1 - a) * 1 + a * 3, abs=1e-12)
    assert found["setup_rise"] == pytest.approx(-0.5 * ((1 - a) * 0.3 + a * 0.7), abs=1e-12)
    assert found["setup_fall"] == pytest.approx((1 - a) * 0.1 + a * 0.3, abs=1e-12)


def test_constraint_axes_are_not_exchanged(made_up):
    # off the diagonal the two orders give different numbers
    rise = liberty_lookup.constraint(made_up, "rcsff_1", "D", "CLK", "hold_rising", "rise_constraint")
    assert rise.lookup(0.3, 0.1) == pytest.approx(3.0)
    assert rise.lookup(0.1, 0.3) == pytest.approx(2.0)
    fall = liberty_lookup.constraint(made_up, "rcsff_1", "D", "CLK", "hold_rising", "fall_constraint")
    assert fall.lookup(0.3, 0.1) == pytest.approx(3.0)
    assert fall.lookup(0.1, 0.3) == pytest.approx(2.0)


def test_missing_constraint(made_up):
    with pytest.raises(liberty_lookup.MissingArc, match="no hold_falling"):
        liberty_lookup.constraint(made_up, "rcsff_1", "D", "CLK", "hold_falling", "rise_constraint")
    with pytest.raises(liberty_lookup.MissingArc, match="no pin E"):
        liberty_lookup.constraint(made_up, "rcsff_1", "E", "CLK", "hold_rising", "rise_constraint")


def test_delay_template_is_no_constraint(made_up):
    cell = made_up.child("cell", "rcdrv_a1_4")
    group = cell.child("pin", "X").children("timing")[0].children("cell_rise")[0]
    with pytest.raises(liberty_lookup.LibertyError, match="indexes"):
        liberty_lookup.table(made_up, group, "made up", liberty_lookup.CONSTRAINT_AXES)


OPENSTA_CHECKS = """read_liberty {liberty}
read_verilog {netlist}
link_design one_flop
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition {clock_slew} [get_clocks clk]
set_input_transition {data_slew} [get_ports d]
set_input_delay 0 -clock clk [get_ports d]
report_checks -path_delay min -rise_to u/D -digits 6
report_checks -path_delay min -fall_to u/D -digits 6
report_checks -path_delay max -rise_to u/D -digits 6
report_checks -path_delay max -fall_to u/D -digits 6
exit
"""


@pytest.mark.parametrize("clock_slew, data_slew", [(0.217, 0.062), (0.9, 2.0)])
def test_constraints_match_opensta(tmp_path, clock_slew, data_slew):
    # inside the grid and beyond it, off the diagonal
    liberty = ROOT / "lib" / "hapuf__ss_n40C_1v60.lib"
    netlist = tmp_path / "one_flop.v"
    netlist.write_text("module one_flop (clk, d, q);\n input clk, d;\n output q;\n wire qn;\n"
                       " rcsff_1 u (.CLK(clk), .D(d), .Q(q), .Q_N(qn));\nendmodule\n")
    script = tmp_path / "checks.tcl"
    script.write_text(OPENSTA_CHECKS.format(liberty=liberty, netlist=netlist, clock_slew=clock_slew,
                                            data_slew=data_slew))
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    holds = [float(value) for value in re.findall(r"^\s*(-?[0-9.]+)\s+\S+\s+library hold time", result.stdout, re.M)]
    setups = [float(value) for value in re.findall(r"^\s*(-?[0-9.]+)\s+\S+\s+library setup time", result.stdout, re.M)]
    assert len(holds) == 2 and len(setups) == 2, result.stdout
    library = liberty_lookup.read(liberty)
    ours = {(kind, sense): liberty_lookup.constraint(library, "rcsff_1", "D", "CLK", f"{kind}_rising",
                                                     f"{sense}_constraint").lookup(clock_slew, data_slew)
            for kind in ("hold", "setup") for sense in ("rise", "fall")}
    # OpenSTA prints the hold as it is and the setup with its sign turned
    assert holds == pytest.approx([ours["hold", "rise"], ours["hold", "fall"]], abs=2e-6)
    assert setups == pytest.approx([-ours["setup", "rise"], -ours["setup", "fall"]], abs=2e-6)


def helper(*arguments):
    return subprocess.run([sys.executable, str(HELPER), *map(str, arguments)], capture_output=True, text=True)


def test_helper_prints_every_figure():
    result = helper(CASES / "made_up.lib", "--a-slew", 0.06, "--d-rise", 0.2, "--d-fall", 0.1)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["driver_delay", "clock_slew", "setup_rise", "setup_fall", "hold_rise", "hold_fall"]


@pytest.mark.parametrize("liberty, message", [
    ("absent.lib", "cannot read"),
    ("garbled.lib", "not closed"),
])
def test_helper_refuses_a_broken_liberty(liberty, message):
    result = helper(CASES / liberty, "--a-slew", 0.06, "--d-rise", 0.2, "--d-fall", 0.1)
    assert result.returncode == 2
    assert message in result.stderr


def test_helper_refuses_a_slew_that_is_none():
    result = helper(CASES / "made_up.lib", "--a-slew", 0, "--d-rise", 0.2, "--d-fall", 0.1)
    assert result.returncode == 2
    assert "no slew" in result.stderr


# Searches, on made-up figures

def tcl(tmp_path, body, sources=()):
    return tcldriver.run(tmp_path, [BENCH, *sources], body, cwd=tmp_path)


# A figure that falls through zero at root, 1 ps of push-out for each ps of
# D and steeper toward the loss of the value, 50 ps before it. Every probe
# lands late by late, less what the loop has learnt from the ones before,
# as setup_hold::searches places D.
SEARCH = """
proc figure {{x root}} {{
    if {{$x < $root - 0.05}} {{ return fail }}
    return [expr {{($root - $x) * (1.0 + 20.0 * max($root - $x, 0.0))}}]
}}
set state [setup_hold::search_start {liberty} {place}]
set count 0
set learnt 0.0
while {{[set x [setup_hold::next_offset $state]] ne ""}} {{
    set real [expr {{$x - $learnt + {late}}}]
    set learnt [expr {{$learnt + $real - $x}}]
    set state [setup_hold::take $state $real [figure $real {root}]]
    incr count
}}
puts "$count [setup_hold::needed $state] [setup_hold::lost_at_liberty $state]"
"""


def search(tmp_path, liberty, root, place=1, late=0.0):
    result = tcl(tmp_path, SEARCH.format(liberty=liberty, root=root, place=place, late=late))
    assert result.returncode == 0, result.stderr
    count, needed, lost = result.stdout.split()
    return int(count), float(needed), lost == "1"


@pytest.mark.parametrize("liberty, root", [
    (0.3, 0.4),      # Liberty short, as in the present library at ss_n40C_1v60
    (0.4, 0.3),      # Liberty long
    (-0.06, -0.2),   # a setup that Liberty states far too late
    (0.2, 0.2005),   # Liberty within a ps
])
def test_search_closes_on_the_limit(tmp_path, liberty, root):
    count, needed, _ = search(tmp_path, liberty, root, place=0)
    assert needed == pytest.approx(root, abs=0.001)
    assert count <= 10


def test_search_keeps_realised_offsets(tmp_path):
    # the first probe lands 7 ps late; the search still closes on the limit
    count, needed, lost = search(tmp_path, 0.3, 0.4, late=0.007)
    assert needed == pytest.approx(0.4, abs=0.001)
    assert lost


@pytest.mark.parametrize("liberty, root, lost", [
    (0.3, 0.38, True),       # the loss begins at 330 ps
    (0.3, 0.349, False),     # it begins at 299 ps
    (0.3, 0.351, True),      # at 301 ps
    (0.3, 0.25, False),
])
def test_hold_search_judges_the_liberty_hold(tmp_path, liberty, root, lost):
    assert search(tmp_path, liberty, root)[2] == lost


def test_undecided_hold_search_asks_for_the_liberty_hold(tmp_path):
    # Liberty 20 ps short; the first probe lands 10 ps late, pushed out but
    # keeping the value, and the search closes above it
    body = """
set state [setup_hold::search_start 0.3 1]
foreach {x f} {0.31 0.02 0.33 -0.001 0.3295 0.0001} {
    set state [setup_hold::take $state $x $f]
}
puts [setup_hold::next_offset $state]
set state [setup_hold::take $state 0.3004 0.05]
puts "[setup_hold::next_offset $state] [dict get $state placed]"
"""
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["0.3", "kept"]


def test_undecided_hold_search_gives_up(tmp_path):
    body = """
set state [setup_hold::search_start 0.3 1]
foreach {x f} {0.31 0.02 0.33 -0.001 0.3295 0.0001 0.302 0.03 0.302 0.03 0.302 0.03} {
    set state [setup_hold::take $state $x $f]
}
setup_hold::next_offset $state
"""
    result = tcl(tmp_path, body)
    assert result.returncode == 1
    assert "never landed at the Liberty hold" in result.stderr


def test_setup_search_judges_nothing_there(tmp_path):
    assert not search(tmp_path, 0.3, 0.38, place=0)[2]


@pytest.mark.parametrize("order", ["bad first", "good first"])
def test_probes_out_of_order_within_the_noise_close_on_the_later(tmp_path, order):
    points = ["0.300 -0.002", "0.302 0.001"] if order == "good first" else ["0.302 0.001", "0.300 -0.002"]
    body = ("set state [setup_hold::search_start 0.3 0]\n"
            + "".join(f"set state [setup_hold::take $state {point}]\n" for point in points)
            + 'puts "[setup_hold::next_offset $state] [setup_hold::needed $state]"\n')
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "0.302"


def test_probes_out_of_order_past_the_noise_fail(tmp_path):
    body = """
set state [setup_hold::search_start 0.3 0]
set state [setup_hold::take $state 0.300 -0.002]
set state [setup_hold::take $state 0.3051 0.001]
"""
    result = tcl(tmp_path, body)
    assert result.returncode == 1
    assert "bad at 0.3051 ns, but good at 0.3000 ns" in result.stderr


def test_search_that_never_closes_fails(tmp_path):
    # a figure with no zero: always pushed out, never lost
    body = """
set state [setup_hold::search_start 0.3 0]
while {[set x [setup_hold::next_offset $state]] ne ""} {
    set state [setup_hold::take $state $x 0.01]
}
"""
    result = tcl(tmp_path, body)
    assert result.returncode == 1
    assert "no close within 12 probes" in result.stderr


@pytest.mark.parametrize("good, bad, needed", [
    ("0.302 -0.002", "0.300 0.002", 0.301),    # on the line between the ends
    ("0.302 -0.002", "0.3 fail", 0.302),       # the good end, where the bad one failed
])
def test_needed(tmp_path, good, bad, needed):
    body = ("set state [setup_hold::search_start 0.3 0]\n"
            f"set state [setup_hold::take $state {good}]\n"
            f"set state [setup_hold::take $state {bad}]\n"
            "puts [setup_hold::needed $state]\n")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(needed, abs=1e-9)


# Figures

@pytest.mark.parametrize("needed, stated, error", [
    (0.105, 0.1, 5.0),          # 5 % of 100 ps
    (0.1051, 0.1, 5.1),         # just past it
    (0.022, 0.02, 5.0),         # 2 ps is 5 % of the 40 ps floor
    (0.0221, 0.02, 5.25),
    (-0.095, -0.1, 5.0),        # a negative setup, 5 ps later than stated
    (0.09, 0.1, -10.0),
])
def test_error_pct(tmp_path, needed, stated, error):
    result = tcl(tmp_path, f"puts [setup_hold::error_pct {needed} {stated}]")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("values, flop", [((0.30, 0.31), 1), ((0.31, 0.30), 0)])
def test_worst_takes_the_largest(tmp_path, values, flop):
    states = " ".join(f"{i} {{hold_rise {{settled 0 points {{{{{value} -0.001}} {{{value - 0.0005} fail}}}}}}}}"
                      for i, value in enumerate(values))
    result = tcl(tmp_path, f"puts [setup_hold::worst {{{states}}} hold_rise]")
    assert result.returncode == 0, result.stderr
    needed, worst = result.stdout.split()
    assert (float(needed), int(worst)) == (max(values), flop)


def test_lost_counts_each_flop_once(tmp_path):
    kept = "{placed kept}"
    lost = "{placed lost}"
    states = (f"0 {{hold_rise {lost} hold_fall {lost}}} "
              f"1 {{hold_rise {kept} hold_fall {lost}}} "
              f"2 {{hold_rise {kept} hold_fall {kept}}}")
    body = (f"set states {{{states}}}\n"
            "puts \"[setup_hold::lost $states {hold_rise hold_fall}] [setup_hold::lost $states hold_rise]\"")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["2", "1"]


@pytest.mark.parametrize("text, message", [
    ("driver_delay = 0.4\nclock_slew = x\n", "cannot read 'clock_slew = x'"),
    ("driver_delay = 0.4\nclock_slew = 0.2\n", "no setup_rise"),
])
def test_garbled_liberty_figures_fail(tmp_path, text, message):
    # a helper in place of benches/setup_hold_liberty.py that prints text
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "setup_hold_liberty.py").write_text(f"print({text!r}, end='')\n")
    body = f"set setup_hold::root {{{tmp_path}}}\nsetup_hold::liberty made_up.lib 0.06 0.05 0.05\n"
    result = tcl(tmp_path, body)
    assert result.returncode == 1
    assert message in result.stderr


def test_data_moves_in_order(tmp_path):
    # arrivals 10.5, 25.5, 40.5 and 55.5 ns; the set edges fall at 5, 20, 35
    # and 50 ns. D falls 0.5 ns after the first, rises 0.3 ns after the
    # first arrival, falls 0.1 ns before the second, rises after the third
    # set edge, falls 0.4 ns after the third arrival, and rises 0.1 ns
    # after the fourth (a setup of -0.1 ns).
    body = """
set offsets {hold_rise 0.3 setup_fall 0.1 hold_fall 0.4 setup_rise -0.1}
set moves [setup_hold::data_moves $offsets {10.5 25.5 40.5 55.5}]
puts $moves
puts [setup_hold::data_source $moves {rise 0.2 fall 0.3} 1.8]
"""
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    moves_line, source_line = result.stdout.splitlines()
    assert moves_line == ("{5.5 0 {}} {10.8 1 hold_rise} {25.4 0 setup_fall} "
                          "{35.5 1 {}} {40.9 0 hold_fall} {55.6 1 setup_rise}")
    values = source_line.split()
    points = [(float(t.rstrip("n")), float(v)) for t, v in zip(values[::2], values[1::2])]
    # each ramp centres on the move less the path delay of its sense
    centres = [0.5 * (a[0] + b[0]) for a, b in zip(points[1::2], points[2::2])]
    assert centres == pytest.approx([5.2, 10.6, 25.1, 35.3, 40.6, 55.4], abs=1e-9)
    assert points[0][1] == 1.8
    assert [v for _, v in points[2::2]] == [0, 1.8, 0, 1.8, 0, 1.8]


def test_data_source_refuses_moves_too_close(tmp_path):
    body = """
set offsets {hold_rise 0.3 setup_fall 0.1 hold_fall 0.4 setup_rise 14.85}
setup_hold::data_source [setup_hold::data_moves $offsets {10.5 25.5 40.5 55.5}] {rise 0.2 fall 0.3} 1.8
"""
    result = tcl(tmp_path, body)
    assert result.returncode == 1
    assert "too close to its move before" in result.stderr


# The measurement on a made-up row

FAKE = CASES / "fake_row.tcl"
MEASURE = """
lassign [setup_hold::measure {} 1.8 made_up.lib .] measured stated d_slews states runs
puts "runs $runs"
foreach name {hold_rise setup_fall hold_fall setup_rise} {
    foreach i [setup_hold::range 16] {
        set state [dict get $states $i $name]
        puts "$name $i [setup_hold::needed $state] [setup_hold::lost_at_liberty $state]"
    }
}
"""


@pytest.fixture(scope="module")
def fake_row(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fake_row")
    result = tcl(folder, MEASURE, sources=[FAKE])
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    found = {}
    for line in lines[1:]:
        name, flop, needed, lost = line.split()
        found[name, int(flop)] = (float(needed), lost == "1")
    return int(lines[0].split()[1]), found


def expected(name, flop):
    """The made-up flop's limit, from the arrival to D at its pin. Its CLK
    comes 1 ps later per flop than the arrival, and its clock-to-Q reference
    with it, so 10 % of that longer reference pushes the limit a little
    further."""
    reference = {"rise": 0.5, "fall": 0.6}
    limit = {"hold_rise": 0.3, "hold_fall": 0.4, "setup_rise": -0.1, "setup_fall": -0.05}
    kind, sense = name.split("_")
    skew = 0.001 * flop
    setup, hold = -limit[f"setup_{sense}"], limit[f"hold_{sense}"]
    middle = 0.5 * (setup + hold)
    if kind == "hold":
        taken = reference["fall" if sense == "rise" else "rise"]
        push = 0.1 * (1 + skew / taken)
        return middle + 0.1 * (hold - middle) / push + skew
    taken = reference[sense]
    push = 0.1 * (1 + skew / taken)
    return -(middle - 0.1 * (middle - setup) / push) - skew


def test_fake_row_every_flop_on_its_limit(fake_row):
    runs, found = fake_row
    for (name, flop), (needed, _) in found.items():
        # to 1 ps, and each probe placed within half a ps
        assert needed == pytest.approx(expected(name, flop), abs=0.0015), (name, flop)
    assert runs <= 10


def test_fake_row_loses_the_value_where_it_should(fake_row):
    # Liberty holds of 210 and 500 ps: a D rise 210 ps after the arrival is
    # 210 - i ps after flop i's clock, and within 1.25 ps after the middle of
    # the rise window (200 ps) Q settles only after the high phase, for flops
    # 9 to 15
    _, found = fake_row
    assert [flop for flop in range(16) if found["hold_rise", flop][1]] == list(range(9, 16))
    assert not any(found["hold_fall", flop][1] for flop in range(16))


# The scan of the first run

def test_scan_spans_the_liberty_value(tmp_path):
    result = tcl(tmp_path, "puts [setup_hold::scan_offsets 0.666]\nputs [setup_hold::scan_offsets -0.03]")
    assert result.returncode == 0, result.stderr
    hold, setup = ([float(x) for x in line.split()] for line in result.stdout.splitlines())
    assert len(hold) == 16 and hold[0] == pytest.approx(0.333) and hold[-1] == pytest.approx(1.1655)
    # a small value scans at least 50 ps below it and 75 ps above
    assert setup[0] == pytest.approx(-0.08) and setup[-1] == pytest.approx(0.045)


@pytest.mark.parametrize("points, start", [
    # Q pushed out by more than 10 % up to 600 ps, with a good island at
    # 450 ps: the last limit, between 600 and 650 ps
    ("{0.3 fail} {0.35 fail} {0.4 0.05} {0.45 -0.01} {0.5 0.02} {0.55 0.03} {0.6 0.01} {0.65 -0.02} {0.7 -0.03}",
     0.6 + 0.05 / 3),
    # the same in another order
    ("{0.7 -0.03} {0.45 -0.01} {0.65 -0.02} {0.3 fail} {0.6 0.01} {0.35 fail} {0.4 0.05} {0.55 0.03} {0.5 0.02}",
     0.6 + 0.05 / 3),
    ("{0.3 fail} {0.4 -0.02}", 0.35),         # a failure next to a good probe
    ("{0.3 -0.1} {0.4 -0.2} {0.5 -0.2}", 0.1),    # all good: a scan's width below
    ("{0.3 0.1} {0.4 fail} {0.5 fail}", 0.7),     # all bad: a scan's width above
])
def test_scan_start_takes_the_last_limit(tmp_path, points, start):
    result = tcl(tmp_path, f"puts [lindex [setup_hold::scan_start {{{points}}}] 0]")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(start)


def test_scan_hints_stop_the_first_step(tmp_path):
    # two good probes whose secant points far below step down no further
    # than the scan's greatest bad probe
    body = """
lassign [setup_hold::scan_start {{0.1 fail} {0.2 0.01} {0.3 -0.02} {0.4 -0.03}}] start hints
puts "$start $hints"
set state [setup_hold::search_start 0.25 0 {} $hints]
set state [setup_hold::take $state 0.32 -0.14]
set state [setup_hold::take $state 0.3 -0.12]
puts [setup_hold::next_offset $state]
"""
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    first, second = result.stdout.splitlines()
    assert first.split()[1:] == ["bad", "0.2", "good", "0.3"]
    assert float(second) == pytest.approx(0.2)


# Every D together at the Liberty setup, and with the margin

TOGETHER = """
{settings}
lassign [setup_hold::measure {{}} 1.8 made_up.lib .] measured stated d_slews states runs references together
lassign [dict get $together at] delays landed count
lassign [dict get $together margin] margin_delays margin_landed margin_count
puts "[setup_hold::missed $delays] [setup_hold::push_out_pct $margin_delays $references 0.4]"
foreach i [setup_hold::range 16] {{
    puts "[dict get $landed $i setup_rise] [dict get $margin_landed $i setup_rise] [dict get $margin_landed $i setup_fall]"
}}
"""


def together(tmp_path, settings=""):
    result = tcl(tmp_path, TOGETHER.format(settings=settings), sources=[FAKE])
    assert result.returncode == 0, result.stderr
    first, *landings = result.stdout.splitlines()
    missed, push_out = first.split()
    return int(missed), float(push_out), [[float(x) for x in line.split()] for line in landings]


def test_together_at_the_liberty_setup(tmp_path):
    # Liberty lets a rising D come 80 ps after the arrival and a falling one
    # right at it; 5 % more lead is 76 and -2 ps. The made-up flop 0, whose
    # clock is the arrival, is pushed out by 0.1 (0.2 - 0.1) / (0.2 - 0.076)
    # for a rising D, 8.06 %, and the later clocks of the others push less.
    missed, push_out, landings = together(tmp_path)
    assert missed == 0
    assert push_out == pytest.approx(100 * 0.1 * 0.1 / (0.2 - 0.076), abs=0.1)
    for at_rise, margin_rise, margin_fall in landings:
        assert at_rise == pytest.approx(-0.08, abs=0.001)
        assert margin_rise == pytest.approx(-0.076, abs=0.001)
        assert margin_fall == pytest.approx(0.002, abs=0.001)


def test_together_past_the_middle_every_flop_misses(tmp_path):
    # a rising D 350 ps after the clock lies past the middle of the made-up
    # window (200 ps), so every flop keeps 0; its push-out counts with Q at
    # the end of the high phase, (5 - 0.4 - 0.1) / 0.5 - 1
    missed, push_out, _ = together(tmp_path, "dict set fake::stated setup_rise -0.35")
    assert missed == 16
    assert push_out == pytest.approx(800.0, abs=0.01)


@pytest.mark.parametrize("delays, count", [
    ("0 {hold_rise fail setup_fall 0.5 hold_fall 0.5 setup_rise 0.5}", 0),
    ("0 {hold_rise 0.5 setup_fall fail hold_fall 0.5 setup_rise fail} 1 {hold_rise 0.5 setup_fall 0.5 hold_fall 0.5 setup_rise fail}", 2),
])
def test_missed_counts_setup_probes_once_a_flop(tmp_path, delays, count):
    result = tcl(tmp_path, f"puts [setup_hold::missed {{{delays}}}]")
    assert result.returncode == 0, result.stderr
    assert int(result.stdout) == count


@pytest.mark.parametrize("delays, worst", [
    ("0 {setup_fall 0.55 setup_rise 0.5} 1 {setup_fall 0.5 setup_rise 0.56}", 12.0),
    ("0 {setup_fall 0.5 setup_rise 0.56} 1 {setup_fall 0.55 setup_rise 0.5}", 12.0),
    # hold probes are not judged
    ("0 {hold_rise 9.0 setup_fall 0.5 setup_rise 0.5}", 0.0),
])
def test_push_out_pct_takes_the_largest(tmp_path, delays, worst):
    references = "0 {hold_rise 0.5 setup_fall 0.5 setup_rise 0.5} 1 {setup_fall 0.5 setup_rise 0.5}"
    result = tcl(tmp_path, f"puts [setup_hold::push_out_pct {{{delays}}} {{{references}}} 0.4]")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(worst)
