# Broken-loop frequency, gain and steps

import os
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import note
from .wrdata import MeasureError, complex_vector, named_complex, read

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


COMPOSED_NAME = "loop_composed.txt"
BASIS = (0, 1, 2, 4, 8, 16, 32)

# A check code simulated in full must agree with its composition this closely
# 0.4 ppm is 1 % of the least mean step that the span limit allows (2500 ppm
# over 63 steps). The schematic's bits add exactly; in the drawn bank the
# plates of neighbouring units couple, which moved code 31 by 0.2 ppm at tt.
CHECK_PPM = 0.4
CHECK_GAIN_REL = 1e-3


def read_plan(folder):
    # The deck names the codes it simulated: code 0 and each bit alone, pairs of bits, checks
    path = os.path.join(folder, COMPOSED_NAME)
    if not os.path.isfile(path):
        return None
    with open(path, encoding="ascii", errors="replace") as stream:
        words = stream.read().split()
    shown = " ".join(words[:40])
    if words[:1] != ["basis"] or "checks" not in words:
        raise MeasureError(f"{COMPOSED_NAME}: expected 'basis ... [pairs ...] checks ...', read {shown!r}")
    groups = {"basis": [], "pairs": [], "checks": []}
    group = None
    for word in words:
        if word in groups:
            group = word
            continue
        try:
            groups[group].append(int(word))
        except ValueError:
            raise MeasureError(f"{COMPOSED_NAME}: codes must be integers, read {shown!r}") from None
    basis, pairs, checks = (tuple(groups[name]) for name in ("basis", "pairs", "checks"))
    if basis != BASIS:
        raise MeasureError(f"{COMPOSED_NAME}: basis {' '.join(map(str, basis))}, expected "
                           f"{' '.join(map(str, BASIS))}")
    if any(bin(code).count("1") != 2 or not 0 <= code < CODES for code in pairs):
        raise MeasureError(f"{COMPOSED_NAME}: pairs must be codes of two bits, read {' '.join(map(str, pairs))}")
    if not checks or any(code in basis + pairs or not 0 <= code < CODES for code in checks):
        raise MeasureError(f"{COMPOSED_NAME}: checks must be codes outside the basis and pairs, read "
                           f"{' '.join(map(str, checks)) or 'none'}")
    return basis + pairs, checks


def _same_grid(label, freq, grid, grid_label):
    if len(freq) != len(grid) or not np.allclose(freq, grid, rtol=1e-9, atol=0):
        raise MeasureError(f"{label}: {len(freq)} points from {freq[0]:.4e} to {freq[-1]:.4e} Hz, unlike "
                           f"{grid_label} ({len(grid)} points from {grid[0]:.4e} to {grid[-1]:.4e} Hz)")


class Composition:
    # 1/H of code 0, plus the change that each set bit makes, plus each pair's interaction
    # H = v(res)/v(fb_in): the bank is a one-port on res, so 1/H is linear in its
    # admittance. Bits add alone in the schematic; in the drawn bank a released
    # plate couples to its neighbours, so a pair of bits moves 1/H by more than
    # the two bits apart, and each simulated pair adds that interaction.
    # T = v(fb_out)/v(fb_in) is a + b H at each frequency, with a the small path
    # that bypasses res (through the shared bias node), fitted through the
    # simulated changes from code 0.
    def __init__(self, sweeps, responses):
        self.t0 = sweeps[0]
        self.h0 = responses[0]
        self.inverse = 1.0 / self.h0
        self.single = {bit: 1.0 / responses[1 << bit] - self.inverse for bit in range(6)}
        self.pairs = {}
        for code, response in responses.items():
            bits = [bit for bit in range(6) if code >> bit & 1]
            if len(bits) == 2:
                self.pairs[code] = 1.0 / response - self.inverse - self.single[bits[0]] - self.single[bits[1]]
        self.slope = line_slope(sweeps, responses)

    def __call__(self, code):
        total = self.inverse.copy()
        for bit in range(6):
            if code >> bit & 1:
                total += self.single[bit]
        for pair, interaction in self.pairs.items():
            if code & pair == pair:
                total += interaction
        return self.t0 + self.slope * (1.0 / total - self.h0)


def line_slope(sweeps, responses):
    # Least-squares slope of T against H through code 0, at each frequency
    moved = [code for code in responses if code]
    d_t = np.array([sweeps[code] - sweeps[0] for code in moved])
    d_h = np.array([responses[code] - responses[0] for code in moved])
    power = np.sum(np.abs(d_h) ** 2, axis=0)
    cross = np.sum(np.conj(d_h) * d_t, axis=0)
    return np.divide(cross, power, out=np.zeros_like(cross), where=power > 0)


def load_sweeps(folder, kinds, codes, shared):
    # Each simulated code's sweeps; wide ones on code 0's grid, fine ones too where shared
    # A file cut at a line boundary still parses, so its grid is what shows it.
    grids = {kind: {} for kind in kinds}
    sweeps = {kind: {} for kind in kinds}
    responses = {kind: {} for kind in kinds}
    for kind in kinds:
        for code in codes:
            table = read(os.path.join(folder, f"loop_{kind}_{code:02d}.txt"))
            freq, label = table.scale, table.label
            if (kind == "wide" or shared) and grids[kind]:
                _same_grid(label, freq, grids[kind][codes[0]], f"loop_{kind}_{codes[0]:02d}.txt")
            grids[kind][code] = freq
            sweeps[kind][code] = complex_vector(table)
            if shared:
                responses[kind][code] = named_complex(table, "h")
    return grids, sweeps, responses


def check_composition(grids, direct, composed, checks, kinds):
    # Hold each check code, simulated in full, to its composition
    lines = []
    for code in checks:
        label = f"loop_fine_{code:02d}.txt"
        try:
            simulated, _ = main_crossing(grids["fine"][code], direct["fine"][code])
            estimate, _ = main_crossing(grids["fine"][0], composed["fine"](code))
        except MeasureError as error:
            raise MeasureError(f"{label}: {error}") from None
        shift = (estimate.frequency / simulated.frequency - 1) * 1e6
        gain = estimate.gain / simulated.gain - 1
        if abs(shift) > CHECK_PPM or abs(gain) > CHECK_GAIN_REL:
            raise MeasureError(f"code {code} simulated in full crosses at {simulated.frequency:.9e} Hz with gain "
                               f"{simulated.gain:.5g}, its composition from code 0, the single bits and the pairs at "
                               f"{estimate.frequency:.9e} Hz ({shift:+.3f} ppm) with gain {estimate.gain:.5g} "
                               f"({gain * 100:+.3f} %): the bits do not add on res")
        line = f"code {code}: composition {shift:+.4f} ppm, gain {gain * 100:+.4f} %"
        if "wide" in kinds:
            direct_t = direct["wide"][code]
            error = np.abs(composed["wide"](code) - direct_t) / np.maximum(np.abs(direct_t), 1e-3)
            worst = int(np.argmax(error))
            if error[worst] > CHECK_GAIN_REL:
                raise MeasureError(f"loop_wide_{code:02d}.txt: composition differs by {error[worst] * 100:.3f} % "
                                   f"at {grids['wide'][0][worst]:.4e} Hz: the bits do not add on res")
            line += f", wide sweep within {error[worst] * 100:.4f} %"
        lines.append(line)
    return lines


def measure(folder):
    # Mismatch samples sweep near fp only, and say so in a marker file
    fine_only = os.path.isfile(os.path.join(folder, FINE_ONLY_NAME))
    kinds = ("fine",) if fine_only else ("fine", "wide")

    # Refuse a run whose deck could not place a sweep
    errors = sorted(name for name in os.listdir(folder) if name.startswith("loop_error_"))
    if errors:
        with open(os.path.join(folder, errors[0]), encoding="ascii", errors="replace") as stream:
            first = stream.read().strip()
        raise MeasureError(f"{len(errors)} sweeps could not be placed, first {errors[0]}: {first}")

    # Every code simulated, or code 0, the single bits and the checks
    plan = read_plan(folder)
    simulated = sorted(plan[0] + plan[1]) if plan else list(range(CODES))
    if fine_only:
        strays = [code for code in range(CODES)
                  if os.path.isfile(os.path.join(folder, f"loop_wide_{code:02d}.txt"))]
        if strays:
            raise MeasureError(f"{FINE_ONLY_NAME} is present, yet wide sweeps exist for codes "
                               f"{' '.join(str(code) for code in strays[:4])}")
    if plan:
        strays = [f"loop_{kind}_{code:02d}.txt" for code in range(CODES) for kind in ("fine", "wide")
                  if code not in simulated and os.path.isfile(os.path.join(folder, f"loop_{kind}_{code:02d}.txt"))]
        if strays:
            raise MeasureError(f"{COMPOSED_NAME} names the codes simulated, yet {strays[0]} is present too")
    names = [f"loop_{kind}_{code:02d}.txt" for code in simulated for kind in kinds]
    missing = [name for name in names if not os.path.isfile(os.path.join(folder, name))]
    if missing:
        shown = ", ".join(missing[:4]) + (", ..." if len(missing) > 4 else "")
        raise MeasureError(f"missing {len(missing)} of {len(names)} sweep files in {folder}: {shown}")

    grids, sweeps, responses = load_sweeps(folder, kinds, simulated, shared=plan is not None)
    checked = []
    if plan:
        # Compose from the basis alone, so that the checks stay independent of it
        composed = {kind: Composition({code: sweeps[kind][code] for code in plan[0]},
                                      {code: responses[kind][code] for code in plan[0]}) for kind in kinds}
        checked = check_composition(grids, sweeps, composed, plan[1], kinds)

    mains = []
    several = []
    worst = None
    for code in range(CODES):
        # Simulated codes stand as run, the rest are composed
        label = f"loop_fine_{code:02d}.txt" if code in simulated else f"code {code} composed"
        fine_f = grids["fine"][code if code in simulated else 0]
        fine_t = sweeps["fine"][code] if code in simulated else composed["fine"](code)

        # Find the main crossing in the fine sweep
        try:
            main, count = main_crossing(fine_f, fine_t)
        except MeasureError as error:
            raise MeasureError(f"{label}: {error}") from None
        mains.append(main)
        if count > 1:
            several.append(code)

        if fine_only:
            continue

        # Find the largest other crossing
        wide_label = f"loop_wide_{code:02d}.txt" if code in simulated else f"code {code} composed"
        wide_t = sweeps["wide"][code] if code in simulated else composed["wide"](code)
        try:
            other = spurious_crossing(grids["wide"][0], wide_t, fine_f, fine_t, main)
        except MeasureError as error:
            raise MeasureError(f"{wide_label}: {error}") from None
        if other is not None and (worst is None or other.gain > worst[1].gain):
            worst = (code, other)

    figures = tuning_figures([main.frequency for main in mains], [main.gain for main in mains],
                             [main.qloaded for main in mains])
    if not fine_only:
        figures["spurious_gain"] = worst[1].gain if worst else 0.0

    # Report the worst codes
    lowest = int(np.argmin([main.gain for main in mains]))
    if plan:
        note("loop", f"simulated codes {' '.join(map(str, simulated))} in {folder}, composed the other "
                     f"{CODES - len(simulated)} from code 0, the single bits and the pairs")
        for line in checked:
            note("loop", line)
    else:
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
