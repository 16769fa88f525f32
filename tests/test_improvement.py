# ==============================================================================
# test_improvement.py  THD difference of two stages
# ==============================================================================
import pytest

from measure import improvement
from test_thd import synthetic


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_difference_has_the_right_sign(tmp_path, capsys):
    stage = synthetic(tmp_path, third=0.3e-4, name="stage.dat")
    conventional = synthetic(tmp_path, third=0.3e-2, name="conventional.dat")
    assert improvement.main([str(stage), str(conventional)]) == 0
    out = figures(capsys)
    assert out["stage_thd_dbc"] == pytest.approx(-80.0, abs=0.05)
    assert out["conventional_thd_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert out["improvement_db"] == pytest.approx(40.0, abs=0.05)


def test_swapped_records_read_negative(tmp_path, capsys):
    stage = synthetic(tmp_path, third=0.3e-4, name="stage.dat")
    conventional = synthetic(tmp_path, third=0.3e-2, name="conventional.dat")
    assert improvement.main([str(conventional), str(stage)]) == 0
    out = figures(capsys)
    assert out["stage_thd_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert out["improvement_db"] == pytest.approx(-40.0, abs=0.05)


def test_name_labels_the_other_record(tmp_path, capsys):
    stage = synthetic(tmp_path, third=0.3e-4, name="stage.dat")
    letter = synthetic(tmp_path, third=0.3e-1, name="letter.dat")
    assert improvement.main([str(stage), str(letter), "--name", "letter"]) == 0
    out = figures(capsys)
    assert set(out) == {"stage_thd_dbc", "letter_thd_dbc", "improvement_db"}
    assert out["letter_thd_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert out["improvement_db"] == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("missing", [0, 1])
def test_missing_record_fails(tmp_path, capsys, missing):
    paths = [str(synthetic(tmp_path, name="stage.dat")), str(synthetic(tmp_path, name="other.dat"))]
    paths[missing] = str(tmp_path / "none.dat")
    assert improvement.main(paths) == 1
    captured = capsys.readouterr()
    assert "no such file" in captured.err
    assert captured.out == ""


def test_garbled_record_fails(tmp_path, capsys):
    stage = synthetic(tmp_path, name="stage.dat")
    garbled = synthetic(tmp_path, name="garbled.dat")
    lines = garbled.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    assert improvement.main([str(stage), str(garbled)]) == 1
    captured = capsys.readouterr()
    assert "unparsed line" in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("count", [1, 3])
def test_wrong_argument_count_fails(tmp_path, count):
    paths = [str(synthetic(tmp_path, name=f"record{index}.dat")) for index in range(count)]
    with pytest.raises(SystemExit) as exit:
        improvement.main(paths)
    assert exit.value.code == 2
