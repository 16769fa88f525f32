# ==============================================================================
# test_improvement.py  THD difference of two stages
# ==============================================================================
import pytest

from measure import improvement
from test_thd import synthetic


def test_difference_has_the_right_sign(tmp_path, capsys):
    stage = synthetic(tmp_path, third=0.3e-4, name="stage.dat")
    conventional = synthetic(tmp_path, third=0.3e-2, name="conventional.dat")
    single = synthetic(tmp_path, third=0.3e-1, name="single.dat")
    assert improvement.main([str(stage), str(conventional), str(single)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["improvement_db"]) == pytest.approx(40.0, abs=0.05)
    assert float(out["single_thd_dbc"]) == pytest.approx(-20.0, abs=0.05)


def test_swapped_records_read_negative(tmp_path, capsys):
    stage = synthetic(tmp_path, third=0.3e-4, name="stage.dat")
    conventional = synthetic(tmp_path, third=0.3e-2, name="conventional.dat")
    assert improvement.main([str(conventional), str(stage), str(stage)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["improvement_db"]) == pytest.approx(-40.0, abs=0.05)


def test_missing_record_fails(tmp_path, capsys):
    stage = synthetic(tmp_path, name="stage.dat")
    assert improvement.main([str(stage), str(tmp_path / "none.dat"), str(stage)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_wrong_argument_count_fails(capsys):
    assert improvement.main(["one"]) == 2
