"""Cell footprint from the LEF against the area row's 20.02 um2 (dfxtp_1's)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lefsize"
sys.path.insert(0, str(ROOT / "studies"))
import lefsize  # noqa: E402

DFXTP_1_AREA = 20.02


def run(lef, limit=DFXTP_1_AREA, cell="rcsff_1"):
    return subprocess.run([sys.executable, str(ROOT / "studies" / "lefsize.py"), str(lef), cell,
                           "--max-area", str(limit)], capture_output=True, text=True)


def test_rcsff_1_within_dfxtp_1_area():
    result = run(ROOT / "lef" / "rcsff_1.lef")
    assert result.returncode == 0, result.stderr
    assert "16 sites" in result.stdout


def test_rcsff_1_footprint_agrees_with_hand_figure():
    width, height = lefsize.macro_size((ROOT / "lef" / "rcsff_1.lef").read_text(), "rcsff_1")
    assert (width, height) == (7.36, 2.72)
    assert lefsize.judge(width, height, DFXTP_1_AREA)[0] == pytest.approx(16 * 0.46 * 2.72)


def test_limit_just_below_the_area_fails():
    assert run(ROOT / "lef" / "rcsff_1.lef", limit=20.01).returncode == 1


def test_one_site_wider_fails():
    result = run(CASES / "wide.lef")
    assert result.returncode == 1
    assert "over 20.02" in result.stderr


def test_width_off_the_site_grid_fails():
    result = run(CASES / "offgrid.lef")
    assert result.returncode == 1
    assert "whole number" in result.stderr


@pytest.mark.parametrize("name", ["garbled.lef", "truncated.lef", "missing.lef"])
def test_unreadable_lef_fails(name):
    assert run(CASES / name).returncode == 2


def test_other_cell_name_fails():
    assert run(ROOT / "lef" / "rcsff_1.lef", cell="sapuf_1").returncode == 2


def test_rcdrv_a1_4_footprint():
    width, height = lefsize.macro_size((ROOT / "lef" / "rcdrv_a1_4.lef").read_text(), "rcdrv_a1_4")
    assert (width, height) == (8.74, 2.72)
    assert round(width / 0.46, 6) == 19
