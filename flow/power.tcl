# The logic's power at typical (1.2 V, 25 C) on the routed design and its extraction, with ref4
# and fb4 at the nominal 78.1 MHz and pclk at 50 MHz. The flow's own session holds only the slow
# and fast corners, so this is a session of its own.
read_liberty $::env(LIFTICK_TYPICAL_LIB)
read_db $::env(LIFTICK_RESULTS)/6_final.odb
read_spef $::env(LIFTICK_RESULTS)/6_final.spef

create_clock -name ref4 -period 12.8 [get_ports ref4]
create_clock -name fb4 -period 12.8 [get_ports fb4]
create_clock -name pclk -period 20.0 [get_ports pclk]
set_propagated_clock [all_clocks]

set power_report $::env(LIFTICK_REPORTS)/6_power_typical.rpt
set stream [open $power_report w]
puts $stream "corner typical"
close $stream
report_power -digits 6 >> $power_report
