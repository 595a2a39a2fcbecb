# Bias settling from enable and supply ramp

import os

import numpy as np

from . import note
from .wrdata import MeasureError, read

FINAL_SHARE = 0.05
FINAL_DRIFT = 0.01
BAND = 0.05
EVENTS = (("bias_en.txt", 0.5, "start_en_ns"), ("bias_ramp.txt", 0.9, "start_ramp_ns"))


def final_value(time, values):
    # Average the last 5%, check it has stopped
    start = time[-1] - FINAL_SHARE * (time[-1] - time[0])
    last = time >= start
    if np.count_nonzero(last) < 3:
        raise MeasureError("fewer than 3 samples in the last 5% of the record")
    t, v = time[last], values[last]
    final = float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))
    if abs(final) < 1e-15:
        raise MeasureError("final value is zero")
    drift = (values[last].max() - values[last].min()) / abs(final)
    if drift > FINAL_DRIFT:
        raise MeasureError(f"still moving, by {100 * drift:.2f}% of its final value over the last 5%")
    return final


def event_time(time, stimulus, fraction):
    final = final_value(time, stimulus)
    if final < 0:
        raise MeasureError(f"stimulus ends negative ({final:.4g})")
    level = fraction * final
    if stimulus[0] >= level:
        raise MeasureError(f"stimulus starts at {stimulus[0]:.4g}, not below {level:.4g}")
    index = int(np.argmax(stimulus >= level))
    share = (level - stimulus[index - 1]) / (stimulus[index] - stimulus[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def settling_time(time, values, event, final):
    # Find the last entry into the band
    band = BAND * abs(final)
    outside = np.abs(values - final) > band
    candidates = np.nonzero(outside[:-1] & (time[1:] > event))[0]
    if len(candidates) == 0:
        return 0.0
    j = int(candidates[-1])
    if outside[j + 1]:
        raise MeasureError("outside the band at the end of the record")
    bound = final + np.sign(values[j] - final) * band
    share = (values[j] - bound) / (values[j] - values[j + 1])
    return max(0.0, float(time[j] + share * (time[j + 1] - time[j]) - event))


def measure_table(table, fraction):
    if len(table.names) < 3:
        table.fail(f"needs time, a stimulus and at least one output, header is {' '.join(table.names)}")
    time = table.scale
    try:
        event = event_time(time, table.column(1), fraction)
    except MeasureError as error:
        table.fail(f"{table.names[1]}: {error}")
    times = {}
    for index in range(2, len(table.names)):
        values = table.column(index)
        try:
            final = final_value(time, values)
            times[table.names[index]] = settling_time(time, values, event, final)
        except MeasureError as error:
            table.fail(f"{table.names[index]}: {error}")
    return event, times


def measure(folder):
    figures = {}
    for name, fraction, figure in EVENTS:
        table = read(os.path.join(folder, name))
        event, times = measure_table(table, fraction)
        slowest = max(times, key=times.get)
        figures[figure] = times[slowest] * 1e9
        note("bias", f"{name}: event at {event * 1e9:.2f} ns, slowest {slowest} "
                     f"{times[slowest] * 1e9:.2f} ns after it")
        for column, settle in times.items():
            note("bias", f"  {column}: {settle * 1e9:.2f} ns")
    figures["start_ns"] = max(figures["start_en_ns"], figures["start_ramp_ns"])
    return figures
