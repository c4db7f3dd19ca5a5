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

* each loop broken between its ports by a series and a shunt probe
xdut vdd 0 vcom sns iout ib g gc fo vg conveyor
vreg gc g dc 0 ac 0
ireg 0 gc dc 0 ac 0
vfol vg fo dc 0 ac 0
ifol 0 vg dc 0 ac 0

.control
let pm_regulation = 999
let pm_follower = 999

* Tian's method: voltage injection, then current injection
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
    alter @vreg[acmag]=1
    alter @ireg[acmag]=0
    ac dec 20 1 100meg
    set voltage_plot = $curplot
    alter @vreg[acmag]=0
    alter @ireg[acmag]=1
    ac dec 20 1 100meg
    alter @ireg[acmag]=0
    let x = -{$voltage_plot}.v(g) / {$voltage_plot}.v(gc)
    let iab = -i(vreg)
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

alter rs2 4meg
alter cs2 20p
foreach current -100n 100n
  alter isig dc=$current
  alter @vfol[acmag]=1
  alter @ifol[acmag]=0
  ac dec 20 1 100meg
  set voltage_plot = $curplot
  alter @vfol[acmag]=0
  alter @ifol[acmag]=1
  ac dec 20 1 100meg
  alter @ifol[acmag]=0
  let x = -{$voltage_plot}.v(fo) / {$voltage_plot}.v(vg)
  let iab = -i(vfol)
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

echo "regulation_phase_margin_deg = $&pm_regulation"
echo "follower_phase_margin_deg = $&pm_follower"

* the follower has its own row, so phase_margin_deg is the regulation loop alone
echo "phase_margin_deg = $&pm_regulation"
.endc
.end
