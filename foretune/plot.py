# Frequency against code

import os

import numpy as np

from .wrdata import MeasureError, find_column, read


def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{os.path.basename(path)}: missing, run the loop measurement first")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{os.path.basename(path)}: garbled ({str(error).splitlines()[0]})") from None
    if data.shape[0] < 2 or data.shape[1] < 2 or not np.isfinite(data[:, :2]).all():
        raise MeasureError(f"{os.path.basename(path)}: expected rows of code and frequency")
    return data[:, 0].astype(int), data[:, 1]


def draw(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes, frequency = read_table(os.path.join(folder, "loop_freq.csv"))
    offset = (frequency / frequency[-1] - 1) * 1e6

    # Draw at 640 x 400 pixels
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(codes, offset, marker="o", markersize=3, linewidth=1)
    axes.set_xlabel("Code")
    axes.set_ylabel(f"Frequency from code {codes[-1]} (ppm)")
    axes.set_title(f"Tuning, code {codes[-1]} at {frequency[-1] / 1e6:.3f} MHz")
    axes.grid(True, linewidth=0.5)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def draw_startup(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Read both codes' transients
    traces = []
    for code in ("00", "63"):
        table = read(os.path.join(folder, f"startup_c{code}.txt"))
        res = table.column(find_column(table, "res"))
        traces.append((code, table.scale * 1e9, res))

    # Draw at 640 x 400 pixels
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for code, time_ns, res in traces:
        axes.plot(time_ns, res, linewidth=0.3, label=f"code {int(code)}")
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("res (V)")
    axes.set_title("Start-up from enable")
    axes.legend(loc="lower right")
    axes.grid(True, linewidth=0.5)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
