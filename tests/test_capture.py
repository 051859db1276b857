"""The capture bench's measurement on waveforms drawn by hand in the shape its deck writes."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "capture.py"
CASES = ROOT / "tests" / "cases" / "capture"
sys.path.insert(0, str(ROOT / "benches"))
import capture  # noqa: E402

VDD = 1.8
VCHAR = 0.96
STEP = 0.05e-9
STOP = 51e-9
# CLK level and D of each pulse, as benches/capture_deck.tcl writes them
PULSES = [("vchar", 0), ("vchar", 1), ("vchar", 0), ("vlow", 1), ("vlow", 0)]


def grid():
    return [i * STEP for i in range(int(round(STOP / STEP)) + 1)]


def ramp(t, start, width, low, high):
    if t <= start:
        return low
    if t >= start + width:
        return high
    return low + (high - low) * (t - start) / width


def clock(t, pulses=PULSES, vchar=VCHAR):
    for k, (level, _) in enumerate(pulses):
        start = 2e-9 + k * 10e-9
        if start <= t <= start + 5e-9:
            peak = vchar if level == "vchar" else vchar - 0.04
            return min(ramp(t, start, 0.1e-9, 0, peak), ramp(t, start + 4.9e-9, 0.1e-9, peak, 0))
    return 0.0


def data(t, pulses=PULSES):
    value = pulses[0][1] * VDD
    for k in range(1, len(pulses)):
        change = 2e-9 + k * 10e-9 - 1e-9
        if t >= change:
            value = ramp(t, change, 0.1e-9, pulses[k - 1][1] * VDD, pulses[k][1] * VDD)
    return value


def flop(delays, pulses=PULSES, start=0.0, ends=None):
    """Q of one flop: after pulse k's 50 % point it ramps over 100 ps, centred
    delays[k] later, to D's rail, or stays where it is where delays[k] is None.
    ends optionally gives the rail share it reaches at each pulse."""
    def q(t):
        value = start
        for k, (_, bit) in enumerate(pulses):
            middle = 2e-9 + k * 10e-9 + 0.05e-9
            if delays[k] is None:
                continue
            target = bit * VDD if ends is None else ends[k] * VDD
            centre = middle + delays[k]
            if t >= centre - 0.05e-9:
                value = ramp(t, centre - 0.05e-9, 0.1e-9, value, target)
        return value
    return q


def write(path, flops, pulses=PULSES, vchar=VCHAR):
    names = ["time", "v(clk)", "v(d)"] + [f"v(q{i})" for i in range(len(flops))]
    lines = [" ".join(names)]
    for t in grid():
        row = [t, clock(t, pulses, vchar), data(t, pulses)] + [q(t) for q in flops]
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(path, instances, vchar=VCHAR):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--vdd", str(VDD),
                             "--vchar", str(vchar), "--instances", str(instances)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


RISES = [1.0e-9, 1.2e-9, 1.4e-9]
FALLS = [0.8e-9, 0.9e-9, 1.3e-9]


def good(i):
    return flop([0.5e-9, RISES[i], FALLS[i], 1.1e-9, 1.1e-9])


def test_statistic_by_hand(tmp_path):
    # rise: mean 1.2 ns, sigma 0.2 ns, so 1.2 + 4.5 * 0.2 = 2.1 ns
    # fall: mean 1.0 ns, sigma sqrt((0.04 + 0.01 + 0.09) / 2) = 0.26458 ns,
    #       so 1.0 + 4.5 * 0.26458 = 2.19059 ns, the larger, over the worst 1.4 ns
    result, figures = measure(write(tmp_path / "w.txt", [good(i) for i in range(3)]), 3)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == 0
    assert figures["q_delay_worst_ns"] == pytest.approx(1.4, abs=1e-4)
    assert figures["q_delay_mean_rise_ns"] == pytest.approx(1.2, abs=1e-4)
    assert figures["q_delay_sigma_rise_ns"] == pytest.approx(0.2, abs=1e-4)
    assert figures["q_delay_sigma_fall_ns"] == pytest.approx(math.sqrt(0.07), abs=1e-4)
    assert figures["q_delay_ns"] == pytest.approx(2.19059, abs=1e-4)


def test_worst_wins_over_a_narrow_spread(tmp_path):
    # Two flops at 1.0 ns and one at 3.0 ns: the mean plus 4.5 sigma (1.667 + 5.196)
    # is larger than the worst, so the figure is 6.863 ns.
    flops = [flop([0.5e-9, d, 1.0e-9, 1.0e-9, 1.0e-9]) for d in (1.0e-9, 1.0e-9, 3.0e-9)]
    result, figures = measure(write(tmp_path / "w.txt", flops), 3)
    assert result.returncode == 0, result.stderr
    assert figures["q_delay_ns"] == pytest.approx(5 / 3 + 4.5 * math.sqrt(4 / 3), abs=1e-3)


def test_order_of_instances_does_not_matter(tmp_path):
    forward = measure(write(tmp_path / "f.txt", [good(i) for i in range(3)]), 3)[1]
    backward = measure(write(tmp_path / "b.txt", [good(i) for i in reversed(range(3))]), 3)[1]
    assert forward == backward


def test_stuck_flop_fails_and_fails_the_delay(tmp_path):
    flops = [good(0), good(1), flop([None] * 5)]
    result, figures = measure(write(tmp_path / "w.txt", flops), 3)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == 1
    assert "q2" in result.stdout
    # the flop that never moves counts with its whole window, never as 0
    assert figures["q_delay_worst_ns"] >= 8.9
    assert figures["q_delay_ns"] > 2.5


def test_flop_that_takes_only_one_value_fails(tmp_path):
    one_value = flop([0.5e-9, 1.0e-9, None, None, None])
    result, figures = measure(write(tmp_path / "w.txt", [good(0), good(1), one_value]), 3)
    assert figures["failures"] == 1
    assert figures["q_delay_ns"] > 2.5


def test_miss_at_the_low_level_counts_but_is_not_timed(tmp_path):
    misses_low = flop([0.5e-9, 1.0e-9, 1.0e-9, None, None])
    result, figures = measure(write(tmp_path / "w.txt", [good(0), good(1), misses_low]), 3)
    assert figures["failures"] == 1
    assert figures["q_delay_worst_ns"] == pytest.approx(1.2, abs=1e-4)


@pytest.mark.parametrize("share, failures", [(0.91, 0), (0.89, 1)])
def test_end_level_just_inside_and_past_the_rail_band(tmp_path, share, failures):
    ends = [0, share, 0, 1, 0]
    partial = flop([0.5e-9, 1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9], ends=ends)
    result, figures = measure(write(tmp_path / "w.txt", [good(0), good(1), partial]), 3)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == failures


@pytest.mark.parametrize("offset, code", [(0.004, 0), (0.006, 2), (-0.006, 2)])
def test_clock_level_just_inside_and_past_its_tolerance(tmp_path, offset, code):
    path = write(tmp_path / "w.txt", [good(i) for i in range(3)], vchar=VCHAR + offset)
    result, _ = measure(path, 3)
    assert result.returncode == code, result.stderr


def test_data_that_does_not_toggle_fails(tmp_path):
    pulses = [("vchar", 0), ("vchar", 1), ("vchar", 1), ("vlow", 0), ("vlow", 1)]
    flops = [flop([0.5e-9, 1e-9, None, 1e-9, 1e-9], pulses=pulses) for _ in range(2)]
    result, _ = measure(write(tmp_path / "w.txt", flops, pulses=pulses), 2)
    assert result.returncode == 2
    assert "does not change" in result.stderr


def test_wrong_instance_count_fails(tmp_path):
    result, _ = measure(write(tmp_path / "w.txt", [good(i) for i in range(3)]), 4)
    assert result.returncode == 2
    assert "columns" in result.stderr


def test_record_cut_while_clock_is_high_fails(tmp_path):
    path = write(tmp_path / "w.txt", [good(i) for i in range(3)])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(44e-9 / STEP)]) + "\n")
    result, _ = measure(path, 3)
    assert result.returncode == 2
    assert "CLK is high" in result.stderr


@pytest.mark.parametrize("cut_ns, code", [(50.95, 0), (50.9, 2), (48.0, 2)])
def test_record_cut_after_the_last_pulse(tmp_path, cut_ns, code):
    # The last window closes 0.1 ns before 51.05 ns, where the next D change
    # would cross half VDD.
    path = write(tmp_path / "w.txt", [good(i) for i in range(3)])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(round(cut_ns * 1e-9 / STEP)) + 2]) + "\n")
    result, _ = measure(path, 3)
    assert result.returncode == code, result.stderr
    if code:
        assert "before the last pulse's window closes" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "not a number"),
    ("truncated.txt", "values, not"),
    ("empty.txt", "empty"),
    ("absent.txt", "cannot read"),
])
def test_unreadable_output_fails(case, message):
    result, figures = measure(CASES / case, 2)
    assert result.returncode == 2
    assert message in result.stderr
    assert figures == {}


def test_module_refuses_single_instance_sigma():
    with pytest.raises(capture.CaptureError):
        capture.mean_sigma([1.0])


def test_generator_writes_64_flops_by_default():
    result = subprocess.run(["tclsh", "benches/capture_deck.tcl"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sum(line.startswith("XF") for line in result.stdout.splitlines()) == 64


@pytest.mark.parametrize("count", ["1", "many"])
def test_generator_refuses_bad_instance_count(count):
    result = subprocess.run(["tclsh", "benches/capture_deck.tcl", count], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "INSTANCES" in result.stderr


def test_record_that_starts_with_clock_high_fails(tmp_path):
    path = write(tmp_path / "w.txt", [good(i) for i in range(3)])
    lines = path.read_text().splitlines()
    start = int(round(2.1e-9 / STEP)) + 1
    path.write_text("\n".join([lines[0]] + lines[start:]) + "\n")
    result, _ = measure(path, 3)
    assert result.returncode == 2
    assert "capture:" in result.stderr and "Traceback" not in result.stderr
