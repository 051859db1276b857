"""The dflip bench's measurement on waveforms drawn by hand in the shape its deck writes."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dflip.py"
DECK = ROOT / "benches" / "dflip.sp"
CASES = ROOT / "tests" / "cases" / "dflip"
sys.path.insert(0, str(ROOT / "benches"))
import dflip  # noqa: E402

VDD = 1.8
VCHAR = 1.06
EDGE = 12.05e-9
SEPARATION = 12.12e-9
FINE = 10e-12
COARSE = 20e-9


def limit():
    rows = tomllib.loads((ROOT / "signoff" / "hapuf.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == "dflip_hold")["max"]


def ramp(t, start, width, low, high):
    if t <= start:
        return low
    if t >= start + width:
        return high
    return low + (high - low) * (t - start) / width


def bump(t, centre, half, height):
    return max(0.0, height * (1 - abs(t - centre) / half))


class Instance:
    """One flop's D, P, PB and Q. The low node falls from 12.1 ns to 12.3 ns,
    so P and PB separate by 10 % of VDD at 12.12 ns, and Q crosses 90 % of
    its swing at 12.38 ns, which is the judging moment."""

    def __init__(self, value, flip_delay=200e-12, q_end=1.0, node_end=0.0, decides=None, flips=True,
                 held_before=False, precharge=1.0):
        self.value = value
        self.held_before = held_before
        self.precharge = precharge
        self.flip = SEPARATION + flip_delay
        self.q_end = q_end
        self.node_end = node_end
        self.decides = value if decides is None else decides
        self.flips = flips
        self.q_bumps = []
        self.node_bumps = []

    def d(self, t):
        before, after = (1 - self.value) * VDD, self.value * VDD
        level = ramp(t, 9e-9, 0.1e-9, before, after)
        if self.flips:
            level = ramp(t, self.flip - 50e-12, 100e-12, level, before)
        return level

    def low_node(self, t):
        level = max(ramp(t, 12.1e-9, 0.2e-9, self.precharge * VDD, 0.0), self.node_end * VDD)
        return level + sum(bump(t, *shape) * VDD for shape in self.node_bumps)

    def nodes(self, t):
        low, high = self.low_node(t), VDD
        return (low, high) if self.decides else (high, low)

    def q(self, t):
        rail = self.value * VDD
        start = (self.value if self.held_before else 1 - self.value) * VDD
        level = ramp(t, 12.2e-9, 0.2e-9, start, start + (rail - start) * self.q_end)
        toward = -1 if self.value else 1
        return level + toward * sum(bump(t, *shape) * VDD for shape in self.q_bumps)

    def row(self, t):
        p, pb = self.nodes(t)
        return [self.d(t), p, pb, self.q(t)]


def clock(t, level=VCHAR, falls_at=None):
    value = min(ramp(t, 2e-9, 0.1e-9, 0, level), ramp(t, 6.9e-9, 0.1e-9, level, 0)) if t < 12e-9 else \
        ramp(t, 12e-9, 0.1e-9, 0, level)
    if falls_at is not None:
        value = ramp(t, falls_at, 0.1e-9, value, 0) if t >= falls_at else value
    return value


def grid(hold=20.1e-6):
    times = [i * FINE for i in range(int(round(25e-9 / FINE)) + 1)]
    t = 40e-9
    while t <= SEPARATION + 250e-12 + hold:
        times.append(t)
        t += COARSE
    return times


def write(path, one=None, zero=None, hold=20.1e-6, clock_level=VCHAR, clock_falls_at=None):
    one = one or Instance(1)
    zero = zero or Instance(0)
    lines = [" ".join(dflip.COLUMNS)]
    for t in grid(hold):
        row = [t, clock(t, clock_level, clock_falls_at)] + one.row(t) + zero.row(t)
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(path, vdd=VDD, vchar=VCHAR):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--vdd", str(vdd), "--vchar", str(vchar)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def with_bump(value, kind, height, centre=5e-6, half=1e-6):
    instance = Instance(value)
    getattr(instance, f"{kind}_bumps").append((centre, half, height / 100))
    return instance


def pair(*instances):
    found = {instance.value: instance for instance in instances}
    return {"one": found.get(1), "zero": found.get(0)}


# Clean waveforms

def test_clean_hold_reads_near_zero(tmp_path):
    result, figures = measure(write(tmp_path / "w.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["q_disturb_pct"] == pytest.approx(0, abs=1e-6)
    for value in (1, 0):
        assert figures[f"value{value}_separation_ns"] == pytest.approx(0.07, abs=1e-4)
        assert figures[f"value{value}_judged_from_ns"] == pytest.approx(0.33, abs=1e-4)


# Limit

@pytest.mark.parametrize("kind", ["q", "node"])
@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("offset, passes", [(-0.1, True), (0.1, False)])
def test_excursion_just_inside_and_past_the_limit(tmp_path, kind, value, offset, passes):
    height = limit() + offset
    result, figures = measure(write(tmp_path / "w.txt", **pair(with_bump(value, kind, height))))
    assert result.returncode == 0, result.stderr
    assert figures["q_disturb_pct"] == pytest.approx(height, abs=1e-6)
    assert (figures["q_disturb_pct"] <= limit()) == passes


# Worst of Q and the low node, and of the two values

@pytest.mark.parametrize("first, second", [
    ((1, "q", 7.0), (1, "node", 3.0)),
    ((1, "node", 7.0), (1, "q", 3.0)),
    ((0, "q", 7.0), (0, "node", 3.0)),
    ((0, "node", 7.0), (0, "q", 3.0)),
])
def test_worst_of_q_and_node_in_both_orders(tmp_path, first, second):
    instance = Instance(first[0])
    for value, kind, height in (first, second):
        getattr(instance, f"{kind}_bumps").append((5e-6 if kind == "q" else 9e-6, 1e-6, height / 100))
    result, figures = measure(write(tmp_path / "w.txt", **pair(instance)))
    assert result.returncode == 0, result.stderr
    assert figures["q_disturb_pct"] == pytest.approx(7.0, abs=1e-6)
    assert figures[f"value{first[0]}_{first[1]}_pct"] == pytest.approx(7.0, abs=1e-6)
    assert figures[f"value{first[0]}_{second[1]}_pct"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("worse", [1, 0])
def test_worst_of_the_two_values_in_both_orders(tmp_path, worse):
    instances = [with_bump(worse, "node", 8.0), with_bump(1 - worse, "node", 4.0)]
    result, figures = measure(write(tmp_path / "w.txt", **pair(*instances)))
    assert result.returncode == 0, result.stderr
    assert figures["q_disturb_pct"] == pytest.approx(8.0, abs=1e-6)
    assert figures[f"value{1 - worse}_node_pct"] == pytest.approx(4.0, abs=1e-6)


# Judging moment

def test_node_bump_before_the_judging_moment_is_left_out(tmp_path):
    # The low node is below 10 % from 12.28 ns, Q crosses 90 % at 12.38 ns.
    instance = with_bump(1, "node", 30.0, centre=12.34e-9, half=20e-12)
    result, figures = measure(write(tmp_path / "w.txt", **pair(instance)))
    assert result.returncode == 0, result.stderr
    assert figures["q_disturb_pct"] == pytest.approx(0, abs=1e-6)


def test_node_bump_after_the_judging_moment_counts(tmp_path):
    instance = with_bump(1, "node", 30.0, centre=12.44e-9, half=20e-12)
    result, figures = measure(write(tmp_path / "w.txt", **pair(instance)))
    assert result.returncode == 0, result.stderr
    assert figures["q_disturb_pct"] == pytest.approx(30.0, abs=1e-6)


def test_node_that_settles_above_ground_reads_its_level(tmp_path):
    # A node that settles at 6 % reads 6 %, while Q's figure is a move back
    # from the closest it came to its rail, so a Q that settles at 94 % reads 0.
    instance = Instance(1, node_end=0.06, q_end=0.94)
    result, figures = measure(write(tmp_path / "w.txt", **pair(instance)))
    assert result.returncode == 0, result.stderr
    assert figures["value1_node_pct"] == pytest.approx(6.0, abs=1e-6)
    assert figures["value1_q_pct"] == pytest.approx(0, abs=1e-6)


def test_whole_flip_of_the_latch_reads_about_vdd(tmp_path):
    instance = Instance(0)
    instance.node_bumps.append((15e-6, 6e-6, 1.0))
    instance.q_bumps.append((15.5e-6, 6e-6, 1.0))
    result, figures = measure(write(tmp_path / "w.txt", **pair(instance)))
    assert result.returncode == 0, result.stderr
    assert figures["q_disturb_pct"] == pytest.approx(100, abs=1e-6)


# Flip placement and hold

@pytest.mark.parametrize("delay, code", [(201.5e-12, 0), (198.5e-12, 0), (202.5e-12, 2), (197.5e-12, 2)])
def test_flip_just_inside_and_past_its_tolerance(tmp_path, delay, code):
    result, _ = measure(write(tmp_path / "w.txt", one=Instance(1, flip_delay=delay)))
    assert result.returncode == code, result.stderr


def test_record_just_short_of_20_us_after_the_flip_fails(tmp_path):
    result, _ = measure(write(tmp_path / "w.txt", hold=19.99e-6))
    assert result.returncode == 2
    assert "after D flips" in result.stderr


def test_clock_that_falls_during_the_hold_fails(tmp_path):
    result, _ = measure(write(tmp_path / "w.txt", clock_falls_at=10e-6))
    assert result.returncode == 2
    assert "CLK falls" in result.stderr


@pytest.mark.parametrize("offset, code", [(0.004, 0), (0.006, 2)])
def test_clock_level_just_inside_and_past_its_tolerance(tmp_path, offset, code):
    result, _ = measure(write(tmp_path / "w.txt"), vchar=VCHAR + offset)
    assert result.returncode == code, result.stderr


# A flop that never settles

@pytest.mark.parametrize("instance, figure", [
    (Instance(1, q_end=0.85), 15.0),
    (Instance(0, q_end=0.85), 15.0),
    (Instance(1, node_end=0.101), 10.1),
    (Instance(0, node_end=0.101), 10.1),
])
def test_flop_that_never_settles_reads_its_distance_at_the_end(tmp_path, instance, figure):
    result, figures = measure(write(tmp_path / "w.txt", **pair(instance)))
    assert result.returncode == 0, result.stderr
    assert "never" in result.stderr
    assert figures["q_disturb_pct"] == pytest.approx(figure, abs=1e-6)
    assert figures["q_disturb_pct"] > limit()


def test_node_that_settles_just_inside_the_band_is_judged(tmp_path):
    result, figures = measure(write(tmp_path / "w.txt", **pair(Instance(1, node_end=0.099))))
    assert result.returncode == 0, result.stderr
    assert figures["value1_node_pct"] == pytest.approx(9.9, abs=1e-6)
    assert "value1_judged_from_ns" in figures


# Failed measurements

@pytest.mark.parametrize("instance, message", [
    (Instance(1, decides=0), "decides for 0"),
    (Instance(0, decides=1), "decides for 1"),
    (Instance(0, flips=False), "exactly once"),
    (Instance(1, held_before=True), "Q does not hold 0"),
    (Instance(0, held_before=True), "Q does not hold 1"),
    (Instance(1, precharge=0.85), "not precharged"),
])
def test_failed_measurement_fails_and_prints_no_figure(tmp_path, instance, message):
    result, figures = measure(write(tmp_path / "w.txt", **pair(instance)))
    assert result.returncode == 2
    assert message in result.stderr
    assert figures == {}


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "not a number"),
    ("truncated.txt", "values, not"),
    ("columns.txt", "columns are"),
    ("empty.txt", "empty"),
    ("absent.txt", "cannot read"),
])
def test_unreadable_output_fails(case, message):
    result, figures = measure(CASES / case)
    assert result.returncode == 2
    assert message in result.stderr
    assert figures == {}


def test_missing_supply_level_fails(tmp_path):
    path = write(tmp_path / "w.txt")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
    assert "VDD and vchar are needed" in result.stderr


# Deck

def test_deck_writes_the_columns_the_measurement_reads():
    line = next(line for line in DECK.read_text().splitlines() if line.startswith("wrdata "))
    assert ["time"] + line.split()[2:] == dflip.COLUMNS


def test_deck_places_the_flip_200_ps_after_separation():
    text = DECK.read_text()
    for value in (1, 0):
        assert re.search(rf"^let from{value} = sep{value} \+ 150p$", text, re.MULTILINE)
        assert re.search(rf"^let to{value} = sep{value} \+ 250p$", text, re.MULTILINE)
    assert dflip.FLIP_DELAY == 200e-12
