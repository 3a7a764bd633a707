# ---------------------------------------------------------------------------
# power.tcl    Routed power at the typical corner
# ---------------------------------------------------------------------------
foreach lib $::env(TYP_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(FILTAMP_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# ---------------------------------------------------------------------------
# Activity during a conversion
# ---------------------------------------------------------------------------
# Register outputs are set to 0.2 transitions a cycle, the mean over the bits
# of a counting binary counter (about 2 in 9), rather than left to OpenSTA's
# propagation through the register feedback. Data inputs take 0.1.
set_power_activity -input -activity 0.1 -duty 0.5
set_power_activity -pins [all_registers -output_pins] -activity 0.2 -duty 0.5

report_power -digits 6 > $::env(MEASURE_DIR)/power_typ.rpt
