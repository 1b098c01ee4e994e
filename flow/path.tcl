# longest register-to-register setup path of the routed controller at one library
set results $::env(RESULTS)

read_db $results/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
  -path_group pump_clock -group_path_count 1 -format full_clock_expanded -fields {input_pins slew cap} -digits 3
