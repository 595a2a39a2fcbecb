# Carrier of the Verilog-A model at any code and temperature

import os

import numpy as np

from . import loop, note
from .ngspice import simulate
from .wrdata import MeasureError, named_complex, read

OSDI = os.path.join("build", "model", "foretune.osdi")
SWEEP = "ac lin 111 2.095e9 2.15e9"

# The model's own defaults, the typical fit
TYPICAL_CARDS = """.model baw_model foretune_baw
.model bank_model foretune_bank
.model amp_model foretune_amp
"""

DECK = """* Foretune model carrier at set codes and temperatures
.include {root}/benches/resonator.spice
{cards}
* Model oscillator opened at sense
Nbaw res 0 baw_model
Xpad res 0 pad_load
Nbank res code0 code1 code2 code3 code4 code5 bank_model
Namp sense res amp_model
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


def write_deck(points, prefix, root, cards):
    blocks = [POINT.format(temperature=temperature, pins=code_pins(code), sweep=SWEEP,
                           name=point_name(prefix, index))
              for index, (code, temperature) in enumerate(points)]
    return DECK.format(root=os.path.abspath(root), cards=cards, points="".join(blocks))


def crossings(folder, prefix, count):
    # Main zero-phase crossing of each point's sweep
    found = []
    for index in range(count):
        table = read(os.path.join(folder, point_name(prefix, index)))
        try:
            main, _ = loop.main_crossing(table.scale, named_complex(table, "t"))
        except MeasureError as error:
            raise MeasureError(f"{table.label}: {error}") from None
        found.append(main.frequency)
    return np.array(found)


def frequencies(folder, points, prefix="carrier", root=".", cards=TYPICAL_CARDS):
    # Simulate the model's open loop at each (code, temperature) and find its crossing
    if not os.path.isfile(os.path.join(root, OSDI)):
        raise MeasureError(f"{OSDI} is missing, make model compiles it")
    folder = os.path.abspath(folder)
    note("carrier", f"{prefix}.sp, {len(points)} points")
    simulate(folder, f"{prefix}.sp", write_deck(points, prefix, root, cards),
             osdi=os.path.abspath(os.path.join(root, OSDI)), root=root)
    return crossings(folder, prefix, len(points))


def table_grid(folder, temperatures, prefix="carrier", root="."):
    # Every code at each temperature, as an array [temperature][code]
    points = [(code, temperature) for temperature in temperatures for code in range(loop.CODES)]
    found = frequencies(folder, points, prefix, root)
    return found.reshape(len(temperatures), loop.CODES)
