"""ngspice's .spiceinit for a test's run folder, written by char/pool.tcl."""
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def write(folder):
    # tclsh exits 0 after an error in a script read from stdin, so it gets a file
    with tempfile.TemporaryDirectory() as scratch:
        script = Path(scratch) / "prepare.tcl"
        script.write_text(f"source {{{ROOT / 'char' / 'pool.tcl'}}}\npool::prepare {{{folder}}}\n")
        subprocess.run(["tclsh", str(script)], check=True, capture_output=True, text=True)
