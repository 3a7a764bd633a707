# ---------------------------------------------------------------------------
# convert.py    One conversion at the typical corner
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

from . import conversion, design, reading

MAX_OFFSET_PF = 1.0
LEAVES = ("filtamp_core", "delay_chain", "arbiter", "pin_gates", "cint_array", "vlow_filter", "level_shift")
MODEL_SECTIONS = (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"),
                  ("HBT", "hbt_typ"), ("DIO", "dio_tt"))


def typical_header(folder):
    """Typical models, 27 C and 1.2 V, and the start-up file that loads the kit's compiled models."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models").is_dir():
        raise RuntimeError(f"no IHP SG13G2 models under {kit}; set PDK_ROOT")
    lines = [f".lib {kit / 'models' / ('corner' + part + '.lib')} {section}" for part, section in MODEL_SECTIONS]
    lines += [".option method=gear reltol=1e-4", ".temp 27", ".param vdd=1.2 vlow=0.75"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    startup = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(startup) + "\n")
    return folder / "header.spice"


def schematic_netlist(folder):
    text = "\n".join((conversion.ROOT / "spice" / f"{name}.spice").read_text() for name in LEAVES)
    (folder / "cells.spice").write_text(text)
    return folder / "cells.spice"


def run_folder(base):
    """The next free numbered run folder under base, so no run overwrites another."""
    base.mkdir(parents=True, exist_ok=True)
    numbers = [int(path.name[4:]) for path in base.glob("run_[0-9][0-9][0-9]") if path.is_dir()]
    folder = base / f"run_{max(numbers, default=0) + 1:03d}"
    folder.mkdir()
    return folder


def check(args):
    """Every input, before anything is simulated. Returns cext and offset in pF."""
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
    return cext, offset


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one Filtamp conversion at the typical corner.")
    parser.add_argument("--cext", default="3.5p", help="sensor capacitance in pF, 2 to 5 (3.5, 3.5p or 3500f)")
    parser.add_argument("--code", type=int, default=3, help="trim code, 0 to 15 (default 3)")
    parser.add_argument("--offset", help="stored residual offset of the trim, in pF as CEXT (-0.05, 12f)")
    parser.add_argument("--out", default="build/convert", help="folder that holds the numbered run folders")
    args = parser.parse_args(argv)
    try:
        cext, offset = check(args)
        folder = run_folder(Path(args.out).resolve())
        print(f"run folder     {folder}", flush=True)
        text = conversion.deck(typical_header(folder), schematic_netlist(folder), cext, args.code,
                               cpad_pf=design.PAD_PF, title="Filtamp conversion at typical")
        result = conversion.run(folder, text, progress=lambda phase: print(f"phase          {phase}", flush=True))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"cext           {cext:.3f} pF (with {design.PAD_PF} pF pad)")
    print(f"code           {result.code}")
    print(f"count_ext      {result.count_ext}")
    print(f"count_int      {result.count_int}")
    print(f"reading        {reading.untrimmed_pf(result.count_ext, result.count_int, args.code):.3f} pF "
          f"(untrimmed, C(code) x N_ext / N_int)")
    if offset is not None:
        common = design.COMMON_PF + design.PAD_PF
        value = reading.reading_pf(result.count_ext, result.count_int, args.code, offset, common)
        print(f"trimmed        {value:.3f} pF (code {args.code}, offset {offset:g} pF)")
    print(f"conversion     {result.conversion_us:.1f} us")
    print(f"supply         {result.supply_ua:.3f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
