# ---------------------------------------------------------------------------
# plot_counts.py    External count against capacitance, per corner
# ---------------------------------------------------------------------------
"""Draws doc/plots/counts.png from the sensitivity runs of the last signoff run.

Usage: python3 doc/plots/plot_counts.py [build/signoff/filtamp]
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^count_(low|high)\s*=\s*(\S+)$")
FOLDER = re.compile(r"^(\w+?)_cext_([0-9.]+)p$")
HALF_STEP_PF = 0.125


def points(run):
    found = {}
    for log in sorted(Path(run, "spec", "sensitivity").glob("*/run.log")):
        folder = FOLDER.match(log.parent.name)
        if not folder:
            continue
        corner, cext = folder[1], float(folder[2])
        for line in log.read_text().splitlines():
            if match := LINE.match(line.strip()):
                cap = cext - HALF_STEP_PF if match[1] == "low" else cext + HALF_STEP_PF
                found.setdefault(corner, []).append((cap, int(float(match[2]))))
    if not found:
        raise SystemExit(f"no sensitivity runs under {run}")
    return found


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/filtamp"
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for corner, pairs in sorted(points(run).items()):
        pairs.sort()
        axes.plot([c for c, _ in pairs], [n for _, n in pairs], "o-", label=corner, markersize=3)
    axes.set_xlabel("sensor capacitance (pF), 0.3 pF pad")
    axes.set_ylabel("N_ext (counts)")
    axes.set_title("External count, schematic", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    out = Path(__file__).with_name("counts.png")
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
