# ==============================================================================
# wrdata.py  Reader for ngspice wrdata column files
# ==============================================================================
import math
import warnings
from pathlib import Path

import numpy as np

from . import MeasureError


def read(path, names: list[str]) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """Vectors of a header-free `wrdata FILE v1 v2 ...` file, keyed by name.

    Each vector takes one (time, value) column pair, in the order of names.
    """
    path = Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"vector names must be distinct and not empty: {names}")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    columns = 2 * len(names)
    table = parsed(path, columns)
    if table is None:
        table = checked(path, columns)

    vectors = {}
    for index, name in enumerate(names):
        t, y = table[:, 2 * index], table[:, 2 * index + 1]
        if np.any(np.diff(t) <= 0):
            raise MeasureError(f"{path}: time of {name} is not strictly increasing")
        vectors[name] = (t, y)
    return vectors


def parsed(path: Path, columns: int):
    """The table as numpy reads it, or None for a file that the line reader must judge."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, dtype=float, comments=None, ndmin=2)
    except ValueError:
        return None
    if table.shape[0] == 0 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        return None
    return table


def checked(path: Path, columns: int) -> np.ndarray:
    """The table read line by line, with the line and cause of the first fault."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, {columns} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: not finite in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)
