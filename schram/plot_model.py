"""Plots of the model bench and the tuning bench.

    python3 -m schram.plot_model noise BLOCKS PNG      phase noise at 800 MHz by source
    python3 -m schram.plot_model tuning TABLE PNG      band frequencies at both window ends
"""

import argparse
import csv
import pickle
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from schram import model, modelbench  # noqa: E402

def name_key(name):
    return f"jitter_{name.replace(' ', '_').replace('/', '')}_ps"


def noise_plot(blocks_path, png, title):
    with open(blocks_path, "rb") as handle:
        blocks = pickle.load(handle)
    figures, loops, noise = modelbench.evaluate(blocks)
    loop = loops[8]
    frequency = np.logspace(4, np.log10(50e6), 300)
    levels = model.output_dbc(loop, noise, frequency)
    free = 10 * np.log10(np.interp(frequency, noise.frequency, noise.ring_phase) / 2)

    figure, axes = plt.subplots(figsize=(7, 4.2))
    for name, level in levels.items():
        if name != "total":
            axes.semilogx(frequency, level, linewidth=1, label=f"{name} ({figures[name_key(name)]:.2f} ps)")
    axes.semilogx(frequency, levels["total"], color="black", linewidth=1.8, label=f"total ({figures['jitter_ps']:.2f} ps)")
    axes.semilogx(frequency, free, color="grey", linestyle="--", linewidth=1, label="ring free-running")
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.99, 0.01, f"bandwidth {figures['bw8_mhz']:.2f} MHz, margin {figures['pm8_deg']:.1f} deg; "
                "rms jitter 10 kHz to 50 MHz in brackets", ha="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=75)


def band_curves(table):
    """Band frequencies at vctrl 0.5 and 1.3 V for each corner of the tuning table."""
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    curves = {}
    for row in rows:
        if row["vctrl"] in ("0.50", "1.30"):
            curves.setdefault(row["corner"], {}).setdefault(row["vctrl"], {})[int(row["band"])] = float(row["f_mhz"])
    for corner, ends in curves.items():
        if sorted(ends) != ["0.50", "1.30"] or any(sorted(end) != list(range(32)) for end in ends.values()):
            raise SystemExit(f"{table}: {corner} lacks a band at one end of the window")
    return {corner: (np.array([ends["0.50"][band] for band in range(32)]), np.array([ends["1.30"][band] for band in range(32)]))
            for corner, ends in curves.items()}


def tuning_plot(table, png, title):
    figure, axes = plt.subplots(figsize=(7, 4.2))
    bands = np.arange(32)
    for (corner, (low, high)), color in zip(band_curves(table).items(), ("tab:blue", "tab:red", "tab:green")):
        axes.fill_between(bands, low, high, color=color, alpha=0.25)
        axes.plot(bands, low, color=color, linewidth=0.8, label=f"{corner}, vctrl 0.5 to 1.3 V")
        axes.plot(bands, high, color=color, linewidth=0.8)
    for target in (600, 700, 800):
        axes.axhline(target, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlabel("band code")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=75)


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    noise = commands.add_parser("noise")
    noise.add_argument("blocks", help="model_blocks.pkl from a model bench run")
    noise.add_argument("png")
    noise.add_argument("--title", default="phase noise at 800 MHz by source, tt (model on schematic blocks, estimate)")
    tuning = commands.add_parser("tuning")
    tuning.add_argument("table", help="benches/tuning_table.csv")
    tuning.add_argument("png")
    tuning.add_argument("--title", default="ring band frequencies at both ends of the vctrl window (schematic, tuning bench)")
    arguments = parser.parse_args()
    if arguments.command == "noise":
        noise_plot(arguments.blocks, arguments.png, arguments.title)
    else:
        tuning_plot(arguments.table, arguments.png, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
