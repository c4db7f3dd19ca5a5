# IMPEL

IMPEL is a filterless impedance-spectroscopy channel in SKY130 for a contact-lens infection monitor. It drives a biofilm electrode with a 17-level sine staircase from a two-string resistor DAC, holds the sense electrode at VCOM with a current conveyor, integrates one eighth of the electrode current over each stimulus period, and samples the integrator at the quarter boundaries with an 8-bit SAR ADC. The quarter differences give the in-phase and quadrature charges, from which the extraction script recovers the electrode admittance. Stimulus harmonics are weighted by the inverse of their order and DC cancels, so no mixer or filter is needed. The channel runs from 1.8 V on a budget of 20 uA.

```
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
 | core         |   | 44 pF bank+-->| CDAC, StrongARM|
 | output buffer|   +-----^-----+   +----------------+
 +------+-------+         | i/8 drawn from the summing node
        | DRV       +-----+-----+
     [sensor]--SNS->| conveyor  |
                    +-----------+
```

## Results

The table below is signoff's own specification table (`build/signoff/impel/spec/table.md`), copied unchanged from the `signoff run signoff/impel.toml` that `.ci/run` made on a clean clone of commit 2a123ff on 2026-12-24. That configuration ended SIGNOFF PASS, as did crossings, dac_core and dac_refbuf; signoff/clock_osc.toml ended SIGNOFF OPEN with its two failures, supply current and decision delay, on `signoff/pending`, and its table equals that of the run of commit 8bc60a9 row by row. The whole of `.ci/run` took 2887 s on 8 cores, against the 30 minutes that CI aims at (`ci_time` on `signoff/pending`). The channel's configuration took 1296 s, and the oscillator's, which waits under nice 19 for the cores it leaves, ended 1548 s later with its planted fault's trim search.

Since the clean-clone run of commit 032b7dd the channel bench runs the sensor's and the reference's rigs as two decks side by side (`impel/channel.py`), the stimulus deck solves with KLU in steps of at most 1 us, and the comparator bench's triangle spans plus and minus 4 mV at the same 0.2 mV a clock (design notes, "Channel bench time", "Stimulus bench time", "Comparator and oscillator bench time"). Every row's worst figure moved by less than 0.1 %: the typical magnitude error from 0.69234 to 0.69261 %, the worst harmonic from -52.73 to -52.72 dBc, the mismatch DC from 5.952 to 5.954 mV and, at slow and fast, from 6.586 to 6.592 mV. One locked figure at one corner moved by more. The magnitude error at fast went from 0.4836 % to 0.6568 %, because one conversion of the reference resistor (window 3, sample 0) now reads 138 in place of 137: the reference's rig takes its own time steps, and its codes sit close to their thresholds (codes of `signoff sim signoff/impel.toml channel --corner fast` at commits 666488d and 2de638d compared one by one; the sensor's are equal). The reference's recovered phase at fast moved with it, from 0.4953 to 0.4254 deg. With CLK_SEL low the measurement starts one clock later than in the run of 47355d4, because START passes two flops, and the typical magnitude error moved from 0.66 % to 0.69 % then. From the sensor's recovered admittance on, the figures below the table are still those of the run of commit 47355d4.

Every transistor row simulates the C-only extraction of the drawn reference buffers and DAC core. The other blocks are still simulated from their schematics with estimated wire loads, so signoff marks those rows "met on the schematic". The noise row is the .noise estimate of the specification. The model rows come from the real-number model in `model/`, whose parameters the model bench takes from block simulations at the same corner on the same netlists. The logic rows come from Icarus and from the stock OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Magnitude error at 2.4 kHz, typical corner | at most 3 | 0.69261 | % | tt | 0.69261 | 0.69261 | met on the schematic |
| Phase error at 2.4 kHz, typical corner | at most 3 | 0.76432 | deg | tt | 0.76432 | 0.76432 | met on the schematic |
| Magnitude error at 2.4 kHz, every corner | at most 5 | 0.69261 | % | tt | 0.57281 | 0.69261 | met on the schematic |
| Phase error at 2.4 kHz, every corner | at most 5 | 0.95166 | deg | slow | 0.6939 | 0.95166 | met on the schematic |
| Magnitude error at 2.4 kHz, every corner (stretch) | at most 2 | 0.69261 | % | tt | 0.57281 | 0.69261 | met on the schematic (stretch) |
| Worst of harmonics 2 to 7 across the electrodes | at most -40 | -52.72 | dBc | tt | -52.93 | -52.72 | met on the schematic |
| Worst of harmonics 2 to 7 across the electrodes, mismatch run | at most -40 | -51.85 | dBc | tt sample 7 | -54.04 | -51.85 | met on the schematic |
| DC across the electrodes, mismatch run | at most 10 | 5.954 | mV | tt sample 6 | 0.1203 | 5.954 | met on the schematic |
| Input-referred current noise, 100 Hz to 10 kHz | at most 200 | 133.43 | pA | slow temp=70 | 133.43 | 133.43 | met on the schematic |
| Mean supply current over a measurement | at most 20 | 7.4388 | uA | tt | 7.4388 | 7.4388 | met on the schematic |
| Mean supply current over a measurement (stretch) | at most 10 | 7.4388 | uA | tt | 7.4388 | 7.4388 | met on the schematic (stretch) |
| Integrator output range about Vcom, each side | at least 0.5 | 0.7661 | V | slow | 0.7661 | 0.8997 | met on the schematic |
| Least integrator swing of any band at its top frequency, on the model | at least 0.1 | 0.20188 | V | slow | 0.20188 | 0.25431 | met on the schematic |
| Phase margin of the DAC reference buffers | at least 45 | 55.203 | deg | fast | 55.203 | 62.739 | met |
| Phase margin of the DAC output buffer on the electrode | at least 45 | 54.753 | deg | fast | 54.753 | 64.899 | met on the schematic |
| Phase margin of the conveyor's regulation loop | at least 45 | 52.683 | deg | fast | 52.683 | 63.416 | met on the schematic |
| Phase margin of the integrator op-amp, reset and integrating | at least 45 | 64.9 | deg | fast | 64.9 | 78.236 | met on the schematic |
| Magnitude error over 100 Hz to 2.4 kHz, on the model | at most 5 | 1.7651 | % | fast | 1.4023 | 1.7651 | met on the schematic |
| Phase error over 100 Hz to 2.4 kHz, on the model | at most 5 | 1.0955 | deg | tt | 0.79392 | 1.0955 | met on the schematic |
| Recovered magnitude, model against transistors at 2.4 kHz | at most 2 | 0.14453 | % | tt | 0.14453 | 0.14453 | met on the schematic |
| Self-checking sequencer bench around the model | at most 0 | 0 | count | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 | 405.36 | ns | tt | 405.36 | 405.36 | met |
| Worst hold slack, slow and fast Liberty corners, 5% derate | at least 0 | 0.1314 | ns | tt | 0.1314 | 0.1314 | met |
| Detailed-routing violations of the sequencer | at most 0 | 0 | count | tt | 0 | 0 | met |
| Conveyor residual output current, mismatch run at every corner | at most 0.8 | 0.77462 | nA | fast sample 13 | 0.024707 | 0.77462 | met on the schematic |
| Worst of harmonics 2 to 7 across the electrodes, mismatch run at slow and fast | at most -40 | -51.81 | dBc | fast sample 7 | -54.12 | -51.81 | met on the schematic |
| DC across the electrodes, mismatch run at slow and fast | at most 10 | 6.592 | mV | fast sample 6 | 0.2165 | 6.592 | met on the schematic |
| Receive-path lag at 2.4 kHz | at most 0.5 | 0.35886 | deg | slow | 0.28973 | 0.35886 | met on the schematic |
| Phase margin of the conveyor's mirror and follower loop, least and most signal current | at least 45 | 58.373 | deg | fast | 58.373 | 64.482 | met on the schematic |
| Worst departure of the four dither thresholds from quarter-LSB steps | at most 0.1 | 0.038994 | LSB | fast | 0.0086957 | 0.038994 | met on the schematic |
| Recovered phase of the reference resistor, which must read 0 deg | at most 5 | 0.55418 | deg | slow | 0.40877 | 0.55418 | met on the schematic |
| StrongARM comparator offset, mismatch run at every corner | at most 2 | 1.6002 | mV | fast sample 13 | 4.1657e-05 | 1.6002 | met on the schematic |
| Comparator threshold rising against falling, mismatch run at every corner | at most 0.1 | 0.044593 | LSB | slow sample 1 | 0.0016423 | 0.044593 | met on the schematic |
| Comparator decision time at a quarter LSB past its threshold, mismatch run at every corner | at most 300 | 74.411 | ns | slow sample 6 | 30.33 | 74.411 | met on the schematic |
| Sequencer supply current over a measurement at its run clock, from the flow (the plan's budget) | at most 1 | 0.8795 | uA | tt | 0.8795 | 0.8795 | met (stretch) |
| Sequencer supply current over a measurement on the oscillator at DIV 0, count included, from the flow (the plan's budget) | at most 1.6 | 1.1912 | uA | tt | 1.1912 | 1.1912 | met (stretch) |

In the run of commit 2a123ff every row is met. The sequencer's current is 0.880 uA on its run clock and 1.191 uA on the oscillator with its count, from the flow, against the plan's budgets of 1.0 and 1.6 uA. The goal `channel_and_sequencer_ua` sums the analog and the sequencer's current to 8.32 uA, against the specification's 20 uA and below its 10 uA stretch. `doc/datasheet.rst` gives each row at each corner with the schematic and extracted figures side by side, the supply current by block, and the plots.

In the same run, at the typical corner, the channel recovered the bench sensor as 0.3943 uS at 49.77 deg against its analytic 0.3917 uS at 50.34 deg. Its supply current split at tt as follows:

| Block | uA |
|---|---|
| DAC (string 1, core, output buffer) | 2.655 |
| Conveyor | 1.465 |
| Integrator | 2.351 |
| SAR ADC | 0.038 |
| Bias (fed from IBIAS) | 0.000 |
| Bench references (VCOM, VREFP, VREFN, IBIAS) | 0.929 |
| Analog total | 7.439 |
| Sequencer (flow bench, gate-level activity at tt_025C_1v80) | 1.189 |

The model read the transistors' uncalibrated magnitude at 2.4 kHz within 0.14 % (agreement bench). The three planted faults of the channel's configuration were caught in the run of commit 2a123ff: a band-2 capacitor unit drawn 1.5 times too large, which the model's sweep sees below band 3, the quarter samples taken on the step edge, and the stimulus divider one count short, both of which the sequencer bench sees.

### Drawn blocks

The reference buffer and the DAC core are drawn by Magic scripts on the kit's device generators (`layout/`). Each reference buffer's input pair is split into common-centroid quarters (ABBA over BAAB, with dummies), and string 2 is 200 equal res_high_po units with two dummies at each end. In the same clean-clone run, `signoff/dac_refbuf.toml` and `signoff/dac_core.toml` ended SIGNOFF PASS, with no DRC error in KLayout's or Magic's rules and an LVS match in netgen. Both planted faults of the core were caught: an input-pair quarter wired to the wrong side, refused by LVS, and a string unit drawn at the wrong width, caught by the level row.

| Configuration | Row | Worst | Limit |
|---|---|---|---|
| `dac_refbuf` | phase margin, loop opened at FB, extracted | 55.2 deg (fast) | at least 45 deg |
| `dac_core` | tap levels against their designed ratios, end-to-end line removed, 16 samples at each corner | 0.288 mV (slow sample 12) | at most 0.89 mV |

Areas are 14534 um2 for the reference buffer and 57107 um2 for the core.

![DAC core](doc/dac_core.png)

### On-chip clock (mode, CLK_SEL high)

An RC relaxation oscillator (`clock_osc`, `xschem/clock_osc.sch`) can clock the sequencer in place of the bench's CLK. Two cap_mim_m3_1 capacitors are charged in turn from a mirror of the current of a res_high_po divider and compared with a tap of the same divider, so the supply cancels to first order and the half period is set by the resistance below the tap and the capacitor. TRIM[5:0] picks one of 64 taps, in geometric steps of 1.04 % below code 32 and 1.09 % above it, through a switch tree that carries no DC current. The sequencer divides its clock by DIV + 1 through an enable, counts its clock over 64 periods of REF and reads the count out over DOUT after the last sample. With CLK_SEL low, DIV 0 and REF low the channel is the signed-off one, with START passing one more flop (SR2).

| Pin | Direction | Function |
|---|---|---|
| CLK_SEL | input | 0: CLK from the bench; 1: the oscillator. Changed only while RST_N is low, because the clock mux is not glitch-free |
| EN | oscillator input | oscillator on; tied to CLK_SEL in the product. RST_N is held low for at least 20 us after EN rises, the start-up time of the oscillator |
| TRIM[5:0] | oscillator input | threshold tap, 64 codes in steps of 1.04 to 1.09 %, nominal code 32 |
| OSC | oscillator output | clock to the sequencer's OSC input |
| DIV[4:0] | input | f0 = f_clock / (512 (DIV + 1)), taken at START. DVALID is then high for DIV + 1 clocks |
| START | input | asynchronous, through two flops: high for at least two clock periods (1.7 us on the oscillator) and low for at least two before the next rising edge |
| REF | input | 32.768 kHz from the reader, asynchronous |
| COUNT[15:0] | on DOUT | clock cycles in 64 REF periods: QIDX 5 carries COUNT[7:0] and QIDX 6 carries COUNT[15:8], after the last sample and before DONE, only with CLK_SEL high (0 if REF did not run) |

The oscillator's rows are in `signoff/clock_osc.toml`, which simulates the extraction of its layout (`layout/clock_osc.tcl`); every row it misses is in `signoff/pending`. `make measure-clock` runs the whole channel on the oscillator's frequency outside CI; its last run is recorded in the datasheet.

### Crossings

The shortest bench of each block was also run at the crossings of the process, supply, temperature and passive ranges (`make crossings`, outside CI). The results are in `doc/crossings.rst`. The one case that missed there, the integrator's margin with slow transistors and low-corner passives, was mended and is kept as a row in `signoff/crossings.toml`.

## Use

Measure the bench sensor's admittance at 2.4 kHz at the typical corner, printed beside its analytic admittance:

    make measure

Build everything and run the tests and the sign-off:

    make test

`make test` netlists the xschem cells, compiles the sequencer with Icarus, draws the reference buffer, the DAC core and the oscillator with Magic, runs the extraction and model tests with pytest, runs `signoff run` on each configuration in `signoff/`, and draws the datasheet's plots from the channel's run into `build/plots`. The channel's configuration also characterises the real-number model at each corner and sweeps it from 100 Hz to 2.4 kHz, checks the sequencer in Icarus, and takes the sequencer through the stock OpenROAD flow on sky130_fd_sc_hd. The configurations run side by side, the channel's at normal priority with eight jobs and the others under nice 19 with four, so that they take only the cores it leaves idle, and each writes its log to `build/logs/NAME.log`.

The project needs the `signoff` command, with xschem, Magic, netgen, KLayout, ngspice 45 (with d_cosim and Icarus' libvvp), Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` on the path, and the SKY130 PDK under `PDK_ROOT`. `.ci/run` installs pytest and matplotlib into a virtual environment under `build/`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which holds every figure not met yet and every part not built yet.

Run the shortest bench of each block at the crossings of the ranges, outside CI:

    make crossings

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, schematic and symbol each |
| `spice/` | levels above the leaves: `dac`, `sar_adc`, `impel_channel` |
| `benches/` | ngspice benches, named as in `signoff/impel.toml` (the channel bench's two decks, `channel_sensor.sp` and `channel_reference.sp`, run side by side by `impel/channel.py`), and the sequencer's Icarus testbenches with their script |
| `rtl/` | sequencer, its clock gate, the code stream writer and the co-simulation wrappers |
| `model/` | real-number SystemVerilog model of the channel, one module a block, and the block decks that characterise it (`model/decks/`) |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints, the flow script and the bench that times, routes and powers it |
| `layout/` | Magic scripts that draw the reference buffer, the DAC core and the oscillator, their shared drawing primitives, and the script that draws their pictures |
| `crossings/` | the configuration that `make crossings` runs at the crossings of the ranges |
| `records/` | the configuration of long runs outside CI whose results are recorded (`make measure-clock`) |
| `impel/` | extraction of admittance from the code stream, the channel bench and bench post-processing, the model's characterisation and sweep, the agreement bench, and the oscillator's benches with their resolved-edge transient (`resolve.py`) |
| `tests/` | pytest tests, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | configurations (the channel, the drawn reference buffer, the drawn core, the drawn oscillator and the crossing rows), the locked limits and the open items |
| `doc/` | datasheet, design review table, design notes, crossing results, plots and the scripts that make them |
