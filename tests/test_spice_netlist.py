# ==============================================================================
# test_spice_netlist.py SPICE netlist of a small mapped design
# ==============================================================================
import json

from synth import spice_netlist

KIT = """* kit
.subckt kit__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
.ends

.subckt kit__dff_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt kit__unused_1 A VGND VNB VPB VPWR Y
.ends
"""


def design(cells):
    return {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "pd": {"direction": "input", "bits": [3]},
                  "q": {"direction": "output", "bits": [4, 5]}},
        "netnames": {"pd_n": {"bits": [6], "hide_name": 0}, "$abc$1": {"bits": [7], "hide_name": 1}},
        "cells": cells,
    }}}


CELLS = {
    "$a": {"type": "kit__inv_1", "connections": {"A": [3], "Y": [6]}},
    "$b": {"type": "kit__dff_1", "connections": {"CLK": [2], "D": ["0"], "RESET_B": [6], "Q": [4]}},
    "$c": {"type": "kit__dff_1", "connections": {"CLK": [2], "D": [7], "RESET_B": ["1"], "Q": [5]}},
}


def write(tmp_path, cells):
    (tmp_path / "d.json").write_text(json.dumps(design(cells)))
    (tmp_path / "kit.spice").write_text(KIT)
    return [str(tmp_path / "d.json"), str(tmp_path / "kit.spice"), str(tmp_path / "out.spice"), "--top", "top"]


def test_ports_supplies_and_constants(tmp_path):
    assert spice_netlist.main(write(tmp_path, CELLS)) == 0
    text = (tmp_path / "out.spice").read_text()
    assert ".subckt top clk pd q_0 q_1 vdd vss\n" in text
    assert "X1 pd vss vss vdd vdd pd_n kit__inv_1\n" in text
    assert "X2 clk vss pd_n vss vss vdd vdd q_0 kit__dff_1\n" in text
    assert "X3 clk n7 vdd vss vss vdd vdd q_1 kit__dff_1\n" in text
    assert "* 3 cells, 4 transistors" in text
    assert text.count(".subckt kit__dff_1") == 1
    assert "kit__unused_1" not in text


def test_cell_missing_from_kit_fails(tmp_path, capsys):
    cells = dict(CELLS, **{"$d": {"type": "kit__nand2_1", "connections": {}}})
    assert spice_netlist.main(write(tmp_path, cells)) == 1
    assert "does not hold" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_unconnected_pin_fails(tmp_path, capsys):
    cells = dict(CELLS, **{"$a": {"type": "kit__inv_1", "connections": {"A": [3]}}})
    assert spice_netlist.main(write(tmp_path, cells)) == 1
    assert "pin Y" in capsys.readouterr().err


def test_undriven_bit_fails(tmp_path, capsys):
    cells = dict(CELLS, **{"$a": {"type": "kit__inv_1", "connections": {"A": ["x"], "Y": [6]}}})
    assert spice_netlist.main(write(tmp_path, cells)) == 1
    assert "undriven" in capsys.readouterr().err


def test_cell_simulated_from_kit_spice_fails(tmp_path, capsys):
    config = tmp_path / "c.toml"
    config.write_text('[[cell]]\nname = "kit__inv_1"\nparasitics = "c"\n\n[[cell]]\nname = "kit__dff_1"\n')
    assert spice_netlist.main(write(tmp_path, CELLS) + ["--config", str(config)]) == 1
    assert "no extracted [[cell]] for kit__dff_1" in capsys.readouterr().err
    config.write_text('[[cell]]\nname = "kit__inv_1"\nparasitics = "c"\n\n[[cell]]\nname = "kit__dff_1"\nparasitics = "c"\n')
    assert spice_netlist.main(write(tmp_path, CELLS) + ["--config", str(config)]) == 0
