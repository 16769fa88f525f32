# ==============================================================================
# test_noise.py        noise estimate against known answers
# ==============================================================================
import math

import numpy as np
import pytest

from conftest import write_raw
from measure import noise
from measure.record import MeasureError

KT = noise.BOLTZMANN * 300.15


def test_plan_figure_fills_harmonic_bins_to_minus_59():
    assert noise.harmonic_bins_dbc(447e-6) == pytest.approx(-59.0, abs=0.05)


def test_snr_at_full_scale():
    assert noise.snr_db(447e-6) == pytest.approx(20 * math.log10(0.6 / (2 * math.sqrt(2)) / 447e-6))
    assert noise.snr_db(447e-6) == pytest.approx(53.53, abs=0.01)


def test_resistor_into_capacitor_integrates_to_kt_over_c():
    resistance, capacitance = 20e3, 1e-12
    pole = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.logspace(0, 12, 1201)
    density = np.sqrt(4 * KT * resistance) / np.sqrt(1 + (frequency / pole) ** 2)
    rms = noise.band_rms(frequency, density, 1, 1e12)
    assert rms == pytest.approx(math.sqrt(KT / capacitance), rel=0.002)
    assert rms == pytest.approx(64.37e-6, rel=0.002)


def test_sampled_capacitors():
    ktc = noise.sampled_ktc(27, noise_gain=2.0)
    assert ktc["load"] == pytest.approx(64.37e-6, rel=1e-3)
    assert ktc["z"] == pytest.approx(2 * math.sqrt(KT / 0.93e-12), rel=1e-3)
    assert ktc["cc"] == pytest.approx(2 * (0.59 / 0.93) * (2.04 / 2.63) * math.sqrt(KT / 2.04e-12), rel=1e-3)


def test_halves_add_as_uncorrelated():
    assert noise.combine(300e-6, {}) == pytest.approx(math.sqrt(2) * 300e-6)
    assert noise.combine(300e-6, {"z": 400e-6}) == pytest.approx(math.sqrt(2) * 500e-6)


def spectra(tmp_path, total=None):
    frequency = np.logspace(3, 9, 61)
    own = np.full_like(frequency, 30e-9)
    shared = np.full_like(frequency, 40e-9)
    vectors = {
        "frequency": frequency,
        "onoise_spectrum": np.hypot(own, shared) if total is None else total * np.ones_like(frequency),
        "inoise_spectrum": np.hypot(own, shared),
        "onoise.m.xa.xmi1.msky130_fd_pr__nfet_01v8_lvt": own,
        "onoise.m.xa.xmi1.msky130_fd_pr__nfet_01v8_lvt.id": own,
        "onoise_r.xbias.xr.rbody": shared,
        "onoise_r.xbias.xr.rbody_thermal": shared,
    }
    kinds = {name: "frequency" if name == "frequency" else "voltage-density" for name in vectors}
    return write_raw(tmp_path / "noise.raw", vectors, kinds)


def test_shared_bias_core_leaves_the_differential(tmp_path):
    vectors, _ = noise.read_raw(str(spectra(tmp_path)))
    whole, common, own = noise.split_half(vectors, 1e3, 1e9)
    band = math.sqrt(1e9 - 1e3)
    assert whole == pytest.approx(50e-9 * band, rel=1e-6)
    assert common == pytest.approx(40e-9 * band, rel=1e-6)
    assert own == pytest.approx(30e-9 * band, rel=1e-6)


def test_shares_that_miss_the_total_fail(tmp_path):
    vectors, _ = noise.read_raw(str(spectra(tmp_path, total=60e-9)))
    with pytest.raises(MeasureError):
        noise.split_half(vectors, 1e3, 1e9)
