# ---------------------------------------------------------------------------
# reading.py    Trimmed capacitance reading from two counts
# ---------------------------------------------------------------------------
"""The reading of a conversion.

A count is proportional to the capacitance on the sense rail, so

    N_ext / N_int = (C_x + C_c) / (C_int + C_c)

C_trim stands for C_int + C_c. Trim applies a standard C_ref at one point and
stores the code and the residual offset

    e      = C(code) * N_ext,t / N_int,t - C_ref
    C_trim = (C_ref + C_c) * C(code) / (C_ref + e)

and every later reading is

    R = C_trim * N_ext / N_int - C_c

C_c is the capacitance on the sense rail common to both counts, with any pad
capacitance that only the external count sees added to it.
"""

CODES = range(16)
BASE_PF = 2.0
STEP_PF = 0.5
REFERENCE_PF = 3.5


def code_pf(code):
    """Nominal array capacitance C(code) in pF."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"trim code must be an integer from 0 to 15, not {code!r}")
    return BASE_PF + STEP_PF * code


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{name} must be a count (a whole number, 0 or more), not {value!r}")
    return value


def residual_offset_pf(code, n_ext, n_int, reference_pf=REFERENCE_PF):
    """Residual offset e of a trim at the reference capacitance."""
    n_ext, n_int = _count("N_ext", n_ext), _count("N_int", n_int)
    if n_int == 0:
        raise ValueError("N_int is 0, so the trim has no ratio")
    return code_pf(code) * n_ext / n_int - reference_pf


def trimmed_pf(code, offset_pf, common_pf, reference_pf=REFERENCE_PF):
    """C_trim from the stored code and residual offset."""
    if common_pf < 0:
        raise ValueError(f"common rail capacitance can't be negative ({common_pf} pF)")
    if reference_pf + offset_pf <= 0:
        raise ValueError(f"residual offset {offset_pf} pF leaves no reference")
    return (reference_pf + common_pf) * code_pf(code) / (reference_pf + offset_pf)


def reading_pf(n_ext, n_int, code, offset_pf, common_pf, reference_pf=REFERENCE_PF):
    """Trimmed reading R in pF."""
    n_ext, n_int = _count("N_ext", n_ext), _count("N_int", n_int)
    if n_int == 0:
        raise ValueError("N_int is 0, so there is no reading")
    return trimmed_pf(code, offset_pf, common_pf, reference_pf) * n_ext / n_int - common_pf


def untrimmed_pf(n_ext, n_int, code):
    """C(code) times the ratio of the counts, with no trim and no C_c."""
    n_ext, n_int = _count("N_ext", n_ext), _count("N_int", n_int)
    if n_int == 0:
        raise ValueError("N_int is 0, so there is no reading")
    return code_pf(code) * n_ext / n_int


def counts_per_250ff(low_pf, n_low, high_pf, n_high):
    """Mean external count per 250 fF between two capacitances and their counts."""
    n_low, n_high = _count("N_ext at the lower capacitance", n_low), _count("N_ext at the higher capacitance", n_high)
    if not 0 <= low_pf < high_pf:
        raise ValueError(f"the capacitances must rise, not {low_pf} pF then {high_pf} pF")
    return (n_high - n_low) * 0.25 / (high_pf - low_pf)
