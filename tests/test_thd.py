# ==============================================================================
# test_thd.py          THD of a synthetic sampled record
# ==============================================================================
import math

import numpy as np
import pytest

from conftest import write_table
from measure import thd
from measure.record import MeasureError

PERIOD = 200e-9
FIN = 31 / (64 * PERIOD)


def synthetic(tmp_path, amplitude=0.3, second=0.0, third=0.0, sign=1.0, cycles=70, name="thd.dat",
              level=None, error=None):
    """Sample high in the first half of each period; the output is valid only
    near the falling edge and reads 0 elsewhere, so a rising-edge reading fails."""
    points_per_period = 200
    index = np.arange(cycles * points_per_period + 1)
    time = index * PERIOD / points_per_period
    phase = (index % points_per_period) / points_per_period
    sample = np.where(phase < 0.5, 1.2, 0.0)
    omega = 2 * math.pi * FIN
    ideal = sign * (amplitude * np.sin(omega * time) + second * np.sin(2 * omega * time)
                    + third * np.sin(3 * omega * time))
    valid = (phase > 0.3) & (phase < 0.7)
    differential = np.where(valid, ideal, 0.0)
    source = 0.3 * np.sin(omega * time)
    columns = {
        "time": time, "sample": sample,
        "outp": 0.8 + differential / 2, "outn": 0.8 - differential / 2,
        "inp": 0.6 + source / 2, "inn": 0.6 - source / 2,
    }
    if level is not None:
        # z and x - z read a wrong, wider swing outside the valid window
        z = 0.66 + np.where(valid, level * np.sin(omega * time), 0.05 * np.cos(omega * time))
        columns["z"] = z
        columns["x"] = z + 0.015 + np.where(valid, error * np.cos(omega * time), -0.04)
    return write_table(tmp_path / name, columns)


def run(path, capsys):
    assert thd.main([str(path)]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def test_known_harmonics(tmp_path, capsys):
    figures = run(synthetic(tmp_path, second=0.3e-3, third=0.03e-3), capsys)
    assert figures["hd2_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-80.0, abs=0.05)
    expected = 10 * math.log10(1e-6 + 1e-8)
    assert figures["thd_dbc"] == pytest.approx(expected, abs=0.05)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_half_amplitude_reads_six_db_low(tmp_path, capsys):
    figures = run(synthetic(tmp_path, amplitude=0.15, second=0.15e-3), capsys)
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["hd2_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_sign_shows_in_phase(tmp_path, capsys):
    assert abs(run(synthetic(tmp_path), capsys)["phase_deg"]) < 0.5
    inverted = run(synthetic(tmp_path, sign=-1.0, name="inverted.dat"), capsys)
    assert abs(abs(inverted["phase_deg"]) - 180) < 0.5


def test_rising_edge_would_read_nothing(tmp_path):
    table = thd.read_table(synthetic(tmp_path), ["time", "sample", "outp", "outn", "inp", "inn"])
    falling = thd.falling_edges(table["time"], table["sample"], 0.6)
    rising = thd.falling_edges(table["time"], -table["sample"], -0.6)
    assert np.all(np.abs(thd.sampled(table["time"], table["outp"] - table["outn"], rising)) < 1e-12)
    values = thd.sampled(table["time"], table["outp"] - table["outn"], falling)
    assert np.max(np.abs(values)) > 0.29


def test_falling_edge_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([1.0, 1.0, 0.0, 0.0])
    assert thd.falling_edges(time, signal, 0.25) == pytest.approx([1.75])


def test_short_record_fails(tmp_path, capsys):
    assert thd.main([str(synthetic(tmp_path, cycles=40))]) == 1
    assert "falling edges" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert thd.main([str(tmp_path / "none.dat")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    path = synthetic(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert thd.main([str(path)]) == 1
    assert "unparsed line" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    path = write_table(tmp_path / "t.dat", {"time": np.arange(3.0), "sample": np.zeros(3)})
    assert thd.main([str(path)]) == 1
    assert "no column" in capsys.readouterr().err


def test_non_coherent_record_fails():
    with pytest.raises(MeasureError):
        thd.spectrum(np.sin(np.arange(64)), 32)


def spreads(path, capsys):
    assert thd.main([str(path), "--spreads"]) == 0
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in capsys.readouterr().out.splitlines())}


def test_spreads_of_level_and_settling(tmp_path, capsys):
    figures = spreads(synthetic(tmp_path, level=2e-3, error=5e-3), capsys)
    assert figures["vb_spread_mv"] == pytest.approx(4.0, rel=0.02)
    assert figures["settle_spread_mv"] == pytest.approx(10.0, rel=0.02)


def test_spreads_not_swapped(tmp_path, capsys):
    figures = spreads(synthetic(tmp_path, level=5e-3, error=2e-3), capsys)
    assert figures["vb_spread_mv"] == pytest.approx(10.0, rel=0.02)
    assert figures["settle_spread_mv"] == pytest.approx(4.0, rel=0.02)


def test_spreads_need_their_columns(tmp_path, capsys):
    assert thd.main([str(synthetic(tmp_path)), "--spreads"]) == 1
    assert "no column x" in capsys.readouterr().err


def wandering(tmp_path, wander, cycles=70, name="wander.dat"):
    """A pure sine through a unity stage, sample falling on a 4 ns ramp once a
    period, each edge moved by its own draw of the wander (fixed seed)."""
    points_per_period = 400
    time = np.arange(cycles * points_per_period + 1) * PERIOD / points_per_period
    shifts = np.random.default_rng(7).normal(0.0, wander, cycles + 1)
    period = np.floor(time / PERIOD).astype(int)
    edge = (period + 0.5) * PERIOD + shifts[period]
    sample = np.clip(0.6 - (time - edge) * 1.2 / 4e-9, 0.0, 1.2)
    sample = np.where(time - period * PERIOD < 0.25 * PERIOD, 1.2, sample)
    source = 0.3 * np.sin(2 * math.pi * FIN * time)
    columns = {"time": time, "sample": sample, "outp": 0.8 + source / 2, "outn": 0.8 - source / 2,
               "inp": 0.6 + source / 2, "inn": 0.6 - source / 2}
    return write_table(tmp_path / name, columns)


def test_regular_edges_lie_on_a_line():
    # a wander with no mean and no trend over the index
    edges = 1e-7 + 2e-7 * np.arange(8) + np.array([1, -1, -1, 1, 1, -1, -1, 1]) * 1e-12
    line = thd.regular_edges(edges)
    assert np.allclose(np.diff(line), 2e-7, rtol=0, atol=1e-18)
    assert thd.wander(edges) == pytest.approx(1e-12, rel=1e-3)


def test_regular_reading_removes_the_wander_of_the_edges(tmp_path):
    path = wandering(tmp_path, 20e-12)
    at_edges = thd.measure_file(path)
    regular = thd.measure_file(path, regular=True)
    # 20 ps on the sine's slope reads about -78 dBc; on the line, what is
    # left is the interpolation between points 0.5 ns apart and the line's
    # own error of period
    assert -85 < at_edges["thd_dbc"] < -65
    assert regular["thd_dbc"] < -90
    assert regular["gain_db"] == pytest.approx(0.0, abs=0.01)
