* reference clock and clock bridge for the benches of the clock mode

* reference clock from the reader, 32.768 kHz
vreference_clock reference_src 0 pulse(0 {vdd} 2u 5n 5n {0.5/32768 - 5n} {1/32768})
rreference_clock reference_src ref 1k

* One threshold at half the supply: with a band between in_low and in_high the bridge passes
* 0, X, 1 on every edge, and Verilog takes both 0 to X and X to 1 as a rising edge.
.model clock_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
