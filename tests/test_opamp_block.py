# ==============================================================================
# test_opamp_block.py  op-amp block bench: its frame and its reading of the error
# ==============================================================================
import math

import numpy as np
import pytest

from measure import opamp_block
from measure.record import MeasureError

PERIOD = 200e-9


def test_switched_frame_keeps_the_stage_clocks():
    text = opamp_block.frame("p1 p1b")
    assert ".subckt opamp_block vzp vzn vinp" in text
    assert "xopp vzp xp voutn p1 p1b " in text
    assert "xopn vzn xn voutp p1 p1b " in text
    assert "xopp   zp" not in text
    assert "XMR3P r3p p1b " in text and "XMR3N r3n p1b " in text


def test_continuous_frame_holds_the_op_amps_on():
    text = opamp_block.frame("vdd vss")
    assert "xopp vzp xp voutn vdd vss " in text
    assert "xopn vzn xn voutp vdd vss " in text
    # R3 is switched in with the op-amps
    assert "XMR3P r3p vss " in text and "XMR3N r3n vss " in text
    # the rest of the frame is the stage's own
    assert "XR1P" in text and "xclock" in text and "xbias" in text


def table(error3, cycles=31, periods=70):
    points = 100
    time = np.arange(periods * points + 1) * PERIOD / points
    omega = 2 * math.pi * cycles / (64 * PERIOD)
    phase = (np.arange(len(time)) % points) / points
    source = 0.3 * np.sin(omega * time)
    level = 0.7
    error = error3 / 2 * np.sin(3 * omega * time)
    xp = level + 0.01 - error / 2
    xn = level + 0.01 + error / 2
    return {
        "time": time, "sample": np.where(phase < 0.5, 1.2, 0.0),
        "outp": 2 * xn - (0.6 - source / 2), "outn": 2 * xp - (0.6 + source / 2),
        "inp": 0.6 + source / 2, "inn": 0.6 - source / 2, "xp": xp, "xn": xn,
    }, (level, level)


def test_error_in_dbc_of_the_output():
    record, levels = table(3e-5)
    edges = opamp_block.sample_edges(record)
    figures = opamp_block.measure(record, edges, 31, levels)
    assert figures["t_hd3_dbc"] == pytest.approx(-80.0, abs=0.05)
    assert figures["t_thd_dbc"] == pytest.approx(-80.0, abs=0.05)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_too_few_sample_edges_fail():
    record, levels = table(3e-5, periods=40)
    with pytest.raises(MeasureError, match="sample edges"):
        opamp_block.measure(record, opamp_block.sample_edges(record), 31, levels)


def test_corner_without_a_level_of_z_fails(tmp_path):
    with pytest.raises(MeasureError, match="nocorner"):
        opamp_block.run(str(tmp_path), "header.spice", "cells.spice", "nocorner", [31], 1)
