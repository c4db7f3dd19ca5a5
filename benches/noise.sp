receive path input-referred current noise, every band

.options sparse

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
rcm vcm vcom 10k

* 100 na drawn out of each ib
ibuf ibb 0 100n
rbuf ibb 0 1g
icon ibc 0 100n
rcon ibc 0 1g
iint ibi 0 100n
rint ibi 0 1g

* output buffer parked at vcom drives the sensor
rin vcom bufin 10k
xbuf vdd 0 bufin drv ibb dac_outbuf
rs1 drv s1 100
rs2 s1 sns 4meg
cs2 s1 sns 20p

* noise is referred to this current into sns
isig 0 sns dc 0 ac 1

xcon vdd 0 vcom sns iout ibc cnv_gate cnv_gate cnv_mirror cnv_mirror conveyor

* integrator with a dc path far below the band, kept out of the noise
rdc out iout 100meg noisy=0
xint vdd 0 vcom iout out rst en2 en1 en0 ibi integrator
xcl out cl sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
rcl cl vcom 5k

* integrating, band set below
vrst rst 0 0
ven0 en0_s 0 0
ren0 en0_s en0 1k
ven1 en1_s 0 0
ren1 en1_s en1 1k
ven2 en2_s 0 0
ren2 en2_s en2 1k

.control
op
let out_v = v(out)
echo "out_v = $&out_v"
let supply = v(vdd)
set high = "$&supply"
setplot const
let worst = 0
* band 3, 2, 1, 0
foreach band 3 2 1 0
  if $band < 3
    alter ven0 dc=$high
  end
  if $band < 2
    alter ven1 dc=$high
  end
  if $band < 1
    alter ven2 dc=$high
  end
  noise v(out) isig dec 50 100 10k
  let in_band = inoise_total * 1e12
  set in_band_text = "$&in_band"
  echo "band $band: $in_band_text pA rms"
  setplot const
  let in_band = $in_band_text
  if in_band > worst
    let worst = in_band
  end
end
let in_rms_pa = worst
echo "in_rms_pa = $&in_rms_pa"
.endc
.end
