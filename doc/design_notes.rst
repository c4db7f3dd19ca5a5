Design notes
============

Failures met while designing the channel, each with its cause and fix. Figures are from ``signoff sim`` runs of the named bench on the schematic.

DAC and bias
------------

Bias current pushed the wrong way
   The first DAC bench read 8.7 uA of supply current because its bench source pushed current into IB instead of drawing it out. The bench source now runs from IB to ground, as impel_bias does.

Mirror ratios set by width
   Ratios set by device width (W 1 um against W 4 um) gave 36 nA where 25 nA was meant, from narrow-width effects. Every ratio is now set by equal fingers.

String 2 stuck at 0.749 V under signoff
   signoff runs ngspice with ngbehavior=hsa, which treats nf differently from a plain ngspice run, and the reference buffer's sink fell to 0.35 uA, below the string's 0.4 uA. The sink was resized under hsa to 22 fingers. Scratch decks must set hsa too.

No model at L = 40 um
   The nfet models stop at L = 20 um, and ngspice reported that it could not find a valid model name. The bias branches are now a W 8/L 1 device stacked on a W 2/L 20 device with the gates tied, which also holds the current flat from 0.4 V to VDD.

Output buffer offset
   The first output buffer showed 1.33 mV sigma of offset, from a small pair and a high-gm lvt mirror. A 240 um2 pair and a W 1.5/L 20 mirror brought it to 0.95 mV (16 seeds at tt).

Output buffer bandwidth with the sensor
   At fast the sensor's 20 pF pole peaked the output buffer beyond 30 kHz. The Miller capacitor is now 60 um by 60 um, and the closed-loop bandwidth stays within 17 to 28 kHz over corners and loads (outbuf_ac).

Output buffer harmonics from its input pair
   The stimulus bench read HD3 -45.3 dBc at slow (-47.1 at tt, -48.6 at fast). The buffer smooths each 13 us step over several microseconds, so its pair carries up to 55 mV of differential input at the zero crossings. With the loop opened at FB at slow, the 240 um2 lvt pair on a 50 nA tail delivered 3.95 nA at 5 mV but only 35.4 nA at 55 mV, 82 % of the linear current (54 % in incremental transconductance), and the buffer alone on an exact 17-level staircase gave HD3 -46.0 dBc at slow, so the compression was the buffer's. Each pair device now has 0.49 Mohm of res_high_po in its source (two 250 um units) on a 100 nA tail, so gm R is about 0.7 and the small-signal transconductance stays near 0.76 uS. At 55 mV the pair delivers 97 % of the linear current. The stimulus bench now reads a worst harmonic of -52.9, -53.3 and -52.9 dBc at tt, slow and fast (HD3 in each, the level of the string's own quantization), and -51.4 and -51.8 dBc over 16 samples at tt and at slow.

Even harmonic set by the tail
   With the pair made linear, HD2 became the largest harmonic of the buffer alone (-53.5 dBc at slow). The tail node follows the input from 0.18 to 0.51 V at slow, and the tail current moves by 5 % over that swing, which changes the bandwidth with the level. An ideal tail gave -57.6 dBc, so about half of HD2 comes from the tail's output conductance. It stays as it is, 3 dB inside the -50 dBc aim.

Offset of the degenerated pair
   Degeneration divides the pair's transconductance but not its own offset, so the load mirror's share grows. With one W 1.5/L 20 device a side at 50 nA, the buffer alone showed 1.58 mV sigma (16 samples at tt), against 1.28 mV for the previous buffer on the same samples. Each mirror side is now two such devices in series, and the second stage has 8 fingers to keep its ratio to the stacked load, which gave 1.03 mV sigma at tt and 1.13 mV at slow.

Output buffer margin with the stacked mirror
   The stacked mirror adds a pole, and with the 0.6 uA sink the margin on the sensor fell to 48 deg at fast (outbuf_ac). The sink is now 0.8 uA (32 fingers), which gave 54.8 to 64.9 deg over corners, and a Miller capacitor of 63 um by 63 um holds the closed-loop bandwidth at 15.3 to 29.7 kHz over corners and both loads. Degeneration widens that spread, because the gain of the pair now follows the res_high_po corner, so the range has little margin at either end.

Bias noise through the output sink
   Once the noise bench drove the buffer from the DAC, the largest part of the drive path's noise was the buffer's own NMOS reference: a 25 nA diode copied 32 times into the sink, whose current noise reaches DRV through the buffer's output impedance. The reference and its PMOS feed now run at 100 nA (4 fingers each), 8 times below the sink, and the drive path's share at slow and 70 C fell from 59.3 to 42.6 pA (noise bench).

SAR ADC and sequencer
---------------------

Comparator kickback on the floating top plate
   The first channel run returned codes tens of LSB away from the sampled integrator output. The StrongARM's 16 um2 input device couples its source swing into the floating top plate (about 45 mV at evaluation), while the other input sat on the stiff bench VCOM, so every decision was biased. The CDAC now carries a reference plate of the same 2.8 pF that samples VCOM through a copy of the sampling switch, and the comparator compares the top plate with it, so the kick is common mode. A standalone conversion at tt (VIN from 0.80 to 1.10 V, the channel's clock and co-simulation settings) then read within 0.5 LSB of the ideal code.

Comparator decisions lost in the time step
   With the first StrongARM (a W 4 um tail) the latch regenerated in tens of picoseconds, while the solver crossed the clock edge in steps of 1 to 2 ns, so the decision came out of the integration error rather than the inputs (wrong first decisions with 75 mV of input at tt). A tighter truncation tolerance did not help. The tail is now W 0.42 um, L 4 um and each latch output carries a 50 fF MIM capacitor, so a decision takes tens of nanoseconds, which the solver follows and which still fits the 300 ns that the SAR leaves before it reads the comparator. The weaker tail also lowers the kickback.

Dither bench resolution
   The first dither bench searched each code transition with an input staircase of 1/16 LSB on a 20 MHz sequencer clock. Its figures were quantised to about 1/15 LSB, it needed 10 ns time steps and 5 minutes a corner, and the slower comparator no longer fits a 50 ns clock. The bench now reads the top-plate step when D is applied and the 64 LSB step of the first decision, both just before a comparator clock, and divides one by the other, at half the channel's clock period. It takes 30 s a corner.

Switch length below the lvt PMOS bin
   A 0.15 um pfet_01v8_lvt has no model. The sampling switches use L 0.35 um.

Wide co-simulation ports
   Icarus under d_cosim stalled at time zero on an output port wider than 32 bits, so the wrapper splits its outputs into the tap vector and the control vector.

SR latch hysteresis
   The NAND SR latch loaded the two comparator outputs unequally, depending on its state, which gave 2.5 mV of hysteresis. Inverters now buffer the comparator outputs, and the latch is a NOR latch.

Supply current set by the power-up state of the comparator latch
   The channel's supply figure moved by several percent when only the deck changed (8.20 uA in the clean-clone run of commit 3ab1adf, 8.52 uA at tt once supply probes were added). The ADC's own current against time (``adc_current.txt`` of the channel bench at tt) showed 42.7 uA from power-up until the first conversion at about 130 us, and 0.002 uA between conversions afterwards. The NOR latch behind the StrongARM holds its state through precharge, and the operating point left it between the rails, where both output inverters conduct. The latch now has a third input, buffered from TRACK by two inverters, which clears it while the ADC tracks and so in reset. The ADC's share fell to 0.022 uA and the total to 7.08 uA, and a second deck that saves two more nodes gave the same 7.0847 uA (channel bench and a copy of it, tt).

Comparator offset over mismatch
   The first comparator bench gave a worst offset of 2.9 mV over 16 samples at tt against the plan's 2 mV, with the 16 um2 input pair and minimum-size latch devices. The input pair is now W 32 L 2 and the latch NMOS W 2 L 0.5, which gave 1.20 mV worst at tt and 1.60 mV at fast, with decisions in 75 ns or less at a quarter LSB (comparator bench, 16 samples a corner). The comparator now takes about 45 ns at tt, well inside the 300 ns that the sequencer leaves.

Comparator threshold read during the kickback
   The comparator bench first read the input difference at the instant the output switched, which falls inside the decision and its kickback onto the inputs, and it reported 3.1 mV of hysteresis on a nominal comparator. The difference is now read just before the clock edges of the deciding cycle and of the cycle before it, and the threshold is taken midway between the two, which gave 0.008 mV at tt.

Conveyor
--------

I0 cascode mismatch
   One wide cascode over the I0 source against a narrow one over the I0/8 source left 30 mV between the units' drains, worth 0.5 nA of residual. Eight identical cascodes, one over each unit, fixed it.

Output unit drain voltage
   The mirror's output unit had its drain at VCOM while the input units sat at 0.35 V, so the 8:1 ratio carried a systematic residual. An lvt cascode (W 8 um, L 0.5 um) gated from the mirror gate line now holds the output drain near the input drain, and the nominal residual at tt fell to 0.07 nA (conveyor_dc).

Follower loop margin
   The mirror and follower loop first showed 21 to 25 deg of margin (conveyor_ac). The cause was the transit delay of the mirror's long stacks of four 18 um devices, not the follower, and more follower current did not help. Units of three stacked devices and 0.61 pF at the mirror input drain gave 49 to 58 deg over corners. The regulation loop was then made faster (2.5 pF with 0.89 Mohm) to win back the lag.

Residual at slow from unequal mirror drains
   The 16-sample conveyor_dc run at slow reached 0.900 nA (sample 13) against 0.8 nA, with 0.319 nA nominal. The input stacks' drain (X) sat at 0.204 V and the output stack's drain (OC) at 0.273 V (operating point of the conveyor_dc deck at slow), because X was set by the follower's shift and OC by the output cascode, two devices of opposite type. The input stacks left saturation and the follower loop lost most of its gain. Eight copies of the output cascode (W 2 um, L 2 um) now sit between the input stacks and the follower's gate, so both stacks see the same drain. The follower is W 40 um, L 0.35 um for a smaller shift, which keeps the input copies saturated at slow (0.13 V across them at -100 nA, same deck). conveyor_dc now reads X - OC of -3.6, -4.3 and -2.8 mV and 0.030, 0.027 and 0.030 nA nominal at tt, slow and fast, and the 16-sample worst is 0.738, 0.651 and 0.775 nA. Adding devices changes the die that each seed draws, so sample numbers cannot be compared across versions of the cell.

Electrode DC following the corner
   SNS - VCOM read +0.58, +2.56 and -1.44 mV at tt, slow and fast (operating point of the conveyor_dc deck). The boost amplifier had about 43 dB of gain (gm over gds at tt), and its output G moves from 0.23 V at slow to 0.70 V at fast while the load's diode side stays near 0.53 V. The amplifier is now telescopic. PMOS cascodes gated from VCOM hold the pair's drains about 0.2 V below its source, and lvt NMOS cascodes gated from the load's diode hold both load drains near 0.15 V, so neither pair nor load sees the output swing. The common-gate device is now W 8 um, L 0.5 um, which lifts G to 0.35 V at slow and leaves 0.19 V across the output cascode at +100 nA. sns_offset_mv in conveyor_dc is now -0.03, +0.11 and -0.21 mV at tt, slow and fast, and the regulation loop keeps 52.7 to 63.4 deg (conveyor_ac) with no added current.

Integrator
----------

Op-amp margin near zero
   The second-stage PMOS ran in moderate inversion, and its gm put the second pole below the unity-gain frequency. It is now W 40 um, L 1 um in weak inversion, which gave 51 to 57 deg over corners (integrator_ac) at the cost of a small systematic offset.

Supply current over budget
   The copy that feeds the NMOS bias diode runs at a higher drain voltage than the diode, and DIBL raised the block's current to 2.8 uA. The tail and sink ratios were trimmed to 2.39 uA at tt.

Margin at slow transistors with low-corner passives
   The crossing runs (``make crossings`` on commit 55ece1b) gave 43.3 and 43.2 deg of integrator margin with ss devices and low-corner poly and MIM, at 70 C and at 0 C, although every locked corner kept 50.8 deg or more. The slow second stage and the short low-corner nulling resistor let the zero fall behind the second pole. The nulling resistor is now L 80 um instead of 53 um, which gave 58.2 deg there and kept the case as a row in ``signoff/crossings.toml``.

Benches
-------

Co-simulation stepping back in time
   The first stimulus run printed 134 'time reversal' errors from the Icarus shim and was void. d_cosim advances Icarus to the end of each pending analog step. When a sequencer output changed inside that step, d_cosim cut the step back to just after the event, and the solver then retreated behind the Verilog time, which Icarus cannot undo. Every output now leaves d_cosim 500 ns after its Verilog event, which equals the largest time step of the co-simulated benches, so no step is ever cut, and the runs are free of the error (stimulus at tt). The code stream logs each sample 500 ns late to match. The SAR reads the comparator a whole clock (814 ns) after raising its clock, so the added latency leaves about 300 ns of margin.

Reset DC read before the output buffer settled
   At fast the stimulus bench read 47 mV across the electrodes in reset. The co-simulation starts with every output low, so the operating point has no DAC tap selected and the output buffer's input floats; the middle tap is selected only once the sequencer's reset values arrive, and the 15 to 30 kHz buffer then takes tens of microseconds to settle. The bench now holds reset for 100 us and reads the reset DC over its last 40 us, which gave 1.7 mV at fast.

Channel bench run time
   The channel bench runs two channels for 3.5 ms with a largest time step of 500 ns, set by the co-simulation's output delay, and takes about 9 minutes a corner on one core, against the plan's 5 minutes. It is listed as open.

Two co-simulations in one deck
   ngspice registers each d_cosim instance in a table of irreversible models, and two instances under the default rank overwrite each other's slot. The clean-clock channel deck runs both sequencers inside one co-simulation (impel_cosim_osc) instead, and the channel bench runs each rig as a deck of its own.

Loops closed inside the cells
   The feedback loops of the buffers, the conveyor and the integrator first closed inside their cells, where a deck cannot break them, and the loop-gain benches called a script that rewrote the cell netlist of the run by device name. An extraction renames devices, so every loop now closes one level up through a port of its leaf: FB of the reference and output buffers (wired to their outputs in dac_core and spice/dac.spice) and INA of the integrator (wired to INN in every instance). The benches open each loop at that port with a series and a shunt source and no netlist editing. On the previous output buffer this read the same 57.4 deg at fast as the netlist edit, and on the integrator the same 50.8 deg at tt.

Conveyor loops opened by device name
   conveyor_ac opened both conveyor loops by rewriting XMPG, XMPF and XMPFB in the netlist that signoff writes, which an extraction renames, and printed the follower's 49.1 deg as the regulation loop's margin (fast). The amplifier output (G), the common-gate gate (GC), the follower output (FO) and the mirror gate line (VG) are now ports, every instance joins G to GC and FO to VG with one net, and conveyor_ac places the probes between the ports. On the previous conveyor the port probes gave the same margins as the rewritten netlist (50.63 and 49.09 deg, conveyor_ac at fast).

Noise bench read 455 pA
   The first DC path across the integrator capacitor was 10 Gohm, and the conveyor's residual across it saturated the integrator. A 100 Mohm path marked noiseless fixed it; its pole cancels when the output noise is referred to the input current.

Noise bench drove the output buffer from VCOM
   The first noise bench fed the output buffer from VCOM through 10 kohm, so VCOM noise cancelled across the sensor and the DAC's own noise was absent. The buffer is now driven by the DAC parked on the middle tap (string 1, the core and the buffer through spice/dac.spice, SEL[8] high), with VCOM and both references through 100 ohm. The bench also prints drive_rms_pa, the noise on DRV referred to the input by the ratio of two transfers to the integrator output (a series voltage at DRV and the input current). On the previous reference this gave 48.4 pA at tt in band 3, where the sum of the per-device input noise of every DAC device gave 45.8 pA. res_high_po devices make thermal noise in .noise (5.97 pA from one degeneration resistor in that run), and the deck keeps the Sparse solver, because KLU breaks .noise.

Drawn DAC core
--------------

The reference buffer (layout/dac_refbuf.tcl) and the core (layout/dac_core.tcl) are drawn by Magic scripts on the kit's device generators, and ``make layout`` writes their GDS under build/layout. A picture of the core is in doc/dac_core.png, made by layout/dac_core_png.py.

Crossing stubs in one channel
   The two rows of the common-centroid pair face each other across one routing channel, and with ABBA over BAAB every column needs the first bus both above and below the mirror bus, so the metal2 stubs of the two rows ran into each other (the layout script's own check stopped the build). The top pair row is now shifted 1.5 um, and each row of devices has its own half of the channel, joined left of the rows.

MIM plate too close to the signal buses
   The first refbuf layout failed DRC (capm.2b_a in KLayout, capm.11 in Magic) because the via pad on the first bus sat 0.75 um from the Miller capacitor's bottom plate. The via now sits 2 um from the plate (signoff run signoff/dac_refbuf.toml --only drc,lvs).

Dummy sheet beside the supply rail
   The metal1 sheet that ties each pair dummy to its tap ring is wider than 3 um, and it stood 0.27 um from the VSS rail (met1.3b and m1.3ab). The sheet now covers the rail, so both are one shape (same run).

N-well gap in the tap slices
   The inverter PMOS and the lvt switch PMOS of each slice had their wells 1.0 um apart, under the 1.27 um minimum (nwell.2a in signoff run signoff/dac_core.toml --only drc,lvs). The gap is now 1.5 um.

Raised gate contact near the diffusion strips
   The metal1 that lifts each switch-slice gate contact clear of the strips was painted with a half-width overhang, which reached 0.13 um from the source and drain strips (met1.2, same run). It now starts at the contact centre.

Multi-finger devices kept as drawn fingers
   MN2 and MP5 of the reference buffer are drawn as 22 fingers of W 2 um, the finger width that the sink was sized with under hsa, so the extracted sink ratio keeps the schematic's narrow-width behaviour. Magic extracts each finger as its own device and LVS merges them.


Model and logic
---------------

The real-number model (model/) takes its parameters from the block decks in model/decks at each corner, through ``python3 -m impel.model``, and the RTL sequencer drives it in Icarus. Figures in this section come from ``signoff sim signoff/impel.toml model`` and ``agreement`` runs at tt on the extracted core.

Output buffer modelled as one pole
   The first model smoothed the staircase with a single pole at the output buffer's -3 dB frequency (26.4 kHz at tt), and the agreement bench read the transistors 2.10 % above the model on the uncalibrated magnitude. An AC run of the DAC into the sensor showed a second-order response instead (phase -90 deg near 20 kHz, 0.89 of the DC gain there) with some extra delay, so the electrode lagged 9.5 deg at 2.4 kHz against the model's 5.2 deg. The quarter charges follow the waveform's shape, and codes V1 and V2 differed by three to four codes in every window. The DAC deck now switches tap 8 to tap 9 and records the electrode's step response (6 % overshoot at tt), and the model sums that response over every level change. The agreement is now 0.14 %.

Model run that never ended
   With a parameter missing from the file, the model printed its fatal message and then ran on, growing past 6 GB. The tick generator was an initial block of its own and could start before the tick period was set, so a zero delay loop held time 0 and the fatal exit never came. The tick now starts in the block that sets its period, the parameter reader loops on the count that $fscanf returns, and a measurement without DONE within 12 periods ends the run with an error.

String parameter passed on in Icarus
   The code stream writer is shared by the co-simulation wrappers and the model bench. Icarus 13 refused to bind a string-typed parameter that takes its value from another string-typed parameter, so the writer's parameter is untyped.

Clock tree of the sequencer
   The stock flow built the clock tree from clkbuf_16, and the flow bench read 2.34 uA for the sequencer, 74 % of it in the clock network. With clkbuf_2 in clusters of up to 40 registers the figure is 1.19 uA, the setup slack is unchanged and the hold slack stays above zero with the 5 % derate (flow bench, run by hand).

On-chip clock
-------------

Resistor ramp too costly
   A timing resistor driven rail to rail spends its own capacitance (about 0.14 fF per um of res_high_po at W 0.35) every cycle, about 0.57 uA at 1.2288 MHz. The oscillator now charges its capacitors from a mirror of the divider current, and the divider's voltages never move.

Toggle flip-flop lock-up
   A single comparator steered between two capacitors by a toggle flip-flop missed or repeated edges when a slow comparator edge clocked the flip-flop, and the loop locked. Two comparators set and clear an SR latch instead, which has no clock to race.

Comparator shoot-through and delay
   With diode-loaded comparators on twice the divider current the decision took 30 ns, and the buffer inverters on the slow comparator edges drew about 0.3 uA. Each comparator's tail is now switched off while its capacitor is reset, which pays for a tail of three divider currents, the output copies are four times the diode, and the first buffer inverter is L 0.3. The decision takes 18.4 ns at tt on the schematic.

Trapezoidal ringing on the latch
   With ngspice's default integration the latch outputs rang by a few millivolts at every step and crossed mid-rail twice at some edges. The oscillator's decks use the gear method.

Enable net merged with the port
   The internal enable buffer's output was named en, which SPICE folds into the port EN, so the buffer drove the input pin. It is now en_buf.

Set pulse cut short
   At the fast corner and at some trim codes the latch fell back after a decision and gave an extra cycle of about 105 ns. The capacitor's reset and its comparator's turn-off followed q, which rose through three series PMOS devices, so they removed the set input before qb had fallen. Each capacitor is now reset, and its comparator turned off, only once q and qb have both crossed (a NOR of qb and the inverse of q), when the latch can no longer fall back.

Set pulse with no margin
   With 50 ps steps the set pulse still outlasted the latch's flip by only about 0.4 ns at tt and 0.5 ns at slow, because the NOR that starts the reset read the raw qb with a high threshold and began the reset while the latch was still regenerating. With 2 ns steps ngspice crossed the whole chain in one step, left the latch half flipped, and the trim search counted the runt that followed as a cycle. Each reset is now taken from one latch output through a delay whose slow edges start the reset (a PMOS of L 2 rising, then an NMOS of L 4 falling) and whose fast edges end it. The set pulse outlasts the flip by 2.8 ns at tt and 2.2 ns at fast (schematic, code 32, 50 ps steps).

Power-up lock with both set inputs high
   With VDD and EN rising together, the drawn oscillator's threshold was still about 0.15 V near 1 V of supply, and both capacitors crossed it within one slow reset. Both set inputs went high, the NOR latch gave q = qb = 0, both steering switches stayed on, and the reset, which needed q high and qb low, never came. Both capacitors sat at VDD for good. Each capacitor is now reset whenever its own side of the latch has settled low, so the state with both outputs low resets both capacitors, the set inputs fall and the latch resolves.

Charge mirror on the supply
   At code 32 the frequency rose by 3.2 % from 1.62 to 1.98 V at 0 C, and the drift between the supply and temperature ends was 5.07 % of the typical frequency. Half of the rise was the comparators, whose tails follow the divider current, and half was the charge mirror. Its diode sits at one source-gate voltage while the chargers sat at VDD less the ramp, so the chargers' drain-induced barrier lowering added current as VDD rose. A cascode with its gate on the divider's top tap (tap0, about 0.45 V below the diode's gate) now holds the chargers' drains near the diode's. The rise from 1.62 to 1.98 V fell to 2.6 % at 0 C and the drift to 4.25 % (schematic, code 32, 0.1 ns steps, each run started from a settled operating point). The frequency at code 32 fell by 3.2 %, which the timing capacitors' size takes back.

Layout wiring on the timing and comparator nets
   The first layout routed every net of the core in one channel across the cell. Its extraction ran at 0.922 MHz against 1.237 MHz on the schematic, with a 56.7 ns decision, because ca and cb carried about 21 fF each and the comparator nodes 14 to 39 fF. A second floor plan with one tile per comparator gave 0.909 MHz and 41.8 ns, with ca at 18.3 fF, because the timing capacitors still reach their switches across a 13-track channel. Both passes were drawn before the set-pulse fix above. The layout was then redrawn by hand: timing capacitors under their switches, comparators mirrored, and each net on a track chosen in the script. On its extraction at tt the frequency was 1.2277 MHz with 5.5 um capacitors, the decision took 33.8 ns and the supply was 2.03 uA, because each fF on a comparator's output adds about 1.6 ns and about 250 fF of digital wiring was charged every period. Drawing the comparator outputs by hand (cmpa 5.6 to 3.5 fF) and moving the mirror beside its diode gave 28.9 ns and 1.82 uA, and removing the reset NORs with shorter reset, set and delay nets gave 29.0 ns and 1.72 uA. Both rows stay open. Magic counts about 3.6 fF of each timing capacitor's own plates as wiring on ca and cb, which read 8.5 and 8.0 fF.

Channel bench time
   The channel bench took 920 s at tt on one core. Most time points lie in the conversions, after the 2 ns bridge edges, and ngspice lowers trtol to 1 for the whole circuit once it holds an XSPICE device. Restoring trtol 7 halved the points but moved seven conversions by 1 LSB against a reltol 1e-4 reference, and the locked magnitude and phase errors by 25 to 29 %; an ``option trtol=7`` in the control section is overridden by XSPICE and changes nothing. Breakpoints after each output event with a 2 us maximum step kept every code and saved nothing, because the larger steps were rejected more often.

   The cost was in the two rigs sharing one deck. Over the first 1 ms at tt (ngspice runs of the bench's own deck, cut short, beside other runs), both rigs took 198 s and 8981 points, the sensor's rig alone 72 s and 8473 points: each rig's edges set the other's steps, and the matrix of both took 2.6 times as long a point as one rig's. KLU in place of Sparse took 167 s and 61 s. The two rigs share nothing but the corner, so the bench is now two decks, ``benches/channel_sensor.sp`` and ``benches/channel_reference.sp``, run side by side by ``impel/channel.py``. With KLU each half took about 250 s at tt, and ``signoff sim signoff/impel.toml channel --corner tt`` took 261 s and read a magnitude error of 0.69249 % against 0.692342 %, a phase error of 0.764589 against 0.764333 deg, 7.43854 against 7.43877 uA and a reference phase of 0.408676 against 0.408582 deg (the clean-clone run of commit 032b7dd), all within 0.04 %. A 1 us maximum step took the sensor's half from 247 s to 234 s, and was not taken. In the clean-clone run of commit 33acc55 the reference's half at slow crawled with KLU: after 25 minutes of CPU it had reached 1.79 ms of 3.52 ms, while the sensor's half at slow ended in 7.5 minutes. Over the first 1 ms at slow the reference's deck took 100 s with Sparse and had not finished after 230 s with KLU, so the channel decks solve with Sparse again and the run was stopped.

Stimulus bench time
   The stimulus bench runs 51 times in CI (nominal and 16 samples at tt, slow and fast), about 89 s each at tt. KLU took it to 71 s, and a 1 us maximum step, with the sequencer's outputs 1 us after their events, to 57 s; the staircase's steps are breakpoints, and 1 us still gives 60 points a period of the 7th harmonic. At tt the worst harmonic read -52.72 against -52.74 dBc and the largest DC 0.3734 against 0.3717 mV (0.46 %). A 2 us step took 61 s, because more steps were rejected (ngspice runs of the bench's tt deck from the clean-clone run of commit 032b7dd, changed one setting at a time; ``signoff sim signoff/impel.toml stimulus --corner tt --samples 0`` gave the same figures with both changes).

Comparator and oscillator bench time
   The comparator bench runs its triangle with 2 ns steps throughout, 134837 points in 34 s a sample (48 samples in CI). With a 10 ns or 20 ns maximum step the decisions went wrong (the threshold read -7.4 mV against 0.80 mV), and with breakpoints every 2 ns only around the clock's edges and 50 ns elsewhere the run kept 96122 points and moved the hysteresis by 3.5 %. The steps are kept, and the triangle now spans +-4 mV in 40 clocks each way in place of +-8 mV in 80, with the same 0.2 mV a clock on the same grid of input values, twice the 2 mV of the offset row. Sample 1 at tt then took 16.6 s and read 0.799994 mV of threshold and 0.0088374 mV of hysteresis against 0.799993 and 0.0088357 mV (ngspice runs of the bench's own deck). The trim search's coarse pass at 5 ns or 10 ns in place of 2 ns put OSC's falling edges 7 to 23 ns early against the fine pass, and at 10 ns found one set pulse of four, and a fine pass with 5 ns or 10 ns outside its windows moved code 32 by 0.018 % and 0.06 %; the oscillator's steps are unchanged (runs of code 32 of ``signoff sim signoff/clock_osc.toml clock_trim --corner tt``).

Trim span at slow
   On the extraction the span read 1.802 at tt, 1.793 at slow and 1.880 at fast against 1.8, with the largest step 1.17 % at fast against 1.2 %. The comparators' delay, longest at slow, is a larger share of the short periods at the top of the range and compresses it. The divider's base units were made 246 um against 250 um, which widens the taps' own span from 1.916 to 1.931 and each tap step by 0.8 to 1.6 %. The span then read 1.811, 1.8004 and 1.89 at tt, slow and fast, with the largest step 1.168 % at fast (codes timed between falling edges, breakpoints every 0.12 ns). The steps at fast are largest at the low codes, about 1.15 %, and those at slow smallest at the high codes, about 0.9 %, so a wider geometric series would trade one row for the other. Segments 32 to 62 are now 5 % longer, which widens the taps' span to 1.950 and leaves the low codes as they were. The span reads 1.826, 1.816 and 1.906 at tt, slow and fast, and the largest step 1.033, 0.991 and 1.139 % (``signoff sim signoff/clock_osc.toml clock_trim`` at each corner on the extraction of this change, the third recorded attempt). Code 32 runs at 1.2377 MHz at tt.

Trim code read short by its first period
   Code 32 read 1.2561 MHz in the trim search against about 1.2534 MHz after the threshold had settled (0.21 %), though the threshold at the start equals its settled mean within 0.02 mV. The operating point leaves comparator B's tail node at the supply, so B's first decision comes about 2 ns early. A resolved 12 us run at code 32 from the same start gave a first period of 795.4 ns between rising edges and 797.0 to 797.9 ns after it, while the first period between falling edges, which starts at B's first decision, read 797.1 ns. Each code is now timed between falling edges.

Trim readings jittered by the decisions' steps
   With the divider's base units shortened, the largest step at fast read 1.198 % at code 1 and the span at slow 1.801, both at their limits, while the steps at tt and fast wandered by about 0.1 % from code to code and those at slow, whose decisions are slower, did not. A resolved 12 us run at code 32 at tt showed the same in its periods, which spread by 0.37 ns (one sigma) with breakpoints every 0.17 ns in the windows, 0.14 ns at 0.12 ns and 0.06 ns at 0.08 ns, and not at all with a smaller step outside them (1 ns and 0.5 ns gave 0.38 and 0.35 ns). The trim search, which reads each code from one period, now places its breakpoints every 0.12 ns, for about 20 % more points a code; the other benches keep 0.17 ns.

Fine passes missing their windows
   Three cases sent a fine pass back for another. The sequencer's hand-off bench missed 156 decisions from 2.79 us on: its windows assumed the coarse pass runs 1.3 ns a decision ahead, as in the oscillator's own benches, but with XSPICE devices in the deck it ran 0.08 ns ahead; that bench now takes a prior of 0.1 ns and resolves in one pass. At fast, the second decision of some trim codes lay about 20 ns after its place in the coarse pass, and each later pass moved it about 5 ns further; a missed decision's next window now runs 25 ns past it, and a trim code's windows are widened by 5 ns. While the supply ramps, the set nodes wiggle through 5 % of the supply without a decision, and one start-up run at slow held a single fine window of 5.35 us; a set pulse now starts a decision only if it goes on to cross half the supply (``impel/resolve.py``, ``impel/steps.py``, ``impel/trim.py``; signoff sim runs at tt, slow and fast).

Oscillator benches starved in CI
   The clean-clone run of commit 0b6678a ended with eleven of the oscillator's rows unmeasured: its benches had not finished after their 20 minutes. The side configurations ran under nice 10 beside the channel's, signoff started each with eight jobs, and each trim and start-up bench ran four ngspice workers of its own, so about seventy processes shared eight cores. A 6 us settled run that takes 8.6 s alone took 3.4 minutes there. The side configurations now run under nice 19, and their benches' minutes allow for waiting on the channel's configuration. With two workers a corner the clean-clone run of commit 8bc60a9 passed in 3362 s, but the planted fault's trim search, which signoff runs after the oscillator's rows, took 834 s at the end on an otherwise idle machine. The oscillator's benches now run four workers a corner, and the trim search runs its settling run beside the codes; the fault's search then took 314 s and the clean-clone run of commit 032b7dd 2650 s, with the same tables.

Runs beyond the cores
   With the channel bench as two decks, KLU and 1 us steps in the stimulus deck, the comparator's shorter triangle and eight trim workers a corner, the clean-clone run of commit a77f0c2 passed in 3167 s against 2650 s for commit 032b7dd, and used 23000 CPU seconds, about 1.6 times the sum of its runs timed alone. The channel's configuration ended after 1360 s, its channel bench taking about 820 s a corner against 400 s with four runs on the machine, and the oscillator's trim searches, start-up runs and hand-off bench then ran side by side as some 30 ngspice processes on eight cores and took 1500 s more. Every process beyond the cores is switched in and out and slows the others, so the side configurations now run four jobs each and the oscillator's benches four workers a corner. The clean-clone run of commit 2a123ff then passed in 2887 s and 19970 CPU seconds, with the channel bench at 719 to 750 s a corner. Its oscillator's trim searches at slow and fast waited for free jobs behind the start-up runs, so the oscillator's configuration ended 1548 s after the channel's, and its planted fault's search ran last on four workers in 380 s.

Fine windows from the set pulse
   Each fine window ran from the ramp's crossing of the threshold to the decision's end, about 49 ns, of which the first 28 ns are the comparator's output stage slewing at about 35 mV/ns, which ngspice's error control follows with steps of 2 ns or less. The windows now start 6 ns before the set pulse rises through 5 % of the supply, before the output buffer leaves its rail. At code 32 at tt on the extraction a trim code took 2469 points in its fine pass against 4406, and read 1.243464 MHz against 1.243519 MHz (0.004 %), with the same shortest phases (trim code runs of commit 1b67ea3's benches with either window).

Clock bridge with two thresholds
   The first run of the oscillator into the co-simulated sequencer read 8 clocks per DAC step against 16. The clock's bridge gave an unknown level between its two thresholds on every edge, and Verilog takes both 0 to X and X to 1 as rising edges. The clock bridge now has one threshold at VDD/2, and the step rate reads 16.000 clocks.

Decisions at low supply
   While the supply ramps, one decision of the oscillator lasts up to 390 ns, and a threshold of a few millivolts near t = 0 gives false ramp crossings. The fine windows now end at each decision's last event, crossings before the start are ignored, and margins and phases are measured only after the start instant.

Sequencer clock tree
   With the clock front the flow's clock-tree builder inserted nine delay buffers to balance the clock gates against the ungated registers, and the sequencer's current rose from 1.19 to 1.42 uA. Latency balancing and dummy loads are now off, the run clock and the count clock get no buffer tree, and the reset synchroniser and the count's upper bits run on gated clocks.

Divider gate left DVALID high
   At DIV above 0 on the oscillator DVALID stuck high after the last count word, because the divider's clock gate shut once the sequencer went idle. DVALID is part of the gate's enable.
