# ==============================================================================
# rawfile.py           reading ngspice binary raw files
# ==============================================================================
import os

import numpy as np

from measure.record import MeasureError


def read_raw(path):
    """Read the first plot of a real binary raw file into a dict of arrays."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file; the deck did not write its raw file")
    with open(path, "rb") as handle:
        header = {}
        names = []
        kinds = []
        while True:
            line = handle.readline()
            if not line:
                raise MeasureError(f"{path}: no Binary section")
            text = line.decode("latin-1").rstrip("\n")
            if text.startswith("Binary:"):
                break
            if text.startswith("Values:"):
                raise MeasureError(f"{path}: ASCII raw files are not read")
            if text.startswith("\t") and "Variables" in header:
                fields = text.split()
                if len(fields) < 3:
                    raise MeasureError(f"{path}: unparsed variable line: {text.strip()}")
                name = fields[1].lower()
                if fields[2] == "voltage" and name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
                kinds.append(fields[2])
                continue
            key, _, value = text.partition(":")
            header[key.strip()] = value.strip()
        if "complex" in header.get("Flags", ""):
            raise MeasureError(f"{path}: complex data is not read")
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: header lacks the variable or point count")
        if len(names) != count:
            raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared")
        payload = handle.read()
        data = np.frombuffer(payload[: len(payload) - len(payload) % 8], dtype="<f8")
    if data.size < count * points or points < 2:
        raise MeasureError(f"{path}: {data.size} values where {count * points} are declared")
    data = data[: count * points].reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}, dict(zip(names, kinds))
