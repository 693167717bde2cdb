"""Reader for ngspice raw files (binary or ascii, real data)."""
import numpy as np


class RawFileError(Exception):
    pass


def read_raw(path):
    """Return a dict of name -> numpy array, names in lower case."""
    with open(path, "rb") as handle:
        blob = handle.read()

    header = {}
    names = []
    position = 0
    binary = None
    while position < len(blob):
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends early")
        line = blob[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:"):
            binary = True
            break
        if line.startswith("Values:"):
            binary = False
            break
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise RawFileError(f"{path}: no variables")
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    if binary is None or not names:
        raise RawFileError(f"{path}: no data section")
    if "complex" in header.get("flags", ""):
        raise RawFileError(f"{path}: complex data is not handled")
    points = int(header.get("no. points", "0"))

    if binary:
        data = np.frombuffer(blob, dtype="<f8", offset=position)
        available = data.size // len(names)
        points = min(points, available) if points else available
        if points == 0:
            raise RawFileError(f"{path}: no points")
        data = data[: points * len(names)].reshape(points, len(names))
    else:
        values = blob[position:].decode("ascii", "replace").split()
        numbers = []
        index = 0
        while index < len(values):
            # each point starts with its index, then one value a variable
            row = values[index + 1 : index + 1 + len(names)]
            if len(row) < len(names):
                break
            numbers.append([float(item) for item in row])
            index += 1 + len(names)
        if not numbers:
            raise RawFileError(f"{path}: no points")
        data = np.array(numbers)

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def vector(waves, name):
    """Look a node up as ngspice names it in a raw file, with or without v()."""
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in waves:
            return waves[candidate]
    raise RawFileError(f"node {name} is not in the raw file")
