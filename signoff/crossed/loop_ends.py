# Loop figures at codes 0 and 63

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from foretune.loop import main_crossing, read_sweep, spurious_crossing
from foretune.wrdata import MeasureError

CODES = (0, 63)


def measure(folder):
    mains = {}
    others = {}
    for code in CODES:
        # Find the main crossing, then the largest other one
        fine_f, fine_t, _ = read_sweep(os.path.join(folder, f"loop_fine_{code:02d}.txt"))
        wide_f, wide_t, _ = read_sweep(os.path.join(folder, f"loop_wide_{code:02d}.txt"))
        mains[code], _ = main_crossing(fine_f, fine_t)
        others[code] = spurious_crossing(wide_f, wide_t, fine_f, fine_t, mains[code])

    high, low = mains[CODES[0]].frequency, mains[CODES[-1]].frequency
    worst = max((other for other in others.values() if other), key=lambda other: other.gain, default=None)
    return {
        "gain_code0": mains[0].gain,
        "gain_code63": mains[63].gain,
        "gain_min": min(main.gain for main in mains.values()),
        "span_ppm": (high - low) / low * 1e6,
        "spurious_gain": worst.gain if worst else 0.0,
        "spurious_mhz": worst.frequency / 1e6 if worst else 0.0,
        "f_code0_hz": high,
        "f_code63_hz": low,
    }


def main(folders):
    failed = 0
    for folder in folders:
        corner = os.path.basename(os.path.normpath(folder))
        print(f"reading {folder}", file=sys.stderr)
        try:
            figures = measure(folder)
        except (MeasureError, OSError) as error:
            print(f"{corner}: error: {error}")
            failed += 1
            continue
        print(f"{corner}: " + " ".join(f"{name}={value:.6g}" for name, value in figures.items()))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
