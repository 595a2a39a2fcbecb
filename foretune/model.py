# Model fit and agreement

import os

import numpy as np

from . import carrier, loop, note
from .ngspice import simulate
from .wrdata import MeasureError, named_complex, read

BANK_TERMS = ["fixed", "0", "1", "2", "3", "4", "5", "50", "51", "52", "53", "54"]
MODEL_NAME = "model_fit.spice"
FREQ_NAME = "model_freq.csv"
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def bank_row(code):
    # Which terms a code sets: the released bank, each bit, each bit with bit 5
    bits = [code >> bit & 1 for bit in range(6)]
    return [1.0] + [float(b) for b in bits] + [float(bits[5] * bits[k]) for k in range(5)]


def fit_bank(admittances, frequency):
    # Least squares of C and G over every code at one frequency
    codes = sorted(admittances)
    if codes != list(range(loop.CODES)):
        missing = sorted(set(range(loop.CODES)) - set(codes))
        raise MeasureError(f"bank admittance missing for codes {' '.join(map(str, missing[:8]))}")
    omega = 2 * np.pi * frequency
    rows = np.array([bank_row(code) for code in codes])
    values = np.array([admittances[code] for code in codes])
    capacitance, _, _, _ = np.linalg.lstsq(rows, values.imag / omega, rcond=None)
    conductance, _, _, _ = np.linalg.lstsq(rows, values.real, rcond=None)
    fitted = rows @ capacitance
    residual = float(np.max(np.abs(fitted - values.imag / omega)))
    return dict(zip(BANK_TERMS, capacitance)), dict(zip(BANK_TERMS, conductance)), residual


def at_frequency(freq, values, frequency):
    # Complex value at one frequency, straight between the sweep's points
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency:.6e} Hz lies outside the sweep {freq[0]:.6e} to {freq[-1]:.6e} Hz")
    return complex(np.interp(frequency, freq, values.real), np.interp(frequency, freq, values.imag))


def fit_amp(freq, stage1, stage2, own, frequency):
    # Loop transadmittance and open-loop load at one frequency
    ym = at_frequency(freq, stage1 * stage2, frequency)
    load = at_frequency(freq, own, frequency)
    omega = 2 * np.pi * frequency
    return {
        "ym": abs(ym),
        "phi": float(np.degrees(np.angle(ym))),
        "fp": frequency,
        "go": load.real,
        "co": load.imag / omega,
    }


def model_cards(bank_c, bank_g, amp):
    # The fitted parameters as model cards for the compiled model
    bank = " ".join([f"c_{term}={bank_c[term]:.9e} g_{term}={bank_g[term]:.9e}" for term in BANK_TERMS])
    amp_values = " ".join(f"{name}={value:.9e}" for name, value in amp.items())
    return (f"* Fitted by python3 -m foretune model\n"
            f".model baw_model foretune_baw\n"
            f".model bank_model foretune_bank {bank}\n"
            f".model amp_model foretune_amp {amp_values}\n")


def read_transistor_frequencies(path):
    # Frequency of every code from the loop post's table
    if not os.path.isfile(path):
        raise MeasureError(f"{os.path.basename(path)}: missing, the transistor loop gave no table")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{os.path.basename(path)}: {error}") from None
    if data.shape[0] != loop.CODES or data.shape[1] < 2 or list(data[:, 0]) != list(range(loop.CODES)):
        raise MeasureError(f"{os.path.basename(path)}: expected codes 0 to 63 with their frequency")
    return {int(code): float(frequency) for code, frequency in data[:, :2]}


def agreement(model, transistors):
    # Worst frequency error of the model over every code, in ppm
    if sorted(model) != sorted(transistors) or not model:
        raise MeasureError("the model and the transistors cover different codes")
    errors = {code: (model[code] / transistors[code] - 1) * 1e6 for code in model}
    worst = max(errors, key=lambda code: abs(errors[code]))
    return abs(errors[worst]), worst, errors


def read_bank(folder):
    admittances = {}
    freq = None
    for code in range(loop.CODES):
        table = read(os.path.join(folder, f"model_bank_{code}.txt"))
        if freq is not None and not np.allclose(table.scale, freq, rtol=1e-9):
            raise MeasureError(f"{table.label}: frequency grid differs from code 0's")
        freq = table.scale
        admittances[code] = named_complex(table, "y")
    return freq, admittances


def read_amp(folder):
    from_input = read(os.path.join(folder, "model_amp_in.txt"))
    from_res = read(os.path.join(folder, "model_amp_res.txt"))
    if not np.allclose(from_input.scale, from_res.scale, rtol=1e-9):
        raise MeasureError("model_amp_in.txt and model_amp_res.txt differ in frequency")
    return (from_input.scale, named_complex(from_input, "y1"), named_complex(from_res, "a2"),
            named_complex(from_res, "yo"), named_complex(from_input, "bypass"))


# Simulation

def transistor_deck(root, name, header, netlist, replace=None):
    # The bench's own lines after the corner's models and the cells
    with open(os.path.join(root, "benches", name), encoding="ascii") as stream:
        title, body = stream.read().split("\n", 1)
    for old, new in (replace or {}).items():
        if old not in body:
            raise MeasureError(f"benches/{name}: expected the line {old!r}")
        body = body.replace(old, new)
    kit_cells = os.path.expandvars(KIT_CELLS)
    return f"{title}\n.include {header}\n.include {netlist}\n.include {kit_cells}\n{body}"


def bench(folder, root="."):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    if not os.path.isfile(os.path.join(root, carrier.OSDI)):
        raise MeasureError(f"{carrier.OSDI} is missing, make model compiles it")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP must give the corner's temperature") from None

    # Bank and amplifier blocks at this corner
    simulate(folder, "model_bank.sp", transistor_deck(root, "model_bank.sp", header, netlist), root=root)
    simulate(folder, "model_amp.sp", transistor_deck(root, "model_amp.sp", header, netlist), root=root)

    # Transistor loop, near fp only
    simulate(folder, "loop.sp", transistor_deck(root, "loop.sp", header, netlist,
                                                 {".param sweep_wide=1": ".param sweep_wide=0"}), root=root)
    loop.measure(folder)
    transistors = read_transistor_frequencies(os.path.join(folder, loop.CSV_NAME))

    # Fit at the transistors' mid-code frequency
    frequency = transistors[32]
    bank_freq, admittances = read_bank(folder)
    at_fp = {code: at_frequency(bank_freq, values, frequency) for code, values in admittances.items()}
    bank_c, bank_g, residual = fit_bank(at_fp, frequency)
    amp_freq, stage1, stage2, own, bypass = read_amp(folder)
    amp = fit_amp(amp_freq, stage1, stage2, own, frequency)
    cards = model_cards(bank_c, bank_g, amp)
    with open(os.path.join(folder, MODEL_NAME), "w", encoding="ascii") as stream:
        stream.write(cards)
    note("model", f"fitted at {frequency:.9e} Hz, bank capacitance residual {residual * 1e15:.4f} fF")
    for term in BANK_TERMS:
        note("model", f"c_{term} = {bank_c[term]:.6e} F, g_{term} = {bank_g[term]:.6e} S")
    for name, value in amp.items():
        note("model", f"{name} = {value:.6e}")
    note("model", f"bypass fb_in to fb_out {abs(at_frequency(amp_freq, bypass, frequency)):.4g}, "
                  "left out of the model")

    # Model loop at every code, against the transistors
    found = carrier.frequencies(folder, [(code, temperature) for code in range(loop.CODES)], "model_loop",
                                root, cards)
    model = dict(enumerate(found))
    worst, code, errors = agreement(model, transistors)
    with open(os.path.join(folder, FREQ_NAME), "w", encoding="ascii") as stream:
        stream.write("code,transistors_hz,model_hz,error_ppm\n")
        for each in range(loop.CODES):
            stream.write(f"{each},{transistors[each]:.12g},{model[each]:.12g},{errors[each]:.6g}\n")
    note("model", f"worst error {errors[code]:+.3f} ppm at code {code}, table in {FREQ_NAME}")
    return {"freq_error_ppm": worst}


def measure(folder):
    return bench(folder, os.getcwd())
