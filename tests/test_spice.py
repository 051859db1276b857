"""The ngspice drivers of char/: .spiceinit, pipe sessions and the batch pool."""
from pathlib import Path

import pytest

import spiceinit

import tcldriver

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# A divider that needs no kit
DIVIDER = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
MISSING_INCLUDE = DIVIDER + ".include nosuch.inc\n.end\n"


def tcl(tmp_path, body):
    return tcldriver.run(tmp_path, [ROOT / "char" / "spice.tcl"], body, cwd=tmp_path)


def run_table(tmp_path, deck, command):
    """spice::run_table on deck with command, in tmp_path/table."""
    return tcl(tmp_path, f"puts [spice::run_table {{{tmp_path / 'table'}}} deck.sp {{{deck}}} "
                         f"figures {{{command}}}]")


# .spiceinit

def test_pool_writes_exactly_the_three_settings(tmp_path):
    result = tcl(tmp_path, f"pool::prepare {{{tmp_path / 'run'}}}")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "run" / ".spiceinit").read_text() == SETTINGS


def test_session_writes_the_same_settings(tmp_path):
    # a stale .spiceinit is replaced, not kept
    (tmp_path / "table").mkdir()
    (tmp_path / "table" / ".spiceinit").write_text("set num_threads=8\n")
    result = run_table(tmp_path, DIVIDER + ".end", "apply {{session} {return ok}}")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "table" / ".spiceinit").read_text() == SETTINGS


def test_tests_write_the_same_settings(tmp_path):
    spiceinit.write(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == SETTINGS


# Pipe sessions

def test_clean_session_leaves_its_table(tmp_path):
    command = "apply {{session} {spice::ask $session op; return [spice::ask $session {print v(b)}]}}"
    result = run_table(tmp_path, DIVIDER + ".end", command)
    assert result.returncode == 0, result.stderr
    assert "v(b) = 5.0" in (tmp_path / "table" / "figures.dict").read_text()
    assert "ngspice-45 done" in (tmp_path / "table" / "session.log").read_text()


def test_deck_that_stops_ngspice_on_load_fails(tmp_path):
    result = run_table(tmp_path, MISSING_INCLUDE, "apply {{session} {return ok}}")
    assert result.returncode != 0
    assert "ended with exit status 1 (loading deck.sp)" in result.stderr
    assert not (tmp_path / "table" / "figures.dict").exists()
    assert "nosuch.inc" in (tmp_path / "table" / "session.log").read_text()


def test_non_zero_exit_at_close_fails(tmp_path):
    # ngspice leaves with status 4 once the table is done
    result = run_table(tmp_path, DIVIDER + ".end", "apply {{session} {spice::send $session {{quit 4}}; return ok}}")
    assert result.returncode != 0
    assert "ended with exit status 4" in result.stderr
    assert not (tmp_path / "table" / "figures.dict").exists()


def test_first_error_survives_a_bad_close(tmp_path):
    command = "apply {{session} {spice::send $session {{quit 4}}; error {table broke}}}"
    result = run_table(tmp_path, DIVIDER + ".end", command)
    assert result.returncode != 0
    assert "table broke" in result.stderr
    assert "exit status 4" not in result.stderr


def test_session_that_ends_mid_answer_fails(tmp_path):
    command = "apply {{session} {spice::ask $session {quit 0}}}"
    result = run_table(tmp_path, DIVIDER + ".end", command)
    assert result.returncode != 0
    assert "ended before it answered" in result.stderr


def test_sessions_answer_in_any_order(tmp_path):
    # two sessions sent to before either is read, as the Vth' study does
    body = "\n".join([
        "foreach volts {1 2} {",
        f"    set dir [file join {{{tmp_path}}} $volts]",
        "    file mkdir $dir",
        "    set out [open $dir/deck.sp w]",
        f"    puts $out {{{DIVIDER}}}",
        "    puts $out \".end\"",
        "    close $out",
        "    set session($volts) [spice::open_session $dir deck.sp]",
        "}",
        "foreach volts {1 2} {",
        "    set marker($volts) [spice::send $session($volts) [list \"alter v1 dc = $volts\" op {print v(b)}]]",
        "}",
        "foreach volts {2 1} {",
        "    puts [string trim [spice::answer $session($volts) $marker($volts)]]",
        "    spice::close_session $session($volts)",
        "}",
    ])
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("v(b) =")]
    assert [float(line.split()[-1]) for line in lines] == [pytest.approx(1.0), pytest.approx(0.5)]


# Batch pool

def test_pool_marks_only_the_clean_deck(tmp_path):
    good, missing, quits = tmp_path / "good", tmp_path / "missing", tmp_path / "quits"
    decks = {
        good: DIVIDER + ".control\nop\nprint v(b)\n.endc\n.end\n",
        missing: MISSING_INCLUDE,
        quits: DIVIDER + ".control\nop\nquit 2\n.endc\n.end\n",
    }
    for folder, deck in decks.items():
        folder.mkdir()
        (folder / "deck.sp").write_text(deck)
    folders = " ".join(f"{{{folder}}}" for folder in decks)
    body = (f"foreach dir {{{folders}}} {{ pool::prepare $dir; lappend jobs [list $dir deck.sp] }}\n"
            "puts [pool::run $jobs 2]")
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["0", "1", "2"]
    assert (good / "done").exists()
    assert not (missing / "done").exists() and not (quits / "done").exists()
    assert "v(b) = 5.0" in (good / "ngspice.log").read_text()
    assert "nosuch.inc" in (missing / "ngspice.log").read_text()
    for folder in decks:
        assert (folder / ".spiceinit").read_text() == SETTINGS
