# ==============================================================================
# conftest.py          shared helpers of the measurement tests
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def write_raw(path, vectors, kinds=None):
    """Write a real binary raw file as ngspice does, time first."""
    names = list(vectors)
    kinds = kinds or {}
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = kinds.get(name, "time" if name == "time" else "voltage")
        shown = name if kind != "voltage" else f"v({name})"
        lines.append(f"\t{index}\t{shown}\t{kind}")
    lines.append("Binary:")
    import numpy as np
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(data.astype("<f8").tobytes())
    return path
