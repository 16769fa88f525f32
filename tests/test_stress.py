# ==============================================================================
# test_stress.py       forward bias and device voltage from raw files
# ==============================================================================
import textwrap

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
    assert "device_max_v" not in result


@pytest.mark.parametrize("gp, gn", [([-0.25, 0.5], [-0.1, 0.5]), ([-0.1, 0.5], [-0.25, 0.5])])
def test_worst_node_in_either_order(tmp_path, capsys, gp, gn):
    path = write_raw(tmp_path / "b.raw", base(gp, gn))
    assert stress.main([str(path)] + BOOT) == 0
    assert figures(capsys)["forward_bias_v"] == pytest.approx(0.25)


def test_above_supply_counts(tmp_path, capsys):
    path = write_raw(tmp_path / "c.raw", base([1.35, 0.5], [0.0, 0.5]))
    assert stress.main([str(path)] + BOOT) == 0
    assert figures(capsys)["forward_bias_v"] == pytest.approx(0.15)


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


# ------------------------------------------------------------------------------
# Device voltage from the deck
# ------------------------------------------------------------------------------
CELL = """\
    .subckt cell a b
    XM1 a g mid b sky130_fd_pr__nfet_01v8
    + w=1 l={0.15 * 1}   $ gate length
    Rload mid b 10k
    .ends cell
"""
ONE = "xone p q cell\n"
TWO = "xtwo q 0 cell\n"
REST = """\
    C1 p r 1f
    vdd vdd 0 1.2
    .control
    run
    .endc
    .end
"""


def deck(tmp_path, monkeypatch, body):
    kit = tmp_path / "kit"
    kit.mkdir(exist_ok=True)
    (kit / "models.spice").write_text("not a netlist {\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    path = tmp_path / "run.sp"
    path.write_text(f"stress test deck\n.include {kit / 'models.spice'}\n.include cell.spice\n" + body)
    (tmp_path / "cell.spice").write_text(textwrap.dedent(CELL))
    return path


def stage_raw(tmp_path, drop=None):
    # At the first instant the nodes span 1.8 V (p 1.2, xtwo.g -0.6), while the
    # worst device, xone.xm1, sees 1.2 V.
    vectors = {
        "time": np.array([0.0, 1e-9]),
        "vdd": np.array([1.2, 1.2]),
        "p": np.array([1.2, 0.0]),
        "q": np.array([0.0, 1.0]),
        "r": np.array([0.9, 0.3]),
        "xone.g": np.array([1.0, 0.5]),
        "xone.mid": np.array([0.6, 0.5]),
        "xtwo.g": np.array([-0.6, 0.2]),
        "xtwo.mid": np.array([0.0, 0.1]),
    }
    vectors.pop(drop, None)
    return write_raw(tmp_path / "stress.raw", vectors)


@pytest.mark.parametrize("instances", [ONE + TWO, TWO + ONE])
def test_worst_device_of_the_deck(tmp_path, monkeypatch, capsys, instances):
    path = deck(tmp_path, monkeypatch, instances + textwrap.dedent(REST))
    raw = stage_raw(tmp_path)
    assert stress.main([str(raw), "--boot", "r", "--deck", str(path)]) == 0
    captured = capsys.readouterr()
    assert "worst xone.xm1," in captured.err
    result = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(result["device_max_v"]) == pytest.approx(1.2)


def test_terminal_missing_from_raw_fails(tmp_path, monkeypatch, capsys):
    path = deck(tmp_path, monkeypatch, ONE + TWO + textwrap.dedent(REST))
    raw = stage_raw(tmp_path, drop="xtwo.mid")
    assert stress.main([str(raw), "--boot", "r", "--deck", str(path)]) == 1
    assert "xtwo.mid" in capsys.readouterr().err


@pytest.mark.parametrize("garble", [
    ".subckt open a b\nR1 a b 1k\n",
    "xthree p q\n",
    "xfour p cell\n",
    "R2 p {q 1k\n",
    "M1 p q 0 nmos\n",
    "Q1 p q 0 npn\n",
    ".lib models.lib tt\n",
    ".unknown card\n",
])
def test_garbled_deck_fails(tmp_path, monkeypatch, capsys, garble):
    path = deck(tmp_path, monkeypatch, ONE + TWO + garble + textwrap.dedent(REST))
    raw = stage_raw(tmp_path)
    assert stress.main([str(raw), "--boot", "r", "--deck", str(path)]) == 1
    assert "stress:" in capsys.readouterr().err


def test_missing_deck_fails(tmp_path, capsys):
    raw = stage_raw(tmp_path)
    assert stress.main([str(raw), "--boot", "r", "--deck", str(tmp_path / "none.sp")]) == 1
    assert "no such file" in capsys.readouterr().err
