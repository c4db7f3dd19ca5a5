On-chip clock oscillator: frequency, duty cycle, current, comparator delay and start-up at the nominal trim code

* ramp=0: VDD steady and EN rising at 1 us; ramp=1: VDD and EN rising together over 10 us
.param ramp=0
.param trim=32
.func trim_bit(k) {vdd * (floor(trim / 2**k) - 2 * floor(trim / 2**(k+1)))}
.option method=gear

vdd vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
ven en_src 0 pwl(0 0 {1u+9u*ramp} {vdd*ramp} {1.02u+9u*ramp} {vdd})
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

xdut vdd 0 en t5 t4 t3 t2 t1 t0 osc clock_osc

* a few gate inputs of the sequencer's clock mux and their wire
cload osc 0 20f

.control
save osc vdd en xdut.ca xdut.vth xdut.q vdd#branch ven#branch
+ vtrim5#branch vtrim4#branch vtrim3#branch vtrim2#branch vtrim1#branch vtrim0#branch
tran 1n 30u
let half = v(vdd)[length(vdd) - 1] / 2

* supply current while running and while disabled, every bench source counted
let sources = abs(vdd#branch) + abs(ven#branch) + abs(vtrim5#branch) + abs(vtrim4#branch)
+ + abs(vtrim3#branch) + abs(vtrim2#branch) + abs(vtrim1#branch) + abs(vtrim0#branch)
meas tran running avg sources from=15u to=30u
meas tran disabled avg sources from=0.5u to=0.95u
let supply_ua = running * 1e6
let disabled_na = disabled * 1e9
echo "supply_ua = $&supply_ua"
echo "disabled_na = $&disabled_na"

* decision delay: the charging ramp of A through the threshold to the latch's edge
meas tran ramp_cross when v(xdut.ca)=v(xdut.vth) rise=12
meas tran latch_edge when v(xdut.q)=$&half rise=1 from=$&ramp_cross
let comparator_delay_ns = (latch_edge - ramp_cross) * 1e9
echo "comparator_delay_ns = $&comparator_delay_ns"
wrdata osc_enable.txt v(osc)

* start-up from the supply
alterparam ramp=1
reset
tran 1n 40u
wrdata osc_supply.txt v(osc) v(vdd)
.endc
.end
