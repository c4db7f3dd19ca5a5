Crossings
=========

The locked corners pair slow transistors with 0 C, 1.62 V and high-corner passives, and fast transistors with 70 C, 1.98 V and low-corner passives. The shortest bench of each block was also run at the crossings of those ranges, outside CI, by ``make crossings`` (configuration ``crossings/impel_crossings.toml``, nominal devices, no mismatch run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Poly and MIM
   * - slow_hot
     - ss
     - 1.62
     - 70
     - low
   * - slow_cold_passives
     - ss
     - 1.62
     - 0
     - low
   * - fast_cold
     - ff
     - 1.98
     - 0
     - high
   * - fast_hot_low
     - ff
     - 1.62
     - 70
     - high

Results
-------

Figures from ``make crossings`` on commit e61fa92, with the reference buffers and the DAC core extracted and every other block on its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot
     - slow_cold_passives
     - fast_cold
     - fast_hot_low
     - Limit
   * - Reference buffer phase margin (deg)
     - 55.3
     - 54.4
     - 61.4
     - 64.5
     - at least 45
   * - Output buffer phase margin (deg)
     - 56.0
     - 56.8
     - 63.8
     - 63.2
     - at least 45
   * - Output buffer closed-loop bandwidth (kHz)
     - 21.6 to 29.8
     - 24.1 to 33.4
     - 15.4 to 22.5
     - 13.5 to 20.0
     - plan: 15 to 30
   * - Conveyor regulation margin (deg)
     - 49.6
     - 50.1
     - 67.6
     - 64.0
     - at least 45
   * - Conveyor follower margin (deg)
     - 61.1
     - 57.4
     - 62.0
     - 69.4
     - at least 45
   * - Conveyor residual (nA)
     - 0.016
     - 0.027
     - 0.044
     - 0.015
     - at most 0.8 over mismatch
   * - SNS - VCOM (mV)
     - 0.02
     - 0.11
     - -0.08
     - -0.12
     -
   * - Common-gate gate voltage (V)
     - 0.487
     - 0.352
     - 0.718
     - 0.664
     -
   * - Receive-path lag (deg)
     - 0.32
     - 0.28
     - 0.32
     - 0.40
     - at most 0.5
   * - Integrator phase margin (deg)
     - 58.2
     - 60.0
     - 81.6
     - 78.0
     - at least 45
   * - Integrator range (V)
     - 0.754
     - 0.766
     - 0.941
     - 0.722
     - at least 0.5
   * - Dither step error (LSB)
     - 0.045
     - 0.044
     - 0.032
     - 0.030
     - at most 0.1
   * - Comparator decision at a quarter LSB (ns)
     - 66.9
     - 64.6
     - 29.6
     - 51.9
     - at most 300
   * - Core level departure (mV)
     - 0.001
     - 0.001
     - 0.001
     - 0.001
     - at most 0.89 over mismatch

Every row was met on that commit. The output buffer's closed-loop bandwidth leaves the plan's 15 to 30 kHz at three crossings (13.5 kHz at fast_hot_low, 33.4 kHz at slow_cold_passives), because the degenerated pair's gain follows the poly corner while the transistors go the other way. No row depends on it directly, and the channel's phase rows at the locked corners carry its effect on the recovery.

Mended at the crossings
-----------------------

The first run, on commit 55ece1b, gave 43.3 and 43.2 deg of integrator phase margin at slow_hot and slow_cold_passives. Slow transistors lowered the second stage's transconductance while the low-corner poly shortened the nulling resistor, so the zero no longer led the second pole. The nulling resistor is now L 80 um instead of 53 um, which gave the figures above. The case is kept as the row ``integrator_stability_crossings`` in ``signoff/crossings.toml``, which CI runs at both corners.

Channel where the output buffer leaves its band
-----------------------------------------------

The output buffer's closed-loop bandwidth leaves the plan's 15 to 30 kHz at two crossings, so ``make crossings`` also runs the whole channel bench there. The figures below come from ``signoff sim crossings/impel_crossings.toml channel outbuf_ac --corner slow_cold_passives,fast_hot_low --samples 0`` on commit 2afd630, with the reference buffers and the DAC core extracted and every other block on its schematic. The bandwidth is the output buffer's, with the sensor and with the reference resistor on DRV.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_passives
     - fast_hot_low
     - Limit at the locked corners
   * - Output buffer closed-loop bandwidth (kHz)
     - 24.1 to 33.4
     - 13.5 to 20.0
     - plan: 15 to 30
   * - Magnitude error at 2.4 kHz (%)
     - 0.42
     - 0.99
     - at most 5
   * - Phase error at 2.4 kHz (deg)
     - 0.78
     - 1.06
     - at most 5
   * - Reference resistor phase (deg)
     - 0.29
     - 0.42
     - at most 5
   * - Supply current (uA)
     - 7.58
     - 7.57
     - at most 20

Both crossings hold every channel row with a wide margin. The phase error passes 1 deg only where the buffer is slowest (fast transistors at 1.62 V and 70 C with high-corner poly), because the staircase then lags further into each step. The channel run with two electrodes on DRV is not part of this table.
