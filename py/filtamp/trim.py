# ---------------------------------------------------------------------------
# trim.py    Production trim search over the C_int codes
# ---------------------------------------------------------------------------
from . import reading


def search(convert, first=3, reference_pf=reading.REFERENCE_PF):
    """Find the code that minimises |N_ext - N_int| with the standard applied.

    convert(code) runs one conversion and returns (N_ext, N_int). The search
    walks from the first code towards the balance, one code a conversion,
    until the difference changes sign or the code range ends. Returns the
    code, its residual offset in pF and every (code, N_ext, N_int) tried.
    """
    tried = {}

    def difference(code):
        if code not in tried:
            n_ext, n_int = convert(code)
            reading.residual_offset_pf(code, n_ext, n_int, reference_pf)
            tried[code] = (n_ext, n_int)
        n_ext, n_int = tried[code]
        return n_ext - n_int

    code = first
    reading.code_pf(code)
    step = 1 if difference(code) > 0 else -1
    while difference(code) != 0 and code + step in reading.CODES:
        if (difference(code + step) > 0) != (step > 0):
            break
        code += step
    neighbours = [one for one in (code, code + step) if one in tried]
    best = min(neighbours, key=lambda one: (abs(difference(one)), one))
    n_ext, n_int = tried[best]
    history = [(one, *tried[one]) for one in sorted(tried)]
    return best, reading.residual_offset_pf(best, n_ext, n_int, reference_pf), history


def separation(code, history):
    """How many counts further from balance the nearest converted neighbour of the code lies.

    The difference N_ext - N_int falls with the code, so the search has
    converted the neighbour that competes with the best code. None when no
    neighbour was converted.
    """
    gaps = {one: abs(n_ext - n_int) for one, n_ext, n_int in history}
    if code not in gaps:
        raise ValueError(f"code {code} was not converted")
    others = [gaps[one] - gaps[code] for one in (code - 1, code + 1) if one in gaps]
    return min(others) if others else None


# ---------------------------------------------------------------------------
# Trim file
# ---------------------------------------------------------------------------
# What production trim stores, and make convert reads
TRIM_KEYS = ("code", "offset_ff")


def save(path, code, offset_pf, note):
    reading.code_pf(code)
    lines = [f"# Filtamp production trim, {note}", f"code      = {code}", f"offset_ff = {offset_pf * 1000:.2f}"]
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def load(path):
    """The stored code and residual offset in pF."""
    found = {}
    with open(path) as source:
        for number, line in enumerate(source, 1):
            if not line.strip() or line.startswith("#"):
                continue
            name, equals, value = line.partition("=")
            name = name.strip()
            if not equals or name not in TRIM_KEYS or name in found:
                raise ValueError(f"{path}:{number}: unreadable line {line.strip()!r}")
            try:
                found[name] = int(value) if name == "code" else float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {value.strip()!r} is not a number") from None
    if missing := [name for name in TRIM_KEYS if name not in found]:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    reading.code_pf(found["code"])
    return found["code"], found["offset_ff"] / 1000
