# ---------------------------------------------------------------------------
# records.py    Long records by the model: linearity and pin leakage
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from . import design, model, production_trim, reading

CORNERS = {"typ": 27.0, "slow": -40.0, "fast": 125.0}
SUPPLIES = (1.08, 1.32)
SWEEP_PF = [round(2.0 + 0.05 * step, 2) for step in range(61)]
LEAK_OHM = [1e8, 2e8, 5e8, 1e9, 2e9, 5e9, 1e10, 2e10, 5e10, 1e11]
LEAK_CORNERS = {"typ": 1.2, "fast": 1.32}
LEAK_READ_PF = (2.0, 3.5, 5.0)
ERROR_LIMIT_FF = 250.0
_FOLDER = re.compile(r"^(typ|slow|fast)(?:_temp_(-?[0-9.]+))?(?:_vdd_([0-9.]+))?$")


def parameter_sets(base):
    """{(corner, temp, vdd): path} of the model-corners runs under base."""
    found = {}
    for path in sorted(Path(base).glob("*/spec/model/*/model.params")):
        match = _FOLDER.match(path.parent.name)
        if not match:
            raise ValueError(f"unexpected run folder {path.parent}")
        corner = match[1]
        temp = float(match[2]) if match[2] else CORNERS[corner]
        vdd = float(match[3]) if match[3] else None
        if vdd is None:
            raise ValueError(f"{path.parent} names no supply")
        found[(corner, temp, vdd)] = path
    return found


def pick(sets, corner, temp, vdd):
    key = (corner, float(temp), float(vdd))
    if key not in sets:
        raise ValueError(f"no model parameters for {corner} at {temp} C and {vdd} V; run make model-corners")
    return sets[key]


def trimmed(image, sets, corner):
    """Trim of one process corner at 27 C and 1.2 V: code and offset in pF."""
    params = pick(sets, corner, design.TRIM_TEMP, design.TRIM_VDD)
    code, offset, _, _ = production_trim.search(image, params, design.TRIM_VDD)
    return code, offset


def error_ff(image, params, cext, code, offset, vdd, rleak=0.0):
    n_ext, n_int, out_of_range, time_us = model.convert(image, params, cext, code, vdd, cpad_pf=design.PAD_PF,
                                                        rleak=rleak)
    if out_of_range:
        raise ValueError(f"{cext} pF read out of range")
    value = reading.reading_pf(n_ext, n_int, code, offset, design.COMMON_PF + design.PAD_PF)
    return (value - cext) * 1000, n_ext, n_int, time_us


def linearity(image, sets, out):
    rows = ["corner,temp_c,vdd_v,code,cext_pf,n_ext,n_int,conversion_us,error_ff"]
    worst = 0.0
    for corner, temp in CORNERS.items():
        code, offset = trimmed(image, sets, corner)
        for vdd in SUPPLIES:
            params = pick(sets, corner, temp, vdd)
            for cext in SWEEP_PF:
                error, n_ext, n_int, time_us = error_ff(image, params, cext, code, offset, vdd)
                worst = max(worst, abs(error))
                rows.append(f"{corner},{temp:g},{vdd},{code},{cext:.2f},{n_ext},{n_int},{time_us:.2f},{error:.1f}")
    Path(out).write_text("\n".join(rows) + "\n")
    return worst


def pin_leakage(image, sets, out):
    """Error against a leakage resistor on the pin; the lowest resistance that keeps every error in limit."""
    rows = ["corner,vdd_v,code,rleak_ohm,cext_pf,error_ff"]
    allowed = {}
    for corner, vdd in LEAK_CORNERS.items():
        code, offset = trimmed(image, sets, corner)
        params = pick(sets, corner, CORNERS[corner], vdd)
        inside = []
        for rleak in LEAK_OHM:
            errors = [error_ff(image, params, cext, code, offset, vdd, rleak)[0] for cext in LEAK_READ_PF]
            rows += [f"{corner},{vdd},{code},{rleak:g},{cext},{error:.1f}" for cext, error in zip(LEAK_READ_PF, errors)]
            if max(abs(error) for error in errors) <= ERROR_LIMIT_FF:
                inside.append(rleak)
        allowed[corner] = min(inside) if inside else None
    Path(out).write_text("\n".join(rows) + "\n")
    return allowed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of Filtamp by the model.")
    parser.add_argument("record", choices=("linearity", "pin-leakage"))
    parser.add_argument("--params", default="build/model-corners", help="folder of the make model-corners runs")
    parser.add_argument("--out", required=True, help="CSV file of the record")
    args = parser.parse_args(argv)
    try:
        sets = parameter_sets(args.params)
        if not sets:
            raise ValueError(f"no model parameters under {args.params}; run make model-corners")
        image = model.build(model.ROOT / "build" / "records")
        if args.record == "linearity":
            worst = linearity(image, sets, args.out)
            print(f"worst error after trim, 2.0 to 5.0 pF, every corner and both supply ends: {worst:.1f} fF "
                  f"({'within' if worst <= ERROR_LIMIT_FF else 'outside'} the specification's 250 fF)")
        else:
            for corner, rleak in pin_leakage(image, sets, args.out).items():
                text = f"{rleak:g} Ohm" if rleak else f"none of {LEAK_OHM[0]:g} to {LEAK_OHM[-1]:g} Ohm"
                print(f"{corner}: lowest pin leakage resistor that keeps every error within 250 fF: {text}")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"record written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
