DAC output buffer, loop gain on the sensor and on a resistor

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrp vrp 0 {vdd/2+0.6}
vrn vrn 0 {vdd/2-0.6}
rrp vrp vrefp 100
rrn vrn vrefn 100

iba iba 0 100n
rba iba 0 1g
ibb ibb 0 100n
rbb ibb 0 1g
ibo ibo 0 100n
rbo ibo 0 1g

* staircase top or bottom tap
vtop s16 0 {vdd}
rtop s16 sel16 1k
vbottom s0 0 0
rbottom s0 sel0 1k
rlow low 0 1k

xstring vrefp vrefn vh vl 0 dac_string1
xcore vdd 0 vh vl iba ibb sel16 low low low low low low low low low low low low low low low sel0 tap dac_core
xdut vdd 0 tap fb drv ibo dac_outbuf

* loop broken at the feedback port, series and shunt probes for Tian's method
vinj fb drv dc 0 ac 0
iinj 0 fb dc 0 ac 0

* sensor to vcom, or the resistor when csens is left out
rsens drv sa 100
csens sa vcm 20p
rpar sa vcm 4meg

.control
op
let supply = v(vdd)
set supply = $&supply
set pm_worst = 999
set bw_low = 1e9
set bw_high = 0

foreach tap 16 0
  if $tap = 16
    alter vtop dc = $supply
    alter vbottom dc = 0
  else
    alter vtop dc = 0
    alter vbottom dc = $supply
  end
  foreach index 1 2
    if $index = 1
      set load = sensor
      alter rpar 4meg
      alter csens 20p
    else
      set load = resistor
      alter rpar 1.8meg
      alter csens 1e-18
    end

    alter vinj acmag=1
    alter iinj acmag=0
    ac dec 20 10 100meg
    let x = -v(drv) / v(fb)
    set voltage_plot = $curplot
    alter vinj acmag=0
    alter iinj acmag=1
    ac dec 20 10 100meg
    alter iinj acmag=0
    let iab = -i(vinj)
    let w = iab / (iab + 1)
    let t = -(1 + w * {$voltage_plot}.x) / (2 + {$voltage_plot}.x - w)
    let tdb = db(t)
    let tph = cph(t) * 180 / pi
    meas ac unity when tdb=0 fall=1
    meas ac phase find tph at=unity
    let pm = 180 + phase

    * unity feedback, so the closed loop is t / (1 + t)
    let closed = db(t / (1 + t))
    meas ac bandwidth when closed=-3 fall=1
    echo "tap $tap, $load: unity $&unity Hz, margin $&pm deg, closed-loop bandwidth $&bandwidth Hz"
    if pm < $pm_worst
      set pm_worst = $&pm
    end
    let bandwidth_khz = bandwidth / 1000
    if bandwidth_khz < $bw_low
      set bw_low = $&bandwidth_khz
    end
    if bandwidth_khz > $bw_high
      set bw_high = $&bandwidth_khz
    end
  end
end

echo "phase_margin_deg = $pm_worst"
echo "bandwidth_khz = $bw_low"
echo "bandwidth_max_khz = $bw_high"
.endc
.end
