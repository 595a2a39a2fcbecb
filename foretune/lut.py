# Temperature lookup: calibration, readings and strobe checks

from dataclasses import dataclass

import numpy as np

from . import loop
from .wrdata import MeasureError

ENTRIES = 32
READINGS = 128
RESET_CODE = 32
TEMPERATURE_LOW = 0.0
TEMPERATURE_HIGH = 85.0
ENTRY_WIDTH = (TEMPERATURE_HIGH - TEMPERATURE_LOW) / ENTRIES


def reading(temperature):
    # Seven-bit temperature reading, 128 steps over 0 to 85 C
    scaled = (temperature - TEMPERATURE_LOW) / (TEMPERATURE_HIGH - TEMPERATURE_LOW) * READINGS
    return int(min(READINGS - 1, max(0, np.floor(scaled))))


def entry_centre(entry):
    return TEMPERATURE_LOW + (entry + 0.5) * ENTRY_WIDTH


@dataclass(frozen=True)
class Calibration:
    channel: float
    codes: tuple
    tolerance_ppm: float
    step_ppm: float
    drift_ppm: float


def calibrate(low, high):
    # Codes for each entry from every code's carrier at 0 and 85 C
    # The channel is the centre of the band that the bank reaches at both ends
    # of the range: code 0 at 85 C is the highest it can pull down to, code 63
    # at 0 C the lowest it can lift to.
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != (loop.CODES,) or high.shape != (loop.CODES,):
        raise MeasureError(f"calibration needs {loop.CODES} codes at each end, got {low.shape} and {high.shape}")
    top, bottom = high[0], low[-1]
    if top <= bottom:
        raise MeasureError(f"no channel holds over temperature: code 0 at 85 C gives {top:.9e} Hz, "
                           f"code 63 at 0 C gives {bottom:.9e} Hz")
    channel = 0.5 * (top + bottom)

    codes = []
    for entry in range(ENTRIES):
        share = (entry_centre(entry) - TEMPERATURE_LOW) / (TEMPERATURE_HIGH - TEMPERATURE_LOW)
        carrier = low + share * (high - low)
        codes.append(int(np.argmin(np.abs(carrier - channel))))

    # Tolerance: half the largest step, and the drift across half an entry
    steps = np.max([np.max(np.abs(np.diff(low))), np.max(np.abs(np.diff(high)))])
    step_ppm = 0.5 * steps / channel * 1e6
    slope = np.max(np.abs(high - low)) / (TEMPERATURE_HIGH - TEMPERATURE_LOW)
    drift_ppm = 0.5 * ENTRY_WIDTH * slope / channel * 1e6
    return Calibration(channel, tuple(codes), step_ppm + drift_ppm, step_ppm, drift_ppm)


def check_strobes(strobes, carriers, calibration):
    # Failures among the strobes, each (temperature, reading, code, written)
    if len(strobes) != len(carriers):
        raise MeasureError(f"{len(strobes)} strobes but {len(carriers)} carrier frequencies")
    failures = []
    for (temperature, value, code, written), carrier in zip(strobes, carriers):
        if not written:
            if code != RESET_CODE:
                failures.append(f"strobe at {temperature:.2f} C before the table was written gave code {code}")
            continue
        expected = calibration.codes[value >> 2]
        error = (carrier / calibration.channel - 1) * 1e6
        if abs(error) > calibration.tolerance_ppm:
            failures.append(f"strobe at {temperature:.2f} C, reading {value}, code {code} (table {expected}): "
                            f"carrier {error:+.1f} ppm off channel")
    return failures
