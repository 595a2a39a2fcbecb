# Carrier of the Verilog-A model at any code and temperature

import os
import subprocess

import numpy as np

from . import loop, model, note
from .wrdata import MeasureError, named_complex, read

OSDI = os.path.join("build", "model", "foretune.osdi")
SWEEP = "ac lin 111 2.095e9 2.15e9"
TEMPERATURE_LOW = 0.0
TEMPERATURE_HIGH = 85.0

DECK = """* Foretune model carrier at set codes and temperatures
.include {root}/benches/resonator.spice
.model baw_typical foretune_baw
.model bank_typical foretune_bank
.model amp_typical foretune_amp

* Model oscillator opened at sense, its parameters the typical fit
Nbaw res 0 baw_typical
Xpad res 0 pad_load
Nbank res code0 code1 code2 code3 code4 code5 bank_typical
Namp sense res amp_typical
Vinj sense 0 dc 0 ac 1
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vc4 code4 0 0
Vc5 code5 0 0

.control
set wr_singlescale
set wr_vecnames
{points}
.endc

.end
"""

POINT = """option temp={temperature:.6g}
{pins}
{sweep}
let t = v(res) / v(sense)
wrdata {name} t
destroy all
"""


def code_pins(code, high=1.8):
    return "\n".join(f"alter vc{bit} dc = {high if code >> bit & 1 else 0}" for bit in range(6))


def point_name(prefix, index):
    return f"{prefix}_{index:05d}.txt"


def write_deck(path, points, prefix, root):
    blocks = [POINT.format(temperature=temperature, pins=code_pins(code), sweep=SWEEP,
                           name=point_name(prefix, index))
              for index, (code, temperature) in enumerate(points)]
    with open(path, "w", encoding="ascii") as stream:
        stream.write(DECK.format(root=os.path.abspath(root), points="".join(blocks)))


def frequencies(folder, points, prefix="carrier", root="."):
    # Simulate the model's open loop at each (code, temperature) and find its crossing
    if not os.path.isfile(os.path.join(root, OSDI)):
        raise MeasureError(f"{OSDI} is missing, make model compiles it")
    folder = os.path.abspath(folder)
    deck = os.path.join(folder, f"{prefix}.sp")
    write_deck(deck, points, prefix, root)
    model.write_spiceinit(folder, os.path.abspath(root), os.path.abspath(os.path.join(root, OSDI)))
    log = os.path.join(folder, f"{prefix}.log")
    note("carrier", f"ngspice {os.path.basename(deck)}, {len(points)} points")
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    if result.returncode != 0:
        raise MeasureError(f"ngspice {os.path.basename(deck)} failed (exit {result.returncode}), see {log}")
    found = []
    for index in range(len(points)):
        table = read(os.path.join(folder, point_name(prefix, index)))
        try:
            main, _ = loop.main_crossing(table.scale, named_complex(table, "t"))
        except MeasureError as error:
            raise MeasureError(f"{table.label}: {error}") from None
        found.append(main.frequency)
    return np.array(found)


def table_grid(folder, temperatures, prefix="carrier", root="."):
    # Every code at each temperature, as an array [temperature][code]
    points = [(code, temperature) for temperature in temperatures for code in range(loop.CODES)]
    found = frequencies(folder, points, prefix, root)
    return found.reshape(len(temperatures), loop.CODES)
