"""The energy bench's integration and ratios, on currents made here and on one ngspice run of ideal loads."""
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import spiceinit

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "energy.py"
CASES = ROOT / "tests" / "cases" / "energy"
sys.path.insert(0, str(ROOT / "benches"))
import energy  # noqa: E402

VDD = 1.8
VCLK = 1.18
POINTS_PER_CYCLE = 200


def limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "hapuf.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)["max"]


def write(folder, rcsff_amps=10e-6, kit_amps=20e-6, rcsff_clk=6e-15, kit_clk=2e-15, swing=VCLK):
    """Constant supply currents (delivered, so negative in ngspice's sense) and a
    CLK meter that carries clk times swing as a square pulse on each rising edge."""
    for rate, period in energy.RATES.items():
        lines = [" ".join(energy.COLUMNS)]
        cycles = energy.FIRST_CYCLE + energy.CYCLES + 1
        for n in range(cycles * POINTS_PER_CYCLE + 1):
            t = n * period / POINTS_PER_CYCLE
            phase = (n % POINTS_PER_CYCLE) / POINTS_PER_CYCLE
            charging = 0.2 <= phase < 0.3
            level = swing if 0.3 <= phase < 0.7 else (swing * (phase - 0.2) / 0.1 if charging else 0.0)
            row = [t, -rcsff_amps, -kit_amps, VDD if 0.2 <= phase < 0.7 else 0.0,
                   rcsff_clk * swing / (0.1 * period) if charging else 0.0, level,
                   kit_clk * VDD / (0.1 * period) if charging else 0.0,
                   VDD * level / swing]
            lines.append(" ".join(f"{value:.12e}" for value in row))
        (folder / f"energy_{rate}.txt").write_text("\n".join(lines) + "\n")
    return folder


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--vdd", str(VDD)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


# Integration

def test_constant_current(tmp_path):
    result, figures = run(write(tmp_path))
    assert result.returncode == 0, result.stderr
    # 10 uA from 1.8 V over 10 ns and 100 ns
    assert figures["rcsff_fj_100mhz"] == pytest.approx(180.0, rel=1e-6)
    assert figures["rcsff_fj_10mhz"] == pytest.approx(1800.0, rel=1e-6)
    assert figures["dfxtp_fj_100mhz"] == pytest.approx(360.0, rel=1e-6)
    assert figures["ratio_100mhz"] == pytest.approx(0.5, rel=1e-6)
    assert figures["ratio_10mhz"] == pytest.approx(0.5, rel=1e-6)


def test_clock_capacitance_by_charge_over_swing(tmp_path):
    _, figures = run(write(tmp_path))
    assert figures["rcsff_clk_ff"] == pytest.approx(6.0, rel=1e-6)
    assert figures["dfxtp_clk_ff"] == pytest.approx(2.0, rel=1e-6)
    assert figures["clk_cap_ratio"] == pytest.approx(3.0, rel=1e-6)


def test_reversed_supply_current_fails(tmp_path):
    result, figures = run(write(tmp_path, rcsff_amps=-10e-6))
    assert result.returncode != 0
    assert "takes energy in" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("rcsff, kit, expected", [(10e-6, 20e-6, 0.5), (20e-6, 10e-6, 2.0)])
def test_energy_ratio_in_both_orders(tmp_path, rcsff, kit, expected):
    _, figures = run(write(tmp_path, rcsff_amps=rcsff, kit_amps=kit))
    assert figures["ratio_100mhz"] == pytest.approx(expected, rel=1e-6)
    assert figures["ratio_10mhz"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("rcsff, kit, expected", [(6e-15, 2e-15, 3.0), (2e-15, 6e-15, 1 / 3)])
def test_capacitance_ratio_in_both_orders(tmp_path, rcsff, kit, expected):
    _, figures = run(write(tmp_path, rcsff_clk=rcsff, kit_clk=kit))
    assert figures["clk_cap_ratio"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_ratio_at_the_limit(tmp_path, share, passes):
    _, figures = run(write(tmp_path, rcsff_amps=share * 20e-6, kit_amps=20e-6))
    for row, name in (("clock_energy_100mhz", "ratio_100mhz"), ("clock_energy_10mhz", "ratio_10mhz")):
        assert figures[name] == pytest.approx(share, rel=1e-6)
        assert (figures[name] <= limit(row)) == passes


@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_capacitance_ratio_at_the_limit(tmp_path, share, passes):
    _, figures = run(write(tmp_path, rcsff_clk=share * 2e-15, kit_clk=2e-15))
    assert figures["clk_cap_ratio"] == pytest.approx(share, rel=1e-6)
    assert (figures["clk_cap_ratio"] <= limit("clock_cap")) == passes


def test_clock_that_does_not_rise_fails(tmp_path):
    result, _ = run(write(tmp_path, swing=0.05))
    assert result.returncode != 0
    assert "rises by" in result.stderr


# Broken inputs

def test_missing_rate_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "energy_10mhz.txt").unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("damage", ["garbled", "short", "columns", "empty", "nan"])
def test_damaged_waveforms_fail(tmp_path, damage):
    write(tmp_path)
    path = tmp_path / "energy_100mhz.txt"
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[300] = lines[300].replace("e", "x", 1)
    elif damage == "short":
        lines = lines[:energy.CYCLES * POINTS_PER_CYCLE]
    elif damage == "columns":
        lines[0] = lines[0].replace("i(vkit)", "i(vbuf)")
    elif damage == "empty":
        lines = []
    else:
        lines[300] = " ".join(lines[300].split()[:2] + ["nan"] + lines[300].split()[3:])
    path.write_text("\n".join(lines) + "\n" if lines else "")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_deck_writes_the_columns_the_post_reads():
    deck = (ROOT / "benches" / "energy.sp").read_text()
    written = [line.split() for line in deck.splitlines() if line.startswith("wrdata ")]
    assert [line[1] for line in written] == [f"energy_{rate}.txt" for rate in energy.RATES]
    for line in written:
        assert ["time"] + line[2:] == energy.COLUMNS


# Hand value on ngspice's own output

def test_ideal_loads_against_c_vdd_vclk(tmp_path):
    # 100 fF charged to vclk from VRC draws C VDD vclk = 212.4 fJ a cycle, and
    # to VDD from VKIT C VDD^2 = 324 fJ. 5 % catches a half or a double.
    shutil.copy(CASES / "charge.sp", tmp_path)
    spiceinit.write(tmp_path)
    spice = subprocess.run(["ngspice", "-b", "charge.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert spice.returncode == 0, spice.stdout[-2000:]
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    for rate in energy.RATES:
        assert figures[f"rcsff_fj_{rate}"] == pytest.approx(100e-15 * VDD * VCLK * 1e15, rel=0.05)
        assert figures[f"dfxtp_fj_{rate}"] == pytest.approx(100e-15 * VDD * VDD * 1e15, rel=0.05)
        assert figures[f"ratio_{rate}"] == pytest.approx(VCLK / VDD, rel=0.05)
    assert figures["rcsff_clk_ff"] == pytest.approx(100.0, rel=0.05)
    assert figures["clk_cap_ratio"] == pytest.approx(1.0, rel=0.05)
