# Routed parasitics at one RC corner

read_db $env(ODB)

# extract with the kit's rules for this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(RULES)
write_spef $env(SPEF)
