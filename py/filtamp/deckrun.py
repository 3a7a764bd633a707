# ---------------------------------------------------------------------------
# deckrun.py    Run a macro testbench deck on signoff's netlist
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

from . import conversion
from .accuracy import environment


def main(argv):
    if len(argv) != 1:
        raise ValueError("usage: python3 -m filtamp.deckrun BENCH.sp")
    bench = Path(argv[0])
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    title, _, body = bench.read_text().partition("\n")
    parameters = [line for line in Path(header).read_text().splitlines() if re.match(r"(?i)\s*\.param\s", line)]
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += conversion.inline_text(body, bench.parent)
    # the corner's parameters last, as signoff gives them to a deck
    lines += parameters + [".end", ""]
    log = conversion.run(folder / bench.stem, "\n".join(lines), name=bench.stem, minutes=40, figures=())
    for line in conversion.figure_lines(log):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
