# Broken-loop frequency, gain and steps

import os
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import note
from .wrdata import MeasureError, complex_vector, read

CODES = 64
RESOLVED_STEP = np.radians(45.0)
FINE_ONLY_NAME = "loop_fine_only.txt"
CSV_NAME = "loop_freq.csv"


@dataclass(frozen=True)
class Crossing:
    frequency: float
    gain: float
    slope: float
    resolved: bool
    low: float
    high: float

    @property
    def qloaded(self):
        return 0.5 * self.frequency * abs(self.slope)


def phase_steps(t):
    return np.angle(t[1:] * np.conj(t[:-1]))


def _window(k, steps, size=4):
    # Grow the bracket over resolved steps
    low, high = k, k + 1
    while high - low + 1 < size:
        grown = False
        if low > 0 and abs(steps[low - 1]) <= RESOLVED_STEP:
            low -= 1
            grown = True
        if high - low + 1 < size and high < len(steps) and abs(steps[high]) <= RESOLVED_STEP:
            high += 1
            grown = True
        if not grown:
            break
    return low, high


def _refine(freq, t, k, steps):
    low, high = _window(k, steps)
    log_f = np.log(freq)
    width = log_f[k + 1] - log_f[k]
    x = (log_f[low:high + 1] - log_f[k]) / width

    # Fit the inverse gain through the window
    # Near a resonance 1/T is close to a straight line in frequency, where the
    # phase of T is an arctangent, so coarse sweeps still resolve the crossing.
    inverse = 1.0 / t[low:high + 1]
    degree = high - low
    imag_poly = np.polyfit(x, inverse.imag, degree)
    real_poly = np.polyfit(x, inverse.real, degree)
    ends = np.polyval(imag_poly, [0.0, 1.0])
    if ends[0] * ends[1] < 0:
        root = brentq(lambda v: np.polyval(imag_poly, v), 0.0, 1.0, xtol=1e-14)
    else:
        # Take the end that sits on the crossing, since an exact zero leaves no sign change.
        root = float(np.argmin(np.abs(ends)))
    frequency = float(np.exp(log_f[k] + root * width))
    real = float(np.polyval(real_poly, root))
    slope = -np.polyval(np.polyder(imag_poly), root) / real / width / frequency
    return Crossing(frequency, 1.0 / real, float(slope), True, float(freq[k]), float(freq[k + 1]))


def zero_phase_crossings(freq, t):
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    steps = phase_steps(t)
    below = t.imag < 0
    crossings = []
    for k in np.nonzero(below[:-1] != below[1:])[0]:
        # Skip a wrap through 180 degrees
        share = t.imag[k] / (t.imag[k] - t.imag[k + 1])
        real = t.real[k] + share * (t.real[k + 1] - t.real[k])
        if real <= 0:
            continue
        if abs(steps[k]) <= RESOLVED_STEP:
            crossings.append(_refine(freq, t, k, steps))
        else:
            frequency = float(np.exp(np.log(freq[k]) + share * np.log(freq[k + 1] / freq[k])))
            crossings.append(Crossing(frequency, float(real), float("nan"), False,
                                      float(freq[k]), float(freq[k + 1])))
    return crossings


def main_crossing(freq, t):
    crossings = zero_phase_crossings(freq, t)
    rough = [crossing for crossing in crossings if not crossing.resolved]
    if rough:
        raise MeasureError(f"phase steps over 45 degrees across the crossing between {rough[0].low:.6e} and "
                           f"{rough[0].high:.6e} Hz, sweep more finely")
    if not crossings:
        raise MeasureError(f"no zero-phase crossing with Re(T) > 0 from {freq[0]:.6e} to {freq[-1]:.6e} Hz "
                           "(truncated sweep?)")
    return max(crossings, key=lambda crossing: crossing.gain), len(crossings)


def splice(wide_f, wide_t, fine_f, fine_t):
    if not (wide_f[0] < fine_f[0] and wide_f[-1] > fine_f[-1]):
        raise MeasureError(f"wide sweep {wide_f[0]:.4e} to {wide_f[-1]:.4e} Hz does not reach past "
                           f"the fine sweep {fine_f[0]:.4e} to {fine_f[-1]:.4e} Hz")
    low = wide_f < fine_f[0]
    high = wide_f > fine_f[-1]
    freq = np.concatenate((wide_f[low], fine_f, wide_f[high]))
    t = np.concatenate((wide_t[low], fine_t, wide_t[high]))
    return freq, t


def spurious_crossing(wide_f, wide_t, fine_f, fine_t, main):
    # Splice in the fine sweep
    # The wide sweep steps over the resonances, so the fine one replaces it across its own range.
    freq, t = splice(wide_f, wide_t, fine_f, fine_t)
    crossings = zero_phase_crossings(freq, t)

    # Drop the main crossing
    inside = [crossing for crossing in crossings if fine_f[0] <= crossing.frequency <= fine_f[-1]]
    if not inside:
        raise MeasureError(f"main crossing at {main.frequency:.9e} Hz not found again in the spliced sweep")
    nearest = min(inside, key=lambda crossing: abs(crossing.frequency - main.frequency))
    others = [crossing for crossing in crossings if crossing is not nearest]

    rough = [crossing for crossing in others if not crossing.resolved]
    if rough:
        raise MeasureError(f"zero-phase crossing between {rough[0].low:.6e} and {rough[0].high:.6e} Hz "
                           "is not resolved (phase steps over 45 degrees), sweep more finely there "
                           "or widen the fine sweep")
    if not others:
        return None
    return max(others, key=lambda crossing: crossing.gain)


def tuning_figures(frequencies, gains, qloaded):
    f = np.asarray(frequencies, dtype=float)
    if len(f) < 2:
        raise MeasureError("need at least two codes")
    mean_step = (f[0] - f[-1]) / (len(f) - 1)
    if mean_step == 0:
        raise MeasureError("first and last codes at the same frequency, no mean step")
    steps = f[:-1] - f[1:]
    relative = steps / mean_step
    return {
        "gain_min": float(np.min(gains)),
        "span_ppm": float((f[0] - f[-1]) / f[-1] * 1e6),
        "step_min_rel": float(relative.min()),
        "step_max_rel": float(relative.max()),
        "reversals": int(np.count_nonzero(steps <= 0)),
        "f_code0_hz": float(f[0]),
        "f_code63_hz": float(f[-1]),
        "qloaded_min": float(np.min(qloaded)),
    }


def read_sweep(path):
    table = read(path)
    return table.scale, complex_vector(table), table.label


def fine_crossing(path, command=None):
    freq, t, label = read_sweep(path)
    try:
        main, count = main_crossing(freq, t)
    except MeasureError as error:
        raise MeasureError(f"{label}: {error}") from None
    if count > 1 and command:
        note(command, f"{label}: {count} zero-phase crossings, took the one of largest gain "
                      f"({main.gain:.4g} at {main.frequency:.9e} Hz)")
    return main, freq, t, count


def write_csv(path, mains):
    with open(path, "w", encoding="ascii") as stream:
        stream.write("code,frequency_hz,gain,phase_slope_rad_per_hz,qloaded\n")
        for code, main in enumerate(mains):
            stream.write(f"{code},{main.frequency:.12g},{main.gain:.8g},{main.slope:.8g},{main.qloaded:.8g}\n")


def measure(folder):
    # Mismatch samples sweep near fp only, and say so in a marker file
    fine_only = os.path.isfile(os.path.join(folder, FINE_ONLY_NAME))
    kinds = ("fine",) if fine_only else ("fine", "wide")
    if fine_only:
        strays = [code for code in range(CODES)
                  if os.path.isfile(os.path.join(folder, f"loop_wide_{code:02d}.txt"))]
        if strays:
            raise MeasureError(f"{FINE_ONLY_NAME} is present, yet wide sweeps exist for codes "
                               f"{' '.join(str(code) for code in strays[:4])}")

    # Refuse a run whose deck could not place a sweep
    errors = sorted(name for name in os.listdir(folder) if name.startswith("loop_error_"))
    if errors:
        with open(os.path.join(folder, errors[0]), encoding="ascii", errors="replace") as stream:
            first = stream.read().strip()
        raise MeasureError(f"{len(errors)} sweeps could not be placed, first {errors[0]}: {first}")

    # Check every code is there
    names = [f"loop_{kind}_{code:02d}.txt" for code in range(CODES) for kind in kinds]
    missing = [name for name in names if not os.path.isfile(os.path.join(folder, name))]
    if missing:
        shown = ", ".join(missing[:4]) + (", ..." if len(missing) > 4 else "")
        raise MeasureError(f"missing {len(missing)} of {len(names)} sweep files in {folder}: {shown}")

    mains = []
    several = []
    worst = None
    grid = None
    for code in range(CODES):
        # Find the main crossing in the fine sweep
        main, fine_f, fine_t, count = fine_crossing(os.path.join(folder, f"loop_fine_{code:02d}.txt"))
        mains.append(main)
        if count > 1:
            several.append(code)

        if fine_only:
            continue

        # Hold each wide sweep to code 0's grid
        # A file cut at a line boundary still parses, so its grid is what shows it.
        wide_f, wide_t, label = read_sweep(os.path.join(folder, f"loop_wide_{code:02d}.txt"))
        shape = (len(wide_f), wide_f[0], wide_f[-1])
        if grid is None:
            grid = shape
        elif shape[0] != grid[0] or not np.allclose(shape[1:], grid[1:], rtol=1e-9, atol=0):
            raise MeasureError(f"{label}: {shape[0]} points from {shape[1]:.4e} to {shape[2]:.4e} Hz, unlike "
                               f"loop_wide_00.txt ({grid[0]} points from {grid[1]:.4e} to {grid[2]:.4e} Hz)")

        # Find the largest other crossing
        try:
            other = spurious_crossing(wide_f, wide_t, fine_f, fine_t, main)
        except MeasureError as error:
            raise MeasureError(f"{label}: {error}") from None
        if other is not None and (worst is None or other.gain > worst[1].gain):
            worst = (code, other)

    figures = tuning_figures([main.frequency for main in mains], [main.gain for main in mains],
                             [main.qloaded for main in mains])
    if not fine_only:
        figures["spurious_gain"] = worst[1].gain if worst else 0.0

    # Report the worst codes
    lowest = int(np.argmin([main.gain for main in mains]))
    note("loop", f"read {CODES} codes from {folder}")
    if several:
        note("loop", f"{len(several)} fine sweeps hold more than one zero-phase crossing (codes "
                     f"{' '.join(str(code) for code in several)}), the one of largest gain is the main one")
    note("loop", f"lowest gain {mains[lowest].gain:.4g} at code {lowest}, {mains[lowest].frequency:.9e} Hz")
    if fine_only:
        note("loop", f"{FINE_ONLY_NAME} present: fine sweeps only, no spurious_gain for this run")
    elif worst:
        note("loop", f"largest other crossing gain {worst[1].gain:.4g} at code {worst[0]}, "
                     f"{worst[1].frequency:.4e} Hz")
    else:
        note("loop", "no zero-phase crossing other than the main one in any wide sweep")

    # Write the frequency table
    csv_path = os.path.join(folder, CSV_NAME)
    write_csv(csv_path, mains)
    note("loop", f"wrote {csv_path}")

    order = ["gain_min", "span_ppm", "step_min_rel", "step_max_rel", "reversals", "spurious_gain",
             "f_code0_hz", "f_code63_hz", "qloaded_min"]
    return {name: figures[name] for name in order if name in figures}
