# Measurement commands

import os
import sys

import numpy as np

from . import datasheet, divider, loop, lut, model, noise, plot, records, settle, startup
from .wrdata import MeasureError

COMMANDS = {
    "loop": loop.measure,
    "startup": startup.measure,
    "bias": settle.measure,
    "noise": noise.measure,
    "model": model.measure,
    "lut": lut.measure,
    "divider": divider.measure,
}
PLOTS = {
    "plot": plot.draw,
    "plot-startup": plot.draw_startup,
}
USAGE = ("usage: python3 -m foretune {loop|startup|bias|noise|model|lut|divider} [DIR] | plot DIR OUT.png | "
         "plot-startup DIR OUT.png | records DIR OUT.rst OUT.png | datasheet TABLE.md OUT.rst RUN")


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.10g}"


def run(command, arguments):
    if command == "datasheet":
        if len(arguments) != 3:
            raise MeasureError(f"datasheet needs spec/table.md, an output page and the run's name. {USAGE}")
        count = datasheet.write(arguments[0], "signoff/foretune.limits.toml", "signoff/foretune.toml",
                                arguments[1], arguments[2])
        print(f"datasheet: wrote {count} rows to {arguments[1]}", file=sys.stderr)
        return

    if command == "records":
        if len(arguments) != 3:
            raise MeasureError(f"records needs a work folder, a page and a plot. {USAGE}")
        records.record(*arguments)
        return

    if command in PLOTS:
        if len(arguments) != 2:
            raise MeasureError(f"{command} needs a folder and an output file. {USAGE}")
        PLOTS[command](*arguments)
        print(f"{command}: wrote {arguments[1]}", file=sys.stderr)
        return

    # Take the run folder from the argument or from signoff
    if len(arguments) > 1:
        raise MeasureError(f"too many arguments. {USAGE}")
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder, give one or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")

    # Print only once every figure is measured
    figures = COMMANDS[command](folder)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} came out as {value}, nothing printed")
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")


def main(argv):
    if not argv or argv[0] not in (*COMMANDS, *PLOTS, "records", "datasheet"):
        given = argv[0] if argv else "nothing"
        print(f"foretune: unknown command {given}. {USAGE}", file=sys.stderr)
        return 2
    try:
        run(argv[0], argv[1:])
    except (MeasureError, OSError) as error:
        print(f"foretune {argv[0]}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
