IMPEL impedance-spectroscopy channel
====================================

IMPEL measures the admittance of a biofilm electrode from 100 Hz to 2.4 kHz for a contact-lens infection monitor, in SKY130 on 1.8 V. It needs no mixer and no filter. A two-string resistor DAC drives the drive electrode (DRV) with a 17-level sine staircase of 200 mV peak around VCOM, 32 steps a period. A current conveyor holds the sense electrode (SNS) at VCOM and passes one eighth of the electrode current to an integrator, whose capacitor the BAND pins choose from a 44 pF MIM bank. An 8-bit SAR ADC samples the integrator in the middle of DAC steps 8, 16, 24 and 0, the quarter boundaries of the period. The quarter differences give the in-phase and quadrature charges, in which DC cancels and each odd harmonic is weighted by the inverse of its order. The extraction code in ``impel/extract.py`` turns the codes of four windows into admittance, referred to the fundamental of the measured electrode voltage.

.. code-block:: text

    CLK RST_N START BAND[1:0]                    DOUT[7:0] DVALID QIDX[2:0] DONE
      |                                                 ^
    +-v-------------------------------------------------+--+
    |                 sequencer (SystemVerilog)            |
    +--+------------------+-------------+----------+-------+
       | SEL[16:0]        | INT_RST     | TRACK    ^ CMP
       v                  | BAND_EN[2:0]| B[7:0]   |
    +--------------+      v             v  D[1:0]  |
    | DAC          |   +-----------+   +-----------+----+
    | string 1     |   | integrator|   | SAR ADC        |
    | core (drawn) |   | 44 pF bank+-->| CDAC, StrongARM|
    | output buffer|   +-----^-----+   +----------------+
    +------+-------+         | i/8 drawn from the summing node
           | DRV       +-----+-----+
        [sensor]--SNS->| conveyor  |
                       +-----------+

Operation
---------

A measurement starts on a rising START. The sequencer runs one settling period and then four windows of two periods each. Each window releases the integrator one DAC step before its first sample, takes five samples V0 to V4 one quarter period apart, from the stimulus peak to the next peak, and resets the integrator again. The four windows shift the comparator threshold by 0, 1/4, 1/2 and 3/4 LSB through two dither capacitors, so their quantization errors average while the shift cancels in each window. DONE rises after the twentieth conversion, and the DAC parks on its middle tap, as it does in reset and while idle, so no DC reaches the electrode.

A conversion leaves DOUT with DVALID high for one clock and QIDX naming the sample. The in-phase and quadrature sums of a window are I = Q1 - Q2 - Q3 + Q4 and Q = Q3 + Q4 - Q1 - Q2 with Qk = C (Vk - V(k-1)), and the electrode current phasor is 8 (w/4) (I + jQ), referred to sin(wt) from the middle of step 0. Magnitude is scaled by one gain, measured on a 1.8 Mohm reference resistor in band 3 at 2.4 kHz at the same corner. The other bands rely on the capacitor ratio. Phase and DC are untrimmed. The channel does not measure the electrode voltage. Phase holds only against the fundamental of DRV - SNS measured by the reader over the same periods, which lags the middle of step 0 by about 9.5 deg at 2.4 kHz at tt (design notes, "Output buffer modelled as one pole").

.. list-table:: Bands
   :header-rows: 1

   * - BAND
     - Capacitor (pF)
     - Stimulus frequency (Hz)
     - CLK (kHz)
   * - 0
     - 44
     - 100 to 200
     - 51.2 to 102.4
   * - 1
     - 22
     - 200 to 400
     - 102.4 to 204.8
   * - 2
     - 11
     - 400 to 800
     - 204.8 to 409.6
   * - 3
     - 5.5
     - 800 to 2400
     - 409.6 to 1228.8

Pins
----

The analog channel (``impel_channel``, ``spice/impel_channel.spice``) and the sequencer (``impel_sequencer``, ``rtl/impel_sequencer.sv``) are delivered as two blocks. The sequencer drives every digital input of the channel.

.. list-table:: impel_channel
   :header-rows: 1

   * - Pin
     - Direction
     - Range or function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VCOM
     - input
     - VDD/2, from a source of 100 ohm or less
   * - VREFP, VREFN
     - input
     - VCOM + 0.6 V and VCOM - 0.6 V, from sources of 100 ohm or less; string 1 draws 0.4 uA
   * - IBIAS
     - input
     - 100 nA fed into the pin, which sinks it to VSS
   * - DRV
     - analog output
     - drive electrode, VCOM plus and minus 0.2 V
   * - SNS
     - analog input
     - sense electrode, held at VCOM
   * - SEL[16:0]
     - input
     - one-hot DAC tap
   * - INT_RST
     - input
     - integrator reset, high resets
   * - BAND_EN[2:0]
     - input
     - capacitor enables (000 band 3, 001 band 2, 011 band 1, 111 band 0)
   * - TRACK
     - input
     - CDAC tracks while high; also clears the comparator's latch
   * - B[7:0], D[1:0]
     - input
     - CDAC bottom plates (1 to VREFP), dither capacitors Cu/2 and Cu/4
   * - CMP_CLK
     - input
     - comparator evaluates while high
   * - CMP
     - output
     - comparator decision, high when the sample lies above the CDAC level

.. list-table:: impel_sequencer
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - bench clock, 512 (DIV + 1) times the stimulus frequency, at most 1.2288 MHz
   * - OSC
     - input
     - from clock_osc, used in place of CLK while CLK_SEL is high
   * - CLK_SEL
     - input
     - 0 selects CLK, 1 selects OSC; changed only while RST_N is low
   * - RST_N
     - input
     - asynchronous assert, synchronous release; with CLK_SEL high, held low for at least 20 us after the oscillator's EN rises
   * - START
     - input
     - asynchronous, through two flops; a rising edge starts a measurement, ignored while one runs; high for at least two clock periods and low for at least two before the next rising edge
   * - DIV[4:0]
     - input
     - stimulus divider, f0 = f_clock / (512 (DIV + 1)), taken at START
   * - REF
     - input
     - 32.768 kHz from the reader, asynchronous; the clock is counted over 64 of its periods
   * - BAND[1:0]
     - input
     - band, held through a measurement
   * - CMP
     - input
     - from the channel
   * - SEL, INT_RST, BAND_EN, TRACK, B, D, CMP_CLK
     - output
     - to the channel
   * - DOUT[7:0]
     - output
     - last code, valid with DVALID
   * - DVALID
     - output
     - high for DIV + 1 clocks after each conversion and with each count word
   * - QIDX[2:0]
     - output
     - sample V0 to V4 of the code on DOUT; 5 and 6 for the low and high byte of the clock count (CLK_SEL high only)
   * - DONE
     - output
     - high from the end of a measurement until the next START

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - slow
     - typical
     - fast
   * - Process
     - ss
     - tt
     - ff
   * - VDD (V)
     - 1.62
     - 1.8
     - 1.98
   * - Temperature (C)
     - 0
     - 27
     - 70
   * - Poly resistors and MIM capacitors
     - high
     - typical
     - low
   * - Electrode load
     - bench sensor (100 ohm in series with 20 pF parallel to 4 Mohm)
     - same
     - same

The crossings of these ranges (slow transistors with hot or low-corner passives, fast transistors cold or at low supply) were run on each block's shortest bench, outside CI, and are reported in ``doc/crossings.rst``. The noise estimate is taken at the slow corner and 70 C.

Performance
-----------

.. include:: datasheet_table.rst

Each cell gives the figure with every block from its schematic, then the figure with the drawn reference buffers and DAC core extracted (C only), both worst over the mismatch samples where the row has them. The extracted figures come from ``signoff run signoff/impel.toml`` in the clean-clone ``.ci/run`` of commit 47355d4. The schematic figures come from ``signoff sim signoff/impel.toml channel stimulus noise refbuf_ac model agreement --schematic --samples 0`` at commit 1d3f9da, whose circuits are the same. Rows whose benches hold no drawn block, and the mismatch rows, were simulated once and show one figure. Model rows come from the real-number model, characterised at each corner on the same netlists as the transistor rows. The table is written by ``doc/datasheet_table.py``.

At 2.4 kHz and typical, the channel recovered the bench sensor as 0.3943 uS at 49.77 deg against its analytic 0.3917 uS at 50.34 deg. The codes of the reference resistor sit close to their thresholds, so one code that moves by one LSB in one window moves the calibrated magnitude by about 0.6 %. This is why the fast corner reads 0.78 % on the schematic and 0.19 % with the extracted core, while the sensor's codes are the same in both runs.

The model reads the transistors' uncalibrated magnitude within 0.14 % and their phase within 0.33 deg at 2.4 kHz (agreement bench, tt). Its sweep stays within 1.77 % and 1.10 deg from 100 Hz to 2.4 kHz at every corner. The least integrator swing of any band at its top frequency is 0.20 V (slow, where the band capacitors measure about 12 % above typical), and the largest excursion from the reset level at a band's bottom frequency is 0.30 V (fast), inside the ADC's span of plus and minus 0.6 V.

Supply current
--------------

The channel bench measures the mean current from START to DONE at typical and 1.8 V, counting VDD and the bench's VCOM, VREFP, VREFN and IBIAS, with a 0 V probe in each block's supply (clean-clone run of commit 47355d4). The sequencer is co-simulated and draws no current in ngspice, so its figure comes from the flow bench: a gate-level simulation of one measurement read into OpenSTA with the routed block's parasitics at tt_025C_1v80.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
   * - DAC (string 1, core, output buffer)
     - 2.655
   * - Conveyor
     - 1.465
   * - Integrator
     - 2.351
   * - SAR ADC
     - 0.038
   * - Bias (fed from IBIAS)
     - 0.000
   * - Bench references (VCOM, VREFP, VREFN, IBIAS)
     - 0.929
   * - Analog total (row supply_current)
     - 7.439
   * - Sequencer (flow bench)
     - 1.189
   * - Total (goal channel_and_sequencer_ua)
     - 8.627

The total is held to the specification's 20 uA by a goal of the sign-off and lies below the 10 uA stretch. The sequencer's share is over the plan's 1.0 uA budget. Half of it is the clock network, although 63 of the 74 registers are clock-gated.

Logic
-----

The sequencer is verified in Icarus by a self-checking testbench (``benches/sequencer_tb.sv``) that runs the unchanged RTL around the real-number model of the channel with the nominal parameter set (``tests/cases/model_params_nominal.txt``). A second sequencer converts known voltages through the SAR model alone. A monitor that reads only ports checks every clock of each measurement against its own count from START: the tap sequence and the parked middle tap, the sample instants, the integrator reset, the band enables, the dither, DVALID, QIDX and DONE. Every code must equal the ideal transfer of the SAR exactly, over the full span and beyond it. A separate reset test asserts RST_N between clock edges, from power-up and in the middle of a conversion, and counts the output bits that are unknown during and after reset. A planted fault that moves the quarter samples to the step edge must make the bench fail.

The sequencer is synthesised, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow (``flow/``). The flow repairs setup and hold at the ss_n40C_1v60 and ff_n40C_1v95 corners against the 1.2288 MHz run clock. Each of the three clock gates (step counter, SAR and result registers) is mapped to the library's integrated clock gate sky130_fd_sc_hd__dlclkp_1, whose latch holds the enable while CLK is high, so the gated registers receive only whole clock pulses. Only the reset synchroniser, the start detector, the step prescaler and the run state see every clock edge, and the other 63 of the 74 registers are clocked only while their block works. The routed block is timed on the flow's parasitics one corner at a time with a 5 % derate. Its supply current is taken at tt_025C_1v80 from a gate-level simulation of one measurement at BAND = 3, with comparator decisions drawn from a fixed-seed LFSR.

On-chip clock
-------------

With CLK_SEL high the sequencer runs from the RC relaxation oscillator ``clock_osc`` in place of the bench's CLK, divides it by DIV + 1 for the stimulus, and reports over DOUT the number of its clock cycles in 64 periods of REF (32.768 kHz), so that each measurement names the frequency it was made at. The oscillator charges two 5.75 um by 5.75 um MIM capacitors in turn from a cascoded mirror of the current of a res_high_po divider of about 10 Mohm, and each of two comparators compares its capacitor with one tap of the same divider. The half period is then the capacitor times the resistance below the tap, and the supply cancels to first order. TRIM picks one of 64 taps, spaced in geometric steps of 1.04 % below code 32 and 1.09 % above it, through a tree of NMOS switches that carries no DC current. The larger steps widen the top of the range, which the comparators' delay compresses. An SR latch holds the state, and each capacitor is reset, and its comparator's tail switched off, from its own latch output through a delay whose slow edges start the reset and whose fast edges end it.

The oscillator is drawn by ``layout/clock_osc.tcl`` (41,080 um2), and every figure below comes from its extraction, in the ``signoff run signoff/clock_osc.toml`` that ``.ci/run`` made on a clean clone of commit 8bc60a9. Each decision of the oscillator, from 6 ns before its set pulse starts through the latch, OSC's edge and the capacitor's reset, is simulated with steps of 0.1 ns or less. In the settled runs, the trim search and the sequencer on the oscillator no phase of OSC was shorter than 49.6 % of its period; in the start-up runs the first phases after EN or the supply are as short as 27.7 % of the final period (284 ns at slow), and no row judges them. The timing capacitors are 5.75 um by 5.75 um, sized against the extracted wiring. Each reset is taken from its own latch output through a delay whose slow edges start the reset, so the set pulse outlasts the latch's flip by at least 4 ns, and the state with both latch outputs low resets both capacitors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Limit
   * - Frequency at the nominal code (32)
     - 1.2377 MHz
     - tt
     - 1.2288 MHz plus or minus 5 %
   * - Frequency at code 32 over 0 to 70 C and 1.62 to 1.98 V
     - 1.2048 to 1.2620 MHz (4.62 % of the typical frequency)
     - hot_low, cold_high
     - 5 % between the ends
   * - Duty cycle
     - 49.92 %
     - hot_high
     - 45 to 55 %
   * - Supply current
     - 1.720 uA (missed)
     - tt
     - at most 1.5 uA (aim 1.0)
   * - Ramp through the threshold to the latch's edge
     - 29.05 ns (missed)
     - tt
     - at most 20.35 ns
   * - Set pulse's end after the latch's flip
     - 4.00 ns
     - fast
     - at least 1 ns
   * - Start-up from EN, and from VDD with EN
     - 17.34 us, 11.66 us
     - slow
     - at most 20 us
   * - DAC steps against 16 oscillator periods, sequencer on the oscillator
     - 0.001 %
     - tt
     - at most 0.5 %
   * - Trim error at the code found
     - 0.27 % (code 8)
     - fast
     - at most 1 %
   * - Largest trim step
     - 1.033 % at tt, 1.139 % at fast
     - tt; slow and fast
     - at most 1.2 %
   * - Trim span
     - 1.816
     - slow
     - at least 1.8
   * - Found code from either end
     - 7 codes (code 56)
     - slow
     - at least 2

The trim search runs every code from a settled operating point and times it between falling edges of OSC, after both comparators have decided once, with breakpoints every 0.12 ns in its windows. It found code 31 at tt (0.24 % from 1.2288 MHz), 56 at slow and 8 at fast, with spans of 1.826, 1.816 and 1.906. Code 32 reads 1.2378 MHz there against 1.2377 MHz in the fixed-code bench (0.01 %). The threshold settles within 0.1 % in 11.8 us at tt after the largest change of the switch tree (code 31 to 32), and in 14.2 us at slow.
The supply current and the decision delay miss on the extraction. About 110 fF of wiring on the latch, reset and set nets is charged every period, and each fF on a comparator's output adds about 1.6 ns to the decision, while the drawn outputs carry 3.5 fF. Both are on ``signoff/pending`` with their attempts.

The whole channel was also run on the oscillator's frequency, outside CI, by ``make measure-clock`` on a clean clone of commit 2de638d. The oscillator bench gave 1.23767 MHz at code 32 at tt on the extraction, and the channel then ran from a clean pulse source at that frequency, with CLK_SEL high and DIV 0, its sensor's and reference's rigs side by side as in the channel bench. Each sequencer counted 2417 clock cycles in 64 REF periods against 2417.3, so the stimulus ran at 2417 Hz and the measurement was referred to the sensor's admittance there.

.. list-table::
   :header-rows: 1

   * - Figure, tt, clean clock at 1.23767 MHz
     - Value
     - Limit at 2.4 kHz
   * - Count of each sequencer (expected 2417.3)
     - 2417
     - within 1 count
   * - Magnitude error
     - 0.526 %
     - at most 3 %
   * - Phase error
     - 1.057 deg
     - at most 3 deg
   * - Recovered phase of the reference resistor
     - 0.728 deg
     - at most 5 deg
   * - Mean supply current from START to DONE
     - 7.440 uA
     - at most 20 uA

The sensor was recovered as 0.3954 uS at 49.48 deg against its analytic 0.3934 uS at 50.54 deg at 2417 Hz. Each half ran 28 minutes on one core.

.. figure:: trim.png

   Frequency against TRIM code at tt, slow and fast on the extraction (``doc/plots.py``, from the clean-clone sign-off run of commit 8bc60a9).

.. figure:: clock_osc.png

   The drawn oscillator: divider string and switch tree, and the core with the timing capacitors under their switches.

Plots
-----

Every plot was drawn by ``doc/plots.py`` (``make plots``) from the channel's run in the clean-clone ``.ci/run`` of commit 47355d4, and names that run in its corner.

.. figure:: admittance.png

   Recovered admittance of the bench sensor on the model after the one-point calibration, at tt, slow and fast (markers), against the sensor's analytic admittance (line), from 100 Hz to 2.4 kHz.

.. figure:: electrode.png

   Electrode voltage (DRV - SNS, about its mean) over two stimulus periods from the middle of step 0, and harmonics 2 to 7 against the -40 dBc limit, on transistors with the extracted core at tt.

.. figure:: codes.png

   Codes V0 to V4 of the four windows of the sensor and reference channels, on transistors with the extracted core at tt. The windows differ by their dither and by quantization.

.. figure:: dac_core.png

   The drawn DAC core: string 2 of 200 res_high_po units with two dummies at each end, 17 lvt transmission gates with their drivers, and the two reference buffers with their input pairs in common-centroid quarters.
