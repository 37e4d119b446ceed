# ============================================================================
# drc.tcl  --  detailed-route rule check of the final layout
# ============================================================================

read_db $::env(DECODER_ODB)
drt::check_drc -output_file $::env(DECODER_DRC)
