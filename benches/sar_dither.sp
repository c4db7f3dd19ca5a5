sar adc dither thresholds with the co-simulated sequencer

.include $ROOT/spice/sar_adc.spice

.param vcm={vdd/2} lsb={1.2/256} clk=50n delta={lsb/16} vstart={vcm + 9.8*lsb}
.param measurement={4352*clk} t0={2u + 1.5*clk}

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp_src 0 {vcm + 0.6}
rrefp refp_src vrefp 10
vrefn refn_src 0 {vcm - 0.6}
rrefn refn_src vrefn 10
vcom com_src 0 {vcm}
rcom com_src vcom 1k

* input staircase: one level a sample slot, the same levels in each window
bvin vin_src 0 v = {vstart} + {delta} * (5 * floor(floor((time - {t0} + 56*{clk}) / (128*{clk})) / 34)
+ + min(4, max(0, floor((time - {t0} + 56*{clk}) / (128*{clk}))
+   - 34 * floor(floor((time - {t0} + 56*{clk}) / (128*{clk})) / 34) - 5
+   - 8 * floor((floor((time - {t0} + 56*{clk}) / (128*{clk}))
+   - 34 * floor(floor((time - {t0} + 56*{clk}) / (128*{clk})) / 34) - 5) / 8))))
rvin vin_src vin 1k

* time points on the sequencer's clock edges; the co-simulation cannot step back, and an output
* change inside an analog step makes ngspice retreat behind the logic's time
vmark_step mark_step 0 pulse 0 1 {t0} {8*clk} {8*clk} 0 {16*clk}
vmark1 mark1 0 pulse 0 1 {t0 + 9*clk} {clk/2} {clk/2} 0 {128*clk}
vmark2 mark2 0 pulse 0 1 {t0 + 10*clk} {clk/2} {clk/2} 0 {128*clk}
vmark3 mark3 0 pulse 0 1 {t0 + 11*clk} {clk/2} {clk/2} 0 {128*clk}
vmark4 mark4 0 pulse 0 1 {t0 + 12*clk} {clk/2} {clk/2} 0 {128*clk}
vmark5 mark5 0 pulse 0 1 {t0 + 13*clk} {clk/2} {clk/2} 0 {128*clk}
vmark6 mark6 0 pulse 0 1 {t0 + 14*clk} {clk/2} {clk/2} 0 {128*clk}
vmark7 mark7 0 pulse 0 1 {t0 + 15*clk} {clk/2} {clk/2} 0 {128*clk}
vmark8 mark8 0 pulse 0 1 {t0 + 16*clk} {clk/2} {clk/2} 0 {128*clk}
vmark9 mark9 0 pulse 0 1 {t0 + 17*clk} {clk/2} {clk/2} 0 {128*clk}
vmark10 mark10 0 pulse 0 1 {t0 + 18*clk} {clk/2} {clk/2} 0 {128*clk}
vmark11 mark11 0 pulse 0 1 {t0 + 19*clk} {clk/2} {clk/2} 0 {128*clk}
vmark12 mark12 0 pulse 0 1 {t0 + 20*clk} {clk/2} {clk/2} 0 {128*clk}
vmark13 mark13 0 pulse 0 1 {t0 + 21*clk} {clk/2} {clk/2} 0 {128*clk}
vmark14 mark14 0 pulse 0 1 {t0 + 22*clk} {clk/2} {clk/2} 0 {128*clk}
vmark15 mark15 0 pulse 0 1 {t0 + 23*clk} {clk/2} {clk/2} 0 {128*clk}
vmark16 mark16 0 pulse 0 1 {t0 + 24*clk} {clk/2} {clk/2} 0 {128*clk}
vmark17 mark17 0 pulse 0 1 {t0 + 25*clk} {clk/2} {clk/2} 0 {128*clk}
vmark18 mark18 0 pulse 0 1 {t0 + 26*clk} {clk/2} {clk/2} 0 {128*clk}

* sequencer
vrst rst_n 0 pwl 0 0 1u 0 1.005u {vdd}
vstart start 0 pulse 0 {vdd} 2u 5n 5n 1u {measurement}
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}

.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model sequencer d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/impel_cosim.vvp" "+half_period_ps:25000"]

aseq_in [rst_n start band1 band0 cmp] [d_rst_n d_start d_band1 d_band0 d_cmp] to_digital
aseq [d_rst_n d_start d_band1 d_band0 d_cmp]
+ [d_sel16 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5
+  d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_int_rst d_band_en2 d_band_en1 d_band_en0 d_track
+  d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_d1 d_d0 d_cmp_clk d_dvalid d_done] sequencer
aseq_out [d_track d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_d1 d_d0 d_cmp_clk]
+ [track_o b7_o b6_o b5_o b4_o b3_o b2_o b1_o b0_o d1_o d0_o cmp_clk_o] to_analog
rtrack track_o track 1k
rb7 b7_o b7 1k
rb6 b6_o b6 1k
rb5 b5_o b5 1k
rb4 b4_o b4 1k
rb3 b3_o b3 1k
rb2 b2_o b2 1k
rb1 b1_o b1 1k
rb0 b0_o b0 1k
rd1 d1_o d1 1k
rd0 d0_o d0 1k
rcmp_clk cmp_clk_o cmp_clk 1k

xadc vdd vss vin vrefp vrefn vcom track b7 b6 b5 b4 b3 b2 b1 b0 d1 d0 cmp_clk cmp sar_adc

* output code as a node, read at the end of each conversion
bcode code 0 v = 255 - 128*(v(b7_o) > {vdd/2}) - 64*(v(b6_o) > {vdd/2}) - 32*(v(b5_o) > {vdd/2})
+ - 16*(v(b4_o) > {vdd/2}) - 8*(v(b3_o) > {vdd/2}) - 4*(v(b2_o) > {vdd/2}) - 2*(v(b1_o) > {vdd/2})
+ - (v(b0_o) > {vdd/2})

.control
save v(track) v(code) v(vin_src) v(cmp) v(cmp_clk) v(xadc.top) v(vcom)
let measurements = 9
let conversions = 20 * measurements
let period = 50n
tran 10n 1.98m

let vins = vector(conversions) * 0
let codes = vector(conversions) * 0
let dithers = vector(conversions) * 0
let n = 0
while n lt conversions
  let edge = n + 1
  meas tran tsample when v(track)=0.9 fall=$&edge
  let tend = tsample + 17.5 * period
  meas tran vsample find v(vin_src) at=$&tsample
  meas tran csample find v(code) at=$&tend
  let vins[$&n] = vsample
  let codes[$&n] = floor(csample + 0.5)
  let dithers[$&n] = floor((n - 20 * floor(n / 20)) / 5)
  let n = n + 1
end

* reference code: the lowest d = 0 code, or the next one when its d = 3 edge lies below the staircase
let lowest = 255
let n = 0
while n lt conversions
  if dithers[$&n] = 0
    if codes[$&n] lt lowest
      let lowest = codes[$&n]
    end
  end
  let n = n + 1
end

* edge of code c to c + 1 at dither d: midpoint of the highest input below it and the lowest above
let edges = vector(5) * 0
let found = vector(5) * 0
let reference = lowest
let pass = 0
while pass lt 2
  let k = 0
  while k lt 5
    let d = k
    let c = reference
    if k = 4
      let d = 0
      let c = reference + 1
    end
    let below = -10
    let above = 10
    let n = 0
    while n lt conversions
      if dithers[$&n] = d
        if codes[$&n] le c
          if vins[$&n] gt below
            let below = vins[$&n]
          end
        else
          if vins[$&n] lt above
            let above = vins[$&n]
          end
        end
      end
      let n = n + 1
    end
    let edges[$&k] = (below + above) / 2
    let found[$&k] = (below gt -10) * (above lt 10)
    let k = k + 1
  end
  if found[3] = 0
    let reference = lowest + 1
  end
  let pass = pass + 1
end

let width = edges[4] - edges[0]
let worst = 0
let k = 1
while k lt 4
  let shift = (edges[k - 1] - edges[k]) / width
  echo "shift_$&k = $&shift"
  if abs(shift - 0.25) gt worst
    let worst = abs(shift - 0.25)
  end
  let k = k + 1
end
let lsb_mv = width * 1000
let step_error_lsb = worst
print edges found reference
echo "lsb_mv = $&lsb_mv"
echo "step_error_lsb = $&step_error_lsb"
.endc
.end
