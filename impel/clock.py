"""Clock waveform figures: edges, frequency, duty cycle and start-up time."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

NOMINAL_HZ = 1.2288e6
SETTLED = 0.01
FINAL_PERIODS = 8


class ClockError(ValueError):
    """A waveform too short, flat or garbled to give the figure."""


def read_columns(path, columns):
    """Time and value columns of an ngspice wrdata file with one or more vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ClockError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise ClockError(f"{path}: expected {columns} vectors, found {data.shape[1] / 2:g}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def edges(times, volts, level, rising=True):
    """Interpolated instants at which the waveform crosses level."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.size < 2 or times.size != volts.size or np.any(np.diff(times) < 0):
        raise ClockError("waveform is empty, uneven or runs backwards")
    below, above = volts[:-1] < level, volts[1:] >= level
    if not rising:
        below, above = volts[:-1] > level, volts[1:] <= level
    index = np.nonzero(below & above)[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def settled_period(rises, count=FINAL_PERIODS):
    """Mean of the last count periods, which must agree within SETTLED."""
    periods = np.diff(rises)
    if periods.size < count:
        raise ClockError(f"{periods.size} periods, {count} needed")
    final = periods[-count:]
    if np.max(np.abs(final / final.mean() - 1)) > SETTLED:
        raise ClockError("the last periods disagree: the clock has not settled")
    return float(final.mean())


def frequency_and_duty(times, volts, level):
    """Frequency and duty cycle over the last settled periods."""
    rises = edges(times, volts, level)
    falls = edges(times, volts, level, rising=False)
    period = settled_period(rises)
    highs = [fall - rise for rise in rises[-FINAL_PERIODS - 1:-1]
             for fall in falls[(falls > rise) & (falls < rise + period)][:1]]
    if len(highs) != FINAL_PERIODS:
        raise ClockError("a period without its falling edge")
    return 1 / period, float(np.mean(highs)) / period


def startup_time(times, volts, level, start):
    """From start to the end of the first period after which every period lies within
    SETTLED of the final one."""
    rises = edges(times, volts, level)
    rises = rises[rises > start]
    period = settled_period(rises)
    off = np.nonzero(np.abs(np.diff(rises) / period - 1) > SETTLED)[0]
    first_good = 0 if off.size == 0 else off[-1] + 1
    return float(rises[first_good + 1] - start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m impel.clock")
    parser.add_argument("--run", type=Path, default=None)
    parser.add_argument("--enable-at", type=float, default=1e-6,
                        help="instant at which EN rises in the enable run")
    args = parser.parse_args(argv)
    run = args.run or Path(os.environ.get("SIGNOFF_DIR", "."))

    try:
        times, (osc,) = read_columns(run / "osc_enable.txt", 1)
        level = (osc.max() + osc.min()) / 2
        frequency, duty = frequency_and_duty(times, osc, level)
        enable_startup = startup_time(times, osc, level, args.enable_at)

        times, (osc, supply) = read_columns(run / "osc_supply.txt", 2)
        supply_up = edges(times, supply, 0.9 * supply[-1])
        if supply_up.size == 0:
            raise ClockError("osc_supply.txt: the supply never reaches 90 %")
        supply_startup = startup_time(times, osc, supply[-1] / 2, supply_up[0])
    except ClockError as error:
        print(f"clock post: {error}", file=sys.stderr)
        return 1

    print(f"frequency_mhz = {frequency / 1e6:.6g}")
    print(f"frequency_error_pct = {(frequency / NOMINAL_HZ - 1) * 100:.4g}")
    print(f"duty_pct = {duty * 100:.4g}")
    print(f"startup_us = {enable_startup * 1e6:.4g}")
    print(f"startup_supply_us = {supply_startup * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
