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

RESULTS_TABLE

## Use

Measure the bench sensor's admittance at 2.4 kHz at the typical corner, printed beside its analytic admittance:

    make measure

Build everything and run the tests and the sign-off:

    make test

`make test` netlists the xschem cells, compiles the sequencer with Icarus, runs the extraction tests with pytest and then `signoff run` on each configuration in `signoff/`. The project needs the `signoff` command, with xschem, ngspice 45 (with d_cosim and Icarus' libvvp) and Icarus Verilog on the path, and the SKY130 PDK under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which holds every figure not met yet and every part not built yet.

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, schematic and symbol each |
| `spice/` | levels above the leaves: `dac`, `sar_adc`, `impel_channel` |
| `benches/` | ngspice benches, named as in `signoff/impel.toml` |
| `rtl/` | sequencer and its co-simulation wrapper |
| `impel/` | extraction of admittance from the code stream, bench post-processing |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | configuration, the locked limits and the open items |
| `doc/` | design review table and design notes |
