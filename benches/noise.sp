receive path input-referred current noise, every band

.options sparse

.include $ROOT/spice/dac.spice

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 10
vcom vcom_src 0 {vdd/2}
rcom vcom_src vcom 100
vrefp vrefp_src 0 {vdd/2+0.6}
rrefp vrefp_src vrefp 100
vrefn vrefn_src 0 {vdd/2-0.6}
rrefn vrefn_src vrefn 100

* 100 na drawn out of each ib
irefa iba 0 100n
rrefa iba 0 1g
irefb ibb 0 100n
rrefb ibb 0 1g
iout ibo 0 100n
rout ibo 0 1g
icon ibc 0 100n
rcon ibc 0 1g
iint ibi 0 100n
rint ibi 0 1g

* dac parked on the middle tap drives the sensor
vsel sel_src 0 {vdd}
rsel sel_src sel8 1k
rlow low 0 1k
xdac vdd 0 vrefp vrefn low low low low low low low low sel8 low low low low low low low low
+ iba ibb ibo drv dac
vprobe drv drv_s dc 0 ac 0
rs1 drv_s s1 100
rs2 s1 sns 4meg
cs2 s1 sns 20p

* noise is referred to this current into sns
isig 0 sns dc 0 ac 1

xcon vdd 0 vcom sns iout ibc cnv_gate cnv_gate cnv_mirror cnv_mirror conveyor

* integrator with a dc path far below the band, kept out of the noise
rdc out iout 100meg noisy=0
xint vdd 0 vcom iout out rst en2 en1 en0 ibi iout integrator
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

* drive path share
* the noise on drv is referred to the input by the ratio of the transfers to out
* from a series voltage at drv and from isig, so it does not depend on the band
noise v(drv) isig dec 50 100 10k
setplot previous
let drive_noise = onoise_spectrum
set spectrum_plot = $curplot
ac dec 50 100 10k
let from_current = v(out)
set current_plot = $curplot
alter isig acmag=0
alter vprobe acmag=1
ac dec 50 100 10k
alter vprobe acmag=0
alter isig acmag=1
let from_voltage = v(out)
let density = {$spectrum_plot}.drive_noise * abs(from_voltage) / abs({$current_plot}.from_current)

* trapezoids on the log grid
let weighted = density * density * real(frequency)
let last = length(weighted) - 1
set last = "$&last"
let step = ln(1e4 / 1e2) / $last
let drive_power = step * (mean(weighted) * length(weighted) - (weighted[0] + weighted[$last]) / 2)
let drive_rms_pa = sqrt(drive_power) * 1e12
set drive_text = "$&drive_rms_pa"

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
echo "drive_rms_pa = $drive_text"
.endc
.end
