SAR ADC dither steps, co-simulated with the sequencer

.include $ROOT/spice/sar_adc.spice

* half the channel's clock period keeps the run short; the comparator still has about
* 200 ns between its clock and the read
.param vcm={vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp_src 0 {vcm + 0.6}
rrefp refp_src vrefp 100
vrefn refn_src 0 {vcm - 0.6}
rrefn refn_src vrefn 100
vcom com_src 0 {vcm}
rcom com_src vcom 100
vin vin_src 0 {vcm + 0.012}
rvin vin_src vin 1k

vrst rst_n 0 pwl 0 0 1u 0 1.02u {vdd}
vstart start 0 pwl 0 0 2u 0 2.02u {vdd} 3u {vdd} 3.02u 0
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}

.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* outputs leave 200 ns after their Verilog event, the largest time step, so d_cosim never
* cuts a step back behind the Verilog time
.model sequencer d_cosim delay=200n simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/impel_cosim.vvp" "+half_period_ps:203450" "+output_delay_ps:200000"]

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

.control
save v(track) v(cmp_clk) v(xadc.top)
tran 10n 1.76m 0 200n

* Each conversion: the top-plate step when D is applied, and the step of the first decision,
* which moves the top plate by 64 LSB either way (MSB resolved, next bit tried). Both are
* read just before a comparator clock, away from its kickback. A step of the top plate moves
* every code transition by the same amount.
let shifts = vector(4) * 0
let lsb_steps = vector(4) * 0
let n = 0
while n lt 20
  let edge = n + 1
  let first = 8 * n + 1
  let second = 8 * n + 2
  meas tran t_track when v(track)=0.9 fall=$&edge
  meas tran t_first when v(cmp_clk)=0.9 rise=$&first
  meas tran t_second when v(cmp_clk)=0.9 rise=$&second
  let t_open = t_track + 0.5 * 406.9e-9
  let t_dither = t_first - 20e-9
  let t_decided = t_second - 20e-9
  meas tran top_open find v(xadc.top) at=$&t_open
  meas tran top_dither find v(xadc.top) at=$&t_dither
  meas tran top_decided find v(xadc.top) at=$&t_decided
  let window = floor(n / 5)
  let shifts[$&window] = shifts[$&window] + (top_dither - top_open) / 5
  let lsb_steps[$&window] = lsb_steps[$&window] + abs(top_decided - top_dither) / 64 / 5
  let n = n + 1
end

let worst = 0
let w = 0
while w lt 4
  let shift_lsb = shifts[$&w] / lsb_steps[$&w]
  echo "shift_$&w = $&shift_lsb"
  if abs(shift_lsb - w / 4) gt worst
    let worst = abs(shift_lsb - w / 4)
  end
  let w = w + 1
end
let lsb_mv = 1000 * mean(lsb_steps)
let step_error_lsb = worst
echo "lsb_mv = $&lsb_mv"
echo "step_error_lsb = $&step_error_lsb"
.endc
.end
