# Divide-by-1.5 output periods

import os

import numpy as np

from . import note
from .startup import rising_crossings, supply_voltage
from .wrdata import MeasureError, find_column, read

RECORD = "divider.txt"
SETTLE_S = 150e-9
COUNTED_CYCLES = 60
RATIO = 1.5
TOLERANCE = 0.1
EXPECTED_PERIODS = int(round(COUNTED_CYCLES / RATIO))
MIN_SOURCE_SWING = 0.01


def input_edges(time, source):
    # Cut source cycles at its mean, the zero crossings of the carrier
    swing = float(source.max() - source.min())
    if swing < MIN_SOURCE_SWING:
        raise MeasureError(f"the source swings only {swing * 1e3:.3g} mV, no input cycles to count")
    crossings, _ = rising_crossings(time, source, float(np.mean(source)))
    return crossings


def counted_window(crossings, settle):
    # Take 60 input cycles from the first crossing after the settling allowance
    after = np.nonzero(crossings >= settle)[0]
    available = len(crossings) - after[0] - 1 if len(after) else 0
    if available < COUNTED_CYCLES:
        raise MeasureError(f"record too short, {available} input cycles after the {settle * 1e9:.3g} ns "
                           f"settling allowance, {COUNTED_CYCLES} needed")
    first = int(after[0])
    return crossings[first:first + COUNTED_CYCLES + 1]


def output_periods(window, edges):
    # Keep each period that ends inside the window, in input cycles
    start, stop = window[0], window[-1]
    ends = np.nonzero((edges > start) & (edges <= stop))[0]
    ends = ends[ends >= 1]
    cycles = np.arange(len(window), dtype=float)

    # Count input cycles before the window by the first cycle's length
    period = window[1] - window[0]

    def phase(times):
        return np.where(times < start, (times - start) / period, np.interp(times, window, cycles))

    return phase(edges[ends]) - phase(edges[ends - 1])


def count_bad(time, source, output, vdd, settle=SETTLE_S):
    crossings = input_edges(time, source)
    window = counted_window(crossings, settle)
    edges, _ = rising_crossings(time, output, 0.5 * vdd)
    periods = output_periods(window, edges)
    outside = int(np.count_nonzero(np.abs(periods - RATIO) > TOLERANCE))
    missing = max(0, EXPECTED_PERIODS - len(periods))
    return outside + missing, periods, window


def measure(folder):
    vdd = supply_voltage()
    table = read(os.path.join(folder, RECORD))
    columns = [find_column(table, key) for key in ("src", "div_out")]
    if columns[0] == columns[1]:
        table.fail(f"src and div_out share a column, header is {' '.join(table.names)}")
    source, output = (table.column(index) for index in columns)
    try:
        bad, periods, window = count_bad(table.scale, source, output, vdd)
    except MeasureError as error:
        raise MeasureError(f"{table.label}: {error}") from None

    # Report the input and the spread of output periods
    frequency = (len(window) - 1) / (window[-1] - window[0])
    spread = f"from {periods.min():.4g} to {periods.max():.4g}" if len(periods) else "none"
    note("divider", f"input {frequency / 1e9:.4g} GHz from {window[0] * 1e9:.2f} ns, {len(periods)} output "
                    f"periods in {COUNTED_CYCLES} input cycles, {spread} input periods")
    return {"bad_periods": bad}
