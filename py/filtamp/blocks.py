# ---------------------------------------------------------------------------
# blocks.py    Block benches run inside a command bench
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from . import conversion

ROOT = conversion.ROOT
BENCHES = ROOT / "benches"
_SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")
_INCLUDE = re.compile(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)")


def subcircuits(text):
    return {name.lower() for name in _SUBCKT.findall(text)}


def deck(bench, header, netlist, params=None, title=None):
    """A block bench as a deck on the sign-off header and netlist.

    Includes of files whose subcircuits the netlist defines are dropped,
    every other include is read in, and the inner nets of the arbiter are
    named as in an extracted core (x1.n written x1_n) when the netlist holds
    one. params are set after the bench's own defaults.
    """
    bench = Path(bench)
    netlist_text = Path(netlist).read_text()
    cells = subcircuits(netlist_text)
    extracted = re.search(r"(?m)^\S+\s+xarb_\w+\s", netlist_text) is not None
    lines = bench.read_text().splitlines()
    if not lines:
        raise ValueError(f"{bench} is empty")
    body = []
    for line in lines[1:]:
        match = _INCLUDE.match(line)
        if match:
            path = (bench.parent / match[1]).resolve()
            if not path.is_file():
                raise ValueError(f"{bench} includes {match[1]}, which is missing")
            text = path.read_text()
            if subcircuits(text) and subcircuits(text) <= cells:
                continue
            body += conversion.inline_text(text, path.parent)
        elif line.strip().lower() != ".end":
            body.append(line)
    text = "\n".join(body)
    if extracted:
        text = re.sub(r"(?i)(\bx\w+)\.xarb\.(\w+)", r"\1.xarb_\2", text)
    settings = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([title or lines[0], f".include {header}", f".include {netlist}", text, *settings, ".end", ""])
