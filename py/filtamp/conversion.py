# ---------------------------------------------------------------------------
# conversion.py    One whole-macro conversion in ngspice
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import reading

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "conversion.spice"
SEQUENCER = "$ROOT/build/seq/filtamp_seq.vvp"
FIGURES = ("count_ext", "count_int", "code_out", "conversion_us", "supply_ua")
_LINE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I)
_FAILURE = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|meas\w*\s.*failed!.*)$")


@dataclass
class Conversion:
    count_ext: int
    count_int: int
    code: int
    conversion_us: float
    supply_ua: float


def parse_capacitance(text, signed=False):
    """A capacitance in pF: 3.5, 3.5p, 3.5pF, 3500f or 3500fF. A bare number is in pF."""
    sign = "[-+]?" if signed else ""
    match = re.fullmatch(rf"\s*({sign}[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(p|pf|f|ff)?\s*", str(text), re.I)
    if not match:
        raise ValueError(f"{text!r} is not a capacitance (write it in pF, as 3.5 or 3.5p, or in fF, as 120f)")
    value, unit = float(match[1]), (match[2] or "p").lower()
    return value * 1e-3 if unit.startswith("f") else value


def parse_figures(text, names):
    """The named figures of a run, from its ngspice log. Counts must be whole."""
    if bad := _FAILURE.search(text):
        raise RuntimeError(f"ngspice failed: {bad[0].strip()[:160]}")
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise RuntimeError(f"unreadable figure line: {line.strip()!r}") from None
    if missing := [name for name in names if name not in found]:
        raise RuntimeError(f"the run printed no {', '.join(missing)}")
    for name in names:
        value = found[name]
        if name.startswith(("count", "code")):
            if value != int(value) or value < 0:
                raise RuntimeError(f"{name} = {value} is not a count")
            found[name] = int(value)
    return found


def parse_log(text):
    """The figures of a whole conversion."""
    found = parse_figures(text, FIGURES)
    return Conversion(found["count_ext"], found["count_int"], found["code_out"], found["conversion_us"], found["supply_ua"])


def inline(path, seen=()):
    """A bench file with its own .include files read in, and the sequencer image taken from the run folder."""
    path = Path(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    return inline_text(path.read_text(), path.parent, (*seen, path))


def inline_text(text, folder, seen=()):
    lines = []
    for line in text.splitlines():
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            lines += inline(Path(folder) / match[1], seen)
        elif not line.lstrip().startswith("*"):
            lines.append(line.replace(SEQUENCER, "./filtamp_seq.vvp"))
    return [line for line in lines if line.strip().lower() != ".end"]


def deck(header, netlist, cext_pf, code, temp=None, vdd=None, cpad_pf=None, title="Filtamp conversion", body=BENCH):
    """A conversion deck: models, cells, the analog top, the sequencer and the bench."""
    bits = [(code >> bit) & 1 for bit in range(4)]
    reading.code_pf(code)
    if not 0 < cext_pf < 20:
        raise ValueError(f"{cext_pf} pF is outside what the bench drives")
    lines = [title, f".include {header}", f".include {netlist}", *inline(body)]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines.append(f".param cext={cext_pf}p " + " ".join(f"code{bit}={value}" for bit, value in enumerate(bits)))
    if cpad_pf is not None:
        lines.append(f".param cpad={cpad_pf}p")
    return "\n".join(lines + [".end", ""])


def run(folder, text, name="conversion", figures=None, progress=None):
    """Run one deck in its own folder with the sequencer image linked beside it.

    progress, when given, is called with each 'phase:' line of the run as
    ngspice prints it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = ROOT / "build" / "seq" / "filtamp_seq.vvp"
    if not image.is_file():
        raise RuntimeError(f"{image} is missing; run make seq-vvp first")
    link = folder / "filtamp_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    (folder / f"{name}.sp").write_text(text)
    lines = []
    with subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"}) as job:
        for line in job.stdout:
            lines.append(line)
            if progress and line.startswith("phase:"):
                progress(line.split(":", 1)[1].strip())
    log = "".join(lines)
    (folder / f"{name}.log").write_text(log)
    if job.returncode:
        raise RuntimeError(f"ngspice exited {job.returncode}; see {folder / (name + '.log')}")
    return parse_figures(log, figures) if figures else parse_log(log)
