integrator output ramp linearity, band 3

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
rcm vcm vcom 10k

* 100 na drawn out of ib
ibias ib 0 100n
rbias ib 0 1g

* reset released at 20 us, band 3
vrst rst_s 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
rrst rst_s rst 1k
ven en_s 0 0
ren en_s en 1k

* 5 na out of the summing node for 1.3 ms (output rises to the top rail),
* then 5 na into it (output falls through the whole range)
iramp inn 0 pwl(0 0 20u 0 21u 5n 1.32m 5n 1.33m -5n 4.4m -5n)
rramp inn vcom 1g
xcin inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cdac while tracking
xcl out cl sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
rcl cl vcom 5k

xdut vdd 0 vcom inn out rst en en en ib inn integrator

.control
save v(out) v(vcom)
tran 2u 4.4m 0 2u
linearize v(out) v(vcom)
let vmid = v(vcom)[0]
let slope = deriv(v(out))
meas tran t_mid when v(out)=vmid fall=1 from=1.33m
meas tran slope_mid find slope at=t_mid
let deviation = abs(slope / slope_mid - 1) - 0.01
meas tran t_top when deviation=0 cross=last from=1.33m to=t_mid
meas tran t_bottom when deviation=0 cross=1 from=t_mid
meas tran v_top find v(out) at=t_top
meas tran v_bottom find v(out) at=t_bottom
let range_up = v_top - vmid
let range_down = vmid - v_bottom
let linear_range_v = range_up
if range_down < range_up
  let linear_range_v = range_down
end
let slope_v_per_ms = abs(slope_mid) / 1000
echo "range_up_v = $&range_up"
echo "range_down_v = $&range_down"
echo "slope_v_per_ms = $&slope_v_per_ms"
echo "linear_range_v = $&linear_range_v"
.endc
.end
