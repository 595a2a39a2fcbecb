# Temperature lookup: calibration, readings and strobe checks

from dataclasses import dataclass

import os
import shutil
import subprocess

import numpy as np

from . import carrier, loop, note
from .ngspice import write_spiceinit
from .wrdata import MeasureError, read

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
        if code is None:
            failures.append(f"strobe at {temperature:.2f} C gave an unknown code")
            continue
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


# Stimulus and bench

PERIOD = 62.5e-9
RESET_CYCLES = 2
FIRST_WRITE = 4
FIRST_SWEEP = 44
SWEEP_STROBES = 171
EARLY_STROBES = (3, 20, FIRST_WRITE + ENTRIES - 1)


def states(value, width):
    return " ".join("1s" if value >> bit & 1 else "0s" for bit in reversed(range(width)))


def write_vectors(codes):
    # Table writes, one entry a cycle from cycle 4
    lines = ["* Foretune lookup table writes from the calibration", "* time wr_en wr_addr[4:0] wr_data[5:0]",
             f"0 0s {states(0, 5)} {states(0, 6)}"]
    for entry, code in enumerate(codes):
        lines.append(f"{(FIRST_WRITE + entry) * PERIOD:.6e} 1s {states(entry, 5)} {states(code, 6)}")
    lines.append(f"{(FIRST_WRITE + len(codes)) * PERIOD:.6e} 0s {states(0, 5)} {states(0, 6)}")
    return lines


def plan_strobes():
    # Strobes as (cycle, temperature): before and while the table is written, then a ramp over 0 to 85 C
    # The last early strobe shares its edge with the last write, so the table is still one entry short.
    early = [(cycle, TEMPERATURE_HIGH) for cycle in EARLY_STROBES]
    ramp = [(FIRST_SWEEP + 2 * index, TEMPERATURE_LOW + index * (TEMPERATURE_HIGH - TEMPERATURE_LOW)
             / (SWEEP_STROBES - 1)) for index in range(SWEEP_STROBES)]
    return early + ramp


def sweep_vectors(strobes):
    # Strobe and reading change on a cycle boundary, half a cycle ahead of the clock's rising edge
    lines = ["* Foretune lookup temperature readings and strobes", "* time strobe t[6:0]",
             f"0 0s {states(0, 7)}"]
    for cycle, temperature in strobes:
        value = reading(temperature)
        lines.append(f"{cycle * PERIOD:.6e} 1s {states(value, 7)}")
        lines.append(f"{(cycle + 1) * PERIOD:.6e} 0s {states(value, 7)}")
    return lines


def sample_trace(trace, strobes):
    # Code a quarter cycle after each strobed rising edge, and the reading at the edge
    time = trace.scale
    code_column = trace.data[:, 1]
    reading_column = trace.data[:, 2]
    found = []
    for cycle, temperature in strobes:
        edge = (cycle + 0.5) * PERIOD
        after = (cycle + 0.75) * PERIOD
        if after > time[-1]:
            raise MeasureError(f"lut_trace.txt ends at {time[-1]:.4e} s, before the strobe at {edge:.4e} s")
        code_value = float(np.interp(after, time, code_column))
        reading_value = float(np.interp(edge - 0.1 * PERIOD, time, reading_column))
        code = int(round(code_value))
        if abs(code_value - code) > 0.01:
            # A bit at half the supply is unknown, a failed strobe
            code = None
        if int(round(reading_value)) != reading(temperature):
            raise MeasureError(f"reading {reading_value:.3f} at {edge:.4e} s, the stimulus gave {reading(temperature)}")
        written = cycle > FIRST_WRITE + ENTRIES - 1
        found.append((temperature, reading(temperature), code, written))
    return found


def run_deck(folder, root, stop):
    # The lookup in Icarus through d_cosim, its stimulus in the run folder
    with open(os.path.join(root, "benches", "lut.sp"), encoding="ascii") as stream:
        title, body = stream.read().split("\n", 1)
    for line in ('sim_args=["foretune_lookup_cosim"]', "tran 1n 24u"):
        if line not in body:
            raise MeasureError(f"benches/lut.sp: expected {line!r}")
    body = body.replace("tran 1n 24u", f"tran 1n {stop:.4e}")
    shutil.copy(os.path.join(root, "build", "lookup", "foretune_lookup_cosim"), folder)
    deck = os.path.join(folder, "lut.sp")
    with open(deck, "w", encoding="ascii") as stream:
        stream.write(f"{title}\n.param vdd=1.8\n{body}")
    write_spiceinit(folder, os.path.abspath(root))
    note("lut", "ngspice lut.sp, the lookup in Icarus")
    result = subprocess.run(["ngspice", "-b", "-o", "lut.log", "lut.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    if result.returncode != 0:
        raise MeasureError(f"ngspice lut.sp failed (exit {result.returncode}), see {folder}/lut.log")

    # A lookup that Icarus could not load leaves d_cosim with no ports and every code at 0
    with open(os.path.join(folder, "lut.log"), encoding="ascii", errors="replace") as stream:
        log = stream.read()
    for sign in ("Unable to open", "mismatched XSPICE/co-simulator"):
        if sign in log:
            line = next(text for text in log.splitlines() if sign in text)
            raise MeasureError(f"the lookup did not load in d_cosim: {line.strip()}")
    return read(os.path.join(folder, "lut_trace.txt"), min_rows=100)


def bench(folder, root="."):
    folder = os.path.abspath(folder)
    binary = os.path.join(root, "build", "lookup", "foretune_lookup_cosim")
    if not os.path.isfile(binary):
        raise MeasureError(f"{binary} is missing, make lookup compiles it")

    # Calibrate: every code of the model at both ends of the range
    ends = carrier.table_grid(folder, [TEMPERATURE_LOW, TEMPERATURE_HIGH], "calibration", root)
    calibration = calibrate(ends[0], ends[1])
    note("lut", f"channel {calibration.channel:.6e} Hz, tolerance {calibration.tolerance_ppm:.1f} ppm "
                f"(half step {calibration.step_ppm:.1f}, half an entry's drift {calibration.drift_ppm:.1f})")
    note("lut", f"table {' '.join(map(str, calibration.codes))}")

    # Write the table and run the temperature ramp through the lookup
    strobes = plan_strobes()
    for name, lines in (("lut_writes.txt", write_vectors(calibration.codes)), ("lut_sweep.txt", sweep_vectors(strobes))):
        with open(os.path.join(folder, name), "w", encoding="ascii") as stream:
            stream.write("\n".join(lines) + "\n")
    stop = (strobes[-1][0] + 2) * PERIOD
    found = sample_trace(run_deck(folder, root, stop), strobes)

    # Carrier of the model at each strobe's code and temperature
    checked = [index for index, (_, _, code, written) in enumerate(found) if written and code is not None]
    frequencies = carrier.frequencies(folder, [(found[index][2], found[index][0]) for index in checked],
                                      "strobes", root)
    carriers = [None] * len(found)
    for index, frequency in zip(checked, frequencies):
        carriers[index] = frequency
    failures = check_strobes(found, carriers, calibration)
    worst = max(abs(frequency / calibration.channel - 1) * 1e6 for frequency in frequencies)
    note("lut", f"{len(found)} strobes, {len(found) - len(checked)} before the table was written, "
                f"worst carrier {worst:.1f} ppm from the channel")
    for line in failures:
        note("lut", line)
    return {"failures": len(failures)}


def measure(folder):
    return bench(folder, os.getcwd())
