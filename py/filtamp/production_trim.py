# ---------------------------------------------------------------------------
# production_trim.py    Production trim against the model
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from . import design, model, reading, trim

# the trim's margin against a tie, in counts (design review C7 and P2)
SEPARATION_MIN = 6


def search(image, params, vdd=design.TRIM_VDD):
    """The model's trim at 3.5 pF: code, residual offset in pF, separation and every code tried."""
    def at_code(code):
        n_ext, n_int, _, _ = model.convert(image, params, reading.REFERENCE_PF, code, vdd, cpad_pf=design.PAD_PF)
        return n_ext, n_int

    code, offset, history = trim.search(at_code)
    separation = trim.separation(code, history)
    if separation is None:
        neighbour = code + 1 if code + 1 in reading.CODES else code - 1
        history.append((neighbour, *at_code(neighbour)))
        separation = trim.separation(code, history)
    return code, offset, separation, history


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim Filtamp at 3.5 pF, 27 C and 1.2 V against the model.")
    parser.add_argument("--params", required=True, help="model parameters of the typical corner")
    parser.add_argument("--out", default="build/trim/trim.txt", help="trim file that make convert reads")
    args = parser.parse_args(argv)
    try:
        params = Path(args.params)
        model.read_parameters(params)
        out = Path(args.out)
        image = model.build(out.parent / "model")
        code, offset, separation, history = search(image, params.resolve())
        for one, n_ext, n_int in history:
            print(f"code {one:2d}: N_ext {n_ext}, N_int {n_int}, difference {n_ext - n_int}")
        trim.save(out, code, offset, f"model at 27 C and {design.TRIM_VDD} V, parameters {params}")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code           {code}")
    print(f"offset         {offset * 1000:.1f} fF")
    print(f"separation     {separation} counts")
    if separation < SEPARATION_MIN:
        print(f"warning: the next code lies within {SEPARATION_MIN} counts of the best, so the trim is near a tie")
    print(f"trim file      {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
