read_db $::env(IMPEL_RESULTS)/6_final.odb
read_liberty $::env(IMPEL_CORNER_LIB)
read_sdc $::env(IMPEL_SDC)

# the clock that the mux does not select stays still, and its port takes the dump's activity
delete_clock [get_clocks $::env(IMPEL_IDLE_CLOCK)]
set_propagated_clock [all_clocks]
read_spef $::env(IMPEL_RESULTS)/6_final.spef

read_vcd -scope impel_sequencer_tb/dut $::env(IMPEL_VCD)

# Antenna diodes added by the router are missing from the Verilog netlist, so the dump holds no
# activity for them. They have no power arcs, and their capacitance is counted on the driver's net.
set diodes [get_pins -quiet */DIODE]
if {[llength $diodes] > 0} {
  set_power_activity -pins $diodes -activity 0 -duty 0
}
report_activity_annotation
report_power -digits 6
report_power -format json -digits 6 > $::env(IMPEL_POWER_JSON)
