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

Benches
-------

Co-simulation stepping back in time
   The first stimulus run printed 134 'time reversal' errors from the Icarus shim and was void. d_cosim advances Icarus to the end of each pending analog step. When a sequencer output changed inside that step, d_cosim cut the step back to just after the event, and the solver then retreated behind the Verilog time, which Icarus cannot undo. Every output now leaves d_cosim 500 ns after its Verilog event, which equals the largest time step of the co-simulated benches, so no step is ever cut, and the runs are free of the error (stimulus at tt). The code stream logs each sample 500 ns late to match. The SAR reads the comparator a whole clock (814 ns) after raising its clock, so the added latency leaves about 300 ns of margin.

Reset DC read before the output buffer settled
   At fast the stimulus bench read 47 mV across the electrodes in reset. The co-simulation starts with every output low, so the operating point has no DAC tap selected and the output buffer's input floats; the middle tap is selected only once the sequencer's reset values arrive, and the 15 to 30 kHz buffer then takes tens of microseconds to settle. The bench now holds reset for 100 us and reads the reset DC over its last 40 us, which gave 1.7 mV at fast.

Channel bench run time
   The channel bench runs two channels for 3.5 ms with a largest time step of 500 ns, set by the co-simulation's output delay, and takes about 9 minutes a corner on one core, against the plan's 5 minutes. It is listed as open.

Two co-simulations in one deck
   ngspice registers each d_cosim instance in a table of irreversible models, and two instances under the default rank overwrite each other's slot. The channel bench runs both sequencers inside one co-simulation (impel_cosim_pair) instead.

Loops closed inside the cells
   The feedback loops of the buffers, the conveyor and the integrator close inside their cells, where a deck cannot break them. The loop-gain benches call a script that rewrites the cell netlist of the run, adds a series and a shunt probe at the break, and runs Tian's two-injection method on the rewritten deck. The script names schematic devices, so it must follow the layout when a cell is extracted.

Conveyor loops opened by device name
   conveyor_ac opened both conveyor loops by rewriting XMPG, XMPF and XMPFB in the netlist that signoff writes, which an extraction renames, and printed the follower's 49.1 deg as the regulation loop's margin (fast). The amplifier output (G), the common-gate gate (GC), the follower output (FO) and the mirror gate line (VG) are now ports, every instance joins G to GC and FO to VG with one net, and conveyor_ac places the probes between the ports. On the previous conveyor the port probes gave the same margins as the rewritten netlist (50.63 and 49.09 deg, conveyor_ac at fast).

Noise bench read 455 pA
   The first DC path across the integrator capacitor was 10 Gohm, and the conveyor's residual across it saturated the integrator. A 100 Mohm path marked noiseless fixed it; its pole cancels when the output noise is referred to the input current.
