# Start-up from the enable edge

import os

import numpy as np

from . import note
from .wrdata import MeasureError, _node, find_column, find_current, read

CODES = (0, 63)
SETTLED_SHARE = 0.10
STEADY_SHARE = 0.20
STEADY_CHANGE = 0.05
RISE_LEVEL = 0.90
SWING_CYCLES = 50
MIN_AMPLITUDE = 1e-3
KICK_FLOOR = 1e-4
KICK_CYCLES = 4
CYCLE_TOLERANCE = 0.10


def rising_crossings(time, values, level=0.0):
    # Interpolate upward crossings
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index]), index


def edge_time(time, en, threshold):
    if en[0] >= threshold:
        raise MeasureError(f"en starts at {en[0]:.4g} V, not below {threshold:.4g} V")
    times, _ = rising_crossings(time, en, threshold)
    if len(times) == 0:
        raise MeasureError(f"en never rises through {threshold:.4g} V")
    return float(times[0])


def running_integral(time, values):
    return np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))


def mean_between(time, values, start, stop):
    integral = running_integral(time, values)
    area = np.interp(stop, time, integral) - np.interp(start, time, integral)
    return float(area / (stop - start))


def local_mean(time, values, width):
    # Average over one period around each sample
    integral = running_integral(time, values)
    start = np.maximum(time - width / 2, time[0])
    stop = np.minimum(time + width / 2, time[-1])
    return (np.interp(stop, time, integral) - np.interp(start, time, integral)) / (stop - start)


def steady_cycles(time, res, start):
    # Cut cycles at the window's mean
    inside = time >= start
    level = mean_between(time, res, time[inside][0], time[-1])
    crossings, _ = rising_crossings(time[inside], res[inside], level)
    if len(crossings) < 6:
        raise MeasureError(f"no oscillation, {len(crossings)} carrier cycles in the last "
                           f"{time[-1] - start:.4g} s")
    periods = np.diff(crossings)
    median = np.median(periods)
    if np.max(np.abs(periods - median)) > 0.05 * median:
        raise MeasureError("no steady oscillation, carrier periods in the last part of the record "
                           f"spread from {periods.min():.4g} to {periods.max():.4g} s")
    return crossings


def envelope(time, res, period):
    # Measure each cycle about the local mean
    signal = res - local_mean(time, res, period)
    crossings, index = rising_crossings(time, signal)
    if len(crossings) < 2:
        raise MeasureError("no oscillation, the tank never crosses its local mean")
    starts = index + 1
    high = np.maximum.reduceat(signal, starts)[:-1]
    low = np.minimum.reduceat(signal, starts)[:-1]

    # Keep cycles of about one period
    # Longer ones are drift between stray crossings, before the carrier is larger than the filter's residue.
    valid = np.abs(np.diff(crossings) - period) <= CYCLE_TOLERANCE * period

    # Drop cycles whose local mean runs off either end of the record
    valid &= (crossings[:-1] >= time[0] + period) & (crossings[1:] <= time[-1] - period)
    return 0.5 * (crossings[1:] + crossings[:-1]), 0.5 * (high - low), valid, crossings


def settled_amplitude(cycle_time, amplitude, start, end, valid):
    # Average the last tenth, check the last fifth
    duration = end - start
    last = valid & (cycle_time >= end - SETTLED_SHARE * duration)
    steady = valid & (cycle_time >= end - STEADY_SHARE * duration)
    if np.count_nonzero(last) < 3:
        raise MeasureError("no oscillation, too few cycles at the end of the record")
    settled = float(np.mean(amplitude[last]))
    if settled < MIN_AMPLITUDE:
        raise MeasureError(f"no oscillation, settled amplitude {settled:.3g} V")
    change = (amplitude[steady].max() - amplitude[steady].min()) / settled
    if change > STEADY_CHANGE:
        raise MeasureError(f"envelope not settled, it changes by {100 * change:.1f}% over the last "
                           f"{100 * STEADY_SHARE:.0f}% of the record")
    return settled


def rise_time(cycle_time, amplitude, valid, edge, settled):
    # Find the first cycle at 90%
    target = RISE_LEVEL * settled
    reached = np.nonzero(valid & (amplitude >= target))[0]
    first = int(reached[0])
    if cycle_time[first] <= edge:
        raise MeasureError(f"envelope at {100 * RISE_LEVEL:.0f}% of settled before the en edge, "
                           f"at {cycle_time[first]:.4g} s")
    before = np.nonzero(valid[:first])[0]
    if len(before) == 0:
        return float(cycle_time[first] - edge)
    previous = int(before[-1])
    share = (target - amplitude[previous]) / (amplitude[first] - amplitude[previous])
    return float(cycle_time[previous] + share * (cycle_time[first] - cycle_time[previous]) - edge)


def kick_amplitude(cycle_time, amplitude, valid, edge, settled):
    # Find the first run above the floor
    reached = np.nonzero(valid & (amplitude >= RISE_LEVEL * settled))[0]
    stop = int(reached[0]) if len(reached) else len(amplitude)
    for i in np.nonzero((cycle_time > edge) & valid & (amplitude >= KICK_FLOOR))[0]:
        if i + KICK_CYCLES > stop:
            break
        if valid[i:i + KICK_CYCLES].all():
            # Skip the run's first cycle because the kick's own step can disturb it.
            return float(np.mean(amplitude[i + 1:i + KICK_CYCLES])), float(cycle_time[i])
    raise MeasureError(f"no run of {KICK_CYCLES} carrier cycles above {KICK_FLOOR * 1e3:.2g} mV "
                       "between the en edge and the 90% point")


def settled_carrier(time, res):
    # Find the settled amplitude over whole cycles at the end of the record
    start, end = float(time[0]), float(time[-1])
    crossings = steady_cycles(time, res, end - SETTLED_SHARE * (end - start))
    period = float(np.median(np.diff(crossings)))
    cycle_time, amplitude, valid, _ = envelope(time, res, period)
    return settled_amplitude(cycle_time, amplitude, start, end, valid), period


def measure_code(time, en, res, clk, supply, vdd, ready=None, dx=None, source=None):
    start, end = float(time[0]), float(time[-1])
    duration = end - start
    edge = edge_time(time, en, 0.5 * vdd)

    # Measure whole cycles in the last tenth
    crossings = steady_cycles(time, res, end - SETTLED_SHARE * duration)
    period = float(np.median(np.diff(crossings)))
    frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    current = abs(mean_between(time, supply, crossings[0], crossings[-1]))

    # Follow the envelope
    cycle_time, amplitude, valid, cycle_edges = envelope(time, res, period)
    settled = settled_amplitude(cycle_time, amplitude, start, end, valid)
    rise = rise_time(cycle_time, amplitude, valid, edge, settled)
    # Measure the kick's ring after ready where the deck records it, since the bias
    # settling before ready rings the tank too
    kick_edge = edge if ready is None else edge_time(time, ready, 0.5 * vdd)
    kick, kick_time = kick_amplitude(cycle_time, amplitude, valid, kick_edge, settled)

    # Measure the swing over the last cycles
    if len(cycle_edges) < SWING_CYCLES + 1:
        raise MeasureError(f"fewer than {SWING_CYCLES} carrier cycles in the record")
    window = (time >= cycle_edges[-SWING_CYCLES - 1]) & (time <= cycle_edges[-1])
    swing = float(clk[window].max() - clk[window].min())

    # Find the least room across the stage-1 stack and under the mirror
    # Both are drain-source voltages over the same cycles as the swing.
    margins = {}
    if dx is not None and source is not None:
        margins = {
            "cascode_vds": float(np.min(res[window] - dx[window])),
            "stage1_vds": float(np.min(dx[window] - source[window])),
            "mirror_room": float(np.min(vdd - res[window])),
        }

    return {
        **margins,
        "edge": edge,
        "rise": rise,
        "settled": settled,
        "frequency": float(frequency),
        "current": current,
        "swing": swing,
        "kick": kick,
        "kick_time": kick_time,
    }


def combine(code0, code63, vdd):
    figures = {
        "time_ns": max(code0["rise"], code63["rise"]) * 1e9,
        "swing_pct": min(code0["swing"], code63["swing"]) / vdd * 100,
        "span_ppm": (code0["frequency"] - code63["frequency"]) / code63["frequency"] * 1e6,
        "idd_ma": max(code0["current"], code63["current"]) * 1e3,
        "kick_mv": min(code0["kick"], code63["kick"]) * 1e3,
        "amplitude0_v": code0["settled"],
        "amplitude63_v": code63["settled"],
    }
    for name in ("cascode_vds", "stage1_vds", "mirror_room"):
        figures[f"{name}_mv"] = min(code0[name], code63[name]) * 1e3
    return figures


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD is not a positive supply: {text!r}")
    return vdd


def measure_file(path, vdd):
    table = read(path)
    columns = [find_column(table, key) for key in ("en", "res", "clk")] + [find_current(table)]
    if len(set(columns)) != 4:
        table.fail(f"en, res, clk and the supply current share a column, header is {' '.join(table.names)}")
    en, res, clk, supply = (table.column(index) for index in columns)
    ready_columns = [index for index in range(1, len(table.names)) if _node(table.names[index]) == "ready"]
    if len(ready_columns) > 1:
        table.fail(f"several ready columns, header is {' '.join(table.names)}")
    ready = table.column(ready_columns[0]) if ready_columns else None
    dx, source = (table.column(find_column(table, key)) for key in ("dx", "s1"))
    try:
        return measure_code(table.scale, en, res, clk, supply, vdd, ready, dx, source)
    except MeasureError as error:
        raise MeasureError(f"{table.label}: {error}") from None


def measure(folder):
    vdd = supply_voltage()
    results = {}
    for code in CODES:
        # Read each code's transient from a cold start
        result = measure_file(os.path.join(folder, f"startup_c{code:02d}.txt"), vdd)
        results[code] = result

        kick = f"kick ring {result['kick'] * 1e3:.3g} mV from {result['kick_time'] * 1e9:.1f} ns"
        note("startup", f"code {code}: en edge {result['edge'] * 1e9:.2f} ns, 90% after "
                        f"{result['rise'] * 1e9:.1f} ns, settled {result['settled']:.4g} V, {kick}, "
                        f"{result['frequency']:.9e} Hz, least cascode Vds {result['cascode_vds'] * 1e3:.0f} mV, "
                        f"least stage-1 Vds {result['stage1_vds'] * 1e3:.0f} mV")

    return combine(results[0], results[63], vdd)
