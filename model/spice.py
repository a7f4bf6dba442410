# Block decks and their results
import re
import sys
import subprocess
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent / "decks"

# ngspice settings of the kit, as the sign-off's own runs use them
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# lines of an ngspice log that void a run
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix"
    r"|no convergence|gmin stepping failed|source stepping failed|could not find",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def write_deck(name, folder, header, netlist, root, currents):
    """Fill a deck template and write it into the run folder."""
    text = (DECKS / f"{name}.sp").read_text()
    values = " ".join(f"{current:.6g}" for current in currents)
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@ROOT@", root),
                       ("@CURRENTS@", values)):
        text = text.replace(key, str(value))
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


def run_deck(path):
    """Run one deck in its folder, and fail on any error that ngspice reports."""
    folder = Path(path).parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    print(f"model: running {Path(path).name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", Path(path).name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(path).with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{Path(path).name}: ngspice exit status {result.returncode}")
    check_log(log, Path(path).name)


def check_log(log, name):
    found = FAILURES.search(log)
    if found:
        raise SimulationError(f"{name}: {found.group(0).strip()}")


def read_table(path, columns, rows=None, complex_values=True, least_rows=None):
    """Read a wrdata file: the scale, then each vector (real and imaginary parts if complex).

    Returns the scale and a (points, columns) array. A missing file, a wrong column count,
    a wrong number of rows or a value that is not finite raises SimulationError.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name}: missing")
    lines = path.read_text().split("\n")
    body = [line.split() for line in lines[1:] if line.strip()]
    width = 1 + columns * (2 if complex_values else 1)
    try:
        data = np.array([[float(word) for word in line] for line in body])
    except ValueError as error:
        raise SimulationError(f"{path.name}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != width:
        raise SimulationError(f"{path.name}: expected {width} columns")
    if rows is not None and data.shape[0] != rows:
        raise SimulationError(f"{path.name}: {data.shape[0]} rows, expected {rows}")
    if least_rows is not None and data.shape[0] < least_rows:
        raise SimulationError(f"{path.name}: {data.shape[0]} rows, expected {least_rows} or more")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: value not finite")
    if complex_values:
        values = data[:, 1::2] + 1j * data[:, 2::2]
    else:
        values = data[:, 1:]
    return data[:, 0], values
