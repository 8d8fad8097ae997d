read_liberty $::env(FLIP_CAL_LIB)
read_db $::env(FLIP_CAL_ODB)

# the kit's technology LEF has no via resistance, so sky130A's nominal values are set
foreach {layer ohms} {mcon 9.3 via 4.5 via2 3.41 via3 3.41 via4 0.38} {
  [[ord::get_db_tech] findLayer $layer] setResistance $ohms
}

# parasitics of the routed design
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLIP_CAL_RULES)
write_spef $::env(FLIP_CAL_SPEF)
read_spef $::env(FLIP_CAL_SPEF)

read_sdc $::env(FLIP_CAL_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
