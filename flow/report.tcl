# one corner's Liberty at a time, as sign-off judges it
source [file join [file dirname [info script]] load.tcl]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# power at the pump clock of the power estimate; flags and force pins change rarely
if {[info exists ::env(POWER_PERIOD_NS)]} {
  create_clock -name pump_clock -period $::env(POWER_PERIOD_NS) [get_ports clk]
  set_propagated_clock [all_clocks]
  set_power_activity -input -activity 0.01
  report_power -digits 6
}
