# ---------------------------------------------------------------------------
# plot_records.py    Datasheet plots from the committed records
# ---------------------------------------------------------------------------
"""Draws counts.png, error.png, time.png and leakage.png in doc/plots.

Usage: python3 doc/plots/plot_records.py
Reads doc/records/model_points.csv, linearity.csv and pin-leakage.csv.
"""
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RECORDS = Path("doc/records")
PLOTS = Path("doc/plots")
COLOURS = {"typ": "tab:green", "slow": "tab:blue", "fast": "tab:red"}


def rows(name):
    with open(RECORDS / name) as source:
        return list(csv.DictReader(line for line in source if not line.startswith("#")))


def label(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=90)
    plt.close(figure)
    print(f"{PLOTS / name}")


def counts():
    figure, axes = plt.subplots(figsize=(6, 4))
    points = rows("model_points.csv")
    for corner, colour in COLOURS.items():
        mine = [row for row in points if row["corner"] == corner]
        cext = [float(row["cext_pf"]) for row in mine]
        axes.plot(cext, [int(row["model_ext"]) for row in mine], "-", color=colour, label=f"{corner}, model")
        axes.plot(cext, [int(row["transistor_ext"]) for row in mine], "o", color=colour,
                  label=f"{corner}, transistors")
    label(axes, "sensor capacitance (pF), with 0.3 pF of pad", "N_ext (counts)",
          "External count, extracted core, each corner at its own supply")
    save(figure, "counts.png")


def error_and_time():
    records = rows("linearity.csv")
    for column, name, text, limit in (("error_ff", "error.png", "error after trim (fF)", 250),
                                       ("conversion_us", "time.png", "conversion time (us)", 220)):
        figure, axes = plt.subplots(figsize=(6, 4))
        for corner, colour in COLOURS.items():
            for vdd, style in (("1.08", "--"), ("1.32", "-")):
                mine = [row for row in records if row["corner"] == corner and row["vdd_v"] == vdd]
                axes.plot([float(row["cext_pf"]) for row in mine], [float(row[column]) for row in mine], style,
                          color=colour, label=f"{corner}, {vdd} V")
        axes.axhline(limit, color="black", linewidth=0.8)
        if column == "error_ff":
            axes.axhline(-limit, color="black", linewidth=0.8)
        label(axes, "sensor capacitance (pF)", text, "Model, trimmed at 3.5 pF, 27 C and 1.2 V")
        save(figure, name)


def leakage():
    records = rows("pin-leakage.csv")
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in ("typ", "fast"):
        for cext, style in (("2.0", ":"), ("3.5", "--"), ("5.0", "-")):
            mine = [row for row in records if row["corner"] == corner and row["cext_pf"] == cext]
            axes.semilogx([float(row["rleak_ohm"]) for row in mine], [float(row["error_ff"]) for row in mine],
                          style, color=COLOURS[corner], label=f"{corner}, {cext} pF")
    axes.axhline(-250, color="black", linewidth=0.8)
    label(axes, "leakage resistor from the pin to ground (Ohm)", "error after trim (fF)",
          "Model, pin leakage seen by the external count")
    save(figure, "leakage.png")


if __name__ == "__main__":
    counts()
    error_and_time()
    leakage()
