#!/usr/bin/env python3
# Gain chain of the loop at fp and at the low-frequency crossing

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from foretune.loop import read_sweep, spurious_crossing, main_crossing  # noqa: E402

OUT = os.path.join("build", "gain_chain")
CASES = (("ss", 85, 63), ("ss", 0, 0))
LABELS = {
    "baw": "resonator",
    "pad": "pad, ESD and bump load",
    "bank": "bank (on switches at code 63, off residue at code 0)",
    "mirror": "mirror output i1",
    "mc": "stage-1 cascode drain",
    "mtrim": "trim device drain",
    "rt": "trim gate resistor",
    "cc2": "stage-2 gate through its coupling capacitor",
    "cq": "amplitude detector through its coupling capacitor",
    "pre": "pre-charge switch, off",
    "sq": "squarer input",
}


def split_amplifier(path):
    # Give every device on res its own port, so that its current can be read
    text = open(os.path.join(ROOT, "spice", "foretune_amp.spice")).read()
    body = text[text.index(".subckt"):text.index(".ends foretune_amp") + len(".ends foretune_amp")]
    names, lines = [], []
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and "res" in fields[1:6]:
            tag = fields[0][1:].lower()
            names.append(tag)
            line = re.sub(r"(?<=\s)res(?=\s)", f"res_{tag}", line)
        lines.append(line)
    ports = " ".join(f"res_{name}" for name in names)
    split = "\n".join(lines).replace(".subckt foretune_amp vdd vss ready res ",
                                     f".subckt foretune_amp_split vdd vss ready {ports} ")
    split = split.replace(".ends foretune_amp", ".ends foretune_amp_split")
    with open(path, "w") as stream:
        stream.write("* Foretune amplifier with res split per device, written by benches/gain_chain.py\n\n")
        stream.write(split + "\n")
    return names


def deck(names, code):
    bits = [(code >> bit) & 1 for bit in range(6)]
    pins = "\n".join(f"Vc{bit} c{bit}_src 0 {{vdd*{value}}}\nXc{bit} c{bit}_src code{bit} vdd 0 pin_drive"
                     for bit, value in enumerate(bits))
    probes = ["mirror", "bank", "baw", "pad", "sq"] + names
    ports = " ".join(f"ra_{name}" for name in names)
    joins = "\n".join(f"Vz_{name} res ra_{name} 0" for name in names)
    sweeps = "\n".join(f"ac {span}\nlet t = v(fb_out)/v(fb_in)\nlet kc = v(xamp.g1)/v(fb_in)\n"
                       f"let k2 = v(xamp.g2)/v(res)\nlet a2 = v(fb_out)/v(xamp.g2)\nlet z1 = v(res)/v(xamp.g1)\n"
                       f"wrdata chain_{kind}.txt t\nwrdata chain_{kind}_parts.txt kc k2 a2 z1"
                       for kind, span in (("fine", "lin 111 2.095e9 2.15e9"), ("wide", "dec 20 1e3 2e10")))
    reads = "\n".join(f"let y = i(vz_{name})[k]/vr[k]\nlet g = real(y)*1e6\nlet c = imag(y)/w*1e15\n"
                      f"echo \"adm {name} $&g $&c\"" for name in probes)
    return f"""* Foretune gain chain at one code, written by benches/gain_chain.py
.include benches/resonator.spice
.include benches/drive.spice
.include benches/loads.spice
.include {OUT}/foretune_amp_split.spice

Vdd vdd 0 {{vdd}}
Ven en_src 0 {{vdd}}
Xen en_src en vdd 0 pin_drive
{pins}

* Oscillator with every branch on res behind its own zero-volt source
Xbias vdd 0 en iref ready foretune_bias
Xmirror vdd 0 en iref ra_mirror ib s1 s2 vbn foretune_mirror
Xamp vdd 0 ready {ports} fb_in fb_out ib s1 s2 foretune_amp_split
{joins}
Vz_mirror res ra_mirror 0
Xbank vdd 0 en ra_bank code0 code1 code2 code3 code4 code5 foretune_bank
Vz_bank res ra_bank 0
Xbaw ra_baw 0 baw_resonator
Vz_baw res ra_baw 0
Xpad ra_pad 0 pad_load
Vz_pad res ra_pad 0
Xsq vdd 0 en ra_sq clk foretune_squarer
Vz_sq res ra_sq 0
* The divider is unpowered, so that the operating point is defined. Powered,
* with clk at rest, its dynamic nodes have no DC level, even parked by en, and
* every operating point fell back to gmin stepping. Its gates still load clk.
Xdiv 0 0 0 clk div_out foretune_div15
Xpa div_out 0 pa_input
Cfb fb_out 0 10f

* Replica on fb_out, as in the loop bench
Xbias_r vdd 0 en iref_r ready_r foretune_bias
Xmirror_r vdd 0 en iref_r res_r ib_r s1_r s2_r vbn_r foretune_mirror
Xamp_r vdd 0 ready_r res_r fb_out fb_out_r ib_r s1_r s2_r foretune_amp
Xbank_r vdd 0 en res_r code0 code1 code2 code3 code4 code5 foretune_bank
Xbaw_r res_r 0 baw_resonator
Xpad_r res_r 0 pad_load
Xsq_r vdd 0 en res_r clk_r foretune_squarer
Xdiv_r 0 0 0 clk_r div_out_r foretune_div15
Xpa_r div_out_r 0 pa_input
Cfb_r fb_out_r 0 10f

Vinj fb_in 0 dc 0 ac 1
Ires 0 res dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Sweep the broken loop near fp and wide
{sweeps}

* Drive res alone and split its admittance at the peak of the tank
alter vinj ac = 0
alter ires ac = 1
ac lin 401 2.11e9 2.15e9
let vr = v(res)
let zmag = mag(vr)
let top = vecmax(zmag)
let k = 0
let i = 0
while i < length(vr)
  if zmag[i] = top
    let k = i
  end
  let i = i + 1
end
let w = 2*pi*real(frequency[k])
let fpk = real(frequency[k])
echo "peak $&fpk"
{reads}
.endc

.end
"""


def configuration():
    return f"""include = "signoff/foretune.limits.toml"
name = "gain_chain"

[library]
cells = ["foretune_bias", "foretune_mirror", "foretune_amp", "foretune_bank", "foretune_squarer", "foretune_div15"]
schematic = "spice/{{cell}}.spice"

[[bench]]
name = "chain63"
deck = "{OUT}/chain63.sp"
cell = "foretune_amp"

[[bench]]
name = "chain0"
deck = "{OUT}/chain0.sp"
cell = "foretune_amp"
"""


def read_parts(path, frequency):
    table = np.loadtxt(path, skiprows=1)
    f = table[:, 0]
    parts = {}
    for index, name in enumerate(("kc", "k2", "a2", "z1")):
        value = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
        parts[name] = np.interp(frequency, f, value.real) + 1j * np.interp(frequency, f, value.imag)
    return parts


def describe(value):
    return f"{abs(value):.3g} at {np.degrees(np.angle(value)):+.1f} deg"


def run_case(corner, temp, code):
    folder = os.path.join(OUT, "runs", f"{corner}{temp}_code{code}")
    command = ["signoff", "sim", os.path.join(OUT, "gain_chain.toml"), f"chain{code}", "--corner", corner,
               "--at", f"temp={temp}", "--schematic", "--out", folder]
    print("gain_chain: " + " ".join(command), file=sys.stderr)
    subprocess.run(command, check=True, cwd=ROOT, stdout=subprocess.DEVNULL)
    runs = [entry.path for entry in os.scandir(os.path.join(ROOT, folder, "spec", f"chain{code}"))
            if entry.is_dir()]
    if len(runs) != 1:
        raise SystemExit(f"gain_chain: expected one run folder for chain{code}, found {len(runs)}")
    run = runs[0]
    log = open(os.path.join(run, "run.log")).read()
    admittances = {match.group(1): (float(match.group(2)), float(match.group(3)))
                   for match in re.finditer(r"^adm (\S+) (\S+) (\S+)$", log, re.M)}
    if "baw" not in admittances:
        raise SystemExit(f"gain_chain: no admittances in {run}/run.log")

    # Find fp and the low-frequency crossing from the sweeps
    fine_f, fine_t, _ = read_sweep(os.path.join(run, "chain_fine.txt"))
    wide_f, wide_t, _ = read_sweep(os.path.join(run, "chain_wide.txt"))
    main, _ = main_crossing(fine_f, fine_t)
    other = spurious_crossing(wide_f, wide_t, fine_f, fine_t, main)
    at_fp = read_parts(os.path.join(run, "chain_fine_parts.txt"), main.frequency)
    at_low = read_parts(os.path.join(run, "chain_wide_parts.txt"), other.frequency) if other else None
    return admittances, main, other, at_fp, at_low


def table(corner, temp, code, admittances, main, other, at_fp, at_low):
    total = sum(value[0] for value in admittances.values())
    lines = [f"{corner}, {temp} C, code {code}", "-" * len(f"{corner}, {temp} C, code {code}"), "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Branch on res at fp", "     - Conductance (uS)", "     - Capacitance (fF)"]
    for name, (conductance, capacitance) in sorted(admittances.items(), key=lambda item: -item[1][0]):
        lines += [f"   * - {LABELS.get(name, name)}", f"     - {conductance:.1f}", f"     - {capacitance:.1f}"]
    lines += [f"   * - total, R_A = {1e3 / total:.3f} kohm", f"     - {total:.1f}", "     -", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Factor", f"     - At fp ({main.frequency / 1e9:.4f} GHz)",
              "     - At the low-frequency crossing" + (f" ({other.frequency / 1e6:.0f} MHz)" if other else "")]
    rows = (("kc", "coupling, fb_in to the stage-1 gate"), ("z1", "stage 1 into the tank, res over the gate"),
            ("k2", "stage-2 coupling, gate over res"), ("a2", "stage 2, fb_out over its gate"))
    for key, label in rows:
        low = describe(at_low[key]) if at_low else "none"
        lines += [f"   * - {label}", f"     - {describe(at_fp[key])}", f"     - {low}"]
    low_gain = f"{other.gain:.3f}" if other else "none"
    lines += ["   * - loop gain T", f"     - {main.gain:.3f}", f"     - {low_gain}", ""]
    return lines


def main_program():
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    names = split_amplifier(os.path.join(ROOT, OUT, "foretune_amp_split.spice"))
    for code in (63, 0):
        with open(os.path.join(ROOT, OUT, f"chain{code}.sp"), "w") as stream:
            stream.write(deck(names, code))
    with open(os.path.join(ROOT, OUT, "gain_chain.toml"), "w") as stream:
        stream.write(configuration())

    lines = ["Gain chain", "==========", "",
             "This page is written by ``benches/gain_chain.py`` (``make gain-chain``) from ``signoff sim``",
             "runs of the schematic committed with this page, at the two cases that bound the loop:",
             "ss, 85 C at code 63, where the tank is lowest, and ss, 0 C at code 0, where the",
             "low-frequency crossing is largest. Each",
             "branch on ``res`` is read through its own zero-volt source while ``res`` is driven alone,",
             "at the peak of the tank. The factors come from the broken loop, as in the loop bench, at",
             "fp and at the largest other zero-phase crossing. Their phases show the poles: the",
             "coupling high-pass and the source bypasses lead, and the stage-2 load lags.", ""]
    for corner, temp, code in CASES:
        lines += table(corner, temp, code, *run_case(corner, temp, code))
    with open(os.path.join(ROOT, "doc", "gain_chain.rst"), "w") as stream:
        stream.write("\n".join(lines))
    print("gain_chain: wrote doc/gain_chain.rst", file=sys.stderr)


if __name__ == "__main__":
    main_program()
