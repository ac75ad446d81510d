"""ngspice binary raw files"""

import numpy as np


class RawError(Exception):
    """A raw file that is missing, cut short or not of the expected form."""


def read_raw(path):
    """Return the vectors of a real binary raw file as a dict of name -> array."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' section (ASCII or garbled file)")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    # parse header fields
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise RawError(f"{path}: bad variable line {line!r}")
            names.append(parts[1].lower())
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()

    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise RawError(f"{path}: only real data is read, flags are {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks the variable or point count") from error
    if count != len(names) or count < 2:
        raise RawError(f"{path}: {count} variables declared, {len(names)} listed")

    # unpack samples
    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) != expected:
        raise RawError(f"{path}: {len(body)} data bytes, expected {expected}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds NaN or infinite values")
    if np.any(np.diff(table[:, 0]) < 0):
        raise RawError(f"{path}: the time axis runs backwards")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
