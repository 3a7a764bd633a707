# ---------------------------------------------------------------------------
# convert.py    One conversion at the typical corner
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
import time
import tomllib
from pathlib import Path

from . import conversion, design, reading, trim

MAX_OFFSET_PF = 1.0
LEAK_RANGE_OHM = (1e8, 1e15)
CONFIG = conversion.ROOT / "signoff" / "filtamp.toml"
CORE = conversion.ROOT / "build" / "extracted" / "filtamp_core.spice"
SCHEMATICS = ("vlow_filter", "cint_array", "level_shift")
MODEL_SECTIONS = (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"),
                  ("HBT", "hbt_typ"), ("DIO", "dio_tt"))
TYPICAL = {"temp": 27, "vdd": 1.2, "vlow": 0.75}
_RESISTANCE = re.compile(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(k|meg|M|G|T)?\s*(?:ohm)?\s*", re.I)
_MULTIPLIER = {"k": 1e3, "meg": 1e6, "m": 1e6, "g": 1e9, "t": 1e12}


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def parse_resistance(text):
    """A resistance in Ohm: 1e9, 1G, 1000M, 1000meg or 1 GOhm. M is mega here, never milli."""
    match = _RESISTANCE.fullmatch(str(text))
    if not match or (match[2] and match[2] == "m"):
        raise ValueError(f"{text!r} is not a resistance (write it in Ohm, as 1e9, or with k, M, G or T, as 1G)")
    return float(match[1]) * _MULTIPLIER.get((match[2] or "").lower(), 1.0)


def check(args):
    """Every input, before anything is simulated. Returns cext and offset in pF and rleak in Ohm."""
    cext = conversion.parse_capacitance(args.cext)
    if not 2.0 <= cext <= 5.0:
        raise ValueError(f"CEXT {args.cext} is {cext:g} pF, outside the 2 to 5 pF range of the macro")
    reading.code_pf(args.code)
    offset = None
    if args.offset is not None:
        offset = conversion.parse_capacitance(args.offset, signed=True)
        if abs(offset) > MAX_OFFSET_PF:
            raise ValueError(f"OFFSET {args.offset} is {offset:g} pF; a trim leaves at most "
                             f"{MAX_OFFSET_PF} pF either way")
    rleak = None
    if args.rleak is not None:
        rleak = parse_resistance(args.rleak)
        low, high = LEAK_RANGE_OHM
        if not low <= rleak <= high:
            raise ValueError(f"RLEAK {args.rleak} is {rleak:g} Ohm, outside {low:g} to {high:g} Ohm")
    return cext, offset, rleak


def joined(argv):
    """argv with each value option joined to its value, so that a value such as -20f is not read as an option."""
    argv, out = list(argv), []
    while argv:
        word = argv.pop(0)
        if word in ("--cext", "--code", "--offset", "--rleak", "--trim", "--out") and argv:
            word = f"{word}={argv.pop(0)}"
        out.append(word)
    return out


# ---------------------------------------------------------------------------
# Run folder and deck
# ---------------------------------------------------------------------------

def run_folder(base):
    """The next free numbered run folder under base, so no run overwrites another."""
    base.mkdir(parents=True, exist_ok=True)
    numbers = [int(path.name[4:]) for path in base.glob("run_[0-9][0-9][0-9]") if path.is_dir()]
    number = max(numbers, default=0) + 1
    while True:
        folder = base / f"run_{number:03d}"
        try:
            folder.mkdir()
            return folder
        except FileExistsError:
            number += 1


def kit():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models").is_dir():
        raise RuntimeError(f"no IHP SG13G2 models under {folder}; set PDK_ROOT")
    return folder


def spice_options():
    """The simulator options of the sign-off configuration, so that this run matches its macro benches."""
    return tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")


def typical_header(folder):
    """Typical models, 27 C and 1.2 V, and the start-up file that loads the kit's compiled models."""
    models = kit()
    lines = [f".lib {models / 'models' / ('corner' + part + '.lib')} {section}" for part, section in MODEL_SECTIONS]
    lines += [f".include {models / 'models' / 'sg13g2_bondpad.lib'}",
              f".option seed=1 {spice_options()}",
              f".temp {TYPICAL['temp']}",
              f".param vdd={TYPICAL['vdd']}",
              f".param vlow={TYPICAL['vlow']}"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    startup = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    startup += [f"osdi {path}" for path in sorted((models / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(startup) + "\n")
    return folder / "header.spice"


def extracted_netlist(folder, core=CORE):
    """The extracted core with the other blocks of the analog top as schematics."""
    if not core.is_file():
        raise RuntimeError(f"{core} is missing; run signoff extract signoff/filtamp_core.toml filtamp_core")
    parts = [core.read_text()]
    parts += [(conversion.ROOT / "spice" / f"{name}.spice").read_text() for name in SCHEMATICS]
    (folder / "cells.spice").write_text("\n".join(parts))
    return folder / "cells.spice"


# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="Run one Filtamp conversion at the typical corner "
                                                 "on the extracted core.")
    parser.add_argument("--cext", default="3.5p", help="sensor capacitance, 2 to 5 pF (3.5, 3.5p or 3500f)")
    parser.add_argument("--code", type=int, default=3, help="trim code, 0 to 15 (default 3)")
    parser.add_argument("--offset", help="stored residual offset of the trim, as CEXT (-0.02, -20f)")
    parser.add_argument("--rleak", help="leakage resistor from the pin to ground (1G, 1e9)")
    parser.add_argument("--trim", help="trim file of make trim, which sets the code and the offset")
    parser.add_argument("--out", default="build/convert", help="folder that holds the numbered run folders")
    parser.add_argument("--check", action="store_true", help="check the inputs and stop")
    return parser


def report(cext, offset, rleak, code, result, cpu):
    print(f"cext           {cext:.3f} pF (with {design.PAD_PF} pF pad)")
    if rleak is not None:
        print(f"rleak          {rleak:g} Ohm, pin to ground")
    print(f"code           {result.code}")
    print(f"count_ext      {result.count_ext}")
    print(f"count_int      {result.count_int}")
    print(f"reading        {reading.untrimmed_pf(result.count_ext, result.count_int, code):.3f} pF "
          f"(untrimmed, C(code) x N_ext / N_int)")
    if offset is not None:
        common = design.COMMON_PF + design.PAD_PF
        value = reading.reading_pf(result.count_ext, result.count_int, code, offset, common)
        print(f"trimmed        {value:.3f} pF (code {code}, offset {offset * 1000:g} fF)")
    print(f"conversion     {result.conversion_us:.1f} us")
    print(f"supply         {result.supply_ua:.3f} uA")
    print(f"cpu            {cpu:.0f} s")


def main(argv=None):
    args = arguments().parse_args(joined(sys.argv[1:] if argv is None else argv))
    try:
        if args.trim:
            if args.offset is not None:
                raise ValueError("give the offset by OFFSET or by the trim file, not both")
            args.code, stored = trim.load(args.trim)
            args.offset = f"{stored * 1000}f"
        cext, offset, rleak = check(args)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.check:
        print(f"cext           {cext:.4g} pF")
        print(f"code           {args.code}")
        if offset is not None:
            print(f"offset         {offset * 1000:g} fF")
        if rleak is not None:
            print(f"rleak          {rleak:g} Ohm")
        return 0

    try:
        folder = run_folder(Path(args.out).resolve())
        print(f"run folder     {folder}", flush=True)
        extra = [f"Rleak dp 0 {rleak:g}"] if rleak is not None else []
        text = conversion.deck(typical_header(folder), extracted_netlist(folder), cext, args.code,
                               cpad_pf=design.PAD_PF, extra=extra,
                               title="Filtamp conversion at typical, extracted core")
        started, cpu = time.monotonic(), conversion.child_cpu_seconds()

        def progress(phase):
            print(f"phase          {phase:<14} {time.monotonic() - started:6.0f} s", flush=True)

        result = conversion.run(folder, text, progress=progress)
    except conversion.Stopped as error:
        where = f"in phase {error.phase}" if error.phase else "before the first phase"
        print(f"stopped        {where}: {error.line}", file=sys.stderr)
        print(f"log            {error.log}", file=sys.stderr)
        return 1
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(cext, offset, rleak, args.code, result, conversion.child_cpu_seconds() - cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
