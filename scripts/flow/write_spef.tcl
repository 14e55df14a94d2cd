read_db $::env(VETSAR_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(VETSAR_RCX)
write_spef $::env(VETSAR_SPEF)
