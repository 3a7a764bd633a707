# ---------------------------------------------------------------------------
# model_bench.py    Model parameters, model counts and transistor counts
# ---------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks, conversion, design, model, reading, trim

POINTS_PF = (2.0, 3.5, 5.0)
# code of the block benches' internal count
CODE = 3

CHAIN_FIGURES = ("q_start_fc", "q_stop_fc", "q_dbl_fc", "v_start", "v_stop", "delay_ns")
CHARGE_FIGURES = (*(f"{kind}_level{level}" for kind in ("q", "v") for level in range(model.LEVELS)),
                  "q_dbl_fc", "delay_ns")
RAIL_FIGURES = ("first_lost", "drop_mv", "rail_mid", "v_dec", "vlow_dec")
CINT_FIGURES = ("base_error_ff", "group0_error_ff", "group1_error_ff", "group2_error_ff", "group3_error_ff")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; run this through signoff")
    return value


def worst_difference(pairs):
    """Largest count difference over (model N_ext, N_int, transistor N_ext, N_int) tuples."""
    if not pairs:
        raise ValueError("no points to compare")
    return max(max(abs(m_ext - t_ext), abs(m_int - t_int)) for m_ext, m_int, t_ext, t_int in pairs)


def code_params(code):
    return {f"code{bit}": (code >> bit) & 1 for bit in range(4)}


def block_parameters(header, netlist, folder, vlow, workers=8):
    """Run the block benches of one corner and return the model's parameters."""
    folder = Path(folder)

    def run(name, bench, figures, params=None):
        text = blocks.deck(blocks.BENCHES / bench, header, netlist, params)
        return conversion.run(folder / name, text, name=name, figures=figures)

    jobs = {
        "charge": ("charge.sp", CHARGE_FIGURES, None),
        "cint": ("cint_mismatch.sp", CINT_FIGURES, None),
        "rail_int": ("rail.sp", RAIL_FIGURES, {"ext": 0, "cext": "2.0p", **code_params(CODE)}),
    }
    for cext in POINTS_PF:
        jobs[f"rail_ext_{cext:.1f}p"] = ("rail.sp", RAIL_FIGURES, {"ext": 1, "cext": f"{cext}p",
                                                                   "cpad": f"{design.PAD_PF}p"})
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, name, *job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    for name, values in results.items():
        print(f"{name}: " + ", ".join(f"{key} {value:.6g}" for key, value in values.items()), flush=True)
    rails_ext = {cext: results[f"rail_ext_{cext:.1f}p"] for cext in POINTS_PF}
    return model.parameters(results["charge"], results["cint"], rails_ext,
                            results["rail_int"], vlow, design.PAD_PF, CODE)


def main():
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
    vlow = float(os.environ.get("SIGNOFF_VLOW") or os.environ.get("SIGNOFF_vlow") or 0.75)

    # make model-corners wants the parameters alone
    if os.environ.get("FILTAMP_PARAMS_ONLY") == "1":
        values = block_parameters(header, netlist, folder, vlow)
        model.write_parameters(folder / "model.params", values, f"corner {corner}, {vdd} V, {temp} C")
        print(f"parameters written to {folder / 'model.params'}")
        return 0

    # The points are converted at the code that the production trim picks on
    # this corner's transistors, as a trimmed die reads them. The trim and the
    # conversions at the corner's own supply are the decks of the accuracy
    # bench, so a sign-off runs each of them once (conversion.run).
    def transistor_trim(code):
        text = conversion.deck(header, netlist, reading.REFERENCE_PF, code, design.TRIM_TEMP, design.TRIM_VDD,
                               design.PAD_PF, "Filtamp trim conversion")
        result = conversion.run(folder / f"trim_code{code}", text)
        print(f"transistors, trim code {code}: N_ext {result.count_ext}, N_int {result.count_int}", flush=True)
        return result.count_ext, result.count_int

    def transistor(cext, code):
        text = conversion.deck(header, netlist, cext, code, temp, vdd, design.PAD_PF, "Filtamp model bench conversion")
        return conversion.run(folder / f"transistor_{cext:.1f}p", text)

    def transistors():
        code, _, _ = trim.search(transistor_trim)
        with ThreadPoolExecutor(max_workers=len(POINTS_PF)) as pool:
            return code, dict(zip(POINTS_PF, pool.map(lambda cext: transistor(cext, code), POINTS_PF)))

    with ThreadPoolExecutor(max_workers=1) as pool:
        conversions = pool.submit(transistors)
        values = block_parameters(header, netlist, folder, vlow)
        params = folder / "model.params"
        model.write_parameters(params, values, f"corner {corner}, {vdd} V, {temp} C")
        print(f"parameters written to {params}")
        for name in model.NAMES:
            print(f"{name:<13}= {values[name]:.6e}")
        image = model.build(folder / "model")
        code, measured = conversions.result()
        modelled = {cext: model.convert(image, params, cext, code, vdd, vlow, design.PAD_PF) for cext in POINTS_PF}

    pairs = []
    for cext in POINTS_PF:
        n_ext, n_int, _, _ = modelled[cext]
        result = measured[cext]
        pairs.append((n_ext, n_int, result.count_ext, result.count_int))
        print(f"{cext:.1f} pF, code {code}: model N_ext {n_ext}, N_int {n_int}; "
              f"transistors N_ext {result.count_ext}, N_int {result.count_int}; "
              f"difference {worst_difference(pairs[-1:])}")
    worst = worst_difference(pairs)
    print(f"delta_counts = {worst}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
