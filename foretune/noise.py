# Phase noise, Leeson estimate from .noise

import os

import numpy as np

from . import note
from .loop import fine_crossing
from .startup import settled_carrier
from .wrdata import MeasureError, find_column, read

OFFSET = 100e3


def density_at(freq, density, f0, qloaded):
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"f0 {f0:.9e} Hz lies outside the sweep {freq[0]:.4e} to {freq[-1]:.4e} Hz")
    if (density < 0).any():
        raise MeasureError("negative noise density")
    k = int(np.clip(np.searchsorted(freq, f0, side="right"), 1, len(freq) - 1))

    # Refuse samples wider than the tank's half-bandwidth, because they would miss the density's peak at f0.
    half_width = f0 / (2 * qloaded)
    if freq[k] - freq[k - 1] > half_width:
        raise MeasureError(f"samples around f0 are {freq[k] - freq[k - 1]:.4g} Hz apart, wider than "
                           f"the tank half-bandwidth {half_width:.4g} Hz")
    power = density[k - 1:k + 1] ** 2
    if (power <= 0).any():
        raise MeasureError(f"noise density is zero next to f0 {f0:.9e} Hz")

    # Interpolate the logarithm of the power density
    share = (f0 - freq[k - 1]) / (freq[k] - freq[k - 1])
    return float(np.exp(np.log(power[0]) + share * np.log(power[1] / power[0])))


def leeson(sn, amplitude, f0, qloaded, offset=OFFSET):
    return float(10 * np.log10(sn / amplitude ** 2 * (1 + (f0 / (2 * qloaded * offset)) ** 2)))


def read_density(path):
    table = read(path)
    columns = list(range(1, len(table.names)))
    if len(columns) > 1:
        columns = [index for index in columns if "onoise" in table.names[index]]
    if len(columns) != 1:
        table.fail(f"expected one output noise column, header is {' '.join(table.names)}")
    return table.scale, table.column(columns[0]), table.label


def read_amplitude(path):
    # Take the settled tank amplitude from the closed-loop transient
    table = read(path)
    res = table.column(find_column(table, "res"))
    try:
        amplitude, _ = settled_carrier(table.scale, res)
    except MeasureError as error:
        table.fail(str(error))
    return amplitude


def measure(folder):
    main, _, _, _ = fine_crossing(os.path.join(folder, "noise_loop.txt"), "noise")
    amplitude = read_amplitude(os.path.join(folder, "noise_tran.txt"))
    freq, density, label = read_density(os.path.join(folder, "noise.txt"))
    try:
        sn = density_at(freq, density, main.frequency, main.qloaded)
    except MeasureError as error:
        raise MeasureError(f"{label}: {error}") from None

    note("noise", "pn_100k_dbc is a Leeson estimate from .noise of the broken loop, "
                  "not a periodic noise analysis")
    note("noise", f"f0 {main.frequency:.9e} Hz, loaded Q {main.qloaded:.1f}, "
                  f"amplitude {amplitude:.4g} V from the closed-loop transient, density {sn:.4g} V^2/Hz")
    return {
        "pn_100k_dbc": leeson(sn, amplitude, main.frequency, main.qloaded),
        "f0_hz": main.frequency,
        "qloaded": main.qloaded,
        "sn_v2hz": sn,
        "amplitude_v": amplitude,
    }
