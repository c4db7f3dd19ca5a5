conveyor residual current and receive lag

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
rcm vcm vcom 10k

* 100 na drawn out of ib
ibias ib 0 100n
rbias ib 0 1g

* sensor from a driven electrode, ac current into sns
vdrv drv 0 {vdd/2}
rs1 drv s1 100
rs2 s1 sns 4meg
cs2 s1 sns 20p
isig 0 sns dc 0 ac 1

* summing node held at vcom
vhold hold 0 {vdd/2}
rhold iout hold 1k

xdut vdd 0 vcom sns iout ib gate gate mirror mirror conveyor

.control
save i(vhold) v(sns) v(vcom) v(gate) v(xdut.x) v(xdut.oc) v(vdd) i(vdd)
op
let residual_na = abs(i(vhold)) * 1e9
let sns_v = v(sns)
let sns_offset_mv = (v(sns) - v(vcom)) * 1e3
let gate_v = v(gate)
let x_v = v(xdut.x)
let oc_v = v(xdut.oc)
let drain_difference_mv = (v(xdut.x) - v(xdut.oc)) * 1e3
let idd_ua = -i(vdd) * 1e6
echo "residual_na = $&residual_na"
echo "sns_v = $&sns_v"
echo "sns_offset_mv = $&sns_offset_mv"
echo "gate_v = $&gate_v"
echo "x_v = $&x_v"
echo "oc_v = $&oc_v"
echo "drain_difference_mv = $&drain_difference_mv"
echo "idd_ua = $&idd_ua"
ac lin 1 2400 2400
let h = -8 * i(vhold)
let lag_deg = abs(cph(h)) * 180 / pi
let gain = abs(h)
echo "lag_deg = $&lag_deg"
echo "gain = $&gain"
.endc
.end
