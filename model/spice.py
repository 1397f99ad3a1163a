"""Decks and batch runs of ngspice for the command benches, and readers of the
files that ngspice writes for them.

Vectors are written by `wrdata` with `wr_singlescale` and `wr_vecnames` set:
a header line of names, then one row a point with the scale first. A complex
vector takes two columns, real and imaginary part, under one name. The noise
run, with a vector for every device, is written by `write` as a binary raw
file instead.
"""

import math
import re
import resource
import subprocess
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


def read_raw(path):
    """Names and real values of the one plot in a binary ngspice raw file.

    Returns the names in file order and an array of one row a point.
    """
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise ValueError(f"{path}: cannot read the variable line {line!r}")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: flags {fields.get('Flags')!r}, expected real data")
    if len(names) != count or count < 2 or points < 2:
        raise ValueError(f"{path}: {len(names)} variables listed against {count}, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not a number")
    return names, values


def deck(template, includes, replace):
    title, _, body = Path(template).read_text().partition("\n")
    body = body.replace("*@includes", "\n".join(f".include {Path(path).resolve()}" for path in includes))
    for key, value in replace.items():
        body = body.replace(key, value)
    if re.search(r"@[A-Z]+@|\*@", body):
        raise ValueError(f"{template}: a placeholder is left")
    return f"{title}\n{body}"


def simulate(path):
    """Run one deck in its folder; any error voids it. Returns its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [text_line for text_line in text.splitlines() if re.match(r"\s*(error|fatal)", text_line, re.I)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"{path.name} failed (exit {result.returncode}): {errors[:3]}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
