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
NAMES = ("q_high", "v_high", "q_low", "v_low_level", "dbl_ratio", "c_common_ext", "c_common_int",
         "c_int_base", "c_group0", "c_group1", "c_group2", "c_group3", "offset", "sag_0", "sag_c", "droop",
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

def charge(v, chain):
    """Charge per cycle at rail level v, linear through the chain bench's two levels."""
    slope = (chain["q_start_fc"] - chain["q_stop_fc"]) / (chain["v_start"] - chain["v_stop"])
    return (chain["q_stop_fc"] + slope * (v - chain["v_stop"])) * 1e-15


def rail_capacitance(rail, chain):
    """Capacitance of the counted rail, from its drop per cycle and the charge per cycle."""
    if rail["drop_mv"] <= 0:
        raise ValueError(f"the rail bench dropped {rail['drop_mv']} mV a cycle")
    return charge(rail["rail_mid"], chain) / (rail["drop_mv"] * 1e-3)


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


def parameters(chain, offset_mv, cint, rails_ext, rail_int, vlow, cpad_pf, code_int, sag_slope=True):
    """The model's parameters of one corner.

    chain: figures of the chain bench. offset_mv: the decision offset.
    cint: the array's base and group errors in fF (cint_mismatch bench).
    rails_ext: {cext_pf: rail figures} of the external count, rail_int the
    rail figures of the internal count at code_int. With sag_slope false
    the decision level is taken as one level for every capacitance.
    """
    for key in ("q_start_fc", "q_stop_fc", "q_dbl_fc", "v_start", "v_stop", "delay_ns"):
        if key not in chain:
            raise ValueError(f"the chain bench gave no {key}")
    if not chain["v_start"] > chain["v_stop"] > 0 or not chain["q_start_fc"] > chain["q_stop_fc"] > 0:
        raise ValueError("the chain bench's levels are out of order")
    if not rails_ext:
        raise ValueError("the external count needs a rail run")
    if sag_slope and len(rails_ext) < 2:
        raise ValueError("the decision level's slope needs rail runs at two capacitances")

    c_int_base, c_group = array(cint)
    offset = offset_mv * 1e-3

    common_ext = [rail_capacitance(rail, chain) - (cext + cpad_pf) * 1e-12 for cext, rail in rails_ext.items()]
    c_int = rail_capacitance(rail_int, chain)
    common_int = c_int - array_capacitance(c_int_base, c_group, code_int)

    # decision level above V_low and the offset, against 1/C of the rail
    runs = [(rail_capacitance(rail, chain), rail) for rail in rails_ext.values()] + [(c_int, rail_int)]
    levels = [(1 / c, rail["v_dec"] - rail["vlow_dec"] - offset) for c, rail in runs]
    if sag_slope:
        sag_0, sag_c = fit_line(levels)
    else:
        sag_0, sag_c = sum(level for _, level in levels) / len(levels), 0.0
    droop = vlow - sum(rail["vlow_dec"] for _, rail in runs) / len(runs)

    return {
        "q_high":       chain["q_start_fc"] * 1e-15,
        "v_high":       chain["v_start"],
        "q_low":        chain["q_stop_fc"] * 1e-15,
        "v_low_level":  chain["v_stop"],
        "dbl_ratio":    chain["q_dbl_fc"] / chain["q_start_fc"],
        "c_common_ext": sum(common_ext) / len(common_ext),
        "c_common_int": common_int,
        "c_int_base":   c_int_base,
        **{f"c_group{group}": c_group[group] for group in range(4)},
        "offset":       offset,
        "sag_0":        sag_0,
        "sag_c":        sag_c,
        "droop":        droop,
        "tau_filter":   TAU_FILTER,
        "delay":        chain["delay_ns"] * 1e-9,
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
