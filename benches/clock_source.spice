* on-chip clock for the benches of the clock mode: oscillator at a trim code, and REF

* nominal trim code
.param trim=32
.func trim_bit(k) {vdd * (floor(trim / 2**k) - 2 * floor(trim / 2**(k+1)))}

* oscillator on its own supply, enabled before reset is released
vosc vosc 0 {vdd}
ven en_src 0 pwl(0 0 1u 0 1.02u {vdd})
ren en_src en 1k
vtrim5 t5_src 0 {trim_bit(5)}
vtrim4 t4_src 0 {trim_bit(4)}
vtrim3 t3_src 0 {trim_bit(3)}
vtrim2 t2_src 0 {trim_bit(2)}
vtrim1 t1_src 0 {trim_bit(1)}
vtrim0 t0_src 0 {trim_bit(0)}
rtrim5 t5_src t5 1k
rtrim4 t4_src t4 1k
rtrim3 t3_src t3 1k
rtrim2 t2_src t2 1k
rtrim1 t1_src t1 1k
rtrim0 t0_src t0 1k
xosc vosc 0 en t5 t4 t3 t2 t1 t0 osc clock_osc
cosc osc 0 10f

* reference clock from the reader, 32.768 kHz
vreference_clock reference_src 0 pulse(0 {vdd} 2u 5n 5n {0.5/32768 - 5n} {1/32768})
rreference_clock reference_src ref 1k

.model clock_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
