"""The clock bench's measurement and its Liberty lookup, on waveforms and tables made here."""
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "clock_delay.py"
CASES = ROOT / "tests" / "cases" / "clock"
sys.path.insert(0, str(ROOT / "benches"))
import clock_delay  # noqa: E402
import liberty_lookup  # noqa: E402

VDD = 1.8
VCLK = 1.18
STEP = 10e-12
STOP = 40e-9
# A rises at 2, 12, 22 and 32 ns (50 % at 50 ps later); D alternates 0, 1, 0, 1
EDGES = [2e-9 + 10e-9 * k for k in range(4)]
RAMP = 100e-12


def limit(name, key):
    rows = tomllib.loads((ROOT / "signoff" / "hapuf.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)[key]


def ramp(t, start, width, low, high):
    if t <= start:
        return low
    if t >= start + width:
        return high
    return low + (high - low) * (t - start) / width


def a_level(t):
    for edge in EDGES:
        if edge <= t < edge + 5.2e-9:
            return min(ramp(t, edge, RAMP, 0, VDD), ramp(t, edge + 5e-9, RAMP, VDD, 0))
    return 0.0


def d_level(t):
    level = 0.0
    for k, change in enumerate([8e-9, 18e-9, 28e-9]):
        level = ramp(t, change, RAMP, level, VDD * ((k + 1) % 2))
    return level


class Flop:
    """CLK rises linearly to level over rise, starting at A's 50 % point. Q
    moves to D's value with its 50 % point delay after A's, on every edge but
    those listed in misses."""

    def __init__(self, level=VCLK, rise=0.5e-9, delay_rise=0.4e-9, delay_fall=0.45e-9, misses=()):
        self.level = level
        self.rise = rise
        self.delay = {1: delay_rise, 0: delay_fall}
        self.misses = set(misses)

    def clock(self, t):
        for edge in EDGES:
            start = edge + RAMP / 2
            if start <= t < edge + 5.4e-9:
                return min(ramp(t, start, self.rise, 0, self.level), ramp(t, edge + 5e-9, 0.2e-9, self.level, 0))
        return 0.0

    def q(self, t):
        level = 0.0
        for k, edge in enumerate(EDGES):
            value = k % 2
            if k in self.misses:
                continue
            centre = edge + RAMP / 2 + self.delay[value]
            level = ramp(t, centre - 50e-12, RAMP, level, VDD * value)
        return level


def write(path, flops=None):
    flops = flops or {}
    chosen = [flops.get(i, Flop()) for i in range(clock_delay.FLOPS)]
    lines = [" ".join(clock_delay.columns_wanted())]
    for n in range(int(round(STOP / STEP)) + 1):
        t = n * STEP
        row = [t, a_level(t), d_level(t), chosen[0].clock(t)]
        row += [flop.clock(t) for flop in chosen] + [flop.q(t) for flop in chosen]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, liberty=CASES / "delay.lib"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--vdd", str(VDD), "--vclk", str(VCLK),
                             "--liberty", str(liberty)], capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


# Liberty lookup

@pytest.fixture(scope="module")
def made_up():
    return liberty_lookup.read(CASES / "made_up.lib")


@pytest.mark.parametrize("slew, load, hand", [
    (0.2, 0.02, 2.75),      # centre: mean of the four corners
    (0.1, 0.03, 2.0),       # grid point
    (0.5, 0.01, 5.0),       # slew beyond the grid: 1 + 2 (3 - 1)
    (0.2, 0.05, 5.0),       # load beyond the grid: rows 3 and 7, halfway
    (0.0, 0.0, -0.25),      # below both: 0.5 and 2, then 0.5 - 0.5 (2 - 0.5)
])
def test_lookup_by_hand(made_up, slew, load, hand):
    table = liberty_lookup.arc(made_up, "rcsff_1", "Q", "CLK", "cell_rise")
    assert table.lookup(slew, load) == pytest.approx(hand, abs=1e-12)


def test_lookup_template_with_load_first(made_up):
    # cell_fall holds the same numbers as cell_rise under a template whose
    # first variable is the load
    fall = liberty_lookup.arc(made_up, "rcsff_1", "Q", "CLK", "cell_fall")
    assert fall.lookup(0.2, 0.02) == pytest.approx(2.75)
    assert fall.lookup(0.5, 0.01) == pytest.approx(5.0)


OPENSTA_SCRIPT = """read_liberty {liberty}
read_verilog {netlist}
link_design one_flop
set_input_transition {slew} [get_ports clk]
set_load {load} [get_ports q]
report_dcalc -from u/CLK -to u/Q -digits 6
exit
"""


@pytest.mark.parametrize("slew, load", [(0.27, 0.0137), (2.0, 0.0002)])
def test_lookup_matches_opensta(tmp_path, slew, load):
    # inside the grid, and beyond it on both axes
    liberty = ROOT / "lib" / "hapuf__tt_025C_1v80.lib"
    netlist = tmp_path / "one_flop.v"
    netlist.write_text("module one_flop (clk, d, q);\n input clk, d;\n output q;\n wire qn;\n"
                       " rcsff_1 u (.CLK(clk), .D(d), .Q(q), .Q_N(qn));\nendmodule\n")
    script = tmp_path / "dcalc.tcl"
    script.write_text(OPENSTA_SCRIPT.format(liberty=liberty, netlist=netlist, slew=slew, load=load))
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    # report_dcalc prints the rising Q's delay and slew, then the falling Q's
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("Table value")]
    assert len(values) == 4, result.stdout
    library = liberty_lookup.read(liberty)
    ours = [liberty_lookup.arc(library, "rcsff_1", "Q", "CLK", kind).lookup(slew, load)
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    assert ours == pytest.approx(values, abs=2e-6)


def test_missing_driver_arc(made_up):
    with pytest.raises(liberty_lookup.MissingArc, match="no cell rcdrv_a1_4"):
        liberty_lookup.arc(made_up, "rcdrv_a1_4", "X", "A", "cell_rise")
    with pytest.raises(liberty_lookup.MissingArc, match="no rise_transition"):
        liberty_lookup.arc(made_up, "rcsff_1", "Q", "CLK", "rise_transition")


@pytest.mark.parametrize("name", ["truncated.lib", "garbled.lib", "absent.lib"])
def test_broken_liberty_is_no_missing_arc(name):
    with pytest.raises(liberty_lookup.LibertyError) as caught:
        library = liberty_lookup.read(CASES / name)
        liberty_lookup.arc(library, "rcsff_1", "Q", "CLK", "cell_rise")
    assert not isinstance(caught.value, liberty_lookup.MissingArc)


# Bench figures

def test_clean_run(tmp_path):
    result, figures = run(write(tmp_path / "clock.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["reach_pct"] == pytest.approx(100.0, abs=1e-6)
    assert figures["captured"] == 16
    # rise 0.4 ns over 0.5 ns is worse than fall 0.45 ns over 0.6 ns
    assert figures["q_delay_ratio"] == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("share, passes", [(0.901, True), (0.899, False)])
def test_reach_at_the_limit(tmp_path, share, passes):
    result, figures = run(write(tmp_path / "clock.txt", {7: Flop(level=share * VCLK)}))
    assert result.returncode == 0, result.stderr
    assert figures["reach_pct"] == pytest.approx(100 * share, abs=1e-6)
    assert (figures["reach_pct"] >= limit("clock_drive_reach", "min")) == passes


@pytest.mark.parametrize("low", [0, 15])
def test_reach_takes_the_lowest_flop(tmp_path, low):
    flops = {0: Flop(level=0.95 * VCLK), 15: Flop(level=0.95 * VCLK)}
    flops[low] = Flop(level=0.93 * VCLK)
    _, figures = run(write(tmp_path / "clock.txt", flops))
    assert figures["reach_pct"] == pytest.approx(93.0, abs=1e-6)


def test_reach_reads_a_quarter_period_after_the_edge(tmp_path):
    # CLK takes 5 ns to its level, so it is halfway 2.5 ns after A's 50 % point
    _, figures = run(write(tmp_path / "clock.txt", {3: Flop(rise=5e-9)}))
    assert figures["reach_pct"] == pytest.approx(50.0, abs=0.1)


def test_one_missed_edge_is_past_the_capture_limit(tmp_path):
    result, figures = run(write(tmp_path / "clock.txt", {9: Flop(misses=(2,))}))
    assert result.returncode == 0, result.stderr
    assert figures["captured"] == 15
    assert figures["captured"] < limit("clock_drive_capture", "min")


@pytest.mark.parametrize("delay, passes", [(0.4995e-9, True), (0.5005e-9, False)])
def test_delay_ratio_at_the_limit(tmp_path, delay, passes):
    result, figures = run(write(tmp_path / "clock.txt", {4: Flop(delay_rise=delay)}))
    assert result.returncode == 0, result.stderr
    assert figures["q_delay_ratio"] == pytest.approx(delay / 0.5e-9, abs=1e-5)
    assert (figures["q_delay_ratio"] <= limit("clock_drive_delay", "max")) == passes


@pytest.mark.parametrize("slow", [1, 14])
def test_delay_ratio_takes_the_slowest_flop(tmp_path, slow):
    flops = {1: Flop(delay_fall=0.48e-9), 14: Flop(delay_fall=0.48e-9)}
    flops[slow] = Flop(delay_fall=0.54e-9)
    _, figures = run(write(tmp_path / "clock.txt", flops))
    assert figures["q_delay_ratio"] == pytest.approx(0.9, abs=1e-5)


def test_delay_ratio_takes_the_worse_sense(tmp_path):
    # fall 0.57 / 0.6 beats rise 0.4 / 0.5
    _, figures = run(write(tmp_path / "clock.txt", {6: Flop(delay_fall=0.57e-9)}))
    assert figures["q_delay_ratio"] == pytest.approx(0.95, abs=1e-5)


def test_missing_driver_arc_leaves_the_ratio_unprinted(tmp_path):
    # a library of the flop alone, from the writer's made-up test dict
    flop_only = tmp_path / "flop_only.lib"
    written = subprocess.run(["tclsh", str(ROOT / "char" / "liberty.tcl"), str(flop_only),
                              str(ROOT / "tests" / "cases" / "liberty" / "rcsff_1_tt_025C_1v80.dict")],
                             capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    result, figures = run(write(tmp_path / "clock.txt"), liberty=flop_only)
    assert result.returncode == 0, result.stderr
    assert "q_delay_ratio" not in figures
    assert "no cell rcdrv_a1_4" in result.stdout
    assert set(figures) == {"reach_pct", "captured", "a_to_q_rise_ns", "a_to_q_fall_ns"}
    assert figures["a_to_q_fall_ns"] == pytest.approx(0.45, abs=1e-4)


@pytest.mark.parametrize("name", ["truncated.lib", "garbled.lib", "absent.lib"])
def test_broken_liberty_fails_the_run(tmp_path, name):
    result, figures = run(write(tmp_path / "clock.txt"), liberty=CASES / name)
    assert result.returncode != 0
    assert "q_delay_ratio" not in figures


@pytest.mark.parametrize("name", ["columns.txt", "empty.txt", "absent.txt"])
def test_bad_waveforms_fail(name):
    result, figures = run(CASES / name)
    assert result.returncode != 0
    assert figures == {}


def test_garbled_and_truncated_waveforms_fail(tmp_path):
    lines = write(tmp_path / "clock.txt").read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:]) + "\n")
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:1500]) + "\n")
    for path in (garbled, short):
        result, figures = run(path)
        assert result.returncode != 0, path.name
        assert figures == {}


def test_deck_writes_the_columns_the_post_reads():
    deck = (ROOT / "benches" / "clock.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith("wrdata clock.txt"))
    assert ["time"] + line.split()[2:] == clock_delay.columns_wanted()
