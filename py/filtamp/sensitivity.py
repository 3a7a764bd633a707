# ---------------------------------------------------------------------------
# sensitivity.py    External counts 250 fF apart
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

from . import conversion, design
from .accuracy import environment

HALF_STEP_PF = 0.125
CODE = 3


def main():
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    cext = conversion.parse_capacitance(environment("SIGNOFF_CEXT"))
    counts = []
    for cap in (cext - HALF_STEP_PF, cext + HALF_STEP_PF):
        text = conversion.deck(header, netlist, cap, CODE, cpad_pf=design.PAD_PF, title="Filtamp external count",
                               body=conversion.EXT_BENCH)
        count = conversion.run(folder / f"cext_{cap:.3f}p", text, figures=("count_ext",))["count_ext"]
        print(f"{cap:.3f} pF: N_ext {count}", flush=True)
        counts.append(count)
    print(f"counts_per_250ff = {counts[1] - counts[0]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
