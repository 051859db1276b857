"""The routed block's shortest period against rcsff_1's Liberty pulse width, by hand."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import liberty_lookup  # noqa: E402

BLOCK = ROOT / "build" / "block"
CORNERS = ["tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60"]


def pulse_width_check(text):
    """Pin, open and close clock latency and required low width of the
    pulse-width report, and the shortest period of the summary line."""
    section = text[text.index("Check: sequential_clock_pulse_width"):]
    pin = re.search(r"^Pin: (\S+)", text[:text.index("Check: sequential_clock_pulse_width")], re.M).group(1)
    latencies = [float(value) for value in
                 re.findall(r"^\s+([\d.]+)\s+[\d.]+\s+clock network delay \(propagated\)", section, re.M)]
    required = float(re.search(r"([\d.]+)\s+required pulse width \(low\)", section).group(1))
    period = float(re.search(r"shortest period ([\d.]+) ns", text).group(1))
    slews = {name: float(fall) for name, fall in re.findall(r"^clk_slew (\S+) fall ([\d.]+)", text, re.M)}
    assert len(latencies) == 2, "the pulse-width report has no open and close latency"
    return pin, latencies[0], latencies[1], required, period, slews


def low_pulse_width(corner, slew):
    library = liberty_lookup.read(ROOT / "lib" / f"hapuf__{corner}.lib")
    pin = library.child("cell", "rcsff_1").child("pin", "CLK")
    for timing in pin.children("timing"):
        if timing.attributes.get("timing_type") == "min_pulse_width":
            table = timing.children("fall_constraint")[0]
            index = liberty_lookup.numbers(" ".join(table.attributes["index_1"]), "index_1")
            values = liberty_lookup.numbers(" ".join(table.attributes["values"]), "values")
            i, share = liberty_lookup.axis_share(index, slew)
            return values[i] + share * (values[i + 1] - values[i])
    raise AssertionError(f"rcsff_1/CLK has no min_pulse_width arc in {corner}")


@pytest.mark.parametrize("corner", CORNERS)
def test_shortest_period_is_twice_the_low_pulse_width(corner):
    log = BLOCK / f"sta_{corner}.log"
    assert log.exists(), f"{log} is missing: make block runs OpenSTA before the tests"
    pin, open_latency, close_latency, required, period, slews = pulse_width_check(log.read_text())

    # The low pulse is indexed by the falling CLK slew at the pin.
    assert abs(required - low_pulse_width(corner, slews[pin])) < 0.0015

    # At the shortest period the low phase at the pin just meets it.
    assert abs(period - 2 * (required + open_latency - close_latency)) < 0.003


def test_rise_slew_would_not_match():
    text = (BLOCK / "sta_tt_025C_1v80.log").read_text()
    pin, _, _, required, _, _ = pulse_width_check(text)
    rise = float(re.search(rf"^clk_slew {re.escape(pin)} fall [\d.]+ rise ([\d.]+)", text, re.M).group(1))
    assert abs(required - low_pulse_width("tt_025C_1v80", rise)) > 0.01


def run_sta(results):
    return subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "block" / "sta.tcl")], cwd=ROOT,
                          env={"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"],
                               "CORNER": "tt_025C_1v80", "RESULTS": str(results)},
                          capture_output=True, text=True)


def test_missing_spef_fails(tmp_path):
    for name in ("6_final.v", "6_final.sdc"):
        shutil.copy(BLOCK / "results" / name, tmp_path)
    run = run_sta(tmp_path)
    assert run.returncode != 0
    assert "FAIL tt_025C_1v80: no" in run.stdout


def test_truncated_netlist_fails(tmp_path):
    for name in ("6_final.sdc", "6_final.spef"):
        shutil.copy(BLOCK / "results" / name, tmp_path)
    text = (BLOCK / "results" / "6_final.v").read_text()
    (tmp_path / "6_final.v").write_text(text[:len(text) // 2])
    run = run_sta(tmp_path)
    assert run.returncode != 0
    assert "shortest period" not in run.stdout
