"""One ngspice run of a deck that a bench writes into its run folder."""

import re
import subprocess

from figures import FigureError

STOPS = r"Timestep too small|simulation\(s\) aborted|^Error"


def simulate(folder, name, text, timeout=1500):
    """Writes name.sp into folder, runs it there in batch mode and returns its log. A non-zero exit,
    a stopped analysis or an error line fails."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise FigureError(f"ngspice exited with {done.returncode}; see {folder}/{name}.log")
    stopped = [line for line in log.splitlines() if re.search(STOPS, line)]
    if stopped:
        raise FigureError(f"ngspice stopped: {stopped[0].strip()[:160]}; see {folder}/{name}.log")
    return log
