# ----------------------------------------------------------------------------
# ngspice.py             batch ngspice runs for the command testbenches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|could not find|no such|not found|unknown model|simulation\(s\) aborted"
                     r"|transient op|singular matrix", re.IGNORECASE)


class SimulationError(Exception):
    pass


def run(folder, name, deck):
    """Write folder/name.sp, run it in batch on one thread, return its log.

    ROOT is set for the includes of the testbench decks.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, ROOT=str(ROOT)))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder / name}.sp: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"{folder / name}.sp: {line.strip()}")
    return log
