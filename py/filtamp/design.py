# ---------------------------------------------------------------------------
# design.py    Design constants of the reading
# ---------------------------------------------------------------------------
# Common rail capacitance C_c in pF, from the schematic with estimated wiring
# (pin gates, chain supply, rail wire). The drawn core will replace it.
COMMON_PF = 0.20

# Pad and wiring capacitance on dp in the macro benches, in pF. The integrator
# adds the real pad to C_c.
PAD_PF = 0.3

# Trim point
TRIM_TEMP = 27
TRIM_VDD = 1.2
