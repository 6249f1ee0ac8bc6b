# ------------------------------------------------------------------
# rawfile.py  reader of ngspice binary raw files
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that cannot be read completely."""


_HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points")


def read(path):
    """Return the vectors of a real binary raw file as a dict of arrays."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as err:
        raise RawError(f"{path}: cannot read ({err.strerror})") from err

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    try:
        header = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError as err:
        raise RawError(f"{path}: header is not text") from err
    body = data[marker + len(b"Binary:\n"):]

    # header
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: bad variable line {line!r}")
            names.append(parts[1])
            continue
        if line == "Variables:":
            in_variables = True
            continue
        key, colon, value = line.partition(":")
        if not colon or key not in _HEADER_KEYS:
            raise RawError(f"{path}: unexpected header line {line!r}")
        fields[key] = value.strip()

    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawError(f"{path}: no {key} line")
    if fields["Flags"] != "real":
        raise RawError(f"{path}: flags {fields['Flags']!r}, only real data is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError as err:
        raise RawError(f"{path}: garbled variable or point count") from err
    if count != len(names):
        raise RawError(f"{path}: {count} variables announced, {len(names)} listed")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: a variable is listed twice")

    # values, point by point
    expected = 8 * count * points
    if len(body) != expected:
        raise RawError(f"{path}: {len(body)} bytes of data, expected {expected}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
