"""The slow-corner study's netlist variants, floorplan estimate and choice, and one of its
CLK-to-Q figures against signoff's own run of the capture bench."""
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

import tcldriver

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"
STUDY = ROOT / "studies" / "rcsff_study.tcl"
DRAWN = "n2_0.84x0.15x2_n1_1.9x2_flvt_p0.35_strip"
DRAWN_N2 = "n2_0.42x0.15x1_n1_1.9x2_flvt_p0.35_strip"


def tcl(tmp_path, body):
    return tcldriver.run(tmp_path, [STUDY], body)


def devices(text):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(field.split("=") for field in fields[6:])
            rows.append({"name": fields[0], "nodes": fields[1:5], "model": fields[5],
                         "w": float(params["w"]), "l": float(params["l"])})
    return rows


def variant(tmp_path, label, netlist=CASES / "rcsff_1_extracted.spice"):
    body = (f"set in [open {{{netlist}}}]; set text [read $in]; close $in\n"
            f"puts [study::variant $text [study::parse_label {label}] rcsff_1]")
    return tcl(tmp_path, body)


# Netlist variants

def test_drawn_point_rewrites_n1_n2_and_the_strip(tmp_path):
    result = variant(tmp_path, DRAWN)
    assert result.returncode == 0, result.stderr
    rows = devices(result.stdout)
    assert len(rows) == 22
    n1 = [row for row in rows if row["nodes"][1] == "CLK" and "nfet" in row["model"]]
    assert [(row["model"], row["w"]) for row in n1] == [("sky130_fd_pr__nfet_01v8_lvt", 0.95)] * 2
    n2 = [row for row in rows if row["nodes"][1] == "VPWR" and "nfet" in row["model"]]
    assert [(row["model"], row["w"], row["l"]) for row in n2] == [("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15)] * 2
    strip = [row for row in rows if "nfet" in row["model"] and set(row["nodes"][::2]) & {"x", "y", "s"}]
    assert len(strip) == 8 and all(row["model"].endswith("_lvt") for row in strip)
    slave = [row for row in rows if "nfet" in row["model"] and row not in strip]
    assert len(slave) == 5 and all(row["model"] == "sky130_fd_pr__nfet_01v8" for row in slave)
    assert "Cw1 p pb 3.37e-17" in result.stdout


def test_point_without_n2_and_with_pfet_01v8_pull_ups(tmp_path):
    body = (f"set in [open {{{CASES / 'rcsff_1_extracted.spice'}}}]; set text [read $in]; close $in\n"
            f"set point [study::parse_label n2_none_n1_3.36x8_fsvt_p0.25]\n"
            "dict set point p12 model pfet_01v8\n"
            "puts [study::variant $text $point rcsff_1]")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    rows = devices(result.stdout)
    assert len(rows) == 8 + 18
    assert not [row for row in rows if row["nodes"][1] == "VPWR" and "nfet" in row["model"]]
    p12 = [row for row in rows if row["nodes"][1] == "CLK" and "pfet" in row["model"]]
    assert [(row["model"], row["l"]) for row in p12] == [("sky130_fd_pr__pfet_01v8", 0.25)] * 2


@pytest.mark.parametrize("case, message", [
    ("rcsff_1_no_p1_p2.spice", "0 p12 devices"),
    ("rcsff_1_truncated.spice", "no complete .subckt rcsff_1"),
])
def test_netlist_that_is_not_rcsff_1_is_refused(tmp_path, case, message):
    result = variant(tmp_path, DRAWN, CASES / case)
    assert result.returncode != 0
    assert message in result.stderr


def test_label_round_trip_and_garbage(tmp_path):
    result = tcl(tmp_path, f"puts [study::label [study::parse_label {DRAWN}]]\n"
                           "puts [catch {study::parse_label n2_0.42x1_n1_1.68_flvt_p0.35} m]")
    assert result.stdout.split() == [DRAWN, "1"]


# Floorplan estimate

@pytest.mark.parametrize("label, sites", [
    (DRAWN, 16),
    ("n2_0.84x0.15x2_n1_1.9x2_flvt_p0.4_strip", 16),
    ("n2_0.84x0.15x2_n1_1.9x2_flvt_p0.41_strip", 17),
    (DRAWN_N2, 16),
    ("n2_0.42x0.15x1_n1_1.9x2_flvt_p0.36_strip", 17),
    ("n2_0.84x0.15x2_n1_0.84x2_fsvt_p0.35", 16),
    ("n2_0.42x1x1_n1_3.36x8_flvt_p0.35_strip", 24),
])
def test_floorplan_estimate(tmp_path, label, sites):
    # The first layout (0.84 um of N1 in two fingers, two N2 fingers) is drawn
    # in 16 sites, and so are the two lvt layouts after it. With one N2
    # finger, 0.01 um more of P1/P2 length takes the row past 7.36 um.
    result = tcl(tmp_path, f"puts [dict get [study::floorplan [study::parse_label {label}]] sites]")
    assert result.returncode == 0, result.stderr
    assert int(result.stdout) == sites


DRAWN_ROW = """source gen/sizes.tcl
set sizes [sizes::cell rcsff_1]
set point [study::point [dict filter [dict get $sizes n2] key w l nf] \\
    [dict filter [dict get $sizes n1] key w nf] nfet_01v8_lvt [dict get $sizes p1 l] 1]
array set x [rcsff::columns $sizes]
puts [dict get [study::floorplan $point] length]
puts [expr {$x(d4) + $dev::strip_end + $dev::edge_space}]
"""


@pytest.mark.parametrize("change", [
    "",
    "set rcsff::p12_gap 0.5",
    "set rcsff::p12_shift 0.15",
    "set rcsff::pad_corner 0.2",
    "set rcsff::tall_side 0.6",
])
def test_floorplan_estimate_ends_where_the_generator_ends_the_row(tmp_path, change):
    # The sizes of gen/sizes.tcl as a point: the estimate's length is where
    # rcsff::columns puts the end of the last n strip, plus the edge space,
    # also with a P1/P2 pitch of gen/rcsff.tcl changed under both.
    result = tcl(tmp_path, change + "\n" + DRAWN_ROW)
    assert result.returncode == 0, result.stderr
    estimate, drawn = map(float, result.stdout.split())
    assert estimate == pytest.approx(drawn, abs=1e-9)
    if change:
        unchanged = tcl(tmp_path, DRAWN_ROW)
        assert float(unchanged.stdout.split()[0]) < estimate - 0.04


# Choice

def figures(failures=0, delay=2.0, hold=100.0, svt=6.0, energy=40.0):
    capture = {"ss_n40C_1v60": {"11": {"failures": failures, "q_delay_ns": delay, "q_delay_worst_ns": delay}}}
    nominal = {corner: {"hold_bare_pct": hold, "i_high_na": 1.0, "i_high_svt_na": svt,
                        "e_supply_fj": energy, "q_clk_fc": 0.0}
               for corner in ("tt_025C_1v80", "ss_100C_1v60")}
    return {"capture": capture, "nominal": nominal}


def misses(tmp_path, label=DRAWN, **changes):
    result = tcl(tmp_path, f"puts [join [study::misses [study::parse_label {label}] {tcldriver.dict_text(figures(**changes))}] |]")
    assert result.returncode == 0, result.stderr
    return [item for item in result.stdout.strip().split("|") if item]


@pytest.mark.parametrize("changes, missed", [
    ({}, []),
    ({"failures": 1}, ["1 fail at ss_n40C_1v60 seed 11"]),
    ({"delay": 2.5}, []),
    ({"delay": 2.51}, ["2.51 ns at ss_n40C_1v60 seed 11"]),
    ({"hold": 10.01}, []),
    ({"hold": 10.0}, ["no N2 holds for 20 us"]),
    ({"svt": 3.0}, []),
    ({"svt": 2.99}, ["pfet_01v8 P1/P2 only 3.0 times the CLK-high current"]),
])
def test_each_limit_just_met_and_just_missed(tmp_path, changes, missed):
    assert misses(tmp_path, **changes) == missed


def test_too_wide_point_misses(tmp_path):
    assert misses(tmp_path, "n2_0.42x1x1_n1_3.36x8_flvt_p0.35_strip") == ["24 sites"]


def ranking(tmp_path, rows):
    body = "set rows {}\n"
    for label, data in rows:
        body += f"lappend rows [list [study::parse_label {label}] {tcldriver.dict_text(data)}]\n"
    body += "puts [join [lmap row [study::ranked $rows] {study::label [lindex $row 0]}] \\n]"
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


@pytest.mark.parametrize("rows, first", [
    # both meet: the lower clock energy wins
    ([(DRAWN, figures(energy=45.0)), ("n2_0.42x0.15x1_n1_1.9x2_flvt_p0.25_strip", figures(energy=41.0))],
     "n2_0.42x0.15x1_n1_1.9x2_flvt_p0.25_strip"),
    # neither meets: fewer failures win over a lower delay
    ([(DRAWN, figures(failures=1, delay=1.5)), ("n2_0.42x0.15x1_n1_1.9x2_flvt_p0.25_strip", figures(failures=0, delay=2.6))],
     "n2_0.42x0.15x1_n1_1.9x2_flvt_p0.25_strip"),
    # equal failures: the lower delay wins
    ([(DRAWN, figures(failures=2, delay=2.1)), ("n2_0.42x0.15x1_n1_1.9x2_flvt_p0.25_strip", figures(failures=2, delay=2.2))],
     DRAWN),
    # a point that does not fit comes after one that does, whatever its figures
    ([(DRAWN, figures(failures=3)), ("n2_0.42x1x1_n1_3.36x8_flvt_p0.35_strip", figures())], DRAWN),
])
def test_ranking_in_both_orders(tmp_path, rows, first):
    assert ranking(tmp_path, rows)[0] == first
    assert ranking(tmp_path, list(reversed(rows)))[0] == first


# Second simulation

def capture_line(text, corner):
    match = re.search(rf"^capture {corner}: (.*)$", text, re.MULTILINE)
    assert match, text
    return {name: float(value) for name, value in
            (item.split("=") for item in match.group(1).split(", "))}


def test_study_clk_to_q_agrees_with_signoff_bench(tmp_path):
    # Both at tt_025C_1v80 on the nominal models, on the extracted rcsff_1 of
    # this build: the study through its own deck, netlist rewrite and two
    # flops, signoff through benches/capture.sp and its 64 flops.
    netlist = ROOT / "build" / "extracted" / "rcsff_1.spice"
    assert netlist.exists(), "run make extract first"
    corners = tomllib.loads((ROOT / "signoff" / "hapuf.limits.toml").read_text())["corner"]
    levels = " ".join(f"{c['name']} {{vclk {c['params']['vclk']} vchar {c['params']['vchar']}}}" for c in corners)
    body = (f"set in [open {{{netlist}}}]; set text [read $in]; close $in\n"
            f"set levels [dict create nfet_01v8_lvt {{{levels}}}]\n"
            f"set job [study::capture_job {{{tmp_path}}} $text [study::parse_label {DRAWN_N2}] tt_025C_1v80 0 $levels 2]\n"
            "puts [lindex [study::run_jobs [list $job] 1] 0]")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    study = dict(zip(result.stdout.split()[::2], map(float, result.stdout.split()[1::2])))

    bench = subprocess.run(["signoff", "sim", "signoff/hapuf.toml", "capture", "--corner", "tt_025C_1v80",
                            "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    assert bench.returncode == 0, bench.stdout + bench.stderr
    signoff = capture_line(bench.stdout, "tt_025C_1v80")
    assert study["failures"] == signoff["failures"] == 0
    for sense in ("rise", "fall"):
        name = f"q_delay_mean_{sense}_ns"
        assert study[name] == pytest.approx(signoff[name], rel=0.05), sense
    # rise and fall differ by more than the tolerance, so a swapped edge fails
    assert abs(study["q_delay_mean_rise_ns"] - signoff["q_delay_mean_fall_ns"]) > 0.05 * signoff["q_delay_mean_fall_ns"]


# Command line

@pytest.mark.parametrize("arguments, message", [
    (["-stage", "6"], "unknown stage '6'"),
    (["-jobs", "0"], "-jobs must be a whole number of at least 1"),
    (["-keep", "two"], "-keep must be a whole number of at least 1"),
    (["-netlist", "tests/cases/study/absent.spice"], "cannot read tests/cases/study/absent.spice"),
    (["-stage"], "-stage needs a value"),
    (["-seed", "3"], "unknown option -seed"),
    (["-stage", "5", "-drawn", "tests/cases/study/rcsff_1_extracted.spice"], "-drawn takes NAME=PATH"),
    (["-stage", "5", "-drawn", "=tests/cases/study/rcsff_1_extracted.spice"], "-drawn takes NAME=PATH"),
    (["-stage", "5", "-drawn", "a="], "-drawn takes NAME=PATH"),
    (["-stage", "5", "-drawn", "a b=tests/cases/study/rcsff_1_extracted.spice"], "-drawn takes NAME=PATH"),
    (["-stage", "5", "-drawn", "a=tests/cases/study/absent.spice"],
     "cannot read drawn netlist tests/cases/study/absent.spice"),
    (["-stage", "5", "-drawn", "a=tests/cases/study"], "cannot read drawn netlist tests/cases/study"),
    (["-stage", "5", "-drawn", "a=tests/cases/study/rcsff_1_truncated.spice"], "no complete .subckt rcsff_1"),
    (["-stage", "5", "-drawn", "a=tests/cases/study/rcsff_1_stuck.spice"], "no complete .subckt rcsff_1"),
    (["-stage", "5", "-drawn", "a=tests/cases/study/rcsff_1_pins_swapped.spice"],
     "rcsff_1 has pins 'CLK D VGND VNB VPB VPWR Q_N Q'"),
    (["-stage", "5", "-drawn", "a=tests/cases/study/rcsff_1_extracted.spice",
      "-drawn", "a=tests/cases/study/rcsff_1_extracted.spice"], "-drawn names a twice"),
    (["-stage", "4", "-drawn", "a=tests/cases/study/rcsff_1_extracted.spice"], "-drawn is for stage 5 only"),
    (["-stage", "5", "-drawn"], "-drawn needs a value"),
])
def test_bad_command_line_fails(arguments, message):
    result = subprocess.run(["tclsh", str(STUDY), *arguments], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
