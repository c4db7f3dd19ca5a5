Design review
=============

The plan was reviewed before circuit work. Concrete cases were worked through it with written calculations and small numerical models of the ideal algorithm, and DR1 to DR10 and the switch finding (SW) were fixed in the plan before the circuits were drawn. A second reading of the plan added R11 and R12, which were fixed in the sequencer and the benches. Each finding is covered by a test or a bench run of this project.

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
     - integrator_ramp at every corner; conveyor_residual; band_swing waits for the model
   * - DR9
     - CI time. A clock entering through an analog source and a bridge makes every edge a breakpoint, 11 to 13 minutes a corner for the channel.
     - loses the 30-minute CI target
     - CLK generated inside the co-simulated sequencer, bridges with set edges; outputs leave the co-simulation 500 ns after their Verilog event so that no analog step is cut back behind the logic
     - CI prints its own run time; the channel bench still takes about 9 minutes a corner, listed as ``channel_runtime`` in ``signoff/pending``
   * - DR10
     - Sequencer current. d_cosim draws no current, so the supply row reads only the analog part; 66 ungated flops draw about 2.4 uA.
     - loses margin, stretch row misreported
     - clock gating of the Johnson counter, SAR and output registers; the flow's power estimate reported beside the row
     - waits for the flow (``sequencer_current`` in ``signoff/pending``)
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
     - conveyor_ac breaks this loop too, at the least and the most signal current, and reports the smaller margin of both loops; shorter mirror stacks and 0.61 pF at the mirror input drain
     - conveyor_ac: ``phase_margin_deg`` (both loops) and project row ``conveyor_follower_stability``
