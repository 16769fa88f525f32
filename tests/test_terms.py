# ==============================================================================
# test_terms.py        split of a synthetic stage record into its two terms
# ==============================================================================
import math

import numpy as np
import pytest

from conftest import write_table
from measure import terms
from measure.record import MeasureError

PERIOD = 200e-9
FIN = 31 / (64 * PERIOD)


def record(tmp_path, z3=0.0, e3=0.0, e2=0.0, cycles=70, hold=True):
    """A stage whose halves hold Z with a third harmonic z3 and whose op-amp
    term carries e3 at the opposite phase and e2, with the output written as
    each half gives it, 2 X less the source."""
    points = 200
    index = np.arange(cycles * points + 1)
    time = index * PERIOD / points
    phase = (index % points) / points
    omega = 2 * math.pi * FIN
    source = 0.3 * np.sin(omega * time)
    inp, inn = 0.6 + source / 2, 0.6 - source / 2
    zp = 0.7 - z3 / 4 * np.sin(3 * omega * time)
    zn = 0.7 + z3 / 4 * np.sin(3 * omega * time)
    error = -e3 / 2 * np.sin(3 * omega * time) + e2 / 2 * np.sin(2 * omega * time)
    xp = zp + 0.01 - error / 2
    xn = zn + 0.01 + error / 2
    columns = {
        "time": time, "sample": np.where(phase < 0.5, 1.2, 0.0),
        "outp": 2 * xn - inn, "outn": 2 * xp - inp, "inp": inp, "inn": inn,
        "x": xp, "z": zp, "xn": xn, "zn": zn,
    }
    if hold:
        columns["p2ab"] = np.where(phase < 0.1, 0.0, 1.2)
    return write_table(tmp_path / "thd.dat", columns)


def test_each_term_alone_and_their_sum(tmp_path):
    figures = terms.measure_file(str(record(tmp_path, z3=3e-5, e3=2e-5)))
    assert figures["z_hd3_dbc"] == pytest.approx(-80.0, abs=0.05)
    assert figures["opamp_hd3_dbc"] == pytest.approx(20 * math.log10(2e-5 / 0.3), abs=0.05)
    assert figures["output_hd3_dbc"] == pytest.approx(20 * math.log10(1e-5 / 0.3), abs=0.05)
    apart = (figures["z_hd3_deg"] - figures["opamp_hd3_deg"]) % 360
    assert apart == pytest.approx(180.0, abs=0.5)
    assert figures["rest_thd_dbc"] < -200


def test_second_harmonic_of_the_op_amp_term(tmp_path):
    figures = terms.measure_file(str(record(tmp_path, e2=3e-4)))
    assert figures["opamp_hd2_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["opamp_thd_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["z_thd_dbc"] < -200


def test_held_charge_is_read_before_the_z_switch_opens(tmp_path):
    figures = terms.measure_file(str(record(tmp_path, e3=3e-5)))
    # Z less X is the op-amp term with its sign turned, read at another instant.
    assert figures["held_hd3_dbc"] == pytest.approx(-80.0, abs=0.05)


def test_record_without_p2ab_fails(tmp_path):
    with pytest.raises(MeasureError, match="p2ab"):
        terms.measure_file(str(record(tmp_path, hold=False)))


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="falling edges"):
        terms.measure_file(str(record(tmp_path, cycles=40)))
