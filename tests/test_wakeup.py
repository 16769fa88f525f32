# ==============================================================================
# test_wakeup.py       wake-up cycles of a synthetic record
# ==============================================================================
import numpy as np
import pytest

from conftest import write_table
from measure import wakeup

PERIOD = 200e-9


def record(tmp_path, values, release_cycle=2.5, name="w.dat"):
    """One output value a cycle, held through the cycle; sample falls mid-cycle."""
    points = 100
    cycles = len(values)
    index = np.arange(cycles * points)
    time = index * PERIOD / points
    phase = index % points
    sample = np.where(phase < points // 2, 1.2, 0.0)
    output = np.repeat(values, points)
    pd = np.where(time < release_cycle * PERIOD, 1.2, 0.0)
    columns = {"time": time, "sample": sample, "outp": 0.8 + output / 2, "outn": 0.8 - output / 2, "pd": pd}
    return write_table(tmp_path / name, columns)


def run(path, capsys):
    assert wakeup.main([str(path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return int(out["settle_cycles"]), float(out["settled_v"])


def test_exponential_settling(tmp_path, capsys):
    # Error halves each cycle from 64 mV: within 1 mV from the 7th value on.
    values = [0.0, 0.0, 0.0] + [0.25 + 0.064 * 0.5 ** k for k in range(30)]
    cycles, settled = run(record(tmp_path, values), capsys)
    assert settled == pytest.approx(0.25, abs=1e-6)
    # release at 2.5 cycles, the 7th value after it (index 9) falls at 9.5 cycles
    assert cycles == 7


def test_late_excursion_counts(tmp_path, capsys):
    values = [0.0] * 3 + [0.25] * 5 + [0.26] + [0.25] * 20
    assert run(record(tmp_path, values), capsys)[0] == 7


def test_negative_error_counts(tmp_path, capsys):
    values = [0.0] * 3 + [0.25] * 5 + [0.24] + [0.25] * 20
    assert run(record(tmp_path, values), capsys)[0] == 7


def test_unsettled_run_fails(tmp_path, capsys):
    values = [0.0] * 3 + [0.25 + 0.001 * k for k in range(20)]
    assert wakeup.main([str(record(tmp_path, values))]) == 1
    assert "still moving" in capsys.readouterr().err


def test_no_release_fails(tmp_path, capsys):
    values = [0.25] * 20
    assert wakeup.main([str(record(tmp_path, values, release_cycle=100))]) == 1
    assert "falls of pd" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert wakeup.main([str(tmp_path / "none.dat")]) == 1
    assert "no such file" in capsys.readouterr().err
