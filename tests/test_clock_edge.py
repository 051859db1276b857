"""rcsff_1's CLK edge: its shape from the row, the pwl that the tables drive, the driver's stretch, and its Liberty view."""
import re
import subprocess
from pathlib import Path

import pytest

import tcldriver
from views import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
FLOP = ROOT / "char" / "flop.tcl"
WRITER = ROOT / "char" / "liberty.tcl"
CASES = ROOT / "tests" / "cases" / "liberty"

# A made-up edge: 20 % to 80 % in 0.2 ns, its 50 % point at 0, and a slow top
EDGE = ("{slew 0.2 shares {0.0 0.2 0.5 0.8 0.9 1.0} times {-0.2 -0.1 0.0 0.1 0.5 2.0} "
        "a_slew 0.06 load 0.12 near_slew 0.18 near_delay 0.24 far_delay 0.26}")


def tcl(tmp_path, body):
    return tcldriver.run(tmp_path, [FLOP], body, cwd=tmp_path)


def points(text):
    values = text.split()
    return [(float(t.rstrip("n")), float(v)) for t, v in zip(values[::2], values[1::2])]


# The pwl of one pulse

def test_edge_is_stretched_to_the_slew_about_its_middle(tmp_path):
    # at a slew of 0.1 ns every time from the 50 % point halves
    result = tcl(tmp_path, f"set flop::clock_edge {EDGE}\nputs [flop::pulse 10.0 5.0 0.1 0.85]")
    assert result.returncode == 0, result.stderr
    rise = points(" ".join(f"{t}n {v}" for t, v in zip(*[iter(result.stdout.split())] * 2)))[:6]
    assert [t for t, _ in rise] == pytest.approx([9.9, 9.95, 10.0, 10.05, 10.25, 11.0])
    assert [v for _, v in rise] == pytest.approx([0.0, 0.17, 0.425, 0.68, 0.765, 0.85])


def test_fall_is_a_ramp_that_takes_the_rise_with_it(tmp_path):
    # a high pulse of 0.3 ns at a slew of 0.2 ns: the fall's straight ramp
    # of 1/3 ns starts at 10.3 - 1/6 ns, while the rise is at 0.8 of its way
    # up to 0.9, and CLK there is the rise less the fall
    result = tcl(tmp_path, f"set flop::clock_edge {EDGE}\nputs [flop::pulse 10.0 0.3 0.2 1.0]")
    assert result.returncode == 0, result.stderr
    values = [float(x.rstrip("n")) for x in result.stdout.split()]
    found = list(zip(values[::2], values[1::2]))
    fall = 10.3 - 1 / 6
    rise_at_fall = 0.8 + 0.1 * (fall - 10.1) / 0.4
    at_fall = [v for t, v in found if abs(t - fall) < 1e-9]
    assert at_fall == [pytest.approx(rise_at_fall)]
    assert found[-1] == (pytest.approx(10.3 + 1 / 6), 0.0)


def test_straight_ramp_without_an_edge(tmp_path):
    result = tcl(tmp_path, "puts [flop::pulse 10.0 5.0 0.12 1.01]")
    assert result.returncode == 0, result.stderr
    assert [float(x) for x in result.stdout.split()] == pytest.approx([9.9, 0, 10.1, 1.01, 14.9, 1.01, 15.1, 0])


def test_short_low_phase_adds_the_pulses(tmp_path):
    # the second pulse's slow start reaches back into the first one's fall
    body = (f"set flop::clock_edge {EDGE}\n"
            "lassign [flop::stimulus {{clk 1.0 d 0} {clk 1.0 d 1 low 0.21}} 0.12 0.01 1.8] clock\n"
            "puts $clock")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    clock = points(result.stdout)
    times = [t for t, _ in clock]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert max(v for _, v in clock) <= 1.0


def test_phases_shorter_than_the_ramp_are_still_refused(tmp_path):
    body = (f"set flop::clock_edge {EDGE}\n"
            "flop::stimulus {{clk 1.0 d 0} {clk 1.0 d 1 low 0.19}} 0.12 0.01 1.8")
    result = tcl(tmp_path, body)
    assert result.returncode != 0
    assert "shorter than its ramp" in result.stderr


# The stretch that OpenSTA's view of the driver needs

@pytest.mark.parametrize("kind, stretch, slew", [
    ("hold", 1.25, 0.25), ("setup", 1.25, 0.2),
    ("hold", 0.8, 0.2), ("setup", 0.8, 0.16),
])
def test_each_constraint_takes_the_more_demanding_edge(tmp_path, kind, stretch, slew):
    body = (f"set flop::clock_edge [dict merge {EDGE} {{stretch {{{kind} {stretch}}}}}]\n"
            f"puts [flop::constraint_slew {kind} 0.2]")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(slew)


@pytest.mark.parametrize("slew, load, hand", [
    (0.1, 0.03, 2.0),        # a grid point
    (0.2, 0.02, 2.75),       # the middle: the mean of the four corners
    (0.5, 0.01, 5.0),        # past the slews: 1 + 2 (3 - 1)
])
def test_lookup_by_hand(tmp_path, slew, load, hand):
    result = tcl(tmp_path, f"puts [flop::lookup {{0.1 0.3}} {{0.01 0.03}} {{{{1 2}} {{3 5}}}} {slew} {load}]")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(hand)


def test_stretch_is_the_row_over_the_driver(tmp_path):
    # the driver's X transition of 0.16 ns at A's slew and the row's load,
    # against the far flop's 0.2 ns for hold and the near flop's 0.18 ns for
    # setup
    slews = "0.01 0.035 0.12 0.43 1.5"
    loads = "0.0005 0.004 0.02 0.08 0.3"
    rows = " ".join("{" + " ".join(["0.16"] * 5) + "}" for _ in range(5))
    (tmp_path / "X.dict").write_text(f"rise_transition {{{rows}}}\n")
    body = (f"set buffer::slews {{{slews}}}\nset buffer::loads {{{loads}}}\n"
            f"puts [flop::stretch {EDGE} {tmp_path / 'X.dict'}]")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    hold, setup = result.stdout.split()[1::2]
    assert (float(hold), float(setup)) == (pytest.approx(1.25), pytest.approx(1.125))


@pytest.mark.parametrize("text, message", [(None, "no X table"), ("rise_transition {1 2", "garbled X table")])
def test_stretch_refuses_a_missing_or_garbled_table(tmp_path, text, message):
    if text is not None:
        (tmp_path / "X.dict").write_text(text)
    result = tcl(tmp_path, f"flop::stretch {EDGE} {tmp_path / 'X.dict'}")
    assert result.returncode != 0
    assert message in result.stderr


# The CLK index of the constraint tables: the fixed slews and the row's

@pytest.mark.parametrize("transition, index", [
    (0.16, "0.01 0.16 0.3 1.5"),
    (0.21634, "0.01 0.2163 0.3 1.5"),   # to 0.1 ps
    (0.3, "0.01 0.3 1.5"),              # on a fixed point: once
    (0.35, "0.01 0.3 0.35 1.5"),
])
def test_clock_index_adds_the_row_slew_in_order(tmp_path, transition, index):
    rows = " ".join("{" + " ".join([str(transition)] * 5) + "}" for _ in range(5))
    (tmp_path / "X.dict").write_text(f"rise_transition {{{rows}}}\n")
    body = ("set buffer::slews {0.01 0.035 0.12 0.43 1.5}\nset buffer::loads {0.0005 0.004 0.02 0.08 0.3}\n"
            f"puts [flop::clock_index {EDGE} {tmp_path / 'X.dict'}]")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == index.split()


def test_clock_index_refuses_a_missing_table(tmp_path):
    result = tcl(tmp_path, f"flop::clock_index {EDGE} {tmp_path / 'X.dict'}")
    assert result.returncode != 0
    assert "no X table" in result.stderr


# Where the row's edge arrives against OpenSTA's arrival

def x_table(tmp_path, delay):
    rows = " ".join("{" + " ".join([str(delay)] * 5) + "}" for _ in range(5))
    (tmp_path / "X.dict").write_text(f"cell_rise {{{rows}}}\n")
    return ("set buffer::slews {0.01 0.035 0.12 0.43 1.5}\n"
            "set buffer::loads {0.0005 0.004 0.02 0.08 0.3}\n")


@pytest.mark.parametrize("delay, near, far, setup, hold", [
    # the near flop 10 ps early and the far one 10 ps late: both grow
    (0.25, 0.24, 0.26, 0.010, 0.010),
    # the other way round: neither is made shorter
    (0.25, 0.26, 0.24, 0.0, 0.0),
    # just past each side of the driver's delay by 1 ps
    (0.25, 0.249, 0.251, 0.001, 0.001),
    (0.25, 0.25, 0.25, 0.0, 0.0),
])
def test_arrival_shift_by_hand(tmp_path, delay, near, far, setup, hold):
    edge = EDGE.replace("near_delay 0.24 far_delay 0.26", f"near_delay {near} far_delay {far}")
    body = x_table(tmp_path, delay) + f"puts [flop::arrival_shift {edge} {tmp_path / 'X.dict'}]"
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    found = dict(zip(result.stdout.split()[::2], map(float, result.stdout.split()[1::2])))
    assert found == {"setup": pytest.approx(setup, abs=1e-9), "hold": pytest.approx(hold, abs=1e-9)}


@pytest.mark.parametrize("text, message", [
    (None, "no X table"),
    ("rise_transition {{1 2} {3 4}}", "garbled X table"),     # no cell_rise
    ("cell_rise {1 2", "garbled X table"),
])
def test_arrival_shift_refuses_a_missing_or_garbled_table(tmp_path, text, message):
    if text is not None:
        (tmp_path / "X.dict").write_text(text)
    result = tcl(tmp_path, f"flop::arrival_shift {EDGE} {tmp_path / 'X.dict'}")
    assert result.returncode != 0
    assert message in result.stderr


def test_each_constraint_adds_its_own_shift(tmp_path):
    body = (f"set flop::clock_edge [dict merge {EDGE} {{shift {{setup 0.002 hold 0.003}}}}]\n"
            "puts \"[flop::arrival setup] [flop::arrival hold]\"\n"
            "set flop::clock_edge {}\nputs [flop::arrival setup]")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert [float(x) for x in result.stdout.split()] == [0.002, 0.003, 0.0]


def test_an_edge_without_its_shift_fails(tmp_path):
    result = tcl(tmp_path, f"set flop::clock_edge {EDGE}\nflop::arrival setup")
    assert result.returncode != 0


@pytest.mark.parametrize("key", ["near_delay", "far_delay"])
def test_read_edge_refuses_an_edge_without_its_delays(tmp_path, key):
    edge = re.sub(rf"{key} \S+ ?", "", EDGE.strip("{}"))
    (tmp_path / "edge").mkdir()
    (tmp_path / "edge" / "edge.dict").write_text(edge + "\n")
    result = tcl(tmp_path, f"flop::read_edge {tmp_path / 'setup'}")
    assert result.returncode != 0
    assert "garbled CLK edge" in result.stderr
    (tmp_path / "edge" / "edge.dict").write_text(EDGE.strip("{}") + "\n")
    result = tcl(tmp_path, f"puts [dict get [flop::read_edge {tmp_path / 'setup'}] far_delay]")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == 0.26


# The shape of the row's edge

def test_edge_shape_of_a_made_up_row(tmp_path):
    # A rises at 1 ns; CLK rises in a straight line from 1.1 ns to 0.9 V at
    # 1.5 ns and creeps on to 1.0 V at 6 ns. Its delay is 1/3 ns at its own
    # level L, its transition 0.6 of 0.4 L / 0.9 ns, and the loop settles
    # where L is the level 5.4 times their sum after A.
    lines = []
    for k in range(0, 801):
        t = 0.01 * k
        a = min(max((t - 0.95) / 0.1, 0.0), 1.0) * 1.8
        if t <= 1.1:
            clk = 0.0
        elif t <= 1.5:
            clk = 0.9 * (t - 1.1) / 0.4
        else:
            clk = min(0.9 + 0.1 * (t - 1.5) / 4.5, 1.0)
        lines.append(f" {t * 1e-9:.8e} {a:.8e} {t * 1e-9:.8e} {clk:.8e}")
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    body = ("set wave [measure::read_wrdata wave.txt {v(a) v(ck)}]\n"
            "dict set wave time [lmap t [dict get $wave time] {expr {$t * 1e9}}]\n"
            "set edge [flop::edge_shape $wave v(ck) 1.8 0.5]\n"
            "puts [dict get $edge level]\nputs [dict get $edge slew]\n"
            "puts [dict get $edge shares]\nputs [dict get $edge times]")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    level, slew, shares, times = result.stdout.splitlines()
    level, slew = float(level), float(slew)
    shares = [float(x) for x in shares.split()]
    times = [float(x) for x in times.split()]
    # the level lies on the creep, between 0.9 and 1.0 V
    assert 0.9 < level < 1.0
    on_line = lambda v: 1.1 + 0.4 * v / 0.9
    middle = on_line(0.5 * level)
    assert slew == pytest.approx(on_line(0.8 * level) - on_line(0.2 * level), abs=0.002)
    assert shares[0] == 0.0 and shares[-1] == 1.0 and shares == sorted(shares)
    assert times[shares.index(0.5)] == pytest.approx(0.0, abs=1e-6)
    assert times[shares.index(0.2)] == pytest.approx(on_line(0.2 * level) - middle, abs=0.002)
    assert times == sorted(times)


# The Liberty view

def edge_dict(text):
    """The typical rcsff_1 dict with CLK's edge at 1.06 V and setup and hold
    on a CLK index of four slews by a D index of three."""
    waveform = ("waveform {name rcdrv_a1_4_row slew 0.2 shares {0.0 0.5 0.9 1.0} "
                "times {-0.2 0.0 0.4 2.0}}")
    text = text.replace("constraint {0.01 0.5 1.5}", "constraint {0.01 0.15 0.5 1.5}\n    constraint_data {0.01 0.5 1.5}")
    text = text.replace("direction input clock true swing 1.06", f"direction input clock true swing 1.06 {waveform}")
    return text


def widen(text):
    """Each setup and hold table gets a row, and each pulse width a value,
    for the CLK slew of 0.15 ns, a copy of the first."""
    def one(match):
        rows = re.findall(r"\{[^{}]*\}", match.group(2))
        return match.group(1) + "{" + " ".join([rows[0], rows[0], *rows[1:]]) + "}"
    text = re.sub(r"((?:rise|fall) )(\{(?:\s*\{[^{}]*\}){3}\s*\})", one, text)
    return re.sub(r"((?:high|low) )\{(\S+) ", r"\1{\2 \2 ", text)


def test_writer_gives_the_edge_once_and_names_it_on_clk(tmp_path):
    source = (CASES / "rcsff_1_tt_025C_1v80.dict").read_text()
    path = tmp_path / "rcsff_1.dict"
    path.write_text(widen(edge_dict(source)))
    out = tmp_path / "hapuf.lib"
    run = subprocess.run(["tclsh", str(WRITER), str(out), str(path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    library = parse_liberty(out.read_text())
    waves = library.all("normalized_driver_waveform")
    assert len(waves) == 1
    assert waves[0].attribute("driver_waveform_name") == "rcdrv_a1_4_row"
    text = out.read_text()
    # times from the edge's start
    assert 'values ("0.0, 0.2, 0.6, 2.2");' in text
    clk = library.one("cell", "rcsff_1").one("pin", "CLK")
    assert clk.attribute("driver_waveform_rise") == "rcdrv_a1_4_row"
    hold = library.one("cell", "rcsff_1").one("pin", "D").timing("hold_rising")
    table = hold.one("rise_constraint")
    assert table.attribute("index_1") == ["0.01, 0.15, 0.5, 1.5"]
    assert table.attribute("index_2") == ["0.01, 0.5, 1.5"]

    # OpenSTA and Yosys read it without a word
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {out}\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert sta.returncode == 0 and "Warning" not in sta.stdout + sta.stderr, sta.stdout + sta.stderr
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {out}"], capture_output=True, text=True)
    assert yosys.returncode == 0 and yosys.stderr == "", yosys.stderr


@pytest.mark.parametrize("old, new, message", [
    ("shares {0.0 0.5 0.9 1.0}", "shares {0.1 0.5 0.9 1.0}", "not from 0 to 1"),
    ("shares {0.0 0.5 0.9 1.0}", "shares {0.0 0.9 0.5 1.0}", "not increasing"),
    ("times {-0.2 0.0 0.4 2.0}", "times {-0.2 0.4 0.0 2.0}", "time goes back"),
    ("name rcdrv_a1_4_row slew 0.2", "name rcdrv_a1_4_row", "key 'slew' is missing"),
    ("times {-0.2 0.0 0.4 2.0}", "times {-0.2 0.0 0.4}", "3 values instead of 4"),
])
def test_writer_refuses_a_bad_edge(tmp_path, old, new, message):
    source = widen(edge_dict((CASES / "rcsff_1_tt_025C_1v80.dict").read_text()))
    assert old in source
    path = tmp_path / "rcsff_1.dict"
    path.write_text(source.replace(old, new))
    run = subprocess.run(["tclsh", str(WRITER), str(tmp_path / "hapuf.lib"), str(path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert message in run.stderr


def test_writer_refuses_a_table_on_the_wrong_index(tmp_path):
    # the CLK index has four slews, so a setup table of three rows is refused
    source = edge_dict((CASES / "rcsff_1_tt_025C_1v80.dict").read_text())
    source = re.sub(r"((?:high|low) )\{(\S+) ", r"\1{\2 \2 ", source)
    path = tmp_path / "rcsff_1.dict"
    path.write_text(source)
    run = subprocess.run(["tclsh", str(WRITER), str(tmp_path / "hapuf.lib"), str(path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "3 rows instead of 4" in run.stderr
