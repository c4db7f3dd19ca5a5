conveyor loop gains, regulation and mirror follower

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
rcm vcm vcom 10k

* 100 na drawn out of ib
ibias ib 0 100n
rbias ib 0 1g

* sensor, or the reference resistor, from a driven electrode
vdrv drv 0 {vdd/2}
rs1 drv s1 100
rs2 s1 sns 4meg
cs2 s1 sns 20p
isig 0 sns dc 0

* summing node held at vcom
vhold hold 0 {vdd/2}
rhold iout hold 1k

xdut vdd 0 vcom sns iout ib conveyor

.control
let pm_regulation = 999
let pm_follower = 999

* Tian's method: voltage injection, then current injection, at the break
shell sh $ROOT/benches/open_loop.sh regulation
source regulation.cir
foreach current -100n 100n
  foreach source 1 2
    alter isig dc=$current
    if $source = 1
      alter rs2 4meg
      alter cs2 20p
    else
      alter rs2 1.8meg
      alter cs2 1e-18
    end
    alter @v.xdut.vinj[acmag]=1
    alter @i.xdut.iinj[acmag]=0
    ac dec 20 1 100meg
    set voltage_plot = $curplot
    alter @v.xdut.vinj[acmag]=0
    alter @i.xdut.iinj[acmag]=1
    ac dec 20 1 100meg
    let x = -{$voltage_plot}.v(xdut.g) / {$voltage_plot}.v(xdut.gb)
    let iab = -i(v.xdut.vinj)
    let w = iab / (iab + 1)
    let t = -(1 + w * x) / (2 + x - w)
    let tdb = db(t)
    let tph = cph(t) * 180 / pi
    meas ac unity when tdb=0 fall=1
    meas ac phase find tph at=unity
    let pm = 180 + phase
    let dc_gain = tdb[0]
    echo "regulation $current source $source: dc gain $&dc_gain dB, unity $&unity Hz, margin $&pm deg"
    if pm < pm_regulation
      let pm_regulation = pm
    end
  end
end

shell sh $ROOT/benches/open_loop.sh follower
source follower.cir
alter rs2 4meg
alter cs2 20p
foreach current -100n 100n
  alter isig dc=$current
  alter @v.xdut.vinj[acmag]=1
  alter @i.xdut.iinj[acmag]=0
  ac dec 20 1 100meg
  set voltage_plot = $curplot
  alter @v.xdut.vinj[acmag]=0
  alter @i.xdut.iinj[acmag]=1
  ac dec 20 1 100meg
  let x = -{$voltage_plot}.v(xdut.fo) / {$voltage_plot}.v(xdut.vg)
  let iab = -i(v.xdut.vinj)
  let w = iab / (iab + 1)
  let t = -(1 + w * x) / (2 + x - w)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac unity when tdb=0 fall=1
  meas ac phase find tph at=unity
  let pm = 180 + phase
  let dc_gain = tdb[0]
  echo "follower $current: dc gain $&dc_gain dB, unity $&unity Hz, margin $&pm deg"
  if pm < pm_follower
    let pm_follower = pm
  end
end

let pm_all = pm_regulation
if pm_follower < pm_all
  let pm_all = pm_follower
end
echo "regulation_phase_margin_deg = $&pm_regulation"
echo "follower_phase_margin_deg = $&pm_follower"
echo "phase_margin_deg = $&pm_all"
.endc
.end
