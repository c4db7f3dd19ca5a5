"""Stimulus bench figures: harmonics 2 to 7 and DC across the electrodes."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from impel import extract
from impel.post import read_record

HARMONICS = range(2, 8)


def harmonic_phasors(times, volts, frequency_hz, origin_s, periods, orders):
    return {n: extract.voltage_fundamental(times, volts, n * frequency_hz, origin_s, n * periods)
            for n in orders}


def harmonic_levels(phasors):
    """Harmonics 2 to 7 relative to the fundamental, in dBc."""
    fundamental = abs(phasors[1])
    if fundamental == 0:
        raise extract.StreamError("no fundamental in the voltage record")
    return {n: 20 * math.log10(max(abs(phasors[n]), 1e-30) / fundamental) for n in HARMONICS}


def worst_harmonic_dbc(phasors):
    return max(harmonic_levels(phasors).values())


def mean_between(times, volts, start, stop):
    if not times[0] <= start < stop <= times[-1]:
        raise extract.StreamError(f"mean over {start:.6g} to {stop:.6g} s lies outside the record")
    grid = np.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    return np.trapezoid(np.interp(grid, times, volts), grid) / (stop - start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m impel.harmonics")
    parser.add_argument("--reset", type=float, nargs=2, required=True, metavar=("FROM", "TO"),
                        help="interval in reset, s")
    parser.add_argument("--idle-after", type=float, default=50e-6,
                        help="settling after DONE before the idle mean, s")
    parser.add_argument("--run", type=Path, default=None)
    args = parser.parse_args(argv)

    run = args.run or Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        stream = extract.read_stream(run / "codes.txt")
        times, volts = read_record(run / "electrode.txt")
        frequency = extract.stream_frequency(stream)
        origin = extract.time_origin(stream)
        periods = extract.measured_periods(stream)
        phasors = harmonic_phasors(times, volts, frequency, origin, periods, [1, *HARMONICS])
        levels = harmonic_levels(phasors)
        done = stream.done_ps * 1e-12
        dc = {
            "reset": mean_between(times, volts, *args.reset),
            "running": mean_between(times, volts, origin, origin + periods / frequency),
            "idle": mean_between(times, volts, done + args.idle_after, times[-1]),
        }
    except extract.StreamError as error:
        print(f"stimulus post: {error}", file=sys.stderr)
        return 1

    for n, level in levels.items():
        print(f"hd{n}_dbc = {level:.4g}")
    print(f"fundamental_mv = {abs(phasors[1]) * 1e3:.6g}")
    for phase, value in dc.items():
        print(f"dc_{phase}_mv = {value * 1e3:.4g}")
    print(f"hd_worst_dbc = {max(levels.values()):.4g}")
    print(f"dc_offset_mv = {max(abs(v) for v in dc.values()) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
