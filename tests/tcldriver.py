"""tclsh runs for the tests: a body after some of the project's scripts, from a file."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(tmp_path, sources, body, cwd=ROOT):
    # tclsh exits 0 after an error in a script read from stdin, so the body
    # goes into a file
    script = tmp_path / "driver.tcl"
    script.write_text("".join(f"source {{{path}}}\n" for path in sources) + body + "\n")
    return subprocess.run(["tclsh", str(script)], cwd=cwd, capture_output=True, text=True)


def dict_text(value):
    """A Python dict, list or value as Tcl dict text."""
    if isinstance(value, dict):
        return "{" + " ".join(f"{key} {dict_text(item)}" for key, item in value.items()) + "}"
    if isinstance(value, (list, tuple)):
        return "{" + " ".join(dict_text(item) for item in value) + "}"
    return str(value)
