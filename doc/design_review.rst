Design review
=============

The plan was reviewed before circuit work. Concrete cases were worked through it with written calculations and small numerical models of the ideal algorithm, and DR1 to DR10 and the switch finding (SW) were fixed in the plan before the circuits were drawn. A second reading of the plan added R11 and R12, which were fixed in the sequencer and the benches. The first whole channel, once it ran at all three corners on the schematic, was reviewed in turn, and its findings FR1 to FR6 were fixed in the circuits and benches. Each finding is covered by a test or a bench run of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Recovery sign. The conveyor draws i/8 out of the summing node, so the integrator rises for current from DRV into SNS. With Qk = C (V(k-1) - Vk) the bench sensor (0.392 uS at 50.3 deg) read -129.7 deg and a resistor 180 deg. Phase is untrimmed.
     - blocks the phase rows
     - Qk = C (Vk - V(k-1)), one sign chain from DRV to the code, written once in ``impel/extract.py``; voltage fundamental on sin(wt) from mid-step 0
     - ``tests/test_extract.py`` (a known phase in each quadrant, swapped quarters, sign and factor of 2); channel bench prints ``reference_phase_deg``, held by the project row ``reference_phase``
   * - DR2
     - Idle DC. The Johnson counter's reset state selects the bottom tap, so DRV sits at VCOM - 0.2 V in reset and idle, 50 nA through 4 Mohm.
     - breaks the DC limit
     - DAC parked on the middle tap in reset, idle and after DONE
     - stimulus bench: ``dc_offset_mv`` is the worst of reset, running and after DONE
   * - DR3
     - Conveyor headroom at slow. At 1.62 V and 0 C a standard pfet common-gate device would need its gate near -0.1 V.
     - blocks every row at slow
     - pfet_01v8_lvt common-gate device in its own n-well tied to SNS, driven by a boost amplifier with an lvt PMOS pair
     - conveyor_ac and channel at slow
   * - DR4
     - DAC buffer input range. At slow the staircase peak is 1.01 V, beyond a native pair with a pfet mirror load.
     - blocks harmonics and DC at slow
     - nfet_01v8_lvt input pairs of about 120 um2 a device
     - stimulus bench at slow; refbuf_ac at both input levels
   * - DR5
     - Receive-path lag and residual. A large ungated mirror puts a pole near 50 kHz, 1.4 to 2.8 deg of lag at 2.4 kHz; a small one lets a 3-sigma die clip.
     - loses phase_error_typ or clips
     - lvt NMOS mirror with gate-buffering follower; lag at most 0.5 deg, residual at most 0.8 nA at 3 sigma
     - conveyor_dc: project rows ``conveyor_residual`` (16-sample mismatch run) and ``conveyor_lag``
   * - DR6
     - Noise. The output side at 37.5 nA gives 123 pA of shot noise at the input against 80 pA booked; the integrator op-amp gives 255 pA in band 0.
     - blocks noise
     - output side in strong inversion, integrator op-amp about 60 nV/rtHz, budget re-split to 150 pA
     - noise bench runs .noise in all four bands and prints the worst
   * - DR7
     - Quantization. Dither by early reset release depends on the signal and does not spread over an LSB; one run can sit at -1.28 % uncalibrated.
     - loses mag_error_typ margin
     - CDAC dither capacitors Cu/2 and Cu/4 stepped once a window, release fixed one step before V0, reference resistor 1.5 to 2 Mohm
     - ``test_dithered_windows_average``; channel bench at typical
   * - DR8
     - Swing. Early release, the low MIM corner and the electrode's DC push band bottoms to the ADC's full scale.
     - clips at band bottoms
     - integrator and ADC span VCOM plus and minus 0.6 V, string 1 in the ratio 4:4:4, DC into the integrator at most 1.0 nA
     - integrator_ramp at every corner; conveyor_residual; the model carries each corner's band capacitance, residual and integrator limits, and prints ``band_swing_min_v`` (locked row ``band_swing``)
   * - DR9
     - CI time. A clock entering through an analog source and a bridge makes every edge a breakpoint, 11 to 13 minutes a corner for the channel.
     - loses the 30-minute CI target
     - CLK generated inside the co-simulated sequencer, bridges with set edges; outputs leave the co-simulation 500 ns after their Verilog event so that no analog step is cut back behind the logic
     - CI prints its own run time (2887 s on 8 cores for the clean-clone run of commit 2a123ff); the channel bench runs its two rigs as two decks side by side and still takes more than 5 minutes a corner, listed as ``channel_runtime`` in ``signoff/pending``
   * - DR10
     - Sequencer current. d_cosim draws no current, so the supply row reads only the analog part; 66 ungated flops draw about 2.4 uA.
     - loses margin, stretch row misreported
     - clock gating of the Johnson counter, SAR and output registers; the flow's power estimate reported beside the row
     - flow bench prints ``sequencer_ua`` from a gate-level simulation of one measurement; the goal ``channel_and_sequencer_ua`` holds it with the analog current to 20 uA
   * - SW
     - Transmission gates that pass levels near VCOM at 1.62 V and 0 C leave a high-resistance gap near 0.8 V with standard-threshold devices.
     - blocks harmonics at slow
     - DAC tap switches, CDAC sampling switch and integrator switches are lvt gates
     - stimulus and channel benches at slow
   * - R11
     - Dither held constant through a window moves no charge. With D wired to the dither bottom plates from tracking through conversion, the four windows repeat one set of thresholds, and the quantization error at 2.4 kHz reaches about 2.8 % for the sensor.
     - loses mag_error_typ on some sensors
     - D is 00 while tracking, takes the window's value after the sampling switch opens and holds until the conversion ends
     - sar_dither bench on transistors: project row ``sar_dither_step``; ``test_dithered_windows_average``
   * - R12
     - The conveyor's mirror and follower form a second loop. A 3 pF mirror gate behind a 10 uS follower can leave about 13 deg of margin while every other row passes. The first conveyor showed 21 to 25 deg on this loop.
     - ringing hidden by the integrator
     - conveyor_ac breaks this loop too, at the least and the most signal current; shorter mirror stacks and 0.61 pF at the follower's gate
     - conveyor_ac: ``follower_phase_margin_deg``, held by the project row ``conveyor_follower_stability``
   * - FR1
     - Conveyor residual at slow. The mirror's input stack (node X) sat at 0.204 V and its output stack's drain (OC) at 0.273 V, so the input stack left saturation and the follower loop's gain fell from 43 dB to 21 dB. A slow die at 3 sigma reached about 1.2 nA, and the 16-sample run at slow read 0.90 nA against 0.8 nA.
     - clips band 0 at slow
     - eight copies of the output cascode in the input branch, and a short, wide follower that keeps them saturated; X and OC now lie within 5 mV at every corner
     - conveyor_dc prints ``x_v``, ``oc_v`` and ``drain_difference_mv``; project row ``conveyor_residual`` over the 16-sample run at tt, slow and fast; ``conveyor_follower_stability``
   * - FR2
     - Electrode DC followed the corner. SNS - VCOM was +0.58, +2.57 and -1.43 mV at tt, slow and fast, from the boost amplifier's 40 dB while its output moved from 0.23 to 0.70 V, and no run looked at mismatch away from tt.
     - thins dc_offset
     - telescopic boost amplifier (PMOS cascodes on VCOM, lvt NMOS load cascodes) and a wider common-gate device; SNS - VCOM is now within 0.25 mV at every corner
     - conveyor_dc prints ``sns_offset_mv``; project row ``dc_offset_extremes`` (16 samples at slow and fast) beside the locked ``dc_offset``; ``conveyor_stability``
   * - FR3
     - The noise bench drove the output buffer from VCOM through 10 kohm, so VCOM noise cancelled across the sensor and the DAC's own noise was absent.
     - the figure was not what the row claims
     - the output buffer is driven by the DAC parked on the middle tap, with VCOM and the references through their bench source impedances; the buffer's reference now runs at 100 nA with a sink ratio of 8, which lowered the drive path's noise
     - noise bench prints ``drive_rms_pa`` beside ``in_rms_pa`` (locked row ``noise``)
   * - FR4
     - Harmonics set by the output buffer's weak-inversion input pair. At the 55 mV errors of the zero crossings the pair gave 82 % of its linear current at slow, and HD3 was -47.1, -45.3 and -48.6 dBc at tt, slow and fast, with mismatch at slow reaching -44.4 dBc.
     - thins harmonics
     - lvt input pair degenerated by 0.49 Mohm of res_high_po a side on a 100 nA tail, stacked load mirror for offset, 0.8 uA output sink for margin; the closed-loop bandwidth stays within 15 to 30 kHz, so the electrode current stays free of step spikes
     - locked rows ``harmonics`` and ``harmonics_mismatch``; project row ``harmonics_mismatch_extremes`` (16 samples at slow and fast)
   * - FR5
     - Loops opened by editing the cell netlist by device name (XM2, XMPG, XMPF, XMN1), which an extraction renames, so the reference buffers' stability could not be shown on the drawn core. conveyor_ac also printed the follower loop's margin under the regulation loop's name.
     - stability unshown on the drawn core; a row mislabelled
     - every loop closes one level up through ports of its leaf: FB of the reference and output buffers, G and GC and FO and VG of the conveyor, INA of the integrator; the reference buffer is a drawn leaf placed twice in the core, which closes each loop with a wire; the netlist-editing script is gone
     - refbuf_ac on the extracted reference buffer (``signoff/dac_refbuf.toml`` and ``refbuf_stability``); outbuf_ac, integrator_ac; conveyor_ac prints ``phase_margin_deg`` for the regulation loop and ``follower_phase_margin_deg`` apart
   * - FR6
     - Supply current not repeatable. The ADC drew 42.7 uA from power-up until its first conversion about 130 us later, because the comparator's NOR latch holds its state through precharge and the operating point left it between the rails. The channel's figure moved from 8.20 to 8.52 uA when only the deck changed.
     - supply row and stretch row misjudged
     - the latch has a third input, buffered from TRACK, that clears it while the ADC tracks and in reset; the other state-holding nodes (CDAC plates, integrator, DAC tap) are set by TRACK, INT_RST and the parked tap in reset
     - channel bench prints ``idd_bias_ua``, ``idd_dac_ua``, ``idd_conveyor_ua``, ``idd_integrator_ua``, ``idd_adc_ua`` and ``idd_references_ua``; two decks that differ only in their saved nodes gave 7.0847 uA each at tt (design notes)

The signed-off channel and the plan for the on-chip clock were reviewed in turn. Their findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The output buffer's closed-loop bandwidth leaves 15 to 30 kHz at two crossings (13.5 to 20.0 kHz at fast_hot_low, 24.1 to 33.4 kHz at slow_cold_passives), and no row held it.
     - thins the phase margin of the measurement at the crossings
     - the whole channel bench is run at both crossings and recorded, with the buffer's bandwidth beside it; 0.42 % and 0.78 deg at slow_cold_passives, 0.99 % and 1.06 deg at fast_hot_low
     - ``make crossings`` (``doc/crossings.rst``, "Channel where the output buffer leaves its band"); outbuf_ac prints ``bandwidth_khz`` and ``bandwidth_max_khz`` at every corner
   * - SR2
     - START reached the edge detector after one flop, so a metastable flop could start a measurement without clearing the Johnson counter and the period count once START comes from the reader, asynchronous to the oscillator.
     - a measurement that ends at once with wrong codes
     - two flops ahead of the edge detector; START is documented as asynchronous
     - ``benches/sequencer_tb.sv``: 16 START pulses at phases from a fixed-seed generator, each checking that the counter, period count and phase are cleared (locked row ``logic_bench``)
   * - SR3
     - The datasheet drew IBIAS out of the pin and omitted the electrode voltage's 9.5 deg lag behind step 0 at 2.4 kHz.
     - unbiased channel; lag read as phase error
     - datasheet corrected
     - bench ``channel``: feeds IBIAS, divides by DRV - SNS
   * - LR2
     - A trim of plus and minus 20 % cannot reach 1.2288 MHz at the locked corners, where the untrimmed frequency is 0.79 and 1.28 of typical. A trim linear in R, C or current cannot give a span of 1.8 in steps of at most 1.2 %.
     - breaks the trim-range row
     - the threshold is taken from 64 taps of a divider (geometric steps of about 1.05 %, 5 % longer from tap 32 down, span 1.95) through a six-level switch tree that carries no DC current
     - trim search (``impel/trim.py``, bench ``clock_trim`` in ``signoff/clock_osc.toml``): rows ``trim_error``, ``trim_step`` (tt) and ``trim_step_corners`` (slow, fast), ``trim_span`` and ``trim_end_distance`` at tt, slow and fast
   * - LR3
     - res_high_po moves R C by 3.7 % between 0 and 70 C, over a 3 % drift row.
     - breaks the drift row as planned
     - the frequency is set by the resistance below the selected tap and the timing capacitor only, so the supply cancels; the drift row is 5 % and every measurement reports its own count
     - bench ``clock_osc`` at corners cold_low, cold_high, hot_low and hot_high; rows ``osc_frequency_ends_least`` and ``osc_frequency_ends_greatest`` and the goal ``osc_drift_pct``

The first landing of the on-chip clock was reviewed on its oscillator, its benches, the clock front and the layout script. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - The trim search counted edges that the solver made. One 0.8 ns step crossed the comparator, the latch, the capacitor's reset and the set input falling again, left the latch half flipped, and the runt that followed read as a cycle, so trim_step read 28.5 %.
     - the trim rows judged the solver, not the circuit
     - every decision is simulated with steps of 0.1 ns or less inside breakpoint windows that a coarse pass places and a fine pass checks (``impel/resolve.py``), each from 6 ns before the set pulse starts, through the latch, OSC's edge and the reset; each code runs from a settled operating point, and a code with a phase shorter than a quarter of its period fails the bench
     - bench ``clock_trim`` at tt, slow and fast, rows ``trim_step``, ``trim_step_corners``, ``trim_error``, ``trim_span``, ``trim_end_distance`` and ``trim_shortest_phase`` (at least 40 % of the period)
   * - CR2
     - The co-simulation decks put the same oscillator into steps of 20 ns and 0.5 us, so each runt reached the sequencer as a clock edge or was lost.
     - the clock-mode figures came from solver artefacts
     - the oscillator-to-sequencer hand-off is judged with resolved edges and the runt check; the whole channel runs from a clean clock at the frequency that the oscillator bench measured, and the sequencer's count is checked against it. The clock bridge has one threshold, because a bridge with a band between its thresholds gave the sequencer two rising edges per clock.
     - bench ``clock_steps`` (rows ``steps_clock_ratio`` and ``steps_shortest_phase``); ``make measure-clock`` (``impel/channel.py --count``, ``impel/count.py``), run at commit 2de638d: both sequencers counted 2417 against 2417.3 (datasheet, "On-chip clock")
   * - CR3
     - The set pulse outlasted the latch's flip by about 0.4 ns at tt, because the reset started from the raw qb through a NOR with a high threshold.
     - an extra short cycle when the latch falls back
     - each reset is taken from its own latch output through a delay whose slow edges start the reset and whose fast edges end it; this also resets both capacitors in the state q = qb = 0, which locked the drawn oscillator at power-up. A cascode on the charge mirror halves the mirror's part of the supply drift.
     - bench ``clock_osc`` prints the set pulse's margin over the flip (row ``osc_set_margin``, at least 1 ns at tt, slow and fast) and both comparators' decision delays; bench ``clock_startup`` starts from the supply ramp; goal ``osc_drift_pct``
   * - CR4
     - The threshold node settles with a time constant of about 1.5 us, and the trim search measured 2 us after each code change, so steps read 1.20 to 1.39 % where the tree changes several bits.
     - the step row misjudged near its limit
     - each code starts from a settled operating point; the settling at the largest tree change (31 to 32) is printed
     - bench ``clock_trim`` prints ``settle_us``; goal ``trim_agreement_pct`` holds code 32 of the trim search within 0.1 % of the fixed-code bench at tt
   * - CR5
     - The layout script was a channel router, and 18 fF of wiring on each timing capacitor ran the extraction at 0.909 MHz with a 41.8 ns decision.
     - the drawn oscillator missed its rows
     - a hand-placed script, with the timing capacitors under their switches and the comparators mirrored; the capacitors are sized against the extracted wiring
     - ``signoff/clock_osc.toml`` on the extraction (drc, lvs, pex and every row)
   * - CR6
     - ``.ci/run`` took 1945 s, with the trim search at all seven corners of its configuration.
     - every landing waits on it
     - configurations run side by side, the channel's at normal priority and the others under nice 19 with four jobs each, and four workers a corner in the oscillator's benches; each bench runs only at the corners its rows name; the fine windows cover the regenerative part of each decision only; the channel bench runs its sensor's and reference's rigs as two decks side by side, and the stimulus deck solves with KLU (design notes "Channel bench time", "Stimulus bench time")
     - ``.ci/run`` prints its time
