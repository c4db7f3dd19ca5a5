# run clock, 512 x 2.4 kHz, from the bench (CLK) or the on-chip oscillator (OSC)
set period 813.8
create_clock -name CLK -period $period [get_ports CLK]
create_clock -name OSC -period $period [get_ports OSC]
set clocks [get_clocks {CLK OSC}]
set_clock_uncertainty -setup 0.2 $clocks
set_clock_uncertainty -hold 0.05 $clocks

# Both clocks reach every register through the clock mux, one at a time. CLK_SEL changes only in
# reset, so no path runs from one clock to the other and none from CLK_SEL.
set_clock_groups -logically_exclusive -group CLK -group OSC
set_false_path -from [get_ports CLK_SEL]

# ports
# The bench, the comparator and the switch drivers all work on the run clock. A quarter of the period is left outside
# each port, and half at CMP because the comparator may decide 300 ns after CMP_CLK. A buf_2 drives each input, and
# 20 fF (a few gate inputs and their wiring) loads each output. START and REF are asynchronous and enter through
# two-flop synchronizers, so they carry no input delay.
set bench_inputs [get_ports {RST_N BAND[*] DIV[*]}]
set inputs [get_ports {RST_N START BAND[*] DIV[*] REF CLK_SEL CMP}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_false_path -from [get_ports {START REF}]
foreach clock {CLK OSC} {
  set_input_delay -clock $clock -add_delay -max [expr {0.25 * $period}] $bench_inputs
  set_input_delay -clock $clock -add_delay -max [expr {0.5 * $period}] [get_ports CMP]
  set_input_delay -clock $clock -add_delay -min [expr {0.05 * $period}] [concat $bench_inputs [get_ports CMP]]
  set_output_delay -clock $clock -add_delay -max [expr {0.25 * $period}] [all_outputs]
  set_output_delay -clock $clock -add_delay -min 0 [all_outputs]
}
set_load 0.02 [all_outputs]
