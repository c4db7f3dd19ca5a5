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

The table below is signoff's own specification table (`build/signoff/impel/spec/table.md`), copied unchanged from the `signoff run signoff/impel.toml` that `.ci/run` made on a clean clone of commit 3ab1adf on 2026-12-22. Every figure comes from the schematic netlists; no block is drawn yet. The run took 845 s on 8 cores. Rows marked "not measured" belong to parts that are not built yet and are listed in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Magnitude error at 2.4 kHz, typical corner | at most 3 | 0.52959 | % | tt | 0.52959 | 0.52959 | met on the schematic |
| Phase error at 2.4 kHz, typical corner | at most 3 | 0.77247 | deg | tt | 0.77247 | 0.77247 | met on the schematic |
| Magnitude error at 2.4 kHz, every corner | at most 5 | 0.97906 | % | slow | 0.32582 | 0.97906 | met on the schematic |
| Phase error at 2.4 kHz, every corner | at most 5 | 0.77247 | deg | tt | 0.49733 | 0.77247 | met on the schematic |
| Magnitude error at 2.4 kHz, every corner (stretch) | at most 2 | 0.97906 | % | slow | 0.32582 | 0.97906 | met on the schematic (stretch) |
| Worst of harmonics 2 to 7 across the electrodes | at most -40 | -45.33 | dBc | slow | -48.59 | -45.33 | met on the schematic |
| Worst of harmonics 2 to 7 across the electrodes, mismatch run | at most -40 | -46.31 | dBc | tt sample 6 | -48.32 | -46.31 | met on the schematic |
| DC across the electrodes, mismatch run | at most 10 | 5.381 | mV | tt sample 9 | 0.3459 | 5.381 | met on the schematic |
| Input-referred current noise, 100 Hz to 10 kHz | at most 200 | 135.39 | pA | slow temp=70 | 135.39 | 135.39 | met on the schematic |
| Mean supply current over a measurement | at most 20 | 8.203 | uA | tt | 8.203 | 8.203 | met on the schematic |
| Mean supply current over a measurement (stretch) | at most 10 | 8.203 | uA | tt | 8.203 | 8.203 | met on the schematic (stretch) |
| Integrator output range about Vcom, each side | at least 0.5 | 0.76607 | V | slow | 0.76607 | 0.89972 | met on the schematic |
| Least integrator swing of any band at its top frequency, on the model | at least 0.1 |  | V |  |  |  | not measured |
| Phase margin of the DAC reference buffers | at least 45 | 54.281 | deg | fast | 54.281 | 60.263 | met on the schematic |
| Phase margin of the DAC output buffer on the electrode | at least 45 | 57.41 | deg | fast | 57.41 | 64.309 | met on the schematic |
| Phase margin of the conveyor's regulation loop | at least 45 | 49.088 | deg | fast | 49.088 | 58.353 | met on the schematic |
| Phase margin of the integrator op-amp, reset and integrating | at least 45 | 50.769 | deg | tt | 50.769 | 56.711 | met on the schematic |
| Magnitude error over 100 Hz to 2.4 kHz, on the model | at most 5 |  | % |  |  |  | not measured |
| Phase error over 100 Hz to 2.4 kHz, on the model | at most 5 |  | deg |  |  |  | not measured |
| Recovered magnitude, model against transistors at 2.4 kHz | at most 2 |  | % |  |  |  | not measured |
| Self-checking sequencer bench around the model | at most 0 |  | count |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  | count |  |  |  | not measured |
| Worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast Liberty corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Detailed-routing violations of the sequencer | at most 0 |  | count |  |  |  | not measured |
| Conveyor residual output current, mismatch run | at most 0.8 | 0.6548 | nA | tt sample 4 | 0.0067762 | 0.6548 | met on the schematic |
| Receive-path lag at 2.4 kHz | at most 0.5 | 0.43389 | deg | slow | 0.33444 | 0.43389 | met on the schematic |
| Phase margin of the conveyor's mirror and follower loop, least and most signal current | at least 45 | 49.088 | deg | fast | 49.088 | 58.353 | met on the schematic |
| Worst departure of the four dither thresholds from quarter-LSB steps | at most 0.1 | 0.058059 | LSB | fast | 0.017624 | 0.058059 | met on the schematic |
| Recovered phase of the reference resistor, which must read 0 deg | at most 5 | 0.46281 | deg | tt | 0.33294 | 0.46281 | met on the schematic |

In the same run, at the typical corner, the channel recovered the bench sensor as 0.3938 uS at 49.57 deg against its analytic 0.3917 uS at 50.34 deg, and the supply current counts the analog blocks only, because the co-simulated sequencer draws no current.

## Use

Measure the bench sensor's admittance at 2.4 kHz at the typical corner, printed beside its analytic admittance:

    make measure

Build everything and run the tests and the sign-off:

    make test

`make test` netlists the xschem cells, compiles the sequencer with Icarus, draws the DAC core with Magic, runs the extraction tests with pytest and then `signoff run` on each configuration in `signoff/`. The project needs the `signoff` command, with xschem, Magic, netgen, ngspice 45 (with d_cosim and Icarus' libvvp) and Icarus Verilog on the path, and the SKY130 PDK under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which holds every figure not met yet and every part not built yet.

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, schematic and symbol each |
| `spice/` | levels above the leaves: `dac`, `sar_adc`, `impel_channel` |
| `benches/` | ngspice benches, named as in `signoff/impel.toml` |
| `rtl/` | sequencer and its co-simulation wrapper |
| `layout/` | Magic scripts that draw the reference buffer and the DAC core, and the script for the core's picture |
| `impel/` | extraction of admittance from the code stream, bench post-processing |
| `tests/` | pytest tests, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | configurations (the channel, the drawn reference buffer and the drawn core), the locked limits and the open items |
| `doc/` | design review table, design notes and a picture of the drawn core |
