# ==============================================================================
# test_run_times.py    time of each bench from a run's folders
# ==============================================================================
import os

import pytest

from measure import run_times
from measure.record import MeasureError


def deck(folder, name, start, seconds):
    os.makedirs(folder, exist_ok=True)
    for suffix, when in ((".sp", start), (".log", start + seconds)):
        path = os.path.join(folder, name + suffix)
        open(path, "w").close()
        os.utime(path, (when, when))


def test_benches_sum_their_runs_and_decks(tmp_path):
    deck(tmp_path / "spec" / "thd" / "tt", "run", 1000, 300)
    deck(tmp_path / "spec" / "thd" / "ss", "run", 1000, 420)
    deck(tmp_path / "spec" / "model" / "tt", "record", 2000, 500)
    deck(tmp_path / "spec" / "model" / "tt", "tracking", 2000, 400)
    deck(tmp_path / "faults" / "r2_digit" / "run" / "spec" / "dcgain" / "tt", "run", 3000, 60)
    found = run_times.bench_times(str(tmp_path))
    assert found["thd"] == (2, 420, 720)
    assert found["model"] == (1, 500, 900)
    assert found["fault r2_digit"] == (1, 60, 60)
    text = run_times.table(found)
    assert text.splitlines()[2] == "| model | 1 | 500 | 15.0 |"
    assert text.splitlines()[-1] == "| all | 4 | 500 | 28.0 |"


def test_a_deck_without_its_log_is_not_counted(tmp_path):
    deck(tmp_path / "spec" / "thd" / "tt", "run", 1000, 300)
    open(tmp_path / "spec" / "thd" / "tt" / "extra.sp", "w").close()
    assert run_times.bench_times(str(tmp_path))["thd"] == (1, 300, 300)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_times.bench_times(str(tmp_path))
    (tmp_path / "spec").mkdir()
    with pytest.raises(MeasureError):
        run_times.bench_times(str(tmp_path))
