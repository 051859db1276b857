"""block/lvtn_rows.tcl on small placed blocks built in OpenROAD."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SITE = 460
HEIGHT = 2720

# Rows 0 and 1 share VPWR at y = 2.72 um, rows 1 and 2 share VGND at 5.44 um.
ROWS = "\n".join(f"odb::dbRow_create $block row{k} $site 0 {k * HEIGHT} {'MX' if k % 2 else 'R0'} HORIZONTAL 60 {SITE}"
                 for k in range(3))


def run(tmp_path, cells, rows=ROWS):
    """Places cells (name, master, row, site) and runs lvtn::separate; returns
    the exit status, the output and each cell's site and placement status."""
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "lef"
    placements = "\n".join(
        f"set inst [odb::dbInst_create $block [$db findMaster {master}] {{{name}}}]\n"
        f"$inst setOrient {'MX' if row % 2 else 'R0'}\n"
        f"$inst setLocation {site * SITE} {row * HEIGHT}\n"
        f"$inst setPlacementStatus PLACED"
        for name, master, row, site in cells)
    script = tmp_path / "place.tcl"
    script.write_text(f"""
read_lef {platform / 'sky130_fd_sc_hd.tlef'}
read_lef {platform / 'sky130_fd_sc_hd_merged.lef'}
read_lef {ROOT / 'lef' / 'rcsff_1.lef'}
read_lef {ROOT / 'lef' / 'rcdrv_a1_4.lef'}
set db [ord::get_db]
set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] top]
set site [[lindex [$db getLibs] 0] findSite unithd]
foreach lib [$db getLibs] {{ if {{[$lib findSite unithd] ne "NULL"}} {{ set site [$lib findSite unithd] }} }}
{rows}
{placements}
source {ROOT / 'block' / 'lvtn_rows.tcl'}
lvtn::separate $block
foreach inst [$block getInsts] {{
  puts "cell [$inst getName] [expr {{[[$inst getBBox] xMin] / {SITE}}}] [$inst getPlacementStatus]"
}}
""")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    placed = {}
    for line in result.stdout.splitlines():
        if line.startswith("cell "):
            _, name, site, status = line.split()
            placed[name] = (int(site), status)
    return result.returncode, result.stdout + result.stderr, placed


def overlap(placed, a, b, width=16):
    return min(placed[a][0], placed[b][0]) + width - max(placed[a][0], placed[b][0])


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_one_site_overlap_across_vgnd_moves_apart(tmp_path, first, second):
    # the same pair under either name, so whichever the step takes first
    code, output, placed = run(tmp_path, [(first, "rcsff_1", 1, 10), (second, "rcsff_1", 2, 25)])
    assert code == 0, output
    assert overlap(placed, "a", "b") in (0, 2), placed
    assert "moved" in output
    assert {status for _, status in placed.values()} == {"FIRM"}


@pytest.mark.parametrize("site, sites_overlap", [(26, 0), (24, 2), (10, 16)])
def test_other_overlaps_stay(tmp_path, site, sites_overlap):
    code, output, placed = run(tmp_path, [("a", "rcsff_1", 1, 10), ("b", "rcsff_1", 2, site)])
    assert code == 0, output
    assert overlap(placed, "a", "b") == sites_overlap
    assert "moved" not in output


def test_one_site_overlap_across_vpwr_stays(tmp_path):
    code, output, placed = run(tmp_path, [("a", "rcsff_1", 0, 10), ("b", "rcsff_1", 1, 25)])
    assert code == 0, output
    assert overlap(placed, "a", "b") == 1
    assert "moved" not in output


def test_driver_against_flop_moves_and_kit_cell_stays_placed(tmp_path):
    code, output, placed = run(tmp_path, [("flop", "rcsff_1", 1, 10),
                                          ("driver", "rcdrv_a1_4", 2, 25),
                                          ("kit", "sky130_fd_sc_hd__inv_1", 2, 50)])
    assert code == 0, output
    assert placed["flop"][0] + 16 - placed["driver"][0] in (0, 2)
    assert placed["kit"] == (50, "PLACED")


def test_pair_that_cannot_move_fails(tmp_path):
    # Each cell of the pair is boxed in by kit cells on both sides.
    walls = [("wall_1l", "sky130_fd_sc_hd__fill_1", 1, 9), ("wall_1r", "sky130_fd_sc_hd__fill_1", 1, 26),
             ("wall_2l", "sky130_fd_sc_hd__fill_1", 2, 24), ("wall_2r", "sky130_fd_sc_hd__fill_1", 2, 41)]
    code, output, _ = run(tmp_path, [("a", "rcsff_1", 1, 10), ("b", "rcsff_1", 2, 25)] + walls)
    assert code != 0
    assert "neither can move a site" in output


def test_block_without_rows_fails(tmp_path):
    code, output, _ = run(tmp_path, [], rows="")
    assert code != 0
    assert "the block has no rows" in output
