# ==============================================================================
# noise.py             sampled output noise of the stage
# ==============================================================================
"""Usage: python3 -m measure.noise NOISE_RAW [--resistor resistor.raw] [--low 78.125e3] [--high 1e9]

NOISE_RAW holds the output noise density of one half in p1 with every
device's share, from bench/noise.sp. The band integral of that half is added
to the kT/C noise of the sampled nodes, and both halves are taken as
uncorrelated, except the shared bias core, which moves both outputs alike and
drops out of the differential output. Prints the differential noise, the SNR
at full scale and the noise that one 64-point record leaves in the harmonic
bins of measure.thd.
"""
import argparse
import math
import os
import re
import sys

import numpy as np

from measure.rawfile import read_raw
from measure.record import MeasureError, resolve
from measure.thd import HARMONICS, decibels

BOLTZMANN = 1.380649e-23

# sampled capacitors, F
C1   = 0.34e-12
C2   = 0.59e-12
CC   = 2.04e-12
LOAD = 1.0e-12

FULL_SCALE = 0.6   # Vppd
BINS       = 64

# Every device of the bias block but the output branch of this half is shared
# with the other half.
SHARED = re.compile(r"xbias\.(?!xmo1\b)")


def band_rms(frequency, density, low, high):
    """Root of the integral of density squared from low to high, trapezoidal."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {low:g} and {high:g} Hz")
    return math.sqrt(float(np.trapezoid(density[inside] ** 2, frequency[inside])))


def device_shares(vectors):
    """Output density of each noise source, one entry a device."""
    shares = {}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        device = name[len("onoise"):].lstrip("._")
        if re.search(r"msky130_fd_pr__\w+$", device) or (
                not re.search(r"\.msky130_fd_pr__", device) and not re.search(r"_(thermal|1overf)$", device)):
            shares[device] = values
    return shares


def split_half(vectors, low, high):
    """Integrated output noise of one half: total, shared with the other half, own."""
    frequency = vectors["frequency"]
    total = vectors["onoise_spectrum"]
    shares = device_shares(vectors)
    summed = np.sqrt(sum(values ** 2 for values in shares.values()))
    if not np.allclose(summed, total, rtol=0.01, atol=1e-15):
        raise MeasureError("the device shares do not add up to the output density")
    shared = np.sqrt(sum(values ** 2 for name, values in shares.items() if SHARED.search(name)))
    whole = band_rms(frequency, total, low, high)
    common = band_rms(frequency, shared, low, high)
    own = math.sqrt(max(whole ** 2 - common ** 2, 0.0))
    return whole, common, own


def sampled_ktc(temperature, noise_gain):
    """kT/C of each sampled capacitor at the output of one half, V rms."""
    kt = BOLTZMANN * (temperature + 273.15)
    battery = C2 / (C1 + C2)
    shared_charge = CC / (CC + C2)
    return {
        "z": noise_gain * math.sqrt(kt / (C1 + C2)),
        # CC shares its charge with C2 in p2d, and a fraction of that reaches Z.
        "cc": noise_gain * battery * shared_charge * math.sqrt(kt / CC),
        "load": math.sqrt(kt / LOAD),
    }


def combine(own, ktc):
    """Differential rms from the own noise and kT/C of one half; the halves are uncorrelated."""
    half = math.sqrt(own ** 2 + sum(value ** 2 for value in ktc.values()))
    return math.sqrt(2) * half


def snr_db(differential):
    return 20 * math.log10(FULL_SCALE / (2 * math.sqrt(2)) / differential)


def harmonic_bins_dbc(differential, peak=FULL_SCALE / 2, bins=BINS):
    """Mean noise power in the harmonic bins of one record, relative to the fundamental."""
    per_bin = differential ** 2 / bins
    return decibels(len(HARMONICS) * per_bin / (peak / 2) ** 2)


def resistor_check(path, temperature, capacitance=1e-12):
    """Integrated noise of the poly resistor into an ideal capacitor, against kT/C."""
    vectors, _ = read_raw(path)
    measured = band_rms(vectors["frequency"], vectors["onoise_spectrum"],
                        vectors["frequency"][0], vectors["frequency"][-1])
    expected = math.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)
    return measured, expected


def measure(noise_path, resistor_path, low, high, temperature):
    vectors, _ = read_raw(noise_path)
    frequency = vectors["frequency"]
    first = int(np.searchsorted(frequency, low))
    noise_gain = 1 + vectors["onoise_spectrum"][first] / vectors["inoise_spectrum"][first]
    whole, common, own = split_half(vectors, low, high)
    ktc = sampled_ktc(temperature, noise_gain)
    differential = combine(own, ktc)
    figures = {
        "half_uv": 1e6 * whole,
        "half_shared_uv": 1e6 * common,
        "half_own_uv": 1e6 * own,
        "noise_gain": noise_gain,
        "ktc_z_uv": 1e6 * ktc["z"],
        "ktc_cc_uv": 1e6 * ktc["cc"],
        "ktc_load_uv": 1e6 * ktc["load"],
        "noise_uv": 1e6 * differential,
        "snr_db": snr_db(differential),
        "bins_dbc": harmonic_bins_dbc(differential),
    }
    if resistor_path:
        measured, expected = resistor_check(resistor_path, temperature)
        if abs(measured / expected - 1) > 0.05:
            raise MeasureError(f"poly resistor gives {measured * 1e6:.1f} uV into 1 pF, "
                               f"{expected * 1e6:.1f} uV expected: its noise is missing in .noise")
        figures["resistor_ktc_uv"] = 1e6 * measured
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="sampled output noise of the stage")
    parser.add_argument("noise")
    parser.add_argument("--resistor", default="resistor.raw", help="resistor check, '' to skip")
    parser.add_argument("--low", type=float, default=78.125e3, help="lower band edge, Hz")
    parser.add_argument("--high", type=float, default=1e9, help="upper band edge, Hz")
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", 27)))
    args = parser.parse_args(argv)
    try:
        figures = measure(resolve(args.noise), args.resistor and resolve(args.resistor),
                          args.low, args.high, args.temp)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
