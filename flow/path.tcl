# longest register-to-register setup path of the routed controller at one library
source [file join [file dirname [info script]] load.tcl]

report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
  -path_group pump_clock -group_path_count 1 -format full_clock_expanded -fields {input_pins slew cap} -digits 3
