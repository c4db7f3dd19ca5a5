StrongARM comparator threshold, hysteresis and decision time at a quarter LSB

* the triangle finds the threshold rising and falling; the second run steps a quarter LSB about it
.param triangle=1 centre=0 overdrive=0
.param period=1.6276u
.param lsb={1.2/256}
.csparam period={period}
.csparam lsb={lsb}

vdd vdd 0 {vdd}
vcm vcm_src 0 {vdd/2}

* input difference built in series on the positive side
vcentre c1 vcm_src dc {centre}
* 0.2 mV a clock over +-4 mV, twice the 2 mV offset row; a threshold outside it gives no
* crossing, so the bench fails
vtriangle c2 c1 pwl(0 {-4m*triangle} {40*period} {4m*triangle} {80*period} {-4m*triangle})
vsquare c3 c2 pulse({-overdrive} {overdrive} {2*period} 1n 1n {2*period-2n} {4*period})
rsp c3 inp 10k
csp inp 0 2.8p
rsn vcm_src inn 10k
csn inn 0 2.8p

* comparator clock as the sar drives it: one sequencer clock high, one low
vclk clk_src 0 pulse(0 {vdd} {period/2} 2n 2n {period/2} {period})
rclk clk_src clk 1k
vrst rst 0 0

xdut vdd 0 inp inn clk out rst sar_comparator
cload out 0 10f

.control
save vdd inp inn clk out
let stop = 80 * period
tran 2n $&stop
let half = v(vdd)[0] / 2
let difference = v(inp) - v(inn)
meas tran t_up when v(out)=$&half cross=1 from=5u
meas tran t_down when v(out)=$&half cross=2 from=5u

* Inputs are read just before the clock edges of the deciding cycle and the one before it,
* clear of the kickback, and the threshold is taken midway between the two.
let first_edge = period / 2
let edge_up = first_edge + period * floor((t_up - first_edge) / period) - 5e-9
let edge_down = first_edge + period * floor((t_down - first_edge) / period) - 5e-9
let before_up = edge_up - period
let before_down = edge_down - period
meas tran decided_up find difference at=$&edge_up
meas tran decided_down find difference at=$&edge_down
meas tran undecided_up find difference at=$&before_up
meas tran undecided_down find difference at=$&before_down
let threshold_up = (decided_up + undecided_up) / 2
let threshold_down = (decided_down + undecided_down) / 2
let threshold = (threshold_up + threshold_down) / 2
let offset_mv = abs(threshold) * 1e3
let hysteresis_mv = abs(threshold_up - threshold_down) * 1e3
let centre_v = threshold
let threshold_mv = threshold * 1e3
echo "offset_mv = $&offset_mv"
echo "threshold_mv = $&threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"
let hysteresis_lsb = hysteresis_mv / (lsb * 1e3)
echo "hysteresis_lsb = $&hysteresis_lsb"

alterparam triangle=0
alterparam centre=$&centre_v
let quarter = lsb / 4
alterparam overdrive=$&quarter
reset
let stop = 6 * period
tran 1n $&stop
let half = v(vdd)[0] / 2
meas tran t_clock_a when v(clk)=$&half rise=3
meas tran t_clock_b when v(clk)=$&half rise=5
meas tran t_decided_a when v(out)=$&half cross=1 from=$&t_clock_a
meas tran t_decided_b when v(out)=$&half cross=1 from=$&t_clock_b
let decision_a = t_decided_a - t_clock_a
let decision_b = t_decided_b - t_clock_b
let decision_ns = decision_a * 1e9
if decision_b > decision_a
  let decision_ns = decision_b * 1e9
end
echo "decision_ns = $&decision_ns"
.endc
.end
