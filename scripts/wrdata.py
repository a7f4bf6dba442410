"""ngspice wrdata tables"""

import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """Input that cannot give a figure."""


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text):
    """Read a number with an optional SPICE suffix (20u, 1.5meg, 150p)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return value
    for name in ("meg", "f", "p", "n", "u", "m", "k", "g", "t"):
        if suffix.startswith(name):
            return value * SUFFIXES[name]
    raise ValueError(f"unknown suffix in {text!r}")


def resolve(name):
    """Find a file: absolute as given, otherwise in $SIGNOFF_DIR when it is set."""
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and folder:
        path = Path(folder) / path
    return path


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, name):
        """Return a vector by name; a name given twice is a complex vector (real, imaginary)."""
        wanted = name.strip().lower()
        candidates = [wanted]
        if not wanted.startswith(("v(", "i(")) and "(" not in wanted:
            candidates.append(f"v({wanted})")
        for candidate in candidates:
            places = [k for k, known in enumerate(self.names) if known == candidate and k > 0]
            if len(places) == 1:
                return self.data[:, places[0]]
            if len(places) == 2 and places[1] == places[0] + 1:
                return self.data[:, places[0]] + 1j * self.data[:, places[1]]
            if places:
                raise MeasureError(f"{self.path}: column {name} appears {len(places)} times")
        raise MeasureError(f"{self.path}: no column {name} (columns: {' '.join(self.names)})")


def read_table(name, scale=None):
    """Read one wrdata file written with wr_singlescale and wr_vecnames."""
    path = resolve(name)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = [field.lower() for field in lines[0].split()]
    try:
        float(names[0])
        raise MeasureError(f"{path}: no header line (set wr_vecnames before wrdata)")
    except ValueError:
        pass
    if scale and names[0] != scale:
        raise MeasureError(f"{path}: scale is {names[0]}, expected {scale}")

    rows = []
    for count, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {count}: {len(fields)} fields under {len(names)} names"
                               " (set wr_singlescale, one table a file)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}, line {count}: {error}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: contains nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {names[0]} is not increasing")
    return Table(path, names, data)


def progress(script, message):
    print(f"{script}: {message}", file=sys.stderr, flush=True)


def run(script, main):
    """Run a measurement; on bad input print the reason and exit non-zero with no figure."""
    try:
        figures = main()
    except MeasureError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
