# ---------------------------------------------------------------------------
# mismatch_bench.py    Error after trim of one mismatch sample, by the model
# ---------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks, conversion, design, model, model_bench, production_trim, reading

READ_PF = (2.0, 5.0)
TRIM_CEXT_PF = 3.5


def main():
    header = model_bench.environment("SIGNOFF_HEADER")
    netlist = model_bench.environment("SIGNOFF_NETLIST")
    folder = Path(model_bench.environment("SIGNOFF_DIR"))
    vdd = float(model_bench.environment("SIGNOFF_VDD"))
    vlow = float(os.environ.get("SIGNOFF_VLOW") or os.environ.get("SIGNOFF_vlow") or 0.75)

    def run(name, bench, figures, params=None):
        text = blocks.deck(blocks.BENCHES / bench, header, netlist, params)
        return conversion.run(folder / name, text, name=name, figures=figures)

    # Short benches of this sample: charge per cycle, the decision level of
    # each count (arbiter offset included), and the array's unit errors.
    # One rail run a count gives one decision level for every capacitance.
    # The charge is taken linear between the chain bench's two levels, which
    # at typ lies within 0.3 % of the model bench's five-level curve.
    jobs = {
        "chain": ("chain.sp", model_bench.CHAIN_FIGURES, None),
        "cint": ("cint_mismatch.sp", model_bench.CINT_FIGURES, None),
        "rail_ext": ("rail.sp", model_bench.RAIL_FIGURES, {"ext": 1, "cext": f"{TRIM_CEXT_PF}p",
                                                           "cpad": f"{design.PAD_PF}p"}),
        "rail_int": ("rail.sp", model_bench.RAIL_FIGURES, {"ext": 0, "cext": "2.0p",
                                                           **model_bench.code_params(model_bench.CODE)}),
    }
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(run, name, *job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    for name, values in results.items():
        print(f"{name}: " + ", ".join(f"{key} {value:.6g}" for key, value in values.items()), flush=True)

    values = model.parameters(model.levels_from_chain(results["chain"]), results["cint"], {TRIM_CEXT_PF: results["rail_ext"]},
                              results["rail_int"], vlow, design.PAD_PF, model_bench.CODE, sag_slope=False)
    params = folder / "model.params"
    model.write_parameters(params, values, f"mismatch sample, {vdd} V")
    image = model.build(folder / "model")

    code, offset, separation, history = production_trim.search(image, params, vdd)
    print(f"trim: code {code}, offset {offset * 1000:.1f} fF, separation {separation} counts")
    common = design.COMMON_PF + design.PAD_PF
    for cext in READ_PF:
        n_ext, n_int, _, _ = model.convert(image, params, cext, code, vdd, vlow, design.PAD_PF)
        value = reading.reading_pf(n_ext, n_int, code, offset, common)
        print(f"read {cext:.1f} pF: N_ext {n_ext}, N_int {n_int}, reading {value:.4f} pF")
        name = f"error_{cext:.1f}".replace(".", "p")
        print(f"{name}_ff = {(value - cext) * 1000:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
