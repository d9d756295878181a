"""Reader for ngspice's binary raw files (real transient data)."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """{vector name in lower case: numpy array} of the first plot in an ngspice binary raw file."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no 'Binary:' section, not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            for entry in header[number + 1:]:
                words = entry.split()
                if len(words) < 3 or not words[0].isdigit():
                    break
                names.append(words[1].lower())
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not read here")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks its variable or point count") from error
    if count != len(names):
        raise RawFileError(f"{path}: header lists {len(names)} of {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < count * points * 8:
        raise RawFileError(f"{path}: {len(body)} bytes of data, {count * points * 8} expected")
    table = np.frombuffer(body[:count * points * 8], dtype="<f8").reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}
