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

vsel8 s8 0 {vdd}
rsel8 s8 sel8 1k
rlow sel0 0 1k

xstring vrefp vrefn vh vl 0 dac_string1
xcore vdd 0 vh vl iba ibb sel0 sel0 sel0 sel0 sel0 sel0 sel0 sel0 sel8 sel0 sel0 sel0 sel0 sel0 sel0 sel0 sel0 tap dac_core
xout vdd 0 tap drv ibo dac_outbuf

rsens drv sa 100
csens sa vcm 20p
rpar sa vcm 4meg

.control
shell sh $ROOT/benches/buffer_loop.sh dac_refbuf refbuf
source refbuf.cir
op
let top = v(xcore.top)
let bottom = v(xcore.bottom)
echo "string 2 ends: top $&top V, bottom $&bottom V"
let pm_worst = 999
foreach buffer xa xb
  alter @v.xcore.{$buffer}.vinj[acmag]=1
  alter @i.xcore.{$buffer}.iinj[acmag]=0
  ac dec 20 10 100meg
  set voltage_plot = $curplot
  alter @v.xcore.{$buffer}.vinj[acmag]=0
  alter @i.xcore.{$buffer}.iinj[acmag]=1
  ac dec 20 10 100meg
  alter @i.xcore.{$buffer}.iinj[acmag]=0
  let x = -{$voltage_plot}.v(xcore.{$buffer}.out) / {$voltage_plot}.v(xcore.{$buffer}.fb)
  let iab = -i(v.xcore.{$buffer}.vinj)
  let w = iab / (iab + 1)
  let t = -(1 + w * x) / (2 + x - w)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac unity when tdb=0 fall=1
  meas ac phase find tph at=unity
  let pm = 180 + phase
  let dc_gain = tdb[0]
  echo "$buffer: dc gain $&dc_gain dB, unity $&unity Hz, margin $&pm deg"
  if pm < pm_worst
    let pm_worst = pm
  end
end
echo "phase_margin_deg = $&pm_worst"
.endc
.end
