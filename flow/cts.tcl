source $::env(IMPEL_FLOW)/padding.tcl

# The run clock and the count clock are left without a buffer tree. Each drives about a dozen
# sinks straight from the clock mux or the count gate, and a tree there would toggle on every
# oscillator cycle. Skew at 1.2288 MHz costs no setup margin, and the flow repairs hold.
set unbuffered {}
foreach pin {clock_mux.cell/X count_gate.cell/GCLK} {
  set net [get_nets -quiet -of_objects [get_pins -quiet $pin]]
  if {[llength $net] != 1} {
    error "no clock net on $pin"
  }
  lappend unbuffered [get_full_name $net]
}
set_cts_config -skip_nets $unbuffered
