"""Stage 5 of the slow-corner study: its failure counter, margin search and ranking."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"
STUDY = ROOT / "studies" / "rcsff_study.tcl"
JUDGE = ROOT / "studies" / "staircase.py"
EXTRACTED = CASES / "rcsff_1_extracted.spice"
sys.path.insert(0, str(ROOT / "benches"))
import capture  # noqa: E402
import wrdata  # noqa: E402

import tcldriver


def tcl(tmp_path, body):
    return tcldriver.run(tmp_path, [STUDY], body)


def tcl_value(result):
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def read_netlist(path):
    return f"set in [open {{{path}}}]; set netlist [read $in]; close $in\n"


# Failure counter

LEVELS = ["0.99", "0.98"]


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """Four nominal flops at tt from vchar 1.01 V, the third of them stuck."""
    out = tmp_path_factory.mktemp("planted")
    body = (read_netlist(EXTRACTED)
            + f"set in [open {{{CASES / 'rcsff_1_stuck.spice'}}}]; append netlist \\n [read $in]; close $in\n"
            + "set target [dict create name planted netlist $netlist corner tt_025C_1v80 vchar 1.01]\n"
            + f"set job [margin::staircase_job {{{out}}} $target 0 0 {{{' '.join(LEVELS)}}} 4]\n"
            + "set path [file join [dict get $job dir] capture.sp]\n"
            + "set in [open $path]; set deck [read $in]; close $in\n"
            + "set deck [string map {{XF2 clk d vdd q2 capture_flop} {XF2 clk d vdd q2 capture_stuck}} $deck]\n"
            + "set channel [open $path w]; puts -nonewline $channel $deck; close $channel\n"
            + "puts [dict get $job dir]\n"
            + "puts [lindex [study::run_jobs [list $job] 1] 0]")
    result = tcl(out, body)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    return Path(lines[0]), lines[1].split()


def test_one_stuck_flop_is_one_failure_at_each_level(planted):
    directory, counts = planted
    assert "capture_stuck" in (directory / "capture.sp").read_text()
    assert counts == [LEVELS[0], "1", LEVELS[1], "1"]


def judge(waveforms, start="1.01", levels=LEVELS, instances="4"):
    return subprocess.run([sys.executable, str(JUDGE), str(waveforms), "--vdd", "1.8", "--start", start,
                           "--stop", "51", "--instances", instances, "--levels", *levels],
                          capture_output=True, text=True)


def test_judge_reads_the_planted_run_itself(planted):
    directory, _ = planted
    result = judge(directory / "capture.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["level 0.990: 1", "level 0.980: 1"]


@pytest.mark.parametrize("changes, message", [
    ({"levels": ["0.98", "0.99"]}, "where the deck puts"),
    ({"levels": ["0.99"]}, "5 CLK pulses in the record, not 3"),
    ({"start": "0.99"}, "where the deck puts"),
    ({"instances": "5"}, "v(q4) is missing"),
])
def test_judge_refuses_a_deck_it_does_not_match(planted, changes, message):
    directory, _ = planted
    result = judge(directory / "capture.txt", **changes)
    assert result.returncode == 2
    assert message in result.stderr


@pytest.mark.parametrize("cut", ["lines", "characters"])
def test_truncated_waveforms_fail(planted, tmp_path, cut):
    directory, _ = planted
    copy = tmp_path / "run"
    shutil.copytree(directory, copy)
    text = (directory / "capture.txt").read_text()
    lines = text.splitlines(keepends=True)
    if cut == "lines":
        # the last pulse has fallen by 47 ns, so only the stop-time check sees this
        kept = [line for line in lines[1:] if float(line.split()[0]) <= 49e-9]
        (copy / "capture.txt").write_text(lines[0] + "".join(kept))
        message = "before the run's stop time of 51 ns"
    else:
        (copy / "capture.txt").write_text(text[:text.index("\n", len(text) // 2) - 40])
        message = "the file was cut off"
    result = judge(copy / "capture.txt")
    assert result.returncode == 2
    assert message in result.stderr

    job = {"dir": copy, "vdd": 1.8, "vchar": 1.01, "stop": 51, "instances": 4, "levels": LEVELS}
    staged = tcl(tmp_path, f"margin::staircase_figures {tcldriver.dict_text(job)}")
    assert staged.returncode != 0
    assert "staircase:" in staged.stderr


def test_ngspice_error_in_the_log_fails(planted, tmp_path):
    directory, _ = planted
    copy = tmp_path / "run"
    shutil.copytree(directory, copy)
    with open(copy / "ngspice.log", "a") as log:
        log.write("Error: no such vector v(q3)\n")
    job = {"dir": copy, "vdd": 1.8, "vchar": 1.01, "stop": 51, "instances": 4, "levels": LEVELS}
    result = tcl(tmp_path, f"margin::staircase_figures {tcldriver.dict_text(job)}")
    assert result.returncode != 0
    assert "ngspice reported: Error: no such vector" in result.stderr


@pytest.mark.parametrize("output, message", [
    ("level 0.990: 1\nlevel 0.980: 1\nfailed q2", "unparsed line from the staircase judge: 'failed q2'"),
    ("level 0.990: 1\nlevel 0.980: one", "unparsed line from the staircase judge: 'level 0.980: one'"),
    ("level 0.990: 1", "the deck has 2 levels and the staircase judge gave 1"),
    ("", "the deck has 2 levels and the staircase judge gave 0"),
    ("level 0.990: 1\nlevel 0.970: 1", "gave level 0.970 V where the deck has 0.98 V"),
])
def test_judge_output_that_does_not_fit_fails(planted, tmp_path, output, message):
    directory, _ = planted
    fake = tmp_path / "judge.py"
    fake.write_text(f"print({output!r})\n")
    job = {"dir": directory, "vdd": 1.8, "vchar": 1.01, "stop": 51, "instances": 4, "levels": LEVELS}
    result = tcl(tmp_path, f"set margin::judge {{{fake}}}\nmargin::staircase_figures {tcldriver.dict_text(job)}")
    assert result.returncode != 0
    assert message in result.stderr


def capture_result(failures):
    return {"failures": failures, "q_delay_ns": 1.5, "q_delay_worst_ns": 1.2, "vchar": 0.79}


@pytest.mark.parametrize("seeds", [(11, 12), (12, 11)])
def test_capture_failures_by_seed_and_summed(tmp_path, seeds):
    failures = {11: 3, 12: 1}
    captures = {"ss_n40C_1v60": {seed: capture_result(failures[seed]) for seed in seeds}}
    body = (f"set captures {tcldriver.dict_text(captures)}\n"
            "puts [margin::capture_failures $captures]\n"
            "foreach row [margin::capture_rows $captures] { puts [join $row |] }")
    lines = tcl_value(tcl(tmp_path, body)).splitlines()
    assert lines[0] == "4"
    rows = {int(row.split("|")[1]): int(row.split("|")[3]) for row in lines[1:]}
    assert rows == failures


# Margin search

def levels_below(vchar_mv, count):
    return [f"{(vchar_mv - 10 * k) / 1000:.2f}" for k in range(1, count + 1)]


def staircase(levels, failures=None):
    failures = failures or {}
    return [item for level in levels for item in (level, failures.get(level, 0))]


def verdict(tmp_path, vchar, tables):
    return tcl(tmp_path, f"puts [margin::verdict {vchar} {tcldriver.dict_text(tables)}]")


def verdict_call(tmp_path, command, vchar, tables):
    """Output of a Tcl command that reads $verdict, the verdict of tables."""
    text = tcl_value(verdict(tmp_path, vchar, tables))
    return tcl_value(tcl(tmp_path, f"set verdict {{{text}}}\n{command}"))


def verdict_dict(tmp_path, vchar, tables):
    text = tcl_value(verdict(tmp_path, vchar, tables))
    body = (f"set verdict {{{text}}}\n"
            "foreach key {result vchar level margin_mv} { puts [dict get $verdict $key] }\n"
            "foreach entry [dict get $verdict table] { puts [join [lrange $entry 0 1] |] }")
    lines = tcl_value(tcl(tmp_path, body)).splitlines()
    return {"result": lines[0], "vchar": lines[1], "level": lines[2], "margin_mv": int(lines[3]),
            "table": [tuple(line.split("|")) for line in lines[4:]]}


def test_first_failure_at_the_last_step(tmp_path):
    levels = levels_below(790, 60)
    found = verdict_dict(tmp_path, "0.79", {11: staircase(levels, {"0.19": 2}), 12: staircase(levels)})
    assert found["result"] == "first"
    assert (found["level"], found["margin_mv"]) == ("0.19", 600)
    assert len(found["table"]) == 60
    assert found["table"][0] == ("0.78", "0") and found["table"][-1] == ("0.19", "2")


def test_no_failure_by_the_last_step_is_below_and_not_a_pass(tmp_path):
    levels = levels_below(790, 60)
    found = verdict_dict(tmp_path, "0.79", {11: staircase(levels), 12: staircase(levels)})
    assert found["result"] == "below"
    assert (found["level"], found["margin_mv"]) == ("0.19", 600)
    tables = {11: staircase(levels)}
    assert verdict_call(tmp_path, "puts [margin::margin_key $verdict]", "0.79", tables) == "610"
    text = verdict_call(tmp_path, "puts [margin::verdict_text ss_n40C_1v60 $verdict]", "0.79", tables)
    assert "below 0.19 V" in text and "more than 600 mV" in text


def test_a_step_short_of_the_limit_stays_open(tmp_path):
    levels = levels_below(790, 59)
    found = verdict_dict(tmp_path, "0.79", {11: staircase(levels)})
    assert found["result"] == "open"


@pytest.mark.parametrize("seeds", [(11, 12), (12, 11)])
def test_first_failure_over_unequal_seeds(tmp_path, seeds):
    levels = levels_below(790, 8)
    failures = {11: {"0.74": 1, "0.73": 3}, 12: {"0.75": 2, "0.74": 1}}
    tables = {seed: staircase(levels, failures[seed]) for seed in seeds}
    found = verdict_dict(tmp_path, "0.79", tables)
    assert (found["result"], found["level"], found["margin_mv"]) == ("first", "0.75", 40)
    assert found["table"][3:6] == [("0.75", "2"), ("0.74", "2"), ("0.73", "3")]
    rows = verdict_call(tmp_path, "foreach row [margin::level_rows $verdict] { puts [join $row |] }",
                        "0.79", tables).splitlines()
    assert rows[3] == "0.75|40|2|12: 2"
    level, below, total, by_seed = rows[4].split("|")
    assert (level, below, total) == ("0.74", "50", "2")
    assert set(by_seed.split(", ")) == {"11: 1", "12: 1"}


@pytest.mark.parametrize("tables, message", [
    ({11: ["0.78", 0, "0.79", 0]}, "level 0.79 V comes after 0.78 V"),
    ({11: ["0.78", 0, "0.765", 0]}, "level 0.765 V comes after 0.78 V"),
    ({11: ["0.77", 0]}, "level 0.77 V comes after 0.79 V"),
    ({11: ["0.78", 0, "0.7x", 0]}, "level '0.7x' is not a voltage"),
    ({11: []}, "no whole {level failures} list"),
    ({11: ["0.78"]}, "no whole {level failures} list"),
    ({}, "no seed has a staircase"),
    ({11: ["0.78", -1]}, "'-1' failures at 0.78 V is not a count"),
    ({11: ["0.78", "two"]}, "'two' failures"),
    ({11: ["0.78", 0, "0.77", 0], 12: ["0.78", 0]}, "seed 12 stops at 0.78 V and seed 11 at 0.77 V"),
    ({11: staircase(levels_below(790, 61))}, "more than the 60 steps"),
])
def test_garbled_staircase_fails(tmp_path, tables, message):
    result = verdict(tmp_path, "0.79", tables)
    assert result.returncode != 0
    assert message in result.stderr


def test_levels_of_each_chunk(tmp_path):
    body = ("puts [margin::chunk_levels 0.79 0]\n"
            "puts [margin::chunk_levels 0.79 7]\n"
            "puts [catch {margin::chunk_levels 0.50 6} message]; puts $message")
    lines = tcl_value(tcl(tmp_path, body)).splitlines()
    assert lines[0].split() == levels_below(790, 8)
    assert lines[1].split() == levels_below(790, 60)[56:]
    assert lines[2] == "1" and "reaches 0.00 V" in lines[3]


# Ranking

def margins(ss_cold, tt=300, ss_hot=200, below=()):
    values = {"tt_025C_1v80": tt, "ss_n40C_1v60": ss_cold, "ss_100C_1v60": ss_hot}
    return {corner: {"result": "below" if corner in below else "first", "margin_mv": value}
            for corner, value in values.items()}


def ranking(tmp_path, rows):
    body = "set rows {}\n"
    for name, failures, verdicts in rows:
        body += f"lappend rows [dict create name {name} failures {failures} margins {tcldriver.dict_text(verdicts)}]\n"
    body += "puts [lmap row [margin::ranked $rows] {dict get $row name}]"
    return tcl_value(tcl(tmp_path, body)).split()


@pytest.mark.parametrize("rows, first", [
    # fewer failures win over a wider margin
    ([("wide", 2, margins(250)), ("narrow", 1, margins(100))], "narrow"),
    # equal failures: the wider margin at ss_n40C_1v60 wins
    ([("a", 0, margins(160, tt=100)), ("b", 0, margins(170, tt=90))], "b"),
    # equal at ss_n40C_1v60: the wider of the narrower other margins wins
    ([("a", 0, margins(170, tt=400, ss_hot=150)), ("b", 0, margins(170, tt=160, ss_hot=160))], "b"),
    # no failure down to the last step ranks above a failure at the last step
    ([("a", 0, margins(600)), ("b", 0, margins(600, below=("ss_n40C_1v60",)))], "b"),
])
def test_ranking_in_both_orders(tmp_path, rows, first):
    assert ranking(tmp_path, rows)[0] == first
    assert ranking(tmp_path, list(reversed(rows)))[0] == first


def test_an_open_search_cannot_be_ranked(tmp_path):
    verdicts = margins(100)
    verdicts["ss_n40C_1v60"]["result"] = "open"
    body = (f"margin::ranked [list [dict create name a failures 0 margins {tcldriver.dict_text(verdicts)}]]")
    result = tcl(tmp_path, body)
    assert result.returncode != 0
    assert "still open" in result.stderr


# Second simulation

def single_level(tmp_path, level):
    """Failed flops on pulses 1 and 2 of the capture deck with vchar at level."""
    tmp_path.mkdir()
    body = (read_netlist(EXTRACTED)
            + f"set target [dict create name check netlist $netlist corner tt_025C_1v80 vchar {level}]\n"
            + f"set job [margin::capture_job {{{tmp_path}}} $target 0 2]\n"
            + "set status [pool::run [list [list [dict get $job dir] capture.sp]] 1]\n"
            + "study::check_log [dict get $job dir]\n"
            + "puts $status; puts [dict get $job dir]")
    lines = tcl_value(tcl(tmp_path, body)).splitlines()
    assert lines[0] == "0"
    columns = wrdata.read(str(Path(lines[1]) / "capture.txt"), capture.columns_wanted(2), capture.CaptureError)
    rest = capture.judged(capture.pulses(columns, 1.8, float(level)))
    at_level = [pulse for pulse in rest if pulse["level"] == "vchar"]
    assert [pulse["data"] for pulse in at_level] == [1, 0]
    return sum(1 for i in range(2)
               if not all(taken for _, taken in capture.instance_delays(columns, f"v(q{i})", at_level, 1.8)))


def test_staircase_level_agrees_with_the_capture_deck(tmp_path):
    # The test cell (svt N1) first fails near 0.71 V at tt, so a staircase
    # from 0.76 V finds it in one chunk of 8 levels.
    body = (read_netlist(EXTRACTED)
            + "set target [dict create name case netlist $netlist corner tt_025C_1v80 vchar 0.76]\n"
            + f"set verdict [dict get [margin::search {{{tmp_path}}} [dict create case $target] 0 2 1] case]\n"
            + "puts [dict get $verdict result]; puts [dict get $verdict level]")
    result, level = tcl_value(tcl(tmp_path, body)).splitlines()
    assert result == "first"
    assert float(level) < 0.745
    assert single_level(tmp_path / "at", level) > 0
    assert single_level(tmp_path / "above", f"{float(level) + 0.01:.2f}") == 0


def test_report_names_the_choice_and_a_margin_below_the_last_step(tmp_path):
    levels = levels_below(790, 60)
    below = tcl_value(verdict(tmp_path, "0.79", {11: staircase(levels)}))
    first = tcl_value(verdict(tmp_path, "0.79", {11: staircase(levels[:8], {"0.72": 1})}))
    captures = {"ss_n40C_1v60": {11: capture_result(0)}}
    body = (f"set below {{{below}}}; set first {{{first}}}\n"
            "set rows {}\n"
            "foreach {name verdict} [list a $first b $below] {\n"
            "    lappend rows [dict create name $name path $name.spice failures 0 \\\n"
            f"        captures {tcldriver.dict_text(captures)} margins [dict create ss_n40C_1v60 $verdict]]\n"
            "}\n"
            "puts [margin::report [margin::ranked $rows] {11}]")
    text = tcl_value(tcl(tmp_path, body))
    assert "Chosen: ``b`` (b.spice)." in text
    ranking_rows = [line.split() for line in text.splitlines() if re.match(r"[12]\s+[ab]\s", line)]
    assert ranking_rows == [["1", "b", "0", ">", "600"], ["2", "a", "0", "70"]]
    assert "the first failure is below 0.19 V, more than 600 mV below vchar" in text
    assert "the first failure is at 0.72 V, 70 mV below vchar" in text
