# ---------------------------------------------------------------------------
# accuracy.py    Trim at 27 C and 1.2 V, then read three capacitors
# ---------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import conversion, design, reading, trim

POINTS_PF = (2.0, 3.5, 5.0)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; run this through signoff")
    return value


def main():
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
    common = design.COMMON_PF + design.PAD_PF

    def trim_conversion(code):
        text = conversion.deck(header, netlist, reading.REFERENCE_PF, code, design.TRIM_TEMP, design.TRIM_VDD,
                               design.PAD_PF, "Filtamp trim conversion")
        return conversion.run(folder / f"trim_code{code}", text)

    def read_conversion(cext):
        text = conversion.deck(header, netlist, cext, code, temp, vdd, design.PAD_PF, "Filtamp accuracy conversion")
        return conversion.run(folder / f"read_{cext:.1f}p", text)

    def at_trim(code):
        result = trim_conversion(code)
        print(f"trim code {code}: N_ext {result.count_ext}, N_int {result.count_int}", flush=True)
        return result.count_ext, result.count_int

    code, offset, history = trim.search(at_trim)
    print(f"trim_code = {code}")
    print(f"trim_offset_ff = {offset * 1000:.1f}")
    separation = trim.separation(code, history)
    if separation is None:
        # an exact balance at the first code leaves no neighbour converted
        neighbour = code + 1 if code + 1 in reading.CODES else code - 1
        history.append((neighbour, *at_trim(neighbour)))
        separation = trim.separation(code, history)
    print(f"trim_separation = {separation}", flush=True)

    # At the high supply the trimmed code also converts 5.0 pF at -40 C, the
    # cold, high-supply end, unless the corner is there already, in which
    # case its 5.0 pF reading is that conversion.
    cold_high = abs(vdd - design.COLD_HIGH_VDD) < 1e-9
    cold_high_run = cold_high and temp != design.COLD_HIGH_TEMP

    def cold_high_conversion():
        text = conversion.deck(header, netlist, max(POINTS_PF), code, design.COLD_HIGH_TEMP, design.COLD_HIGH_VDD,
                               design.PAD_PF, "Filtamp conversion at the cold, high-supply end")
        return conversion.run(folder / "cold_high_5.0p", text)

    # The readings run side by side, so that a slow corner takes two trim
    # conversions and one reading end to end, not five.
    with ThreadPoolExecutor(max_workers=len(POINTS_PF) + 1) as pool:
        cold = pool.submit(cold_high_conversion) if cold_high_run else None
        results = list(pool.map(read_conversion, POINTS_PF))
        cold_result = cold.result() if cold else None
    # mean external count per 250 fF over the range, at this supply end
    low, high = min(POINTS_PF), max(POINTS_PF)
    by_cext = dict(zip(POINTS_PF, results))
    slope = reading.counts_per_250ff(low, by_cext[low].count_ext, high, by_cext[high].count_ext)
    for cext, result in zip(POINTS_PF, results):
        value = reading.reading_pf(result.count_ext, result.count_int, code, offset, common)
        error = (value - cext) * 1000
        print(f"read {cext:.1f} pF: N_ext {result.count_ext}, N_int {result.count_int}, reading {value:.4f} pF")
        print(f"error_ff = {error:.1f}", flush=True)
        if cext == max(POINTS_PF):
            print(f"conversion_us = {result.conversion_us:.2f}", flush=True)
            if cold_high and not cold_result:
                cold_result = result
    print(f"counts_per_250ff = {slope:.3f}", flush=True)
    if cold_result:
        print(f"cold, high supply, 5.0 pF at code {code}: N_ext {cold_result.count_ext}, "
              f"N_int {cold_result.count_int}")
        print(f"conversion_cold_high_us = {cold_result.conversion_us:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
