DAC reference buffers, loop gain at the FB port on a string-2 equivalent

vdd vdd 0 {vdd}
vhs vhs 0 {vdd/2+0.2}
vls vls 0 {vdd/2-0.2}
rhs vhs vh 100k
rls vls vl 100k

iba iba 0 100n
rba iba 0 1g
ibb ibb 0 100n
rbb ibb 0 1g

* xa holds the top of string 2 at vcom + 0.2 V, xb the bottom at vcom - 0.2 V
xa vdd 0 vh top iba fba dac_refbuf
xb vdd 0 vl bottom ibb fbb dac_refbuf

* each loop opened at its FB port by a series and a shunt source (Tian)
vinja fba top dc 0 ac 0
iinja 0 fba dc 0 ac 0
vinjb fbb bottom dc 0 ac 0
iinjb 0 fbb dc 0 ac 0

* string 2 as eight kit segments of 25 units, off switch junctions at each joint
xs1 bottom n1 0 sky130_fd_pr__res_high_po W=0.69 L=237.5 mult=1
xs2 n1 n2 0 sky130_fd_pr__res_high_po W=0.69 L=237.5 mult=1
xs3 n2 n3 0 sky130_fd_pr__res_high_po W=0.69 L=237.5 mult=1
xs4 n3 n4 0 sky130_fd_pr__res_high_po W=0.69 L=237.5 mult=1
xs5 n4 n5 0 sky130_fd_pr__res_high_po W=0.69 L=237.5 mult=1
xs6 n5 n6 0 sky130_fd_pr__res_high_po W=0.69 L=237.5 mult=1
xs7 n6 n7 0 sky130_fd_pr__res_high_po W=0.69 L=237.5 mult=1
xs8 n7 top 0 sky130_fd_pr__res_high_po W=0.69 L=237.5 mult=1
cj1 n1 0 6f
cj2 n2 0 6f
cj3 n3 0 6f
cj4 n4 0 6f
cj5 n5 0 6f
cj6 n6 0 6f
cj7 n7 0 6f

* a selected end tap: switch resistance, the tap line and the output buffer input
rsel top tap 20k
ctap tap 0 0.3p

.control
op
let top_v = v(top)
let bottom_v = v(bottom)
echo "string 2 ends: top $&top_v V, bottom $&bottom_v V"
set pm_worst = 999

foreach index 1 2
  if $index = 1
    set buffer = a
    set end = top
  else
    set buffer = b
    set end = bottom
  end

  alter @vinj{$buffer}[acmag]=1
  alter @iinj{$buffer}[acmag]=0
  ac dec 20 10 100meg
  let x = -v({$end}) / v(fb{$buffer})
  set voltage_plot = $curplot
  alter @vinj{$buffer}[acmag]=0
  alter @iinj{$buffer}[acmag]=1
  ac dec 20 10 100meg
  alter @iinj{$buffer}[acmag]=0
  let iab = -i(vinj{$buffer})
  let w = iab / (iab + 1)
  let t = -(1 + w * {$voltage_plot}.x) / (2 + {$voltage_plot}.x - w)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac unity when tdb=0 fall=1
  meas ac phase find tph at=unity
  let pm = 180 + phase
  let dc_gain = tdb[0]
  echo "x$buffer ($end): dc gain $&dc_gain dB, unity $&unity Hz, margin $&pm deg"
  if pm < $pm_worst
    set pm_worst = $&pm
  end
end

echo "phase_margin_deg = $pm_worst"
.endc
.end
