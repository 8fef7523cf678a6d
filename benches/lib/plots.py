"""Datasheet plots from the folders of a signoff run: tuning curves and the lock transient."""
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benchlib import read_wrdata  # noqa: E402
import measure  # noqa: E402


def tuning(runs, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, folder in runs:
        if not (folder / "tuning.csv").is_file():
            print(f"no tuning table for {corner} in {folder}; that corner is left out of the plot")
            continue
        rows = list(csv.DictReader(open(folder / "tuning.csv")))
        band = [int(row["band"]) for row in rows]
        axes.fill_between(band, [float(row["slowest_ghz"]) for row in rows], [float(row["fastest_ghz"]) for row in rows],
                          alpha=0.5, label=corner)
    axes.axhspan(3.2, 4.0, color="grey", alpha=0.15, label="3.2 to 4.0 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("free-running frequency (GHz)")
    axes.set_title("Ring tuning, trim code 0 to 511 (schematic)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def lock(folder, out, vdd):
    time, columns = read_wrdata(folder / "loop.txt")
    ring, reference = columns[0], columns[16]
    edges = measure.crossings(time, ring, vdd / 2)
    marks = measure.crossings(time, reference, vdd / 2)
    phase = measure.first_after(edges, marks[:-1])
    # the first injected edge can land a whole ring period away; show it against the settled phase
    ring_period = np.median(np.diff(edges))
    phase -= np.round((phase - phase[-1]) / ring_period) * ring_period
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(np.arange(phase.size), phase * 1e12, "o-")
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("ph0 after reference edge (ps)")
    axes.set_title("Lock transient at tt (schematic, loop bench)")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--ring", nargs="+", default=[], help="CORNER=FOLDER of ring bench runs")
    parser.add_argument("--loop", help="folder of a loop bench run")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    if arguments.ring:
        tuning([(item.split("=")[0], Path(item.split("=")[1])) for item in arguments.ring], Path(arguments.out) / "tuning.png")
    if arguments.loop:
        lock(Path(arguments.loop), Path(arguments.out) / "lock_transient.png", arguments.vdd)
