DAC reference buffers, loop gain on string 2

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

* middle tap, as in reset and idle
vsel8 s8 0 {vdd}
rsel8 s8 sel8 1k
rlow low 0 1k

xstring vrefp vrefn vh vl 0 dac_string1
xcore vdd 0 vh vl iba ibb low low low low low low low low sel8 low low low low low low low low tap dac_core
xout vdd 0 tap drv drv ibo dac_outbuf

rsens drv sa 100
csens sa vcm 20p
rpar sa vcm 4meg

.control
shell sh $ROOT/benches/open_loop.sh refbuf
source refbuf.cir
op
let top = v(xcore.top)
let bottom = v(xcore.bottom)
echo "string 2 ends: top $&top V, bottom $&bottom V"
set pm_worst = 999

* xa holds the top of string 2 at vcom + 0.2 V, xb the bottom at vcom - 0.2 V
foreach index 1 2
  if $index = 1
    set buffer = xa
    set end = top
  else
    set buffer = xb
    set end = bottom
  end

  * Tian's method at the gate of M2
  alter @v.xcore.{$buffer}.vinj[acmag]=1
  alter @i.xcore.{$buffer}.iinj[acmag]=0
  ac dec 20 10 100meg
  let x = -v(xcore.{$end}) / v(xcore.{$buffer}.fb)
  set voltage_plot = $curplot
  alter @v.xcore.{$buffer}.vinj[acmag]=0
  alter @i.xcore.{$buffer}.iinj[acmag]=1
  ac dec 20 10 100meg
  alter @i.xcore.{$buffer}.iinj[acmag]=0
  let iab = -i(v.xcore.{$buffer}.vinj)
  let w = iab / (iab + 1)
  let t = -(1 + w * {$voltage_plot}.x) / (2 + {$voltage_plot}.x - w)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac unity when tdb=0 fall=1
  meas ac phase find tph at=unity
  let pm = 180 + phase
  let dc_gain = tdb[0]
  echo "$buffer ($end): dc gain $&dc_gain dB, unity $&unity Hz, margin $&pm deg"
  if pm < $pm_worst
    set pm_worst = $&pm
  end
end

echo "phase_margin_deg = $pm_worst"
.endc
.end
