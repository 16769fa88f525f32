# ==============================================================================
# test_model.py        tests of the model bench's measurements
# ==============================================================================
import numpy as np
import pytest

from measure import model, model_sweep
from measure.record import MeasureError

EXTRACTED = """* extracted
.subckt reset_core xp xn zp zn pre preb p2e p2d p2db p2ab zrst vdd vss
X0 cbp ctp sky130_fd_pr__cap_mim_m3_1 l=6.33 w=6.33
X1 ctp cbp sky130_fd_pr__cap_mim_m3_1 l=6.33 w=6.33
X2 zp xbatp_f1 sky130_fd_pr__cap_mim_m3_1 l=6.33 w=6.33
X3 zp xbatp_f2 sky130_fd_pr__cap_mim_m3_1 l=6.33 w=6.33
X4 xbatp_f2 zp sky130_fd_pr__cap_mim_m3_1 l=6.33 w=6.33
X5 xp p2ab zp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Cw1 cbp ctp 2e-15
Cw2 zp xbatp_f2 1e-15
Cw3 zp vss 5e-15
.ends reset_core
"""


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def test_capacitor_units_counts_units_and_wiring():
    units = model.capacitor_units(EXTRACTED)
    assert units["CC"] == (2, 6.33, 6.33, pytest.approx(2e-15))
    assert units["C1"] == (1, 6.33, 6.33, 0.0)
    assert units["C2"] == (2, 6.33, 6.33, pytest.approx(1e-15))


def test_capacitor_units_fails_without_a_capacitor():
    with pytest.raises(MeasureError):
        model.capacitor_units(EXTRACTED.replace("X2 zp xbatp_f1", "X2 zp vss"))


def test_capacitor_units_fails_without_the_core():
    with pytest.raises(MeasureError):
        model.capacitor_units(EXTRACTED.replace("reset_core", "other_core"))


def test_frame_lines_reads_the_stage():
    lines = model.frame_lines(("XR1P", "XR2P"))
    assert lines[0].startswith("XR1P") and "res_high_po" in lines[0]
    assert lines[1].startswith("XR2P")


# ------------------------------------------------------------------------------
# Printed levels
# ------------------------------------------------------------------------------
def printed_levels(count):
    lines = []
    for index in range(count):
        for column, name in enumerate(model.LEVELS):
            lines.append(f"{name}_{index} = {index + column / 10:.6e}")
    return "\n".join(lines)


def test_levels_reads_every_offset_in_order():
    rows = model.levels(printed_levels(3), 3)
    assert rows.shape == (3, len(model.LEVELS))
    assert rows[2, 1] == pytest.approx(2.1)
    assert rows[0, 5] == pytest.approx(0.5)


def test_levels_fails_on_a_missing_value():
    with pytest.raises(MeasureError):
        model.levels(printed_levels(2), 3)


def test_levels_fails_on_a_garbled_value():
    with pytest.raises(MeasureError):
        model.levels(printed_levels(1).replace("1.000000e-01", "nan?"), 1)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def test_reset_parameters_recover_a_known_switch():
    vdd, r1, r2 = 1.2, 20e3, 20e3
    ron = lambda x: 8e3 + 5e4 * (x - 1.06)
    offsets = np.array(model.OFFSETS)
    rows = []
    for offset in offsets:
        levels = []
        for source in (vdd / 2 + offset, vdd / 2 - offset):
            x = 1.06
            for _ in range(60):
                x = (vdd * (1 / ron(x) + 1 / r2) + source / r1) / (1 / ron(x) + 1 / r2 + 1 / r1)
            levels.append(x)
        rows.append([levels[0], levels[1], 0.7, 0.7, 0.7, 0.7])
    fitted = model.reset_parameters(np.array(rows), vdd, offsets, r1, r2, 0.35e-12, 0.6e-12, 2.1e-12)
    centre = fitted["XREF"]
    assert fitted["RON0"] == pytest.approx(ron(centre), rel=1e-6)
    assert fitted["RON1"] == pytest.approx(5e4, rel=1e-5)


# ------------------------------------------------------------------------------
# Model record
# ------------------------------------------------------------------------------
def test_record_thd_reads_a_known_harmonic(tmp_path):
    index = np.arange(64)
    phase = 2 * np.pi * 31 * index / 64
    output = 0.3 * np.sin(phase) + 0.3e-4 * np.sin(3 * phase)
    assert model.record_thd(output, 31) == pytest.approx(-80.0, abs=0.01)


def test_transistor_figures_read_on_the_line_of_the_edges(tmp_path):
    from test_thd import wandering
    regular, at_edges, wandered = model.transistor_figures(str(wandering(tmp_path, 20e-12)))
    assert wandered == pytest.approx(20e-12, rel=0.25)
    assert regular["thd_dbc"] < at_edges["thd_dbc"] - 10


def test_transistor_figures_fail_on_a_short_record(tmp_path):
    from test_thd import wandering
    with pytest.raises(MeasureError):
        model.transistor_figures(str(wandering(tmp_path, 1e-12, cycles=40)))


def test_model_record_fails_on_a_garbled_line(tmp_path):
    path = tmp_path / "model.dat"
    path.write_text("index output input\n0 0.1 0.1\n1 x 0.2\n")
    with pytest.raises(MeasureError):
        model.read_model_record(str(path))


def test_model_record_fails_when_missing(tmp_path):
    with pytest.raises(MeasureError):
        model.read_model_record(str(tmp_path / "none.dat"))


def test_sweep_fails_without_parameters(tmp_path):
    with pytest.raises(MeasureError):
        model_sweep.read_parameters(str(tmp_path))


# ------------------------------------------------------------------------------
# Tracking error
# ------------------------------------------------------------------------------
def tracking_table(path, cube=2e3, square=0.1, vdd=1.2, period=200e-9, peak=0.1):
    """A sine record whose Z - X is known in the input and its slope (V/ns)."""
    time = np.arange(0, 48 * period, 0.1e-9)
    frequency = 31 / (64 * period)
    source = peak * np.sin(2 * np.pi * frequency * time)
    slope = 1e-9 * peak * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * time)
    sample = np.where((time % period) < period / 2 + 2e-9, vdd, 0.0)
    x = np.full_like(time, 0.7)
    z = x + 0.01 + square * source ** 2 - 1.5 * slope + cube * slope ** 3
    columns = [time, sample, x, x, vdd / 2 + source, vdd / 2 - source, x, z]
    with open(path, "w") as handle:
        handle.write(" ".join(model.TRACKING_COLUMNS) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def test_tracking_parameters_recover_the_slope_terms(tmp_path):
    fitted = model.tracking_parameters(str(tracking_table(tmp_path / "tracking.dat")), 1.2)
    assert fitted["SLOPE3"] == pytest.approx(2e3, rel=0.02)
    assert fitted["SLOPE1"] == pytest.approx(-1.5, rel=0.02)
    assert fitted["ERR2"] == pytest.approx(0.1, rel=0.02)
    assert abs(fitted["ERR3"]) < 1e-3


def test_tracking_parameters_keep_the_sign_of_the_cube(tmp_path):
    fitted = model.tracking_parameters(str(tracking_table(tmp_path / "tracking.dat", cube=-4e3)), 1.2)
    assert fitted["SLOPE3"] == pytest.approx(-4e3, rel=0.02)


def test_tracking_parameters_fail_without_the_record(tmp_path):
    with pytest.raises(MeasureError):
        model.tracking_parameters(str(tmp_path / "none.dat"), 1.2)


# ------------------------------------------------------------------------------
# Decks and edges
# ------------------------------------------------------------------------------
def test_level_runs_read_at_the_opening_and_the_sample_edge():
    text = "\n".join(model.level_runs(1.2, (0.0, 0.1)))
    first = model.clock_edge(1)
    assert f"meas tran x2p_0 find v(xp) when v(p2ab)={0.1 * 1.2} rise=1 td={first - model.OPENING_WINDOW}" in text
    assert f"meas tran zp_0 find v(zp) when v(sample)=0.6 fall=1 td={first}" in text
    assert "print opening_ns sample_rise_ns sample_fall_ns" in text


def test_input_steps_fall_in_reset():
    source = model.level_source(0.6, 1, (0.0, 0.1))
    step = model.clock_edge(1) + model.STEP_AFTER
    assert f"{step:.6e} 0.600000 {step + 1e-9:.6e} 0.700000" in source


def test_op_amp_run_reads_the_stage_nodes():
    text = model.opamp_deck("header.spice", "cells.spice", 1.2, (0.0,))
    assert "v(xdut.p2ab)" in text and "v(xdut.zp)" in text
    assert "v(p2ab)" not in text


def test_record_deck_is_the_model_bench_own():
    text = model.record_deck("header.spice", "cells.spice", 1.2)
    assert model.RECORD_TOLERANCE in text
    assert "vinp   inp   0 sin(0.6 0.15 2421875.0)" in text
    assert f".tran 0.1n {72 * model.PERIOD + model.PERIOD / 2} 0 {model.RECORD_STEP}" in text
    assert "wrdata thd.dat sample outp outn inp inn x z xn zn p2ab" in text
    assert "thd.sp" not in text


def test_tracking_deck_is_the_record_deck_smaller():
    text = model.tracking_deck("header.spice", "cells.spice", 1.2)
    assert f"sin(0.6 {model.TRACKING_PEAK} 2421875.0)" in text
    assert "wrdata tracking.dat" in text


def test_edge_parameters_read_the_printed_edges():
    output = "opening_ns = 5.25\nsample_rise_ns = 10.8\nsample_fall_ns = 102.3\n"
    assert model.edge_parameters(output) == {"T_OPEN": 5.25, "T_RISE": 10.8, "T_FALL": 102.3}


def test_edge_parameters_fail_out_of_order():
    with pytest.raises(MeasureError):
        model.edge_parameters("opening_ns = 12.0\nsample_rise_ns = 10.8\nsample_fall_ns = 102.3\n")


def test_edge_parameters_fail_when_missing():
    with pytest.raises(MeasureError):
        model.edge_parameters("opening_ns = 5.0\nsample_rise_ns = 10.8\n")


def test_record_lines_save_run_and_write_in_column_order():
    from measure.record import record_lines
    lines = record_lines("r.dat", [("a", "v(x)"), ("b", "v(y)")])
    assert lines == ["save v(x) v(y)", "run", "let a = v(x)", "let b = v(y)",
                     "set wr_singlescale", "set wr_vecnames", "wrdata r.dat a b"]
