# ==============================================================================
# test_wakeup.py       wake-up cycles of a synthetic record
# ==============================================================================
import numpy as np
import pytest

from conftest import write_table
from measure import wakeup

PERIOD = 200e-9


def record(tmp_path, values, release_cycle=2.5, ready_on=((13.2, np.inf),), ramp_cycles=0, sample_from=0,
           drop=(), name="w.dat"):
    """One output value a cycle, held through the cycle; clk and sample fall mid-cycle.

    pd follows a supply ramp of ramp_cycles until the release, sample runs from
    sample_from on, and ready is high in the intervals of ready_on (cycles).
    """
    points = 100
    cycles = len(values)
    index = np.arange(cycles * points)
    time = index * PERIOD / points
    cycle = time / PERIOD
    phase = index % points
    clk = np.where(phase < points // 2, 1.2, 0.0)
    sample = np.where(cycle >= sample_from, clk, 0.0)
    output = np.repeat(values, points)
    supply = 1.2 * np.minimum(1.0, cycle / ramp_cycles) if ramp_cycles else np.full(len(time), 1.2)
    pd = np.where(cycle < release_cycle, supply, 0.0)
    ready = np.zeros(len(time))
    for start, end in ready_on:
        ready[(cycle >= start) & (cycle < end)] = 1.2
    columns = {"time": time, "sample": sample, "outp": 0.8 + output / 2, "outn": 0.8 - output / 2, "pd": pd,
               "clk": clk, "ready": ready}
    for column in drop:
        del columns[column]
    return write_table(tmp_path / name, columns)


def figures(path, capsys):
    assert wakeup.main([str(path)]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def run(path, capsys):
    out = figures(path, capsys)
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


# ------------------------------------------------------------------------------
# ready
# ------------------------------------------------------------------------------
SETTLING = [0.0, 0.0, 0.0] + [0.25 + 0.064 * 0.5 ** k for k in range(30)]


def test_ready_cycles_and_margin(tmp_path, capsys):
    # ready rises at 13.2 cycles: the sample edge at 13.5 is the first with it
    # high, 11 cycles after the release at 2.5. The rising edge of sample would
    # give 12, and the edge before it 10.
    out = figures(record(tmp_path, SETTLING), capsys)
    assert out["settle_cycles"] == 7
    assert out["ready_cycles"] == 11
    assert out["ready_margin_cycles"] == 4
    assert out["ready_before_release"] == 0


def test_ready_before_settling_gives_negative_margin(tmp_path, capsys):
    out = figures(record(tmp_path, SETTLING, ready_on=((6.2, np.inf),)), capsys)
    assert out["ready_cycles"] == 4
    assert out["ready_margin_cycles"] == -3


def test_ready_before_release_counts_clock_edges(tmp_path, capsys):
    # The ramp ends near 1 cycle, so the clock edge at 0.5 is left out, and those
    # at 1.5, 2.5 and 3.5 find ready high. sample stands still until 8 cycles.
    path = record(tmp_path, SETTLING, release_cycle=6.5, ramp_cycles=1, sample_from=8,
                  ready_on=((0.2, 4.2), (13.2, np.inf)))
    out = figures(path, capsys)
    assert out["ready_before_release"] == 3
    assert out["settle_cycles"] == 3
    assert out["ready_cycles"] == 7


def test_ready_never_high_fails(tmp_path, capsys):
    assert wakeup.main([str(record(tmp_path, SETTLING, ready_on=()))]) == 1
    captured = capsys.readouterr()
    assert "ready not high" in captured.err
    assert captured.out == ""


def test_ready_falling_again_fails(tmp_path, capsys):
    assert wakeup.main([str(record(tmp_path, SETTLING, ready_on=((13.2, 20.2),)))]) == 1
    assert "fell again" in capsys.readouterr().err


def test_missing_ready_column_fails(tmp_path, capsys):
    assert wakeup.main([str(record(tmp_path, SETTLING, drop=["ready"]))]) == 1
    assert "no column ready" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    path = record(tmp_path, SETTLING)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert wakeup.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "unparsed line" in captured.err
    assert captured.out == ""
