"""The table_points bench: its Liberty figures, its CLK and D sources, its search, and its measurement on a made-up flop."""
import subprocess
import sys
from pathlib import Path

import pytest

import tcldriver

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "table_points"
BENCH = ROOT / "benches" / "table_points.tcl"
HELPER = ROOT / "benches" / "table_points_liberty.py"
sys.path.insert(0, str(ROOT / "benches"))
import clock_delay  # noqa: E402
import liberty_lookup  # noqa: E402
import table_points_liberty  # noqa: E402


# Liberty figures

@pytest.fixture(scope="module")
def made_up():
    return liberty_lookup.read(CASES / "made_up.lib")


def test_figures_by_hand(made_up):
    # load: the wire's 24.96 fF and 16 CLK pins of 5 fF, 4.96 % of the way
    # from 0.1 to 0.2 pF, where X's transition goes from 0.2 to 0.3 ns
    found = table_points_liberty.figures(made_up, 0.06, [0.1, 0.2])
    clock = 0.2 + 0.1 * (clock_delay.WIRE_PF + 16 * 0.005 - 0.1) / 0.1
    assert found["clock_slew"] == pytest.approx(clock, abs=1e-12)
    assert found["waveform_slew"] == 0.2
    assert found["waveform"] == [0.0, 0.2, 0.5, 0.8, 1.0]
    assert found["waveform_times"] == [0.0, 0.1, 0.15, 0.3, 2.0]
    a = (clock - 0.1) / 0.2
    # hold rise: rows (1, 2) and (3, 5) by CLK slew, columns by D slew
    assert found["hold_rise@0.1"] == pytest.approx((1 - a) * 1 + a * 3, abs=1e-12)
    assert found["hold_rise@0.2"] == pytest.approx((1 - a) * 1.5 + a * 4, abs=1e-12)
    # hold fall's template puts D's slew first: the same numbers transposed
    assert found["hold_fall@0.1"] == pytest.approx((1 - a) * 1 + a * 3, abs=1e-12)
    assert found["setup_rise@0.2"] == pytest.approx(-((1 - a) * 0.15 + a * 0.35), abs=1e-12)
    assert found["setup_fall@0.1"] == pytest.approx((1 - a) * 0.1 + a * 0.3, abs=1e-12)


def helper(*arguments):
    return subprocess.run([sys.executable, str(HELPER), *map(str, arguments)], capture_output=True, text=True)


def test_helper_prints_every_figure():
    result = helper(CASES / "made_up.lib", "--a-slew", 0.06, "--d-slews", 0.04, 0.08)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:4] == ["clock_slew", "waveform_slew", "waveform", "waveform_times"]
    assert names[4:] == [f"{kind}_{sense}@{slew}" for kind in ("setup", "hold") for sense in ("rise", "fall")
                         for slew in ("0.04", "0.08")]


@pytest.mark.parametrize("liberty, message", [
    ("absent.lib", "cannot read"),
    ("no_waveform.lib", "no driver waveform rcdrv_a1_4_row"),
    ("waveform_short.lib", "do not run from 0 to 1"),
    ("waveform_half.lib", "do not run from 0 to 1"),
    ("waveform_backwards.lib", "does not increase"),
])
def test_helper_refuses_a_broken_liberty(liberty, message):
    result = helper(CASES / liberty, "--a-slew", 0.06, "--d-slews", 0.04)
    assert result.returncode == 2
    assert message in result.stderr


@pytest.mark.parametrize("slew", [0, -0.01, "fast"])
def test_helper_refuses_a_slew_that_is_none(slew):
    result = helper(CASES / "made_up.lib", "--a-slew", 0.06, "--d-slews", 0.04, slew)
    assert result.returncode == 2
    assert "no slew" in result.stderr


# Tcl procedures

def tcl(tmp_path, body, sources=()):
    return tcldriver.run(tmp_path, [BENCH, *sources], body, cwd=tmp_path)


def numbers(text):
    return [float(word) for word in text.split()]


@pytest.mark.parametrize("text, message", [
    ("clock_slew = 0.2\nwaveform_slew = 0.2\nwaveform = 0 1\n", "no waveform_times"),
    ("clock_slew = 0.2\nwaveform = 0 x\n", "cannot read 'waveform = 0 x'"),
    ("clock_slew: 0.2\n", "cannot read 'clock_slew: 0.2'"),
])
def test_garbled_liberty_figures_fail(tmp_path, text, message):
    body = f"proc exec {{args}} {{ return {{{text}}} }}\nputs [table_points::liberty made_up.lib]"
    result = tcl(tmp_path, body)
    assert result.returncode != 0
    assert message in result.stderr


def test_liberty_figures_of_the_made_up_library(tmp_path):
    body = (f"set figures [table_points::liberty {{{CASES / 'made_up.lib'}}}]\n"
            "foreach name {clock_slew hold_rise@0.04 setup_fall@0.08} { puts [dict get $figures $name] }")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    clock, hold, setup = numbers(result.stdout)
    library = liberty_lookup.read(CASES / "made_up.lib")
    found = table_points_liberty.figures(library, 0.03, [0.04, 0.08])
    assert clock == pytest.approx(found["clock_slew"], rel=1e-5)
    assert hold == pytest.approx(found["hold_rise@0.04"], rel=1e-5)
    assert setup == pytest.approx(found["setup_fall@0.08"], rel=1e-5)


# The made-up waveform rises 20 % to 80 % in 0.2 ns, with its 50 % point
# 0.15 ns from its start. Stretched to 0.3 ns it takes 1.5 times as long.
CLOCK = """
set liberty {clock_slew 0.3 waveform_slew 0.2 waveform {0 0.2 0.5 0.8 1} waveform_times {0 0.1 0.15 0.3 2}}
puts [table_points::clock_points $liberty 0.85]
"""


def test_clock_puts_each_edge_on_its_time(tmp_path):
    result = tcl(tmp_path, CLOCK)
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    points = [(float(t.rstrip("n")), float(v)) for t, v in zip(words[::2], words[1::2])]
    times = [t for t, _ in points]
    assert times == sorted(times)

    def at(share, after):
        level = share * 0.85
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 >= after and v0 < level <= v1:
                return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        raise AssertionError(f"no rise through {level} after {after}")

    for edge in (0.5, 9.5):
        assert at(0.5, edge - 1.0) == pytest.approx(edge, abs=1e-5)
        assert at(0.8, edge - 1.0) - at(0.2, edge - 1.0) == pytest.approx(0.3, abs=1e-5)
        # the top of the creep, 1.5 times 1.85 ns after the 50 % point
        top = [t for t, v in points if v == pytest.approx(0.85) and t > edge]
        assert top[0] == pytest.approx(edge + 1.5 * 1.85, abs=1e-5)
    # the set edge falls at 4.5 ns (50 %), a straight ramp of 0.5 ns
    fall = [(t, v) for t, v in points if 4.0 < t < 5.0]
    assert fall == [(pytest.approx(4.25), pytest.approx(0.85)), (pytest.approx(4.75), 0.0)]


@pytest.mark.parametrize("high, refused", [(2.9, True), (3.1, False)])
def test_clock_that_falls_before_it_has_risen_is_refused(tmp_path, high, refused):
    # the top comes 2.775 ns after the 50 % point, and the fall's ramp
    # starts 0.25 ns before the high phase ends
    result = tcl(tmp_path, f"set table_points::high {high}\n" + CLOCK)
    assert (result.returncode != 0) == refused
    assert ("falls before its rise has reached vedge" in result.stderr) == refused


@pytest.mark.parametrize("name, x, start, moves, value", [
    # hold, D rising: the set edge takes 1, D falls 0.5 ns after the set
    # edge's fall, the tested edge holds 0 and D rises x after it
    ("hold_rise", 0.3, 1.6, [(5.0, 0.0), (9.8, 1.6)], 0),
    ("hold_fall", 0.5, 0.0, [(5.0, 1.6), (10.0, 0.0)], 1),
    # setup, D rising: D rises x before the tested edge, which takes 1
    ("setup_rise", 0.2, 0.0, [(9.3, 1.6)], 1),
    ("setup_fall", -0.1, 1.6, [(9.6, 0.0)], 0),
])
def test_probe_data(tmp_path, name, x, start, moves, value):
    result = tcl(tmp_path, f"puts [table_points::probe_data {name} {x} 0.06 1.6]")
    assert result.returncode == 0, result.stderr
    points, taken = result.stdout.rsplit(" ", 1)
    assert int(taken) == value
    words = points.strip("{}").split()
    found = [(float(t.rstrip("n")), float(v)) for t, v in zip(words[::2], words[1::2])]
    assert found[0] == (0.0, start)
    ramp = 0.06 / 0.6
    for (at, level), (begin, end) in zip(moves, zip(found[1::2], found[2::2])):
        assert begin[0] == pytest.approx(at - ramp / 2, abs=1e-5) and end[0] == pytest.approx(at + ramp / 2, abs=1e-5)
        assert end[1] == level
    assert len(found) == 1 + 2 * len(moves)


def test_data_moves_too_close_are_refused(tmp_path):
    result = tcl(tmp_path, "puts [table_points::data_points 0 {{1.0 1} {1.05 0}} 0.06 1.6]")
    assert result.returncode != 0
    assert "too close to its move before" in result.stderr


# Readings on a made-up Q

READING = """
set wave [dict create time {{0 8.5 9.5 10 10.5 13.3 13.8}} v(q0) {{{q}}}]
puts [table_points::clock_to_q $wave 0 {value} 1.6]
"""


@pytest.mark.parametrize("q, value, found", [
    # Q rises through 0.8 V halfway from 10 to 10.5 ns
    ("0 0 0 0 1.6 1.6 1.6", 1, 0.75),
    # Q that does not reach the rail by the end of the high phase
    ("0 0 0 0 1.6 1.0 1.0", 1, "fail"),
    # Q that falls back through half VDD and rises again: the last crossing
    ("1.6 1.6 1.6 0 1.6 0 0", 0, 10.5 + (13.3 - 10.5) / 2 - 9.5),
])
def test_clock_to_q(tmp_path, q, value, found):
    result = tcl(tmp_path, READING.format(q=q, value=value))
    assert result.returncode == 0, result.stderr
    if found == "fail":
        assert result.stdout.strip() == "fail"
    else:
        assert float(result.stdout) == pytest.approx(found, abs=1e-9)


def test_a_copy_that_missed_its_set_edge_stops_the_bench(tmp_path):
    result = tcl(tmp_path, READING.format(q="1.6 1.6 1.6 1.6 1.6 1.6 1.6", value=1))
    assert result.returncode != 0
    assert "did not take 0 on the set edge" in result.stderr


@pytest.mark.parametrize("delay, reference, figure", [
    ("1.11", 1.0, "0.01"),
    ("1.09", 1.0, "-0.01"),
    ("fail", 1.0, "fail"),
])
def test_figure_is_the_push_out_past_ten_percent(tmp_path, delay, reference, figure):
    result = tcl(tmp_path, f"puts [table_points::figure {delay} {reference}]")
    assert result.returncode == 0, result.stderr
    if figure == "fail":
        assert result.stdout.strip() == "fail"
    else:
        assert float(result.stdout) == pytest.approx(float(figure), abs=1e-12)


# Search

def test_scans_span_the_liberty_value(tmp_path):
    result = tcl(tmp_path, "puts [table_points::scan hold 0.8]\nputs [table_points::scan setup -0.03]")
    assert result.returncode == 0, result.stderr
    hold, setup = (numbers(line) for line in result.stdout.splitlines())
    assert len(hold) == 12 and hold[0] == pytest.approx(0.4) and hold[-1] == pytest.approx(0.8 + 0.6 + 0.2)
    # a small value scans 50 ps each way
    assert setup[0] == pytest.approx(-0.08) and setup[-1] == pytest.approx(0.02)


@pytest.mark.parametrize("points, bracket", [
    # pushed out past 10 % up to 600 ps with a good island at 450 ps: the
    # last limit lies between 600 and 650 ps
    ("{0.3 fail} {0.4 0.05} {0.45 -0.01} {0.5 0.02} {0.6 0.01} {0.65 -0.02} {0.7 -0.03}", "{0.6 0.01} {0.65 -0.02}"),
    ("{0.7 -0.03} {0.45 -0.01} {0.65 -0.02} {0.3 fail} {0.6 0.01} {0.4 0.05} {0.5 0.02}", "{0.6 0.01} {0.65 -0.02}"),
    ("{0.3 fail} {0.4 -0.02}", "{0.3 fail} {0.4 -0.02}"),
    ("{0.3 -0.1} {0.4 -0.2}", "{} {0.3 -0.1}"),
    ("{0.3 0.1} {0.4 fail}", "{0.4 fail} {}"),
])
def test_bracket_takes_the_last_limit(tmp_path, points, bracket):
    result = tcl(tmp_path, f"puts [table_points::bracket {{{points}}}]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == bracket


@pytest.mark.parametrize("points, first, last", [
    # all good: the scan's width below; all bad: above
    ("{0.3 -0.1} {0.4 -0.2} {0.5 -0.2}", 0.1 + 0.2 / 13, 0.3 - 0.2 / 13),
    ("{0.3 0.1} {0.4 fail} {0.5 0.2}", 0.5 + 0.2 / 13, 0.7 - 0.2 / 13),
    # a bracket of 11 ps with figures at both ends is filled
    ("{0.3 fail} {0.5 0.001} {0.511 -0.001}", 0.5 + 0.011 / 13, 0.511 - 0.011 / 13),
    # one of 2.1 ps whose bad end failed is filled too
    ("{0.5 fail} {0.5021 -0.001}", 0.5 + 0.0021 / 13, 0.5021 - 0.0021 / 13),
])
def test_an_open_search_fills_its_bracket(tmp_path, points, first, last):
    result = tcl(tmp_path, f"puts [table_points::next_offsets {{{points}}}]")
    assert result.returncode == 0, result.stderr
    offsets = numbers(result.stdout)
    assert len(offsets) == 12
    assert offsets[0] == pytest.approx(first) and offsets[-1] == pytest.approx(last)


@pytest.mark.parametrize("points", [
    "{0.3 fail} {0.5 0.001} {0.509 -0.001}",   # 9 ps with figures at both ends
    "{0.5 fail} {0.5019 -0.001}",             # 1.9 ps after a failure
])
def test_a_search_closes_within_its_tolerance(tmp_path, points):
    result = tcl(tmp_path, f"puts \"<[table_points::next_offsets {{{points}}}]>\"")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "<>"


@pytest.mark.parametrize("points, needed", [
    ("{0.5 0.002} {0.51 -0.002}", 0.505),
    ("{0.51 -0.002} {0.5 0.002}", 0.505),
    ("{0.5 0.003} {0.51 -0.001}", 0.5075),
    ("{0.5 fail} {0.502 -0.001}", 0.502),
])
def test_needed(tmp_path, points, needed):
    result = tcl(tmp_path, f"puts [table_points::needed {{{points}}}]")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(needed)


def test_needed_without_a_bracket_fails(tmp_path):
    result = tcl(tmp_path, "puts [table_points::needed {{0.5 -0.1} {0.6 -0.2}}]")
    assert result.returncode != 0
    assert "do not bracket a limit" in result.stderr


@pytest.mark.parametrize("needed, stated, error", [
    (0.8401, 0.8, 5.0125),     # just past 5 %
    (0.8399, 0.8, 4.9875),
    (0.0221, 0.02, 5.25),      # 2.1 ps past a short hold counts against 40 ps
    (-0.3, -0.32, 6.25),       # a setup 20 ps later than the table's
    (0.7, 0.8, -12.5),
])
def test_error_pct(tmp_path, needed, stated, error):
    result = tcl(tmp_path, f"puts [table_points::error_pct {needed} {stated}]")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(error)


# The measurement on a made-up flop

FAKE = CASES / "fake_flop.tcl"
MEASURE = """
set trace [open trace.txt w]
lassign [table_points::measure session 1.6 0.85 $fake::liberty $trace] found runs
close $trace
puts "runs $runs"
foreach search [table_points::searches] {
    puts "[join $search] [table_points::needed [dict get $found $search]]"
}
"""


@pytest.fixture(scope="module")
def fake_flop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fake_flop")
    result = tcl(folder, MEASURE, sources=[FAKE])
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    found = {}
    for line in lines[1:]:
        name, slew, needed = line.split()
        found[name, float(slew)] = float(needed)
    return int(lines[0].split()[1]), found


def test_fake_flop_every_limit_found(fake_flop):
    runs, found = fake_flop
    # the made-up limits grow by 1 ps for each ps of D slew; a falling D's
    # hold lies past a plateau pushed out by 13 %, 300 ps after the table's
    for (name, slew), needed in found.items():
        limit = {"hold_rise": 0.4, "hold_fall": 0.9, "setup_rise": -0.35, "setup_fall": -0.3}[name] + slew
        assert needed == pytest.approx(limit, abs=0.001), (name, slew)
    # a scan and one run that fills the bracket, for each of 12 searches
    assert runs <= 2 * 12
