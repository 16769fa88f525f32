# ==============================================================================
# test_datasheet.py    box, supply sweep and clock box records
# ==============================================================================
import csv

import pytest

from measure import datasheet
from measure.record import MeasureError


def point(run, bench, process, vdd, temp, values):
    folder = run / "spec" / bench / f"{process}_temp_{temp}_vdd_{vdd}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f".param vdd={vdd}\n.temp {temp}\n.include /kit/corners/{process}.spice\n")
    (folder / "cells.spice").write_text(".subckt clockgen a\nXM a a a a nfet\n.ends\n")
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def clock_values(lead):
    values = {name: 2.0 for name in datasheet.CLOCK_FIGURES}
    values["sample_lead_ns"] = lead
    return values


def sweep(run, thd_of, supplies=(1.14, 1.15, 1.16), temps=(0, 27), skip_clock=()):
    for temp in temps:
        for vdd in supplies:
            thd = {name: -0.1 for name in datasheet.THD_FIGURES}
            thd["thd_dbc"] = thd_of(vdd, temp)
            point(run, "thd", "tt", vdd, temp, thd)
            if (vdd, temp) not in skip_clock:
                point(run, "clock", "tt", vdd, temp, clock_values(1.0 + vdd))


def rows(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


# ------------------------------------------------------------------------------
# Supply sweep
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("peak", [(1.15, 0), (1.16, 27)])
def test_supply_worst_in_either_place(tmp_path, capsys, peak):
    sweep(tmp_path / "run", lambda vdd, temp: -66.0 if (vdd, temp) == peak else -80.0 - temp / 10)
    datasheet.record_supply(tmp_path / "run", tmp_path / "out.csv", "supply-sweep")
    table = rows(tmp_path / "out.csv")
    assert [(row["vdd_v"], row["temp_c"]) for row in table][:3] == [("1.14", "0"), ("1.15", "0"), ("1.16", "0")]
    assert len(table) == 6
    assert float(table[0]["sample_lead_ns"]) == pytest.approx(2.14)
    assert f"worst thd_dbc = -66.0000 at {peak[0]:.2f} V, {peak[1]} C" in capsys.readouterr().out


def test_supply_needs_clock_at_every_point(tmp_path):
    sweep(tmp_path / "run", lambda vdd, temp: -80.0, skip_clock={(1.15, 27)})
    with pytest.raises(MeasureError, match="different points"):
        datasheet.record_supply(tmp_path / "run", tmp_path / "out.csv", "supply-sweep")


def test_supply_needs_10_mv_steps(tmp_path):
    sweep(tmp_path / "run", lambda vdd, temp: -80.0, supplies=(1.14, 1.16, 1.17))
    with pytest.raises(MeasureError, match="steps of 10 mV"):
        datasheet.record_supply(tmp_path / "run", tmp_path / "out.csv", "supply-sweep")


def test_supply_missing_figure_fails(tmp_path):
    run = tmp_path / "run"
    sweep(run, lambda vdd, temp: -80.0)
    log = next((run / "spec" / "clock").iterdir()) / "run.log"
    log.write_text(log.read_text().replace("gap_min_ns", "gap_nim_ns"))
    with pytest.raises(MeasureError, match="no gap_min_ns"):
        datasheet.record_supply(run, tmp_path / "out.csv", "supply-sweep")


# ------------------------------------------------------------------------------
# Clock box
# ------------------------------------------------------------------------------
def box(run, lead_of):
    for process in ("ss", "tt"):
        for vdd in (1.14, 1.26):
            point(run, "clock", process, vdd, 27, clock_values(lead_of(process, vdd)))


@pytest.mark.parametrize("least", [("ss", 1.26), ("tt", 1.14)])
def test_clock_box_least_lead_in_either_place(tmp_path, capsys, least):
    box(tmp_path / "run", lambda process, vdd: 0.3 if (process, vdd) == least else 1.5)
    datasheet.record_clock_box(tmp_path / "run", tmp_path / "out.csv", "clock-box", expected=4)
    assert len(rows(tmp_path / "out.csv")) == 4
    assert f"least sample_lead_ns = 0.3000 at {least[0]}, {least[1]:.2f} V, 27 C" in capsys.readouterr().out


def test_clock_box_counts_its_points(tmp_path):
    box(tmp_path / "run", lambda process, vdd: 1.0)
    with pytest.raises(MeasureError, match="4 points of the box, 45 expected"):
        datasheet.record_clock_box(tmp_path / "run", tmp_path / "out.csv", "clock-box")


# ------------------------------------------------------------------------------
# THD box
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("worst", [("ss", 1.14), ("tt", 1.26)])
def test_box_worst_thd_in_either_place(tmp_path, capsys, worst):
    for process in ("ss", "tt"):
        for vdd in (1.14, 1.26):
            values = {name: 1.0 for name in datasheet.BOX_FIGURES}
            values["thd_dbc"] = -66.0 if (process, vdd) == worst else -80.0
            point(tmp_path / "run", "thd", process, vdd, 27, values)
    datasheet.record_box(tmp_path / "run", tmp_path / "out.csv", "box", expected=4)
    assert len(rows(tmp_path / "out.csv")) == 4
    assert f"worst thd_dbc = -66.0000 at {worst[0]}, {worst[1]:.2f} V, 27 C" in capsys.readouterr().out


def test_box_counts_its_points(tmp_path):
    values = {name: 1.0 for name in datasheet.BOX_FIGURES}
    point(tmp_path / "run", "thd", "tt", 1.2, 27, values)
    with pytest.raises(MeasureError, match="1 points of the box, 45 expected"):
        datasheet.record_box(tmp_path / "run", tmp_path / "out.csv", "box")


def terms_run(run, processes=("tt", "ss", "ff", "sf")):
    for index, process in enumerate(processes):
        values = {name: -90.0 - index for name in datasheet.TERM_FIGURES}
        point(run, "terms", process, 1.2, 27, values)


def test_terms_one_row_a_corner_in_corner_order(tmp_path):
    terms_run(tmp_path / "run", ("sf", "ff", "tt", "ss"))
    out = tmp_path / "terms.csv"
    datasheet.record_corners(tmp_path / "run", out, "terms", "terms", datasheet.TERM_FIGURES)
    table = rows(out)
    assert [row["process"] for row in table] == ["tt", "ss", "ff", "sf"]
    assert table[0]["opamp_thd_dbc"] == "-92.00"


def test_terms_needs_every_corner(tmp_path):
    terms_run(tmp_path / "run", ("tt", "ss", "ff"))
    with pytest.raises(MeasureError, match="one run each"):
        datasheet.record_corners(tmp_path / "run", tmp_path / "terms.csv", "terms", "terms",
                                 datasheet.TERM_FIGURES)


def test_command_bench_read_from_its_header_and_log(tmp_path):
    for process in ("tt", "sf"):
        folder = tmp_path / "run" / "spec" / "opamp_block" / process
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(f".param vdd=1.2\n.temp 27\n.include /kit/corners/{process}.spice\n")
        (folder / "cells.spice").write_text(".subckt opamp a\nXM a a a a nfet\n.ends\n")
        (folder / "command.log").write_text("".join(f"{name} = -80.5\n" for name in datasheet.BLOCK_FIGURES))
    out = tmp_path / "block.csv"
    datasheet.record_corners(tmp_path / "run", out, "opamp-block", "opamp_block", datasheet.BLOCK_FIGURES, ("tt", "sf"))
    assert [row["switched_31_thd_dbc"] for row in rows(out)] == ["-80.50", "-80.50"]


# ------------------------------------------------------------------------------
# Model over the sweeps
# ------------------------------------------------------------------------------
def model_point(run, vdd, temp, error, process="tt"):
    folder = run / "spec" / "model" / f"{process}_vdd_{vdd}_temp_{temp}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f".param vdd={vdd}\n.temp {temp}\n.include /kit/corners/{process}.spice\n")
    (folder / "cells.spice").write_text(".subckt opamp a\nXM a a a a nfet\n.ends\n")
    values = {name: 1.0 for name in datasheet.MODEL_FIGURES} | {"thd_error_db": error}
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_model_points_join_both_sweeps_and_name_the_worst(tmp_path, capsys):
    for vdd, error in ((1.14, 2.0), (1.2, 0.5)):
        model_point(tmp_path / "vdd", vdd, 27, error)
    for temp, error in ((0, 5.5), (27, 0.5)):
        model_point(tmp_path / "temp", 1.2, temp, error)
    out = tmp_path / "model.csv"
    datasheet.record_model_points([tmp_path / "vdd", tmp_path / "temp"], out, "model-points")
    table = rows(out)
    assert [(row["vdd_v"], row["temp_c"]) for row in table] == [("1.20", "0"), ("1.14", "27"), ("1.20", "27")]
    assert "worst thd_error_db = 5.5000 at 1.20 V, 0 C" in capsys.readouterr().out


def test_model_points_refuse_another_process(tmp_path):
    model_point(tmp_path / "run", 1.2, 27, 1.0, process="ss")
    with pytest.raises(MeasureError):
        datasheet.record_model_points([tmp_path / "run"], tmp_path / "model.csv", "model-points")


def test_model_points_fail_on_a_missing_figure(tmp_path):
    model_point(tmp_path / "run", 1.2, 27, 1.0)
    log = tmp_path / "run" / "spec" / "model" / "tt_vdd_1.2_temp_27" / "command.log"
    log.write_text(log.read_text().replace("gain_error_db = 1.0\n", ""))
    with pytest.raises(MeasureError):
        datasheet.record_model_points([tmp_path / "run"], tmp_path / "model.csv", "model-points")
