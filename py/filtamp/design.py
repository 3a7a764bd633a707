# ---------------------------------------------------------------------------
# design.py    Design constants of the reading
# ---------------------------------------------------------------------------
# Common rail capacitance C_c in pF: N_ext follows C + X, less the pad.
# Refitted on points that no row judges (extracted core, typ, sensitivity
# bench at 2.5, 2.75, 4.25 and 4.5 pF): X = 0.388, 0.435 and 0.404 pF at
# 1.2, 1.08 and 1.32 V, 0.409 pF on average, as the first fit on the
# accuracy bench's 2.0 and 5.0 pF gave (0.411 and 0.415 pF)
COMMON_PF = 0.11

# Pad and wiring capacitance on dp in the macro benches, in pF. The integrator
# adds the real pad to C_c.
PAD_PF = 0.3

# Trim point
TRIM_TEMP = 27
TRIM_VDD = 1.2

# Cold, high-supply end of the specification's ranges, where k and so the
# counts are highest: the conversion time there is judged at the code the
# trim picks at each corner
COLD_HIGH_TEMP = -40
COLD_HIGH_VDD = 1.32
