# ---------------------------------------------------------------------------
# trim_bench.py    Trim code of the model against the transistors
# ---------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import conversion, design, model, model_bench, production_trim, reading, trim


def main():
    header = model_bench.environment("SIGNOFF_HEADER")
    netlist = model_bench.environment("SIGNOFF_NETLIST")
    folder = Path(model_bench.environment("SIGNOFF_DIR"))
    vdd, temp = float(model_bench.environment("SIGNOFF_VDD")), float(model_bench.environment("SIGNOFF_TEMP"))
    vlow = float(os.environ.get("SIGNOFF_VLOW") or os.environ.get("SIGNOFF_vlow") or 0.75)
    if abs(vdd - design.TRIM_VDD) > 1e-9 or abs(temp - design.TRIM_TEMP) > 1e-9:
        raise RuntimeError(f"the trim runs at {design.TRIM_TEMP} C and {design.TRIM_VDD} V, not {temp} C and {vdd} V")

    # the same search on the transistors, beside the block benches
    def at_code(code):
        text = conversion.deck(header, netlist, reading.REFERENCE_PF, code, temp, vdd, design.PAD_PF,
                               "Filtamp trim conversion")
        result = conversion.run(folder / f"transistor_code{code}", text)
        print(f"transistors, code {code}: N_ext {result.count_ext}, N_int {result.count_int}", flush=True)
        return result.count_ext, result.count_int

    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor = pool.submit(trim.search, at_code)
        values = model_bench.block_parameters(header, netlist, folder, vlow)
        params = folder / "model.params"
        model.write_parameters(params, values, f"trim bench, {vdd} V, {temp} C")
        image = model.build(folder / "model")
        code, offset, separation, history = production_trim.search(image, params, vdd)
        for one, n_ext, n_int in history:
            print(f"model, code {one}: N_ext {n_ext}, N_int {n_int}")
        code_transistor, offset_transistor, _ = transistor.result()

    print(f"model trim: code {code}, offset {offset * 1000:.1f} fF, separation {separation} counts")
    print(f"transistor trim: code {code_transistor}, offset {offset_transistor * 1000:.1f} fF")
    print(f"code_model = {code}")
    print(f"code_transistor = {code_transistor}")
    print(f"model_separation = {separation}")
    print(f"code_delta = {abs(code - code_transistor)}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
