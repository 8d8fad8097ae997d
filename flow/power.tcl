source [file join [file dirname [info script]] routed.tcl]

read_vcd -scope $::env(FLIP_CAL_SCOPE) $::env(FLIP_CAL_VCD)
report_activity_annotation
report_power -digits 4
