integrator op-amp loop gain, reset and integrating

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
rcm vcm vcom 10k

* 100 na drawn out of ib
ibias ib 0 100n
rbias ib 0 1g

* digital inputs through a source resistance
vrst rst_s 0 {vdd}
rrst rst_s rst 1k
ven0 en0_s 0 0
ren0 en0_s en0 1k
ven1 en1_s 0 0
ren1 en1_s en1 1k
ven2 en2_s 0 0
ren2 en2_s en2 1k

* summing node: conveyor output capacitance and a dc path far below the band
xcin inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
rdc out inn 1g

* cdac while tracking
xcl out cl sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
rcl cl vcom 5k

* loop opened at the amplifier input for Tian's two injections
vinj ina inn dc 0 ac 0
iinj 0 ina dc 0 ac 0
xdut vdd 0 vcom inn out rst en2 en1 en0 ib ina integrator

.control
let pm_worst = 999
op
let supply = v(vdd)
let idd_ua = -i(vdd) * 1e6
let out_v = v(out)
echo "idd_ua = $&idd_ua"
echo "out_v = $&out_v"
set high = "$&supply"

* reset, band 3, band 0
foreach mode 1 2 3
  if $mode = 1
    alter vrst dc=$high
  else
    alter vrst dc=0
  end
  if $mode = 3
    alter ven0 dc=$high
    alter ven1 dc=$high
    alter ven2 dc=$high
  end
  alter @vinj[acmag]=1
  alter @iinj[acmag]=0
  ac dec 20 1 100meg
  set voltage_plot = $curplot
  alter @vinj[acmag]=0
  alter @iinj[acmag]=1
  ac dec 20 1 100meg
  let x = -{$voltage_plot}.v(inn) / {$voltage_plot}.v(ina)
  let iab = -i(vinj)
  let w = iab / (iab + 1)
  let t = -(1 + w * x) / (2 + x - w)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac unity when tdb=0 fall=1
  meas ac phase find tph at=unity
  let pm = 180 + phase
  let dc_gain = tdb[0]
  echo "mode $mode: dc gain $&dc_gain dB, unity $&unity Hz, margin $&pm deg"
  if pm < pm_worst
    let pm_worst = pm
  end
end
echo "phase_margin_deg = $&pm_worst"
.endc
.end
