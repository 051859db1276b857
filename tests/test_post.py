"""The helpers that the bench posts share, on waveforms and settings made up here."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import capture  # noqa: E402
import clock_delay  # noqa: E402
import dflip  # noqa: E402
import energy  # noqa: E402
import leak  # noqa: E402
import post  # noqa: E402

# One pulse: rises through 0.5 at 1.5, falls through it at 3.5
TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
PULSE = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
# Two pulses: rises through 0.5 at 0.5 and 2.5
TWICE = [0.0, 1.0, 0.0, 1.0, 0.0, 0.0]


class BenchError(Exception):
    pass


# Crossings

def test_rising_and_falling_differ():
    assert post.crossings(TIME, PULSE, 0.5, rising=True) == [1.5]
    assert post.crossings(TIME, PULSE, 0.5, rising=False) == [3.5]
    assert post.crossing(TIME, PULSE, 0.5, 0.0, 5.0, True) == 1.5
    assert post.crossing(TIME, PULSE, 0.5, 0.0, 5.0, False) == 3.5


def test_crossing_is_interpolated_between_samples():
    assert post.crossings(TIME, PULSE, 0.25, rising=True) == [pytest.approx(1.25)]
    assert post.crossings(TIME, PULSE, 0.25, rising=False) == [pytest.approx(3.75)]


def test_crossing_on_a_sample_counts_once():
    assert post.crossings([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5, rising=True) == [1.0]


@pytest.mark.parametrize("start, found", [(1.5 - 1e-9, [1.5]), (1.5 + 1e-9, [])])
def test_crossing_just_inside_and_past_the_start(start, found):
    assert post.crossings(TIME, PULSE, 0.5, start, rising=True) == found


@pytest.mark.parametrize("stop, found", [(1.5 + 1e-9, 1.5), (1.5 - 1e-9, None)])
def test_crossing_just_inside_and_past_the_stop(stop, found):
    assert post.crossing(TIME, PULSE, 0.5, 0.0, stop, True) == found


def test_first_and_last_crossing_in_a_window():
    assert post.crossings(TIME, TWICE, 0.5, rising=True) == [0.5, 2.5]
    assert post.crossing(TIME, TWICE, 0.5, 0.0, 5.0, True) == 0.5
    assert post.crossing(TIME, TWICE, 0.5, 0.0, 5.0, True, last=True) == 2.5
    assert post.crossing(TIME, TWICE, 0.5, 1.0, 5.0, True) == 2.5
    assert post.crossing(TIME, TWICE, 0.5, 0.0, 2.0, True, last=True) == 0.5


def test_no_crossing_is_none():
    assert post.crossings(TIME, PULSE, 1.5, rising=True) == []
    assert post.crossing(TIME, PULSE, 1.5, 0.0, 5.0, True) is None
    assert post.crossing(TIME, PULSE, 1.5, 0.0, 5.0, True, last=True) is None


# Values

def test_value_between_samples_and_at_the_ends():
    assert post.value_at(TIME, PULSE, 1.25, BenchError) == pytest.approx(0.25)
    assert post.value_at(TIME, PULSE, 0.0, BenchError) == 0.0
    assert post.value_at(TIME, PULSE, 5.0, BenchError) == 0.0


@pytest.mark.parametrize("at", [5.0 + 1e-9, -1e-9])
def test_value_outside_the_record_fails(at):
    with pytest.raises(BenchError, match="no sample at"):
        post.value_at(TIME, PULSE, at, BenchError)


@pytest.mark.parametrize("module, error", [
    (capture, capture.CaptureError),
    (dflip, dflip.DflipError),
    (clock_delay, clock_delay.ClockError),
    (leak, leak.LeakError),
    (energy, energy.EnergyError),
])
def test_each_post_fails_with_its_own_error(module, error):
    assert module.value_at(TIME, PULSE, 2.5) == 1.0
    with pytest.raises(error, match="no sample at"):
        module.value_at(TIME, PULSE, 5.000000001)


# Corner values

def test_missing_environment_volts_is_none(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.environment_volts("SIGNOFF_VDD", BenchError) is None


@pytest.mark.parametrize("text", ["1.8V", "", "one"])
def test_garbled_environment_volts_fail(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(BenchError, match=f"SIGNOFF_VDD is '{text}', not a voltage"):
        post.environment_volts("SIGNOFF_VDD", BenchError)


def test_option_wins_over_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VCLK", "1.18")

    class Args:
        vclk = 1.1

    assert post.volts(Args, "vclk", BenchError) == 1.1
    Args.vclk = None
    assert post.volts(Args, "vclk", BenchError) == 1.18


# Command line

def reporting(seen, fault=None):
    def report(args, path, vdd, level):
        seen.append((path, vdd, level))
        if fault:
            raise fault
        post.print_figures({"count": 3, "delay_ns": 0.123456789})
    return report


def run(argv, report):
    return post.run(argv, "Made-up post.", report, tool="made", error=BenchError, record="made.txt", clock="vclk")


def test_run_prints_the_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCLK", "1.18")
    seen = []
    assert run([], reporting(seen)) == 0
    assert seen == [("/run/made.txt", 1.8, 1.18)]
    assert capsys.readouterr().out == "count = 3\ndelay_ns = 0.123457\n"
    assert run(["w.txt", "--vclk", "1.1"], reporting(seen)) == 0
    assert seen[-1] == ("w.txt", 1.8, 1.1)


@pytest.mark.parametrize("variable", ["SIGNOFF_VDD", "SIGNOFF_VCLK"])
def test_run_without_a_level_fails(monkeypatch, capsys, variable):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCLK", "1.18")
    monkeypatch.delenv(variable)
    seen = []
    assert run([], reporting(seen)) == 2
    assert not seen
    assert capsys.readouterr().err == "made: VDD and vclk are needed (--vdd, --vclk or signoff's environment)\n"


def test_run_reports_a_fault_of_its_own_class(monkeypatch, capsys):
    assert run(["w.txt", "--vdd", "1.8", "--vclk", "1.1"], reporting([], BenchError("bad record"))) == 2
    assert capsys.readouterr() == ("", "made: bad record\n")


def test_run_does_not_swallow_another_fault():
    with pytest.raises(ValueError):
        run(["w.txt", "--vdd", "1.8", "--vclk", "1.1"], reporting([], ValueError("a bug")))
