# ----------------------------------------------------------------------
# ngspice.py   ngspice runs inside the command benches
# ----------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

# Run by path, this file would find no benches package and would import
# whatever brasc is installed; the tree it sits in goes first instead.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.caparrays import BenchError  # noqa: E402

FAILURE = re.compile(r"(?im)^\s*error\b|^\s*fatal\b|simulation interrupted|no simulations run|"
                     r"timestep too small|singular matrix|iteration limit reached|"
                     r"gmin stepping failed|source stepping failed|no such vector")


def run(text, folder, name, what):
    """Write NAME.sp into folder, run it in batch mode and return its log, also left in NAME.log."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = FAILURE.search(log)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit {done.returncode}"
        raise BenchError(f"ngspice failed on {what} ({reason}); see {folder / (name + '.log')}")
    return log
