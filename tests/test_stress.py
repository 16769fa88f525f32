# ==============================================================================
# test_stress.py       forward bias and device voltage from raw files
# ==============================================================================
import numpy as np
import pytest

from conftest import write_raw
from measure import stress
from measure.rawfile import read_raw

BOOT = ["--boot", "x.gp", "--boot", "x.gn"]


def figures(capsys):
    result = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


def base(gp, gn, other=None):
    time = np.arange(len(gp)) * 1e-9
    vectors = {"time": time, "vdd": np.full(len(gp), 1.2), "x.gp": np.array(gp), "x.gn": np.array(gn)}
    if other is not None:
        vectors["x.other"] = np.array(other)
    return vectors


def test_no_forward_bias_prints_zero(tmp_path, capsys):
    path = write_raw(tmp_path / "a.raw", base([0.1, 1.0, 0.5], [0.2, 1.1, 0.3]))
    assert stress.main([str(path)] + BOOT) == 0
    result = figures(capsys)
    assert result["forward_bias_v"] == 0.0
    assert result["device_max_v"] == pytest.approx(1.1)


@pytest.mark.parametrize("gp, gn", [([-0.25, 0.5], [-0.1, 0.5]), ([-0.1, 0.5], [-0.25, 0.5])])
def test_worst_node_in_either_order(tmp_path, capsys, gp, gn):
    path = write_raw(tmp_path / "b.raw", base(gp, gn))
    assert stress.main([str(path)] + BOOT) == 0
    assert figures(capsys)["forward_bias_v"] == pytest.approx(0.25)


def test_above_supply_counts(tmp_path, capsys):
    path = write_raw(tmp_path / "c.raw", base([1.35, 0.5], [0.0, 0.5]))
    assert stress.main([str(path)] + BOOT) == 0
    assert figures(capsys)["forward_bias_v"] == pytest.approx(0.15)


def test_device_voltage_taken_at_one_instant(tmp_path, capsys):
    # Across instants the nodes span 2.0 V (1.5 less -0.5); at one instant at most 1.7 V.
    path = write_raw(tmp_path / "d.raw", base([-0.5, 0.0], [0.0, 1.5]))
    assert stress.main([str(path)] + BOOT) == 0
    assert figures(capsys)["device_max_v"] == pytest.approx(1.7)
    path = write_raw(tmp_path / "e.raw", base([0.0, 1.5], [-0.5, 0.0]))
    assert stress.main([str(path)] + BOOT) == 0
    assert figures(capsys)["device_max_v"] == pytest.approx(1.7)


def test_currents_are_not_voltages(tmp_path, capsys):
    vectors = base([0.1, 0.2], [0.1, 0.2])
    vectors["i(vdd)"] = np.array([-5.0, 5.0])
    path = write_raw(tmp_path / "f.raw", vectors, kinds={"i(vdd)": "current"})
    assert stress.main([str(path)] + BOOT) == 0
    assert figures(capsys)["device_max_v"] == pytest.approx(1.1)


def test_missing_node_fails(tmp_path, capsys):
    path = write_raw(tmp_path / "g.raw", base([0.1], [0.1]) | {"time": np.array([0.0])})
    assert stress.main([str(path), "--boot", "x.none"]) == 1
    assert "stress:" in capsys.readouterr().err


def test_one_unmatched_pattern_fails(tmp_path, capsys):
    path = write_raw(tmp_path / "j.raw", base([0.1, 0.2], [0.1, 0.2]))
    assert stress.main([str(path)] + BOOT + ["--boot", "x.cbp"]) == 1
    assert "x.cbp" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert stress.main([str(tmp_path / "none.raw")] + BOOT) == 1
    assert "no such file" in capsys.readouterr().err


def test_truncated_file_fails(tmp_path, capsys):
    path = write_raw(tmp_path / "h.raw", base([0.1, 0.2, 0.3], [0.1, 0.2, 0.3]))
    path.write_bytes(path.read_bytes()[:-20])
    assert stress.main([str(path)] + BOOT) == 1
    assert "declared" in capsys.readouterr().err


def test_reader_strips_voltage_names(tmp_path):
    path = write_raw(tmp_path / "i.raw", base([0.1, 0.2], [0.3, 0.4]))
    vectors, kinds = read_raw(path)
    assert list(vectors["x.gn"]) == [0.3, 0.4]
    assert kinds["x.gp"] == "voltage"
