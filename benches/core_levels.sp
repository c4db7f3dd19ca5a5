DAC core levels: each of the 17 taps of string 2 selected in turn, settled

vdd vdd 0 {vdd}
* string 1 taps through about its own Thevenin resistance
vhs vhs 0 {vdd/2+0.2}
rhs vhs vh 680k
vls vls 0 {vdd/2-0.2}
rls vls vl 680k
iba iba 0 100n
rba iba 0 1g
ibb ibb 0 100n
rbb ibb 0 1g

* one-hot tap select through the sequencer's source impedance
.param tap = 8
vs0 d0 0 {vdd*(1-min(abs(tap-0),1))}
rs0 d0 s0 1k
vs1 d1 0 {vdd*(1-min(abs(tap-1),1))}
rs1 d1 s1 1k
vs2 d2 0 {vdd*(1-min(abs(tap-2),1))}
rs2 d2 s2 1k
vs3 d3 0 {vdd*(1-min(abs(tap-3),1))}
rs3 d3 s3 1k
vs4 d4 0 {vdd*(1-min(abs(tap-4),1))}
rs4 d4 s4 1k
vs5 d5 0 {vdd*(1-min(abs(tap-5),1))}
rs5 d5 s5 1k
vs6 d6 0 {vdd*(1-min(abs(tap-6),1))}
rs6 d6 s6 1k
vs7 d7 0 {vdd*(1-min(abs(tap-7),1))}
rs7 d7 s7 1k
vs8 d8 0 {vdd*(1-min(abs(tap-8),1))}
rs8 d8 s8 1k
vs9 d9 0 {vdd*(1-min(abs(tap-9),1))}
rs9 d9 s9 1k
vs10 d10 0 {vdd*(1-min(abs(tap-10),1))}
rs10 d10 s10 1k
vs11 d11 0 {vdd*(1-min(abs(tap-11),1))}
rs11 d11 s11 1k
vs12 d12 0 {vdd*(1-min(abs(tap-12),1))}
rs12 d12 s12 1k
vs13 d13 0 {vdd*(1-min(abs(tap-13),1))}
rs13 d13 s13 1k
vs14 d14 0 {vdd*(1-min(abs(tap-14),1))}
rs14 d14 s14 1k
vs15 d15 0 {vdd*(1-min(abs(tap-15),1))}
rs15 d15 s15 1k
vs16 d16 0 {vdd*(1-min(abs(tap-16),1))}
rs16 d16 s16 1k

xcore vdd 0 vh vl iba ibb s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 out dac_core
* output buffer input and its tap line
cout out 0 0.3p

.control
* designed tap nodes out of 200 units
let node = vector(17)
compose node values 0 2 8 17 29 44 62 80 100 120 138 156 171 183 192 198 200
let level = vector(17)
let index = 0
while index < 17
  alterparam tap = $&index
  reset
  op
  let level[index] = v(out)
  let index = index + 1
end

let fraction = node / 200
let ideal = (v(vhs) - v(vls)) * fraction + v(vls)
let line = level[0] + (level[16] - level[0]) * fraction
let bent = abs(level - line) * 1000
let raw = abs(level - ideal) * 1000
let level_error = vecmax(bent)
let raw_error = vecmax(raw)
print level
echo "level_error_mv = $&level_error"
echo "level_raw_error_mv = $&raw_error"
.endc
.end
