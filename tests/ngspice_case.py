"""A deck of tests/cases run by ngspice itself in a scratch folder, for tests of the readers."""

import shutil
import subprocess
import tempfile
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def run_case(deck):
    """Runs tests/cases/<deck> with ngspice on one thread; returns the scratch folder, which the caller cleans up."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = tempfile.TemporaryDirectory()
    shutil.copy(CASES / deck, folder.name)
    (Path(folder.name) / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder.name, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        folder.cleanup()
        raise RuntimeError(f"ngspice failed:\n{done.stdout}{done.stderr}")
    return folder
