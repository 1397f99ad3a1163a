"""Readers of the files that ngspice writes for the model.

Vectors are written by `wrdata` with `wr_singlescale` and `wr_vecnames` set:
a header line of names, then one row a point with the scale first. A complex
vector takes two columns, real and imaginary part, under one name.
"""

import math
from pathlib import Path

import numpy as np


def read_vectors(path, names, complex_data=False, least_rows=2):
    """Scale and named vectors of one wrdata file, as a dict of arrays."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0].split()
    width = 2 if complex_data else 1
    if len(header) != 1 + len(names) * (2 if complex_data else 1) and len(header) != 1 + len(names):
        raise ValueError(f"{path}: header {header} does not hold {names}")
    for name in names:
        if name.lower() not in (field.lower() for field in header):
            raise ValueError(f"{path}: no vector {name} in {header}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 1 + width * len(names):
            raise ValueError(f"{path}:{number}: expected {1 + width * len(names)} numbers, got {line!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: a value is not a number")
        rows.append(row)
    if len(rows) < least_rows:
        raise ValueError(f"{path}: {len(rows)} rows, expected at least {least_rows}")
    table = np.array(rows)
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise ValueError(f"{path}: the scale does not rise")
    vectors = {"scale": scale}
    for index, name in enumerate(names):
        column = 1 + width * index
        if complex_data:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]
    return vectors


def read_values(path, names):
    """Values of "name = number" lines, every name present exactly once."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if "=" not in line:
            continue
        name, _, text = (part.strip() for part in line.partition("="))
        if name not in names:
            continue
        if name in found:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
        if not math.isfinite(value) or abs(value) >= 1e29:
            raise ValueError(f"{path}:{number}: {name} is not a measured number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: missing {missing}")
    return found
