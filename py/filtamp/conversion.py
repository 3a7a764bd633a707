# ---------------------------------------------------------------------------
# conversion.py    One whole-macro conversion in ngspice
# ---------------------------------------------------------------------------
import contextlib
import fcntl
import hashlib
import os
import re
import resource
import shutil
import subprocess
import time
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
    # temperature and supply written alike whether they came as 27 or 27.0,
    # so that benches that run the same conversion write the same deck
    if temp is not None:
        lines.append(f".temp {float(temp):g}")
    if vdd is not None:
        lines.append(f".param vdd={float(vdd):g}")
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


def run_alone(folder, text, name="conversion", figures=None, progress=None, image=None):
    """Run one deck in its own folder with the sequencer image linked beside it.

    A failure line stops the run at once, and the error quotes it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = sequencer_image(image)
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


# ---------------------------------------------------------------------------
# Decks shared between the runs of one sign-off
# ---------------------------------------------------------------------------
# Several benches of one sign-off run the same deck: the trim of one corner
# serves the accuracy runs at both supply ends, the trim bench and the model
# bench, and the model bench reads the points that the accuracy bench reads
# at the corner's own supply. Such a deck runs once. The first run to ask for
# it takes a lock on it, runs it and keeps its log; a later one waits on the
# lock and reads that log. Runs of one output folder of signoff (OUT/spec/
# BENCH/POINT, which signoff empties before each run) share OUT/shared-runs;
# outside signoff nothing is shared.
STORE = "shared-runs"
_TEMP = re.compile(r"(?i)^\.temp\s")
_VDD = re.compile(r"(?i)^\.param\s+vdd\s*=\s*\S+$")


def sequencer_image(image=None):
    image = Path(image) if image else ROOT / "build" / "seq" / "filtamp_seq.vvp"
    if not image.is_file():
        raise RuntimeError(f"{image} is missing; run make seq-vvp first")
    return image


def store_folder(environ=os.environ):
    """OUT/shared-runs of the sign-off run folder in SIGNOFF_DIR, or None outside signoff."""
    run_dir = environ.get("SIGNOFF_DIR")
    if not run_dir:
        return None
    run_dir = Path(run_dir).resolve()
    if len(run_dir.parents) < 3 or run_dir.parents[1].name != "spec":
        return None
    return run_dir.parents[2] / STORE


def expanded(text, seen=()):
    """The lines of a deck that ngspice reads, includes read in, without its title, comments and blank lines."""
    lines = []
    for line in text.splitlines()[1:] if not seen else text.splitlines():
        line = line.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            path = Path(match[1])
            if not path.is_file():
                raise ValueError(f"the deck includes {path}, which is missing")
            if path in seen:
                raise ValueError(f"{path} includes itself")
            lines += expanded(path.read_text(), (*seen, path))
        else:
            lines.append(line)
    return lines


def deck_key(text, image):
    """A digest of what a run computes: the deck as ngspice reads it and the sequencer image.

    ngspice takes the last .temp and the last value of a parameter, so only
    the last .temp line and the last line that sets vdd alone count: a
    header's corner settings that the deck sets again change nothing.
    """
    lines = [line.strip() for line in expanded(text)]
    superseded = set()
    for pattern in (_TEMP, _VDD):
        found = [number for number, line in enumerate(lines) if pattern.match(line)]
        superseded.update(found[:-1])
    digest = hashlib.sha256()
    digest.update("\n".join(line for number, line in enumerate(lines) if number not in superseded).encode())
    digest.update(hashlib.sha256(Path(image).read_bytes()).digest())
    return digest.hexdigest()


@contextlib.contextmanager
def core_token(store, cores=None):
    """Hold one of the machine's cores for one ngspice run of the benches of a sign-off.

    The command benches of one sign-off start their own ngspice runs side by
    side. At most as many of those run at once as the machine has cores: a
    run takes a lock on one of OUT/shared-runs/cores/N first and looks for a
    free one each second while all are held. Nothing is held outside signoff.
    """
    if store is None:
        yield None
        return
    cores = cores or os.cpu_count() or 1
    folder = Path(store) / "cores"
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for number in range(cores):
            handle = open(folder / str(number), "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield number
            finally:
                handle.close()
            return
        time.sleep(1)


def run(folder, text, name="conversion", figures=None, progress=None, image=None, store=None):
    """Run one deck in its own folder, or read the log of the same deck run earlier in this sign-off.

    store is the shared folder, by default that of the sign-off run (None
    outside signoff). A run that ngspice stops, or whose log can't be read,
    is kept as failed, and a later run of the same deck fails with its error
    and is never run again.
    """
    folder = Path(folder)
    store = store_folder() if store is None else Path(store)
    if store is None:
        return run_alone(folder, text, name, figures, progress, image)
    image = sequencer_image(image)
    entry = store / deck_key(text, image)
    entry.mkdir(parents=True, exist_ok=True)
    with open(entry / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept, source, failed = entry / "run.log", entry / "source", entry / "failed"
        if failed.is_file():
            raise RuntimeError(f"the same deck failed before in this sign-off: {failed.read_text().strip()}")
        if kept.is_file() and source.is_file():
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{name}.sp").write_text(text)
            shutil.copyfile(kept, folder / f"{name}.log")
            (folder / "shared.txt").write_text(f"The same deck ran in {source.read_text().strip()}; "
                                               f"its log is {name}.log here.\n")
            log = kept.read_text()
            return parse_figures(log, figures) if figures else parse_log(log)
        try:
            with core_token(store):
                result = run_alone(folder, text, name, figures, progress, image)
        except (RuntimeError, ValueError, OSError) as error:
            failed.write_text(f"{folder.resolve()}: {error}\n")
            raise
        shutil.copyfile(folder / f"{name}.log", entry / "run.tmp")
        os.replace(entry / "run.tmp", kept)
        source.write_text(f"{folder.resolve()}\n")
        return result


def child_cpu_seconds():
    """CPU time of every finished child process so far, user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
