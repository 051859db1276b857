"""char/pool.tcl: exit statuses and the done marker of each run folder."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_done_marks_only_the_runs_that_exit_cleanly(tmp_path):
    good, bad = tmp_path / "good", tmp_path / "bad"
    script = tmp_path / "pool.tcl"
    script.write_text(
        f"source {{{ROOT / 'char' / 'pool.tcl'}}}\n"
        f"foreach dir {{{{{good}}} {{{bad}}}}} {{ pool::prepare $dir }}\n"
        f"puts [pool::run [list [list {{{good}}} {{}} {{sh -c {{sleep 1; echo fine}}}}] "
        f"[list {{{bad}}} {{}} {{sh -c {{echo broken; exit 3}}}}]] 2]\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["0", "3"]
    assert (good / "done").exists() and not (bad / "done").exists()
    assert (good / "ngspice.log").read_text().strip() == "fine"
    assert (bad / "ngspice.log").read_text().strip() == "broken"
