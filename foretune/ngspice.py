# ngspice runs in a run folder

import os
import subprocess

from . import note
from .wrdata import MeasureError


def write_spiceinit(folder, root, osdi=None):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa", f"setcs sourcepath = ( $sourcepath '{root}' )"]
    if osdi:
        lines.append(f"osdi {osdi}")
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as stream:
        stream.write("\n".join(lines) + "\n")


def simulate(folder, deck_name, text, osdi=None, root="."):
    # One ngspice run in the run folder, its log beside the deck
    with open(os.path.join(folder, deck_name), "w", encoding="ascii") as stream:
        stream.write(text)
    write_spiceinit(folder, os.path.abspath(root), osdi)
    log_name = deck_name.replace(".sp", ".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    note("ngspice", deck_name)
    result = subprocess.run(["ngspice", "-b", "-o", log_name, deck_name], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    with open(os.path.join(folder, log_name), encoding="ascii", errors="replace") as stream:
        log = stream.read()
    failed = [line for line in log.splitlines() if line.lower().startswith("error")
              or "simulation interrupted" in line.lower() or "fatal" in line.lower()]
    if result.returncode != 0 or failed:
        raise MeasureError(f"ngspice {deck_name} failed (exit {result.returncode}): "
                           f"{failed[0] if failed else result.stderr.strip()[:200]}")
    return log
