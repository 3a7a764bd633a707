# ---------------------------------------------------------------------------
# model.py    Parameters and runs of the real-number model
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

from . import conversion, reading

ROOT = conversion.ROOT
SOURCES = [ROOT / "rtl" / "filtamp_seq.sv", ROOT / "model" / "filtamp_analog_model.sv",
           ROOT / "model" / "filtamp_model_run.sv"]

# Order and units of the parameter file, as the model reads it
LEVELS = 5
NAMES = (*(f"q_level{level}" for level in range(LEVELS)), *(f"v_level{level}" for level in range(LEVELS)),
         "dbl_ratio", "c_common_ext", "c_common_int",
         "c_int_base", "c_group0", "c_group1", "c_group2", "c_group3", "offset", "sag_c", "droop",
         "tau_filter", "delay")

# C_int array: the base with its pad twin, and groups of 1, 2, 4 and 8
# units of 0.5 pF, as the cint_mismatch bench measures them
ARRAY_BASE_PF = 2.3
GROUP_PF = (0.5, 1.0, 2.0, 4.0)

# V_low filter, 100 kOhm rhigh and 10 pF cap_cmim. Its time constant only
# shapes the first cycles of a count, long before the decision.
TAU_FILTER = 1e-6


# ---------------------------------------------------------------------------
# Parameters from the block benches
# ---------------------------------------------------------------------------

def curve(figures):
    """(V, Q) pairs of the charge bench, rail levels falling, charge in C."""
    try:
        points = [(figures[f"v_level{level}"], figures[f"q_level{level}"] * 1e-15) for level in range(LEVELS)]
    except KeyError as missing:
        raise ValueError(f"the charge bench gave no {missing.args[0]}") from None
    if any(v <= 0 or q <= 0 for v, q in points) or any(a[0] <= b[0] for a, b in zip(points, points[1:])):
        raise ValueError("the charge bench's levels are out of order")
    return points


def levels_from_chain(chain):
    """Charge bench figures from the chain bench's two levels, linear between them."""
    names = ("q_start_fc", "q_stop_fc", "q_dbl_fc", "v_start", "v_stop", "delay_ns")
    if missing := [name for name in names if name not in chain]:
        raise ValueError(f"the chain bench gave no {', '.join(missing)}")
    levels = {"q_dbl_fc": chain["q_dbl_fc"], "delay_ns": chain["delay_ns"]}
    for level in range(LEVELS):
        share = level / (LEVELS - 1)
        levels[f"v_level{level}"] = chain["v_start"] + share * (chain["v_stop"] - chain["v_start"])
        levels[f"q_level{level}"] = chain["q_start_fc"] + share * (chain["q_stop_fc"] - chain["q_start_fc"])
    return levels


def charge(v, points):
    """Charge per cycle at rail level v, linear between the levels and along the end segments beyond them."""
    segment = 0
    while segment < len(points) - 2 and v < points[segment + 1][0]:
        segment += 1
    (v_high, q_high), (v_low, q_low) = points[segment], points[segment + 1]
    return q_low + (q_high - q_low) * (v - v_low) / (v_high - v_low)


def rail_capacitance(rail, points):
    """Capacitance of the counted rail, from its drop per cycle and the charge per cycle."""
    if rail["drop_mv"] <= 0:
        raise ValueError(f"the rail bench dropped {rail['drop_mv']} mV a cycle")
    return charge(rail["rail_mid"], points) / (rail["drop_mv"] * 1e-3)


def fit_line(points):
    """Least-squares a + b x through (x, y) points; two distinct x at least."""
    if len({x for x, _ in points}) < 2:
        raise ValueError("the fit needs two distinct capacitances")
    n = len(points)
    mean_x = sum(x for x, _ in points) / n
    mean_y = sum(y for _, y in points) / n
    b = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    return mean_y - b * mean_x, b


def array(cint):
    """Base and group capacitances in F from the cint_mismatch bench's errors in fF."""
    names = ["base_error_ff"] + [f"group{group}_error_ff" for group in range(4)]
    if missing := [name for name in names if name not in cint]:
        raise ValueError(f"the array bench gave no {', '.join(missing)}")
    base = (ARRAY_BASE_PF + cint["base_error_ff"] * 1e-3) * 1e-12
    groups = [(GROUP_PF[group] + cint[f"group{group}_error_ff"] * 1e-3) * 1e-12 for group in range(4)]
    if base <= 0 or min(groups) <= 0:
        raise ValueError("the array bench gave a capacitance of 0 or less")
    return base, groups


def array_capacitance(base, groups, code):
    return base + sum(groups[group] for group in range(4) if (code >> group) & 1)


def parameters(levels, cint, rails_ext, rail_int, vlow, cpad_pf, code_int, sag_slope=True):
    """The model's parameters of one corner.

    levels: figures of the charge bench.
    cint: the array's base and group errors in fF (cint_mismatch bench).
    rails_ext: {cext_pf: rail figures} of the external count, rail_int the
    rail figures of the internal count at code_int. With sag_slope false
    the decision level is taken as one level for every capacitance.
    """
    points = curve(levels)
    for key in ("q_dbl_fc", "delay_ns"):
        if key not in levels:
            raise ValueError(f"the charge bench gave no {key}")
    if levels["q_dbl_fc"] <= 0 or levels["delay_ns"] <= 0:
        raise ValueError("the charge bench's double-range charge or delay is 0 or less")
    if not rails_ext:
        raise ValueError("the external count needs a rail run")
    if sag_slope and len(rails_ext) < 2:
        raise ValueError("the decision level's slope needs rail runs at two capacitances")

    c_int_base, c_group = array(cint)

    common_ext = [rail_capacitance(rail, points) - (cext + cpad_pf) * 1e-12 for cext, rail in rails_ext.items()]
    c_int = rail_capacitance(rail_int, points)
    common_int = c_int - array_capacitance(c_int_base, c_group, code_int)

    # decision level above V_low, arbiter offset included, against 1/C
    runs = [(rail_capacitance(rail, points), rail) for rail in rails_ext.values()] + [(c_int, rail_int)]
    decisions = [(1 / c, rail["v_dec"] - rail["vlow_dec"]) for c, rail in runs]
    if sag_slope:
        offset, sag_c = fit_line(decisions)
    else:
        offset, sag_c = sum(level for _, level in decisions) / len(decisions), 0.0
    droop = vlow - sum(rail["vlow_dec"] for _, rail in runs) / len(runs)

    return {
        **{f"q_level{level}": q for level, (_, q) in enumerate(points)},
        **{f"v_level{level}": v for level, (v, _) in enumerate(points)},
        "dbl_ratio":    levels["q_dbl_fc"] * 1e-15 / points[0][1],
        "c_common_ext": sum(common_ext) / len(common_ext),
        "c_common_int": common_int,
        "c_int_base":   c_int_base,
        **{f"c_group{group}": c_group[group] for group in range(4)},
        "offset":       offset,
        "sag_c":        sag_c,
        "droop":        droop,
        "tau_filter":   TAU_FILTER,
        "delay":        levels["delay_ns"] * 1e-9,
    }


def write_parameters(path, values, source):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    lines = [f"# Filtamp model parameters, {source}", "# generated by the model bench from its block benches"]
    lines += [f"{name:<13}= {values[name]:.6e}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in NAMES:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}")
        values[match[1]] = float(match[2])
    if missing := [name for name in NAMES if name not in values]:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    return values


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def build(folder):
    """Compile the sequencer with the model and its run harness."""
    if not shutil.which("iverilog"):
        raise RuntimeError("iverilog is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "filtamp_model_run.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "filtamp_model_run", "-o", str(image),
                           *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return image


def convert(image, params, cext_pf, code, vdd, vlow=0.75, cpad_pf=0.3, dbl=False, rleak=0.0):
    """One conversion of the model. Returns (N_ext, N_int, out of range, conversion time in us)."""
    reading.code_pf(code)
    args = ["vvp", "-n", str(image), f"+params={params}", f"+cext_pf={cext_pf}", f"+cpad_pf={cpad_pf}",
            f"+code={code}", f"+dbl={int(bool(dbl))}", f"+vdd={vdd}", f"+vlow={vlow}", f"+rleak={rleak}"]
    done = subprocess.run(args, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    if done.returncode or "FATAL" in text or "ERROR" in text:
        raise RuntimeError(f"the model run failed: {text.strip()[-400:]}")
    found = conversion.parse_figures(text, ("count_ext", "count_int", "out_of_range", "conversion_us"))
    return found["count_ext"], found["count_int"], bool(found["out_of_range"]), found["conversion_us"]
