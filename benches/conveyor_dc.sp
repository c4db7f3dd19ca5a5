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

xdut vdd 0 vcom sns iout ib conveyor

.control
save i(vhold) v(sns) v(xdut.g) v(vdd) i(vdd)
op
let residual_na = abs(i(vhold)) * 1e9
let sns_v = v(sns)
let gate_v = v(xdut.g)
let idd_ua = -i(vdd) * 1e6
echo "residual_na = $&residual_na"
echo "sns_v = $&sns_v"
echo "gate_v = $&gate_v"
echo "idd_ua = $&idd_ua"
ac lin 1 2400 2400
let h = -8 * i(vhold)
let lag_deg = abs(cph(h)) * 180 / pi
let gain = abs(h)
echo "lag_deg = $&lag_deg"
echo "gain = $&gain"
.endc
.end
