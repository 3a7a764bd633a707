# ---------------------------------------------------------------------------
# conversion.py    One whole-macro conversion in ngspice
# ---------------------------------------------------------------------------
import os
import re
import resource
import shutil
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
_PHASE = re.compile(r"^phase:\s*(.*\S)")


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


def deck(header, netlist, cext_pf, code, temp=None, vdd=None, cpad_pf=None, title="Filtamp conversion", body=BENCH,
         extra=()):
    """A conversion deck: models, cells, the analog top, the sequencer, the bench and any extra lines."""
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
    lines += extra
    return "\n".join(lines + [".end", ""])


class Stopped(RuntimeError):
    """A run that ngspice stopped, with the phase it stopped in and its own error line."""

    def __init__(self, phase, line, log):
        where = f"in phase {phase}" if phase else "before the first phase"
        super().__init__(f"ngspice stopped {where}: {line} (log {log})")
        self.phase, self.line, self.log = phase, line, log


def follow(lines, progress=None):
    """Read a run's output as it comes. Returns the text, the last phase and the first failure line.

    progress, when given, is called with each 'phase:' line up to the first
    failure and never after it, because ngspice goes on through the control
    script once a transient has stopped.
    """
    kept, phase, failure = [], None, None
    for line in lines:
        kept.append(line)
        if failure is None and (bad := _FAILURE.match(line)):
            failure = bad[1].strip()
            break
        if match := _PHASE.match(line):
            phase = match[1]
            if progress:
                progress(phase)
    return kept, phase, failure


def run(folder, text, name="conversion", figures=None, progress=None, image=None):
    """Run one deck in its own folder with the sequencer image linked beside it.

    A failure line stops the run at once, and the error quotes it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = Path(image) if image else ROOT / "build" / "seq" / "filtamp_seq.vvp"
    if not image.is_file():
        raise RuntimeError(f"{image} is missing; run make seq-vvp first")
    link = folder / "filtamp_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    # ngspice buffers its output into a pipe, which would hold back every phase
    # line until the end, so it runs line-buffered where stdbuf is at hand.
    command = ["ngspice", "-b", f"{name}.sp"]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"}) as job:
        lines, phase, failure = follow(job.stdout, progress)
        if failure is not None:
            job.terminate()
        lines += job.stdout.readlines()
    log = "".join(lines)
    log_path.write_text(log)
    if failure is not None:
        raise Stopped(phase, failure, log_path)
    if job.returncode:
        raise RuntimeError(f"ngspice exited {job.returncode}; see {log_path}")
    return parse_figures(log, figures) if figures else parse_log(log)


def child_cpu_seconds():
    """CPU time of every finished child process so far, user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
