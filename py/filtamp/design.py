# ---------------------------------------------------------------------------
# design.py    Design constants of the reading
# ---------------------------------------------------------------------------
# Common rail capacitance C_c in pF, fitted to the external counts of the
# extracted core at typ (accuracy bench, 2.0 and 5.0 pF at 1.08 and 1.32 V,
# X = 0.411 and 0.415 pF for N proportional to C + X), less the pad
COMMON_PF = 0.11

# Pad and wiring capacitance on dp in the macro benches, in pF. The integrator
# adds the real pad to C_c.
PAD_PF = 0.3

# Trim point
TRIM_TEMP = 27
TRIM_VDD = 1.2
